* detector bench, $title
* Written by benches/detector.py, which fills in the dollar fields.
.include $header
.include $netlist
.include $kit
.include $cells

* supplies
vdd     vdd    0 {vdd}

* ------------------------------------------------------------------------------
* Mode and pump controls through kit inverters
* ------------------------------------------------------------------------------
* BUFx2 here stopped the run with "timestep too small" at its inner gate
* node above a 2 ps step, so each level is inverted twice.
vta_en  ta_en_s  0 $ta_en
vcp_hi  cp_hi_s  0 $cp_hi
vpreset preset_s 0 0
vpump   pump_s   0 {vdd}
xta_en_a  0 vdd ta_en_s  ta_en_b     INVx2_ASAP7_75t_R
xta_en_b  0 vdd ta_en_b  ta_en       INVx2_ASAP7_75t_R
xcp_hi_a  0 vdd cp_hi_s  cp_hi_b     INVx2_ASAP7_75t_R
xcp_hi_b  0 vdd cp_hi_b  cp_hi       INVx2_ASAP7_75t_R
xpreset_a 0 vdd preset_s preset_b    INVx2_ASAP7_75t_R
xpreset_b 0 vdd preset_b preset_en   INVx2_ASAP7_75t_R
xpump_a   0 vdd pump_s   pump_b      INVx2_ASAP7_75t_R
xpump_b   0 vdd pump_b   pump_en     INVx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Reference and divider edges
* ------------------------------------------------------------------------------
* Both paths have a 200 Ohm source and two kit inverters. The divider's
* path ends in a refbuf, which stands for the divider's output stage, so
* the two edges reach the TA with equal delays.
$reference
$divider
rref    ref_src  ref_pad 200
rdiv    div_src  div_pad 200
xref_a  0 vdd ref_pad ref_a  INVx2_ASAP7_75t_R
xref_b  0 vdd ref_a   ref_in INVx2_ASAP7_75t_R
xdiv_a  0 vdd div_pad div_a  INVx2_ASAP7_75t_R
xdiv_b  0 vdd div_a   div_b  INVx2_ASAP7_75t_R
xdiv_out  vdd 0 div_b div refbuf
xdiv_clk  0 vdd div div_clk  BUFx2_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Core, the tracking leaf as the load on vctrl and itrack
* ------------------------------------------------------------------------------
* vmeter carries the pump current alone into vctrl.
xdet    vdd 0 ref_in div ta_en cp_hi preset_en pump_en ref_clk lock_sample vctrl itrack pump_out $detector
vmeter  pump_out vctrl 0
xtrack  vdd 0 vctrl vtrack vdd preset_en itrack track

* ------------------------------------------------------------------------------
* vctrl forcing between points
* ------------------------------------------------------------------------------
* Both filter nodes are pulled to the point while hold is 1, and hold is
* exactly 0 through every settling and measured cycle, so no current flows
* there. vctrl and the zero node start equal, so the filter does not relax
* after the release.
bpoint  point 0 v=$points
bhold   hold  0 v=$hold
bforce  vctrl 0 i=v(hold)*(v(vctrl)-v(point))/5
bzero   xdet.xlf.zero 0 i=v(hold)*(v(xdet.xlf.zero)-v(point))/0.5

* wire loads
cw_ref_pad  ref_pad  0 {cwire}
cw_ref_a    ref_a    0 {cwire}
cw_ref_in   ref_in   0 {cwire}
cw_div_pad  div_pad  0 {cwire}
cw_div_a    div_a    0 {cwire}
cw_div_b    div_b    0 {cwire}
cw_div      div      0 {cwire}
cw_div_clk  div_clk  0 {cwire}
cw_ref_clk  ref_clk  0 {cwire}
cw_lock     lock_sample 0 {cwire}
cw_vctrl    vctrl    0 {cwire}
cw_pump_out pump_out 0 {cwire}
cw_itrack   itrack   0 {cwire}
cw_vtrack   vtrack   0 {cwire}
cw_ta_en    ta_en    0 {cwire}
cw_ta_en_b  ta_en_b  0 {cwire}
cw_cp_hi_b  cp_hi_b  0 {cwire}
cw_preset_b preset_b 0 {cwire}
cw_pump_b   pump_b   0 {cwire}
cw_cp_hi    cp_hi    0 {cwire}
cw_preset   preset_en 0 {cwire}
cw_pump_en  pump_en  0 {cwire}

.options klu rshunt=1e9
.ic v(vctrl)=$start v(xdet.xlf.zero)=$start
$nodeset

.control
set num_threads=1
save $saved
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata $data $saved
.endc
.end
