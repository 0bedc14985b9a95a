* ------------------------------------------------------------------------------
* loop_pause.sp    pause and state moves of the one-run loop decks
* ------------------------------------------------------------------------------
* Filled in by benches/loop.py. The driver alters the DC levels below at the
* pause. Each level only scales a window that lies wholly after the pause,
* so nothing moves before it.

* state moves
vearly early 0 dc 0
vtrim trim 0 dc 0
btrim_c1 0 {zero} i={c1_per_volt:.6e}*v(trim)*pwl(time, {window})
btrim_c2 0 {vctrl} i={c2_per_volt:.6e}*v(trim)*pwl(time, {window})

.control
set num_threads=1
save {probes}
stop when time > {pause:.6e}
tran 1p {end:.6e} 0 {step} uic
set wr_singlescale
set wr_vecnames
wrdata {name}_pause.dat {probes}
shell touch {name}.paused
.endc
