* bias and pump seeds at the operating point, $title
* Written by benches/pump_seeds.py, which fills in the dollar fields. It
* stands in for the supply ramp of pump_seeds.sp where that ramp stops on
* the time step.
.include $header
.include $cells
.include $kit

* abstol and the shunts are those of pump_seeds.sp
.options abstol=1e-11 rshunt=1e10

* supplies, levels and the window centre
Vdd   vdd  0 {vdd}
Vlow  low  0 0
Vhigh high vdd 0
Vout  out  0 {vdd/2}
Xb_lo 0 vdd low  lo BUFx2_ASAP7_75t_R
Xb_hi 0 vdd high hi BUFx2_ASAP7_75t_R

* one bias and pump for each leg count and side, each through its own ammeter
$pumps

.control
op
print $vectors > $data
.endc
.end
