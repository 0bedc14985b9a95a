* ------------------------------------------------------------------------------
* vco.spice    three-stage banded current-starved ring
* ------------------------------------------------------------------------------

.subckt vco vdd vss vctrl band0 band1 band2 out vtrack

* ------------------------------------------------------------------------------
* Band decoder
* ------------------------------------------------------------------------------
* c1..c7 are the thermometer code of band[2:0]. Each segment adds the same
* frequency ratio, so band 0 (all off) is the fastest and band 7 the slowest.
* Note that OA21x2 takes A1 ahead of its supplies. The codes change only at a
* band step, and every line is the smallest kit cell of its function.

* c1, band 1 and up
Xdec1 vss vdd band0 band1 band2 c1       OR3x1_ASAP7_75t_R
* c2, band 2 and up
Xdec2 vss vdd band2 band1 c2             OR2x2_ASAP7_75t_R
* c3, band 3 and up
Xdec3 vss vdd band0 band1 band2 c3       AO21x1_ASAP7_75t_R
* c4, band 4 and up
Xdec4 vss vdd band2 c4                   BUFx2_ASAP7_75t_R
* c5, band 5 and up
Xdec5 band0 vss vdd band1 band2 c5       OA21x2_ASAP7_75t_R
* c6, band 6 and up
Xdec6 vss vdd band2 band1 c6             AND2x2_ASAP7_75t_R
* c7, band 7 only
Xdec7 vss vdd band0 band1 band2 c7       AND3x1_ASAP7_75t_R

* ------------------------------------------------------------------------------
* Starving bias replica
* ------------------------------------------------------------------------------
* vctrl drives one gate only, because it is the loop filter node. vtrack, from
* the tracking path, drives a second starving device beside it and is preset
* to vdd/2. At a fixed current the stages slow by about 17% from -40 C to
* 125 C, most of it in the unstarved leg. Ntrack is an rvt device near its
* threshold at the preset, so its current rises steeply with temperature and
* the preset point drifts only 5 to 6% at ss and ff. The tracking range is
* lopsided, because Ntrack turns off below the preset. At ss and 125 C, band
* 3 spans -24% to +38% of its preset frequency with vtrack from 0.1 V to
* vdd - 0.1 V and vctrl within 60 mV of the centre. There is no floor device.
* The unstarved leg keeps the ring running with the replica off, and a floor
* would raise the lowest cold frequency that a band chosen hot must reach.

* the only gate on vctrl; 10 fins hold Kvco near its earlier value
Nctrl   vp vctrl  vss vss nmos_slvt l=40n nfin=10
* 96 fins rvt: most of the replica current at the preset, rising with temperature
Ntrack  vp vtrack vss vss nmos_rvt  l=40n nfin=96
* 58 fins: 1/8 of the stage's 460-fin PMOS, keeps the replica current low
Npdiode vp vp    vdd vdd pmos_lvt  l=40n nfin=58
* 58 fins: same as Npdiode, carries the vp current into Nndiode 1:1
Npmir   vn vp    vdd vdd pmos_lvt  l=40n nfin=58
* 58 fins: 1/8 of the stage's 460-fin NMOS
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

* 4 fins: wire, first div23 cell and outbuf input
Npout out ring3 vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: same as Npout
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
