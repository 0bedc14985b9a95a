* ------------------------------------------------------------------------------
* loop_pause.sp    pause and state moves of the one-run loop decks
* ------------------------------------------------------------------------------
* Filled in by benches/loop.py. The driver alters the DC levels below at the
* pause. Each level only scales a window that lies wholly after the pause,
* so nothing moves before it.

* A stop on time sets a breakpoint there, and these decks collapse on
* breakpoints (as on PWL corners), so the stops watch a clock node instead.
bpause_clock pause_clock 0 v=time*1e9

* state moves
vearly early 0 dc 0
vtrim trim 0 dc 0
btrim_c1 0 {zero} i={c1_per_volt:.6e}*v(trim)*pwl(time, {window})
btrim_c2 0 {vctrl} i={c2_per_volt:.6e}*v(trim)*pwl(time, {window})

.control
set num_threads=1
save {probes} v(pause_clock)
stop when v(pause_clock) > {pause_ns:.6f}
tran 1p {end:.6e} 0 {step} uic
set wr_singlescale
set wr_vecnames
wrdata {name}_pause.dat {probes}
shell touch {name}.paused
.endc
