* tracking path check, $title
* Written by benches/track_check.py, which fills in the dollar fields.
.include $header
.include $netlist

* supply, inputs and the bias leg
Vdd     vdd    0 {vdd}
Vctrl   vctrl  0 $centre
Vtrack  vtrack 0 $centre
Vhold   hold   0 0
Vpreset preset 0 0
* stands for the bias block's 64 nA leg
Ibias   vdd    ibias 64n

* The nA currents at -40 C need a starting point and more iterations to converge.
.options itl1=500 itl2=500
.nodeset v(ibias)=0.3 v(xtrack.vref)=$centre v(xtrack.tail)=0.15 v(xtrack.d1)=$high v(xtrack.d2)=$high v(xtrack.nm)=0.2

* cell under test
Xtrack vdd 0 vctrl vtrack hold preset ibias track

.control
set num_threads=1
dc Vctrl $low $high $step Vtrack $track_low $track_high $track_step
wrdata $running i(Vtrack)
alter Vhold dc = $vdd
dc Vctrl $low $high $step Vtrack $track_low $track_high $track_step
wrdata $held i(Vtrack)
.endc
.end
