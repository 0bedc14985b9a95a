* tracking path preset, $title
* Written by benches/track_check.py, which fills in the dollar fields.
.include $header
.include $netlist

* supply, inputs and the bias leg; the path is held, as it is during a preset
Vdd     vdd    0 {vdd}
Vctrl   vctrl  0 $centre
Vhold   hold   0 $vdd
Vpreset preset 0 pwl(0 0 $start 0 $edge $vdd)
* stands for the bias block's 64 nA leg
Ibias   vdd    ibias 64n

* cell under test, vtrack starting from the bottom of its range
Xtrack vdd 0 vctrl vtrack hold preset ibias track
.ic v(vtrack)=$from

.control
set num_threads=1
tran $step $stop 0 $step uic
wrdata $data v(vtrack) v(xtrack.vref)
.endc
.end
