* detector bench, bias and pump operating point, $title
* Written by benches/detector.py, which fills in the dollar fields.
.include $header
.include $netlist
.include $kit
.include $cells

* The pump check's abstol and shunts, with which bias and pump alone find
* their operating point.
.options abstol=1e-11 rshunt=1e12

* supply, levels and the first point
vdd     vdd   0 {vdd}
vlow    low   0 0
vhigh   high  0 {vdd}
vmode   mode  0 $cp_hi
vout    vctrl 0 $start
xlow    0 vdd low  lo    BUFx2_ASAP7_75t_R
xhigh   0 vdd high hi    BUFx2_ASAP7_75t_R
xmode   0 vdd mode cp_hi BUFx2_ASAP7_75t_R

* bias and the idle pump, with the tracking leaf's input device; iref_lock
* is left open, as in the core
xbias   vdd 0 icp iref_lock itrack $bias
ntrack  itrack itrack 0 0 nmos_rvt l=40n nfin=32
xcp     vdd 0 icp lo hi lo hi cp_hi hi vctrl $pump
cw_icp  icp       0 {cwire}
cw_ild  iref_lock 0 {cwire}
cw_itr  itrack    0 {cwire}

.control
set num_threads=1
op
print all > $data
.endc
.end
