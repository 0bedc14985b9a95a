* tracking path seed, $title
* Written by benches/track_check.py, which fills in the dollar fields.
.include $header
.include $cells

* temperature of this run, after the corner's own
.temp $temp

* supply, inputs and the bias leg
Vdd     vdd    0 {vdd}
Vctrl   vctrl  0 $centre
Vtrack  vtrack 0 $centre
Vhold   hold   0 0
Vpreset preset 0 0
* stands for the bias block's 64 nA leg
Ibias   vdd    ibias $bias

* The nA currents at -40 C need a starting point and more iterations to converge.
.options itl1=500 itl2=500
.nodeset v(ibias)=0.3 $nodeset

* cell under test, with this seed's offsets
Xtrack vdd 0 vctrl vtrack hold preset ibias $cell

.control
set num_threads=1
dc Vctrl $low $high $step Vtrack $track_low $track_high $track_step
wrdata $rest i(Vtrack)
alter Vctrl dc = $reach_up
dc Vtrack $track_low $track_high $reach_step
wrdata $up i(Vtrack)
alter Vctrl dc = $reach_down
dc Vtrack $track_low $track_high $reach_step
wrdata $down i(Vtrack)
.endc
.end
