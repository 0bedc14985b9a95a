* ------------------------------------------------------------------------------
* vco.spice    three-stage banded current-starved ring
* ------------------------------------------------------------------------------

.subckt vco vdd vss vctrl band0 band1 band2 out

* ------------------------------------------------------------------------------
* Band decoder
* ------------------------------------------------------------------------------
* c1..c7 are the thermometer code of band[2:0]. Each segment adds the same
* frequency ratio, so band 0 (all off) is the fastest and band 7 the slowest.
* Note that OA21x2 takes A1 ahead of its supplies.

Xdec1 vss vdd band0 band1 band2 c1       OR3x1_ASAP7_75t_R
Xdec2 vss vdd band2 band1 c2             OR2x2_ASAP7_75t_R
Xdec3 vss vdd band0 band1 band2 c3       AO21x1_ASAP7_75t_R
Xdec4 vss vdd band2 c4                   BUFx2_ASAP7_75t_R
Xdec5 band0 vss vdd band1 band2 c5       OA21x2_ASAP7_75t_R
Xdec6 vss vdd band2 band1 c6             AND2x2_ASAP7_75t_R
Xdec7 vss vdd band0 band1 band2 c7       AND3x1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Starving bias replica
* ------------------------------------------------------------------------------
* vctrl drives one gate only, because it is the loop filter node. Nfloor keeps
* the mirror alive at the bottom of the window and sets how much of the stage
* current vctrl controls.

Nctrl   vp vctrl vss vss nmos_slvt l=40n nfin=14
Nfloor  vp vdd   vss vss nmos_lvt  l=40n nfin=7
Npdiode vp vp    vdd vdd pmos_lvt  l=40n nfin=58
Npmir   vn vp    vdd vdd pmos_lvt  l=40n nfin=58
Nndiode vn vn    vss vss nmos_lvt  l=40n nfin=58

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

Xstage1 vdd vss ring3 ring1 vn vp c1 c2 c3 c4 c5 c6 c7 vco_stage
Xstage2 vdd vss ring1 ring2 vn vp c1 c2 c3 c4 c5 c6 c7 vco_stage
Xstage3 vdd vss ring2 ring3 vn vp c1 c2 c3 c4 c5 c6 c7 vco_stage

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* Sized for about 2 fF of wire plus the first divider cell and the output
* buffer, each about one INVx2 input.

Npout out ring3 vdd vdd pmos_lvt l=20n nfin=4
Nnout out ring3 vss vss nmos_lvt l=20n nfin=4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_ring1 ring1 vss {cwire}
Cw_ring2 ring2 vss {cwire}
Cw_ring3 ring3 vss {cwire}
Cw_vn    vn    vss {cwire}
Cw_vp    vp    vss {cwire}
Cw_c1    c1    vss {cwire}
Cw_c2    c2    vss {cwire}
Cw_c3    c3    vss {cwire}
Cw_c4    c4    vss {cwire}
Cw_c5    c5    vss {cwire}
Cw_c6    c6    vss {cwire}
Cw_c7    c7    vss {cwire}

.ends vco
