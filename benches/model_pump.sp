* model bench, pump current and leakage against vctrl
.include $header
.include $netlist
.include $kit

* The DC operating point of bias and pump fails at -40 C, so the supply
* ramps from zero and the run skips the operating point. abstol and the
* shunts are those of the pump check.
.options abstol=1e-11 rshunt=1e12

* supplies and levels
Vdd   vdd  0 pwl(0 0 200n {vdd})
Vlow  low  0 0
Vhigh high vdd 0

* vctrl plateaus, one for each table point
Vout  out  0 pwl($plateaus)

* one bias and pump for each state, each output through its own ammeter
$pumps

.control
set wr_singlescale
set wr_vecnames
tran 0.2n $stop 0 0.2n uic
wrdata $data $vectors
.endc
.end
