* band hold bench, $title
* Written by benches/band_hold.py, which fills in the dollar fields.
.include $header
.include $netlist
$kit
.include $vco

* temperature of this run, after the corner's own
.temp $temp

* supply, control, tracking input and band code
Vdd    vdd    0 {vdd}
Vctrl  vctrl  0 pwl($vctrl)
Vtrack vtrack 0 pwl($vtrack)
Vband0 band0  0 pwl($band0)
Vband1 band1  0 pwl($band1)
Vband2 band2  0 pwl($band2)

* vco under test
Xvco vdd 0 vctrl band0 band1 band2 out vtrack vco

* load: about 2 fF of wire plus one INVx2 input for the divider and buffer
Cload   out    0 2f
Xload   0 vdd out load_y INVx2_ASAP7_75t_R
Cw_load load_y 0 {cwire}

* Start from a skewed state with uic, as the tuning bench does, because the
* ring otherwise sits at its metastable point.
.ic v(xvco.ring1)=0 v(xvco.ring2)=$vdd

.control
set num_threads=1
tran $step $stop 0 $step uic
wrdata $data v(out)
.endc
.end
