* model bench, pump charge per reference cycle after pump_en
.include $header
.include $netlist
.include $kit

* The DC operating point of bias and pump fails at -40 C, so the supply
* ramps from zero and the run skips the operating point. abstol and the
* shunts are those of the pump check.
.options abstol=1e-11 rshunt=1e12 method=trap

* supplies and levels
Vdd   vdd  0 pwl(0 0 200n {vdd})
Vlow  low  0 0
Vhigh high vdd 0
Vout  out  0 {vdd/2}

* pump_en as the logic writes it, four legs selected from reset
Ven   en_src 0 pwl(0 0 $enable {vdd})
Xen   0 vdd en_src en BUFx2_ASAP7_75t_R
Xhi   0 vdd high hi BUFx2_ASAP7_75t_R

* up pulses, dn held off
Vup   up_src  0 pwl($up)
Vupb  upb_src 0 pwl($up_b)
Xup   0 vdd up_src up BUFx2_ASAP7_75t_R
Xupb  0 vdd upb_src upb BUFx2_ASAP7_75t_R
Xdn   0 vdd low dn BUFx2_ASAP7_75t_R
Xdnb  0 vdd high dnb BUFx2_ASAP7_75t_R

* bias, lock detector and tracking loads, and pump
Xbias vdd 0 icp ild itrack bias
Nld   ild ild 0 0 nmos_lvt l=40n nfin=8
Ntr   itrack itrack 0 0 nmos_rvt l=40n nfin=32
Xcp   vdd 0 icp up upb dn dnb hi en o cp
Vm    out o 0
Cw_icp icp 0 {cwire}
Cw_ild ild 0 {cwire}

* Breakpoints every 1 ps carry the step over each pulse, and the step
* elsewhere can stay long.
Vgrid grid 0 pwl($grid)
Rgrid grid 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $step uic
wrdata $data i(vm)
.endc
.end
