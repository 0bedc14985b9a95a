* ------------------------------------------------------------------------------
* loop_behavioural.sp    closed loop on ideal blocks, bypass mode
* ------------------------------------------------------------------------------
* Reference deck for the loop dynamics before any transistor block is swapped
* in. The oscillator is a phase integrator in cycles and the divider reads the
* same phase, so the ratio is exact. Run: ngspice -b loop_behavioural.sp

.param vdd=0.7 fref=312.5e6 nratio=20 kvco=3.6e9 f0=6.25e9 v0=0.35 icp=80e-6
.param r1=2.2k c1=100p c2=3.5p terr=50p

* reference
vref ref 0 pulse(0 {vdd} {1/fref/4} 10p 10p {1/fref/2-10p} {1/fref})

* oscillator and divider, started with the divider terr late
bphase 0 phase i={f0+kvco*(v(vctrl)-v0)}
cphase phase 0 1 ic={-(1/fref/4+terr)*f0}
bout out 0 v={vdd*(v(phase)-floor(v(phase)) < 0.5 ? 1 : 0)}
bdiv div 0 v={vdd*(v(phase)/nratio-floor(v(phase)/nratio) < 0.5 ? 1 : 0)}

* phase-frequency detector
aref [ref div] [ref_d div_d] adc
aup one ref_d NULL reset up up_b dff
adn one div_d NULL reset dn dn_b dff
areset [up dn] reset and_reset
aone one pullup
ada [up dn] [up_a dn_a] dac
.model adc       adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dff       d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
.model and_reset d_and(rise_delay=30p fall_delay=5p)
.model pullup    d_pullup
.model dac       dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* pump and filter
bpump 0 vctrl i={icp*(v(up_a)-v(dn_a))/vdd}
r1 vctrl c1_top {r1}
c1 c1_top 0 {c1} ic={v0}
c2 vctrl 0 {c2} ic={v0}

.control
set num_threads=1
tran 1p 300n uic
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.dat v(ref) v(div) v(out) v(vctrl)
.endc
.end
