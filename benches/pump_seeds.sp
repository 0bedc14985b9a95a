* bias and pump seeds, $title
* Written by benches/pump_seeds.py, which fills in the dollar fields.
.include $header
.include $cells
.include $kit

* The operating point of seeded copies often fails, and at -40 C a faster
* supply ramp stops on the time step, so the supply ramps over 200 ns and
* the currents are read once they have settled. abstol is that of the pump
* check. The shunts are 10 GOhm, because with the pump check's 1 TOhm the
* ramp stopped on the time step at a level buffer's inner node at ff. They
* add under 0.1 nA to each current.
.options abstol=1e-11 rshunt=1e10 method=$method

* supplies, levels and the window centre
Vdd   vdd  0 pwl(0 0 $ramp {vdd})
Vlow  low  0 0
Vhigh high vdd 0
Vout  out  0 {vdd/2}
Xb_lo 0 vdd low  lo BUFx2_ASAP7_75t_R
Xb_hi 0 vdd high hi BUFx2_ASAP7_75t_R

* one bias and pump for each leg count and side, each through its own ammeter
$pumps

.control
set wr_singlescale
set wr_vecnames
tran 0.2n $stop 0 $largest uic
wrdata $data $vectors
.endc
.end
