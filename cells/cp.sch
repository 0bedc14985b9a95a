v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
cp.sch    four-leg cascoded charge pump, up mirrored from down
------------------------------------------------------------------------------} -400 -510 0 0 0.4 0.4 {}
C {iopin.sym} -400 -330 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -270 0 0 {name=p3 lab=icp}
C {ipin.sym} -400 -210 0 0 {name=p5 lab=up}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=up_b}
C {ipin.sym} -400 -150 0 0 {name=p7 lab=dn}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=dn_b}
C {ipin.sym} -400 -90 0 0 {name=p9 lab=cp_hi}
C {ipin.sym} -400 -60 0 0 {name=p10 lab=pump_en}
C {opin.sym} -400 -30 0 0 {name=p11 lab=out}
T {Reference} -400 -80 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1d lab=icp}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=casn}
C {lab_pin.sym} 20 30 0 1 {name=l1s lab=rn}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vss}
T {replica of a leg switch, in 4 units like it} 180 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N2[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 820 -30 0 1 {name=l2d lab=rn}
C {lab_pin.sym} 780 0 0 0 {name=l2g lab=icp}
C {lab_pin.sym} 820 30 0 1 {name=l2s lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l2b lab=vss}
T {reference sink, 8 of 16 units of 1.25 uA: l=500n for gm/Id near 10; slvt holds icp near 0.39 V for the bias output} 980 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N3[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l3d lab=rn}
C {lab_pin.sym} 1580 0 0 0 {name=l3g lab=icp}
C {lab_pin.sym} 1620 30 0 1 {name=l3s lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l3b lab=vss}
T {reference sink, the other 8 units} 1780 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=N4[3:0] model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2420 -30 0 1 {name=l4d lab=bp}
C {lab_pin.sym} 2380 0 0 0 {name=l4g lab=casn}
C {lab_pin.sym} 2420 30 0 1 {name=l4s lab=un}
C {lab_pin.sym} 2420 0 0 1 {name=l4b lab=vss}
T {replica switch of the down copy, 4 units of 3 fins: its drain sits at bp, below a leg output, so it is wider to bring un up to rn} 2580 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l5d lab=un}
C {lab_pin.sym} -20 160 0 0 {name=l5g lab=icp}
C {lab_pin.sym} 20 190 0 1 {name=l5s lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l5b lab=vss}
T {down copy, 8 of 16 units: the one mirror between dn and up} 180 150 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N6[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 820 130 0 1 {name=l6d lab=un}
C {lab_pin.sym} 780 160 0 0 {name=l6g lab=icp}
C {lab_pin.sym} 820 190 0 1 {name=l6s lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l6b lab=vss}
T {down copy, the other 8 units} 980 150 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=N7[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 130 0 1 {name=l7d lab=bp}
C {lab_pin.sym} 1580 160 0 0 {name=l7g lab=casp}
C {lab_pin.sym} 1620 190 0 1 {name=l7s lab=rp}
C {lab_pin.sym} 1620 160 0 1 {name=l7b lab=vdd}
T {replica of an up switch, in 4 units like it} 1780 150 0 0 0.2 0.2 {}
C {pfet.sym} 2400 160 0 0 {name=N8[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 2420 130 0 1 {name=l8d lab=rp}
C {lab_pin.sym} 2380 160 0 0 {name=l8g lab=bp}
C {lab_pin.sym} 2420 190 0 1 {name=l8s lab=vdd}
C {lab_pin.sym} 2420 160 0 1 {name=l8b lab=vdd}
T {up reference, 8 of 16 units of 1.25 uA: l=250n for gm/Id near 10; slvt lifts bp to give N4 headroom} 2580 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N9[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 20 290 0 1 {name=l9d lab=rp}
C {lab_pin.sym} -20 320 0 0 {name=l9g lab=bp}
C {lab_pin.sym} 20 350 0 1 {name=l9s lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l9b lab=vdd}
T {up reference, the other 8 units} 180 310 0 0 0.2 0.2 {}
T {Cascode gates} -400 400 0 0 0.3 0.3 {}
C {nfet.sym} 0 480 0 0 {name=N10 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 450 0 1 {name=l10d lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l10g lab=icp}
C {lab_pin.sym} 20 510 0 1 {name=l10s lab=casn}
C {lab_pin.sym} 20 480 0 1 {name=l10b lab=vss}
T {start-up: casn and the reference need each other, so icp pulled high lifts casn; off in operation} 180 470 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=N11 model=pmos_slvt l=250n nfin=3}
C {lab_pin.sym} 820 450 0 1 {name=l11d lab=casn}
C {lab_pin.sym} 780 480 0 0 {name=l11g lab=bp}
C {lab_pin.sym} 820 510 0 1 {name=l11s lab=vdd}
C {lab_pin.sym} 820 480 0 1 {name=l11b lab=vdd}
T {three reference units: 3.75 uA into the casn stack} 980 470 0 0 0.2 0.2 {}
C {nfet.sym} 1600 480 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 450 0 1 {name=l12d lab=casn}
C {lab_pin.sym} 1580 480 0 0 {name=l12g lab=casn}
C {lab_pin.sym} 1620 510 0 1 {name=l12s lab=cm}
C {lab_pin.sym} 1620 480 0 1 {name=l12b lab=vss}
T {1.3x switch density: Vgs of a switch} 1780 470 0 0 0.2 0.2 {}
C {nfet.sym} 2400 480 0 0 {name=N13 model=nmos_lvt l=150n nfin=2}
C {lab_pin.sym} 2420 450 0 1 {name=l13d lab=cm}
C {lab_pin.sym} 2380 480 0 0 {name=l13g lab=casn}
C {lab_pin.sym} 2420 510 0 1 {name=l13s lab=vss}
C {lab_pin.sym} 2420 480 0 1 {name=l13b lab=vss}
T {triode foot: sets the sink Vds near 0.15 V} 2580 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=N14 model=nmos_slvt l=500n nfin=2}
C {lab_pin.sym} 20 610 0 1 {name=l14d lab=casp}
C {lab_pin.sym} -20 640 0 0 {name=l14g lab=icp}
C {lab_pin.sym} 20 670 0 1 {name=l14s lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l14b lab=vss}
T {two reference units: 2.5 uA out of the casp stack} 180 630 0 0 0.2 0.2 {}
C {pfet.sym} 800 640 0 0 {name=N15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 610 0 1 {name=l15d lab=casp}
C {lab_pin.sym} 780 640 0 0 {name=l15g lab=casp}
C {lab_pin.sym} 820 670 0 1 {name=l15s lab=cpm}
C {lab_pin.sym} 820 640 0 1 {name=l15b lab=vdd}
T {Vsg of a switch} 980 630 0 0 0.2 0.2 {}
C {pfet.sym} 1600 640 0 0 {name=N16 model=pmos_lvt l=120n nfin=2}
C {lab_pin.sym} 1620 610 0 1 {name=l16d lab=cpm}
C {lab_pin.sym} 1580 640 0 0 {name=l16g lab=casp}
C {lab_pin.sym} 1620 670 0 1 {name=l16s lab=vdd}
C {lab_pin.sym} 1620 640 0 1 {name=l16b lab=vdd}
T {triode foot: sets the source Vsd, 0.09 V at ff to 0.13 V at ss} 1780 630 0 0 0.2 0.2 {}
C {capa.sym} 2400 640 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 2400 610 0 1 {name=c1a lab=casn}
C {lab_pin.sym} 2400 670 0 1 {name=c1b lab=vss}
T {holds casn against driver edges} 2580 630 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=C2 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 0 770 0 1 {name=c2a lab=casp}
C {lab_pin.sym} 0 830 0 1 {name=c2b lab=vdd}
T {holds casp against driver edges} 180 790 0 0 0.2 0.2 {}
T {Legs, 20 uA each} -400 880 0 0 0.3 0.3 {}
C {nfet.sym} 0 960 0 0 {name=N17[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 20 930 0 1 {name=l17d lab=xn1}
C {lab_pin.sym} -20 960 0 0 {name=l17g lab=icp}
C {lab_pin.sym} 20 990 0 1 {name=l17s lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l17b lab=vss}
T {leg 1 sink, 8 of 16 units} 180 950 0 0 0.2 0.2 {}
C {nfet.sym} 800 960 0 0 {name=N18[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 820 930 0 1 {name=l18d lab=xn1}
C {lab_pin.sym} 780 960 0 0 {name=l18g lab=icp}
C {lab_pin.sym} 820 990 0 1 {name=l18s lab=vss}
C {lab_pin.sym} 820 960 0 1 {name=l18b lab=vss}
T {leg 1 sink, the other 8 units} 980 950 0 0 0.2 0.2 {}
C {nfet.sym} 1600 960 0 0 {name=N19[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 930 0 1 {name=l19d lab=out}
C {lab_pin.sym} 1580 960 0 0 {name=l19g lab=dn_on1}
C {lab_pin.sym} 1620 990 0 1 {name=l19s lab=xn1}
C {lab_pin.sym} 1620 960 0 1 {name=l19b lab=vss}
T {switch in 4 units, gate at casn: cascodes the sink, and its offset sets the sink Vds, so it is split like the mirrors} 1780 950 0 0 0.2 0.2 {}
C {nfet.sym} 2400 960 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 930 0 1 {name=l20d lab=vdd}
C {lab_pin.sym} 2380 960 0 0 {name=l20g lab=dn_off1}
C {lab_pin.sym} 2420 990 0 1 {name=l20s lab=xn1}
C {lab_pin.sym} 2420 960 0 1 {name=l20b lab=vss}
T {dummy, dumps to vdd, also when the leg is disabled} 2580 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=N21[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 20 1090 0 1 {name=l21d lab=xp1}
C {lab_pin.sym} -20 1120 0 0 {name=l21g lab=bp}
C {lab_pin.sym} 20 1150 0 1 {name=l21s lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l21b lab=vdd}
T {leg 1 source, 8 of 16 units} 180 1110 0 0 0.2 0.2 {}
C {pfet.sym} 800 1120 0 0 {name=N22[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 820 1090 0 1 {name=l22d lab=xp1}
C {lab_pin.sym} 780 1120 0 0 {name=l22g lab=bp}
C {lab_pin.sym} 820 1150 0 1 {name=l22s lab=vdd}
C {lab_pin.sym} 820 1120 0 1 {name=l22b lab=vdd}
T {leg 1 source, the other 8 units} 980 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1120 0 0 {name=N23[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1090 0 1 {name=l23d lab=out}
C {lab_pin.sym} 1580 1120 0 0 {name=l23g lab=up_on1}
C {lab_pin.sym} 1620 1150 0 1 {name=l23s lab=xp1}
C {lab_pin.sym} 1620 1120 0 1 {name=l23b lab=vdd}
T {switch in 4 units, gate at casp: cascodes the source} 1780 1110 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1120 0 0 {name=N24 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 1090 0 1 {name=l24d lab=vss}
C {lab_pin.sym} 2380 1120 0 0 {name=l24g lab=up_off1}
C {lab_pin.sym} 2420 1150 0 1 {name=l24s lab=xp1}
C {lab_pin.sym} 2420 1120 0 1 {name=l24b lab=vdd}
T {dummy, dumps to vss, also when the leg is disabled} 2580 1110 0 0 0.2 0.2 {}
C {nfet.sym} 0 1280 0 0 {name=N25[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 20 1250 0 1 {name=l25d lab=xn2}
C {lab_pin.sym} -20 1280 0 0 {name=l25g lab=icp}
C {lab_pin.sym} 20 1310 0 1 {name=l25s lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l25b lab=vss}
T {leg 2 sink, 8 of 16 units} 180 1270 0 0 0.2 0.2 {}
C {nfet.sym} 800 1280 0 0 {name=N26[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 820 1250 0 1 {name=l26d lab=xn2}
C {lab_pin.sym} 780 1280 0 0 {name=l26g lab=icp}
C {lab_pin.sym} 820 1310 0 1 {name=l26s lab=vss}
C {lab_pin.sym} 820 1280 0 1 {name=l26b lab=vss}
T {leg 2 sink, the other 8 units} 980 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1280 0 0 {name=N27[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1250 0 1 {name=l27d lab=out}
C {lab_pin.sym} 1580 1280 0 0 {name=l27g lab=dn_on4}
C {lab_pin.sym} 1620 1310 0 1 {name=l27s lab=xn2}
C {lab_pin.sym} 1620 1280 0 1 {name=l27b lab=vss}
T {switch in 4 units} 1780 1270 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1280 0 0 {name=N28 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 1250 0 1 {name=l28d lab=vdd}
C {lab_pin.sym} 2380 1280 0 0 {name=l28g lab=dn_off4}
C {lab_pin.sym} 2420 1310 0 1 {name=l28s lab=xn2}
C {lab_pin.sym} 2420 1280 0 1 {name=l28b lab=vss}
T {dummy, dumps to vdd} 2580 1270 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=N29[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 20 1410 0 1 {name=l29d lab=xp2}
C {lab_pin.sym} -20 1440 0 0 {name=l29g lab=bp}
C {lab_pin.sym} 20 1470 0 1 {name=l29s lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l29b lab=vdd}
T {leg 2 source, 8 of 16 units} 180 1430 0 0 0.2 0.2 {}
C {pfet.sym} 800 1440 0 0 {name=N30[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 820 1410 0 1 {name=l30d lab=xp2}
C {lab_pin.sym} 780 1440 0 0 {name=l30g lab=bp}
C {lab_pin.sym} 820 1470 0 1 {name=l30s lab=vdd}
C {lab_pin.sym} 820 1440 0 1 {name=l30b lab=vdd}
T {leg 2 source, the other 8 units} 980 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1440 0 0 {name=N31[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1410 0 1 {name=l31d lab=out}
C {lab_pin.sym} 1580 1440 0 0 {name=l31g lab=up_on4}
C {lab_pin.sym} 1620 1470 0 1 {name=l31s lab=xp2}
C {lab_pin.sym} 1620 1440 0 1 {name=l31b lab=vdd}
T {switch in 4 units} 1780 1430 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1440 0 0 {name=N32 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 1410 0 1 {name=l32d lab=vss}
C {lab_pin.sym} 2380 1440 0 0 {name=l32g lab=up_off4}
C {lab_pin.sym} 2420 1470 0 1 {name=l32s lab=xp2}
C {lab_pin.sym} 2420 1440 0 1 {name=l32b lab=vdd}
T {dummy, dumps to vss} 2580 1430 0 0 0.2 0.2 {}
C {nfet.sym} 0 1600 0 0 {name=N33[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l33d lab=xn3}
C {lab_pin.sym} -20 1600 0 0 {name=l33g lab=icp}
C {lab_pin.sym} 20 1630 0 1 {name=l33s lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l33b lab=vss}
T {leg 3 sink, 8 of 16 units} 180 1590 0 0 0.2 0.2 {}
C {nfet.sym} 800 1600 0 0 {name=N34[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 820 1570 0 1 {name=l34d lab=xn3}
C {lab_pin.sym} 780 1600 0 0 {name=l34g lab=icp}
C {lab_pin.sym} 820 1630 0 1 {name=l34s lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l34b lab=vss}
T {leg 3 sink, the other 8 units} 980 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1600 0 0 {name=N35[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1570 0 1 {name=l35d lab=out}
C {lab_pin.sym} 1580 1600 0 0 {name=l35g lab=dn_on4}
C {lab_pin.sym} 1620 1630 0 1 {name=l35s lab=xn3}
C {lab_pin.sym} 1620 1600 0 1 {name=l35b lab=vss}
T {switch in 4 units} 1780 1590 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1600 0 0 {name=N36 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 1570 0 1 {name=l36d lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l36g lab=dn_off4}
C {lab_pin.sym} 2420 1630 0 1 {name=l36s lab=xn3}
C {lab_pin.sym} 2420 1600 0 1 {name=l36b lab=vss}
T {dummy, dumps to vdd} 2580 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1760 0 0 {name=N37[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 20 1730 0 1 {name=l37d lab=xp3}
C {lab_pin.sym} -20 1760 0 0 {name=l37g lab=bp}
C {lab_pin.sym} 20 1790 0 1 {name=l37s lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l37b lab=vdd}
T {leg 3 source, 8 of 16 units} 180 1750 0 0 0.2 0.2 {}
C {pfet.sym} 800 1760 0 0 {name=N38[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 820 1730 0 1 {name=l38d lab=xp3}
C {lab_pin.sym} 780 1760 0 0 {name=l38g lab=bp}
C {lab_pin.sym} 820 1790 0 1 {name=l38s lab=vdd}
C {lab_pin.sym} 820 1760 0 1 {name=l38b lab=vdd}
T {leg 3 source, the other 8 units} 980 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1760 0 0 {name=N39[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1730 0 1 {name=l39d lab=out}
C {lab_pin.sym} 1580 1760 0 0 {name=l39g lab=up_on4}
C {lab_pin.sym} 1620 1790 0 1 {name=l39s lab=xp3}
C {lab_pin.sym} 1620 1760 0 1 {name=l39b lab=vdd}
T {switch in 4 units} 1780 1750 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1760 0 0 {name=N40 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 1730 0 1 {name=l40d lab=vss}
C {lab_pin.sym} 2380 1760 0 0 {name=l40g lab=up_off4}
C {lab_pin.sym} 2420 1790 0 1 {name=l40s lab=xp3}
C {lab_pin.sym} 2420 1760 0 1 {name=l40b lab=vdd}
T {dummy, dumps to vss} 2580 1750 0 0 0.2 0.2 {}
C {nfet.sym} 0 1920 0 0 {name=N41[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 20 1890 0 1 {name=l41d lab=xn4}
C {lab_pin.sym} -20 1920 0 0 {name=l41g lab=icp}
C {lab_pin.sym} 20 1950 0 1 {name=l41s lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l41b lab=vss}
T {leg 4 sink, 8 of 16 units} 180 1910 0 0 0.2 0.2 {}
C {nfet.sym} 800 1920 0 0 {name=N42[7:0] model=nmos_slvt l=500n nfin=1}
C {lab_pin.sym} 820 1890 0 1 {name=l42d lab=xn4}
C {lab_pin.sym} 780 1920 0 0 {name=l42g lab=icp}
C {lab_pin.sym} 820 1950 0 1 {name=l42s lab=vss}
C {lab_pin.sym} 820 1920 0 1 {name=l42b lab=vss}
T {leg 4 sink, the other 8 units} 980 1910 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1920 0 0 {name=N43[3:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1890 0 1 {name=l43d lab=out}
C {lab_pin.sym} 1580 1920 0 0 {name=l43g lab=dn_on4}
C {lab_pin.sym} 1620 1950 0 1 {name=l43s lab=xn4}
C {lab_pin.sym} 1620 1920 0 1 {name=l43b lab=vss}
T {switch in 4 units} 1780 1910 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1920 0 0 {name=N44 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 1890 0 1 {name=l44d lab=vdd}
C {lab_pin.sym} 2380 1920 0 0 {name=l44g lab=dn_off4}
C {lab_pin.sym} 2420 1950 0 1 {name=l44s lab=xn4}
C {lab_pin.sym} 2420 1920 0 1 {name=l44b lab=vss}
T {dummy, dumps to vdd} 2580 1910 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=N45[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 20 2050 0 1 {name=l45d lab=xp4}
C {lab_pin.sym} -20 2080 0 0 {name=l45g lab=bp}
C {lab_pin.sym} 20 2110 0 1 {name=l45s lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l45b lab=vdd}
T {leg 4 source, 8 of 16 units} 180 2070 0 0 0.2 0.2 {}
C {pfet.sym} 800 2080 0 0 {name=N46[7:0] model=pmos_slvt l=250n nfin=1}
C {lab_pin.sym} 820 2050 0 1 {name=l46d lab=xp4}
C {lab_pin.sym} 780 2080 0 0 {name=l46g lab=bp}
C {lab_pin.sym} 820 2110 0 1 {name=l46s lab=vdd}
C {lab_pin.sym} 820 2080 0 1 {name=l46b lab=vdd}
T {leg 4 source, the other 8 units} 980 2070 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2080 0 0 {name=N47[3:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2050 0 1 {name=l47d lab=out}
C {lab_pin.sym} 1580 2080 0 0 {name=l47g lab=up_on4}
C {lab_pin.sym} 1620 2110 0 1 {name=l47s lab=xp4}
C {lab_pin.sym} 1620 2080 0 1 {name=l47b lab=vdd}
T {switch in 4 units} 1780 2070 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2080 0 0 {name=N48 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 2050 0 1 {name=l48d lab=vss}
C {lab_pin.sym} 2380 2080 0 0 {name=l48g lab=up_off4}
C {lab_pin.sym} 2420 2110 0 1 {name=l48s lab=xp4}
C {lab_pin.sym} 2420 2080 0 1 {name=l48b lab=vdd}
T {dummy, dumps to vss} 2580 2070 0 0 0.2 0.2 {}
T {Switch drivers} -400 2160 0 0 0.3 0.3 {}
C {pfet.sym} 0 2240 0 0 {name=N49 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 2210 0 1 {name=l49d lab=dn_on1}
C {lab_pin.sym} -20 2240 0 0 {name=l49g lab=dn_b}
C {lab_pin.sym} 20 2270 0 1 {name=l49s lab=sd1}
C {lab_pin.sym} 20 2240 0 1 {name=l49b lab=vdd}
T {slvt: on before the dummy is off} 180 2230 0 0 0.2 0.2 {}
C {nfet.sym} 800 2240 0 0 {name=N50 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2210 0 1 {name=l50d lab=dn_on1}
C {lab_pin.sym} 780 2240 0 0 {name=l50g lab=dn_b}
C {lab_pin.sym} 820 2270 0 1 {name=l50s lab=vss}
C {lab_pin.sym} 820 2240 0 1 {name=l50b lab=vss}
T {rvt, small: slow to turn off} 980 2230 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2240 0 0 {name=N51 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 2210 0 1 {name=l51d lab=dn_off1}
C {lab_pin.sym} 1580 2240 0 0 {name=l51g lab=dn}
C {lab_pin.sym} 1620 2270 0 1 {name=l51s lab=casn}
C {lab_pin.sym} 1620 2240 0 1 {name=l51b lab=vdd}
T {slvt: on before the switch is off} 1780 2230 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2240 0 0 {name=N52 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 2210 0 1 {name=l52d lab=dn_off1}
C {lab_pin.sym} 2380 2240 0 0 {name=l52g lab=pump_en}
C {lab_pin.sym} 2420 2270 0 1 {name=l52s lab=casn}
C {lab_pin.sym} 2420 2240 0 1 {name=l52b lab=vdd}
T {NAND: pump off keeps the dummy on} 2580 2230 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N53 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l53d lab=dn_off1}
C {lab_pin.sym} -20 2400 0 0 {name=l53g lab=dn}
C {lab_pin.sym} 20 2430 0 1 {name=l53s lab=nx1}
C {lab_pin.sym} 20 2400 0 1 {name=l53b lab=vss}
T {rvt, small: slow to turn off} 180 2390 0 0 0.2 0.2 {}
C {nfet.sym} 800 2400 0 0 {name=N54 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2370 0 1 {name=l54d lab=nx1}
C {lab_pin.sym} 780 2400 0 0 {name=l54g lab=pump_en}
C {lab_pin.sym} 820 2430 0 1 {name=l54s lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l54b lab=vss}
T {NAND foot} 980 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2400 0 0 {name=N55 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 2370 0 1 {name=l55d lab=up_on1}
C {lab_pin.sym} 1580 2400 0 0 {name=l55g lab=up}
C {lab_pin.sym} 1620 2430 0 1 {name=l55s lab=vdd}
C {lab_pin.sym} 1620 2400 0 1 {name=l55b lab=vdd}
T {rvt, small: slow to turn off} 1780 2390 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2400 0 0 {name=N56 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2420 2370 0 1 {name=l56d lab=up_on1}
C {lab_pin.sym} 2380 2400 0 0 {name=l56g lab=up}
C {lab_pin.sym} 2420 2430 0 1 {name=l56s lab=su1}
C {lab_pin.sym} 2420 2400 0 1 {name=l56b lab=vss}
T {slvt: on before the dummy is off} 2580 2390 0 0 0.2 0.2 {}
C {pfet.sym} 0 2560 0 0 {name=N57 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 2530 0 1 {name=l57d lab=up_off1}
C {lab_pin.sym} -20 2560 0 0 {name=l57g lab=up_b}
C {lab_pin.sym} 20 2590 0 1 {name=l57s lab=px1}
C {lab_pin.sym} 20 2560 0 1 {name=l57b lab=vdd}
T {rvt, small: slow to turn off} 180 2550 0 0 0.2 0.2 {}
C {pfet.sym} 800 2560 0 0 {name=N58 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2530 0 1 {name=l58d lab=px1}
C {lab_pin.sym} 780 2560 0 0 {name=l58g lab=en1_b}
C {lab_pin.sym} 820 2590 0 1 {name=l58s lab=vdd}
C {lab_pin.sym} 820 2560 0 1 {name=l58b lab=vdd}
T {NOR head} 980 2550 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2560 0 0 {name=N59 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 2530 0 1 {name=l59d lab=up_off1}
C {lab_pin.sym} 1580 2560 0 0 {name=l59g lab=up_b}
C {lab_pin.sym} 1620 2590 0 1 {name=l59s lab=casp}
C {lab_pin.sym} 1620 2560 0 1 {name=l59b lab=vss}
T {slvt: on before the switch is off} 1780 2550 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2560 0 0 {name=N60 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2420 2530 0 1 {name=l60d lab=up_off1}
C {lab_pin.sym} 2380 2560 0 0 {name=l60g lab=en1_b}
C {lab_pin.sym} 2420 2590 0 1 {name=l60s lab=casp}
C {lab_pin.sym} 2420 2560 0 1 {name=l60b lab=vss}
T {NOR: pump off keeps the dummy on} 2580 2550 0 0 0.2 0.2 {}
C {pfet.sym} 0 2720 0 0 {name=N61 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 20 2690 0 1 {name=l61d lab=dn_on4}
C {lab_pin.sym} -20 2720 0 0 {name=l61g lab=dn_b}
C {lab_pin.sym} 20 2750 0 1 {name=l61s lab=sd4}
C {lab_pin.sym} 20 2720 0 1 {name=l61b lab=vdd}
T {slvt: on before the dummy is off} 180 2710 0 0 0.2 0.2 {}
C {nfet.sym} 800 2720 0 0 {name=N62 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 2690 0 1 {name=l62d lab=dn_on4}
C {lab_pin.sym} 780 2720 0 0 {name=l62g lab=dn_b}
C {lab_pin.sym} 820 2750 0 1 {name=l62s lab=vss}
C {lab_pin.sym} 820 2720 0 1 {name=l62b lab=vss}
T {rvt, small: slow to turn off} 980 2710 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2720 0 0 {name=N63 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 1620 2690 0 1 {name=l63d lab=dn_off4}
C {lab_pin.sym} 1580 2720 0 0 {name=l63g lab=dn}
C {lab_pin.sym} 1620 2750 0 1 {name=l63s lab=casn}
C {lab_pin.sym} 1620 2720 0 1 {name=l63b lab=vdd}
T {slvt: on before the switch is off} 1780 2710 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2720 0 0 {name=N64 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2420 2690 0 1 {name=l64d lab=dn_off4}
C {lab_pin.sym} 2380 2720 0 0 {name=l64g lab=en4}
C {lab_pin.sym} 2420 2750 0 1 {name=l64s lab=casn}
C {lab_pin.sym} 2420 2720 0 1 {name=l64b lab=vdd}
T {NAND: legs 2 to 4 off keep their dummies on} 2580 2710 0 0 0.2 0.2 {}
C {nfet.sym} 0 2880 0 0 {name=N65 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 2850 0 1 {name=l65d lab=dn_off4}
C {lab_pin.sym} -20 2880 0 0 {name=l65g lab=dn}
C {lab_pin.sym} 20 2910 0 1 {name=l65s lab=nx4}
C {lab_pin.sym} 20 2880 0 1 {name=l65b lab=vss}
T {rvt, small: slow to turn off} 180 2870 0 0 0.2 0.2 {}
C {nfet.sym} 800 2880 0 0 {name=N66 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 2850 0 1 {name=l66d lab=nx4}
C {lab_pin.sym} 780 2880 0 0 {name=l66g lab=en4}
C {lab_pin.sym} 820 2910 0 1 {name=l66s lab=vss}
C {lab_pin.sym} 820 2880 0 1 {name=l66b lab=vss}
T {NAND foot} 980 2870 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2880 0 0 {name=N67 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 2850 0 1 {name=l67d lab=up_on4}
C {lab_pin.sym} 1580 2880 0 0 {name=l67g lab=up}
C {lab_pin.sym} 1620 2910 0 1 {name=l67s lab=vdd}
C {lab_pin.sym} 1620 2880 0 1 {name=l67b lab=vdd}
T {rvt, small: slow to turn off} 1780 2870 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2880 0 0 {name=N68 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 2420 2850 0 1 {name=l68d lab=up_on4}
C {lab_pin.sym} 2380 2880 0 0 {name=l68g lab=up}
C {lab_pin.sym} 2420 2910 0 1 {name=l68s lab=su4}
C {lab_pin.sym} 2420 2880 0 1 {name=l68b lab=vss}
T {slvt: on before the dummy is off} 2580 2870 0 0 0.2 0.2 {}
C {pfet.sym} 0 3040 0 0 {name=N69 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 3010 0 1 {name=l69d lab=up_off4}
C {lab_pin.sym} -20 3040 0 0 {name=l69g lab=up_b}
C {lab_pin.sym} 20 3070 0 1 {name=l69s lab=px4}
C {lab_pin.sym} 20 3040 0 1 {name=l69b lab=vdd}
T {rvt, small: slow to turn off} 180 3030 0 0 0.2 0.2 {}
C {pfet.sym} 800 3040 0 0 {name=N70 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 3010 0 1 {name=l70d lab=px4}
C {lab_pin.sym} 780 3040 0 0 {name=l70g lab=en4_b}
C {lab_pin.sym} 820 3070 0 1 {name=l70s lab=vdd}
C {lab_pin.sym} 820 3040 0 1 {name=l70b lab=vdd}
T {NOR head} 980 3030 0 0 0.2 0.2 {}
C {nfet.sym} 1600 3040 0 0 {name=N71 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 1620 3010 0 1 {name=l71d lab=up_off4}
C {lab_pin.sym} 1580 3040 0 0 {name=l71g lab=up_b}
C {lab_pin.sym} 1620 3070 0 1 {name=l71s lab=casp}
C {lab_pin.sym} 1620 3040 0 1 {name=l71b lab=vss}
T {slvt: on before the switch is off} 1780 3030 0 0 0.2 0.2 {}
C {nfet.sym} 2400 3040 0 0 {name=N72 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2420 3010 0 1 {name=l72d lab=up_off4}
C {lab_pin.sym} 2380 3040 0 0 {name=l72g lab=en4_b}
C {lab_pin.sym} 2420 3070 0 1 {name=l72s lab=casp}
C {lab_pin.sym} 2420 3040 0 1 {name=l72b lab=vss}
T {NOR: legs 2 to 4 off keep their dummies on} 2580 3030 0 0 0.2 0.2 {}
T {Leg enables} -400 3120 0 0 0.3 0.3 {}
C {pfet.sym} 0 3200 0 0 {name=N73 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3170 0 1 {name=l73d lab=en1_b}
C {lab_pin.sym} -20 3200 0 0 {name=l73g lab=pump_en}
C {lab_pin.sym} 20 3230 0 1 {name=l73s lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l73b lab=vdd}
T {leg 1 enable} 180 3190 0 0 0.2 0.2 {}
C {nfet.sym} 800 3200 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 3170 0 1 {name=l74d lab=en1_b}
C {lab_pin.sym} 780 3200 0 0 {name=l74g lab=pump_en}
C {lab_pin.sym} 820 3230 0 1 {name=l74s lab=vss}
C {lab_pin.sym} 820 3200 0 1 {name=l74b lab=vss}
T {leg 1 enable} 980 3190 0 0 0.2 0.2 {}
C {pfet.sym} 1600 3200 0 0 {name=N75 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 3170 0 1 {name=l75d lab=en4_b}
C {lab_pin.sym} 1580 3200 0 0 {name=l75g lab=pump_en}
C {lab_pin.sym} 1620 3230 0 1 {name=l75s lab=vdd}
C {lab_pin.sym} 1620 3200 0 1 {name=l75b lab=vdd}
T {legs 2 to 4: pump_en and cp_hi} 1780 3190 0 0 0.2 0.2 {}
C {pfet.sym} 2400 3200 0 0 {name=N76 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 3170 0 1 {name=l76d lab=en4_b}
C {lab_pin.sym} 2380 3200 0 0 {name=l76g lab=cp_hi}
C {lab_pin.sym} 2420 3230 0 1 {name=l76s lab=vdd}
C {lab_pin.sym} 2420 3200 0 1 {name=l76b lab=vdd}
T {legs 2 to 4: pump_en and cp_hi} 2580 3190 0 0 0.2 0.2 {}
C {nfet.sym} 0 3360 0 0 {name=N77 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3330 0 1 {name=l77d lab=en4_b}
C {lab_pin.sym} -20 3360 0 0 {name=l77g lab=pump_en}
C {lab_pin.sym} 20 3390 0 1 {name=l77s lab=nand_x}
C {lab_pin.sym} 20 3360 0 1 {name=l77b lab=vss}
T {legs 2 to 4: pump_en and cp_hi} 180 3350 0 0 0.2 0.2 {}
C {nfet.sym} 800 3360 0 0 {name=N78 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 3330 0 1 {name=l78d lab=nand_x}
C {lab_pin.sym} 780 3360 0 0 {name=l78g lab=cp_hi}
C {lab_pin.sym} 820 3390 0 1 {name=l78s lab=vss}
C {lab_pin.sym} 820 3360 0 1 {name=l78b lab=vss}
T {legs 2 to 4: pump_en and cp_hi} 980 3350 0 0 0.2 0.2 {}
C {pfet.sym} 1600 3360 0 0 {name=N79 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 3330 0 1 {name=l79d lab=en4}
C {lab_pin.sym} 1580 3360 0 0 {name=l79g lab=en4_b}
C {lab_pin.sym} 1620 3390 0 1 {name=l79s lab=vdd}
C {lab_pin.sym} 1620 3360 0 1 {name=l79b lab=vdd}
T {2 fins: also drives the NAND gates} 1780 3350 0 0 0.2 0.2 {}
C {nfet.sym} 2400 3360 0 0 {name=N80 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 3330 0 1 {name=l80d lab=en4}
C {lab_pin.sym} 2380 3360 0 0 {name=l80g lab=en4_b}
C {lab_pin.sym} 2420 3390 0 1 {name=l80s lab=vss}
C {lab_pin.sym} 2420 3360 0 1 {name=l80b lab=vss}
T {2 fins: also drives the NAND gates} 2580 3350 0 0 0.2 0.2 {}
C {nfet.sym} 0 3520 0 0 {name=N81 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3490 0 1 {name=l81d lab=sn1}
C {lab_pin.sym} -20 3520 0 0 {name=l81g lab=vdd}
C {lab_pin.sym} 20 3550 0 1 {name=l81s lab=casn}
C {lab_pin.sym} 20 3520 0 1 {name=l81b lab=vss}
T {always on: RC from casn, holds sn1 at casn} 180 3510 0 0 0.2 0.2 {}
C {pfet.sym} 800 3520 0 0 {name=N82 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 3490 0 1 {name=l82d lab=sn1}
C {lab_pin.sym} 780 3520 0 0 {name=l82g lab=vss}
C {lab_pin.sym} 820 3550 0 1 {name=l82s lab=casn}
C {lab_pin.sym} 820 3520 0 1 {name=l82b lab=vdd}
T {always on} 980 3510 0 0 0.2 0.2 {}
C {pfet.sym} 1600 3520 0 0 {name=N83 model=pmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1620 3490 0 1 {name=l83d lab=sd1}
C {lab_pin.sym} 1580 3520 0 0 {name=l83g lab=en1_b}
C {lab_pin.sym} 1620 3550 0 1 {name=l83s lab=sn1}
C {lab_pin.sym} 1620 3520 0 1 {name=l83b lab=vdd}
T {leg enable in series: sn1 stays charged while off, so pump_en takes no charge from casn. Four times the driver, because at twice it dn came 0.6% short of up} 1780 3510 0 0 0.2 0.2 {}
C {nfet.sym} 2400 3520 0 0 {name=N84 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 3490 0 1 {name=l84d lab=sp1}
C {lab_pin.sym} 2380 3520 0 0 {name=l84g lab=vdd}
C {lab_pin.sym} 2420 3550 0 1 {name=l84s lab=casp}
C {lab_pin.sym} 2420 3520 0 1 {name=l84b lab=vss}
T {always on: RC from casp, holds sp1 at casp} 2580 3510 0 0 0.2 0.2 {}
C {pfet.sym} 0 3680 0 0 {name=N85 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3650 0 1 {name=l85d lab=sp1}
C {lab_pin.sym} -20 3680 0 0 {name=l85g lab=vss}
C {lab_pin.sym} 20 3710 0 1 {name=l85s lab=casp}
C {lab_pin.sym} 20 3680 0 1 {name=l85b lab=vdd}
T {always on} 180 3670 0 0 0.2 0.2 {}
C {nfet.sym} 800 3680 0 0 {name=N86 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 820 3650 0 1 {name=l86d lab=su1}
C {lab_pin.sym} 780 3680 0 0 {name=l86g lab=pump_en}
C {lab_pin.sym} 820 3710 0 1 {name=l86s lab=sp1}
C {lab_pin.sym} 820 3680 0 1 {name=l86b lab=vss}
T {leg enable in series, twice the driver: sp1 stays charged while off, so pump_en takes no charge from casp} 980 3670 0 0 0.2 0.2 {}
C {nfet.sym} 1600 3680 0 0 {name=N87 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 3650 0 1 {name=l87d lab=dn_on1}
C {lab_pin.sym} 1580 3680 0 0 {name=l87g lab=en1_b}
C {lab_pin.sym} 1620 3710 0 1 {name=l87s lab=vss}
C {lab_pin.sym} 1620 3680 0 1 {name=l87b lab=vss}
T {holds the switch off, else its gate floats} 1780 3670 0 0 0.2 0.2 {}
C {pfet.sym} 2400 3680 0 0 {name=N88 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 3650 0 1 {name=l88d lab=up_on1}
C {lab_pin.sym} 2380 3680 0 0 {name=l88g lab=pump_en}
C {lab_pin.sym} 2420 3710 0 1 {name=l88s lab=vdd}
C {lab_pin.sym} 2420 3680 0 1 {name=l88b lab=vdd}
T {holds the switch off, else its gate floats} 2580 3670 0 0 0.2 0.2 {}
C {nfet.sym} 0 3840 0 0 {name=N89 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3810 0 1 {name=l89d lab=sn4}
C {lab_pin.sym} -20 3840 0 0 {name=l89g lab=vdd}
C {lab_pin.sym} 20 3870 0 1 {name=l89s lab=casn}
C {lab_pin.sym} 20 3840 0 1 {name=l89b lab=vss}
T {always on: RC from casn, holds sn4 at casn} 180 3830 0 0 0.2 0.2 {}
C {pfet.sym} 800 3840 0 0 {name=N90 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 3810 0 1 {name=l90d lab=sn4}
C {lab_pin.sym} 780 3840 0 0 {name=l90g lab=vss}
C {lab_pin.sym} 820 3870 0 1 {name=l90s lab=casn}
C {lab_pin.sym} 820 3840 0 1 {name=l90b lab=vdd}
T {always on} 980 3830 0 0 0.2 0.2 {}
C {pfet.sym} 1600 3840 0 0 {name=N91 model=pmos_slvt l=20n nfin=72}
C {lab_pin.sym} 1620 3810 0 1 {name=l91d lab=sd4}
C {lab_pin.sym} 1580 3840 0 0 {name=l91g lab=en4_b}
C {lab_pin.sym} 1620 3870 0 1 {name=l91s lab=sn4}
C {lab_pin.sym} 1620 3840 0 1 {name=l91b lab=vdd}
T {legs 2 to 4 enable in series, four times the driver: sn4 stays charged while off} 1780 3830 0 0 0.2 0.2 {}
C {nfet.sym} 2400 3840 0 0 {name=N92 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 3810 0 1 {name=l92d lab=sp4}
C {lab_pin.sym} 2380 3840 0 0 {name=l92g lab=vdd}
C {lab_pin.sym} 2420 3870 0 1 {name=l92s lab=casp}
C {lab_pin.sym} 2420 3840 0 1 {name=l92b lab=vss}
T {always on: RC from casp, holds sp4 at casp} 2580 3830 0 0 0.2 0.2 {}
C {pfet.sym} 0 4000 0 0 {name=N93 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3970 0 1 {name=l93d lab=sp4}
C {lab_pin.sym} -20 4000 0 0 {name=l93g lab=vss}
C {lab_pin.sym} 20 4030 0 1 {name=l93s lab=casp}
C {lab_pin.sym} 20 4000 0 1 {name=l93b lab=vdd}
T {always on} 180 3990 0 0 0.2 0.2 {}
C {nfet.sym} 800 4000 0 0 {name=N94 model=nmos_slvt l=20n nfin=36}
C {lab_pin.sym} 820 3970 0 1 {name=l94d lab=su4}
C {lab_pin.sym} 780 4000 0 0 {name=l94g lab=en4}
C {lab_pin.sym} 820 4030 0 1 {name=l94s lab=sp4}
C {lab_pin.sym} 820 4000 0 1 {name=l94b lab=vss}
T {legs 2 to 4 enable in series, twice the driver: sp4 stays charged while off} 980 3990 0 0 0.2 0.2 {}
C {nfet.sym} 1600 4000 0 0 {name=N95 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 3970 0 1 {name=l95d lab=dn_on4}
C {lab_pin.sym} 1580 4000 0 0 {name=l95g lab=en4_b}
C {lab_pin.sym} 1620 4030 0 1 {name=l95s lab=vss}
C {lab_pin.sym} 1620 4000 0 1 {name=l95b lab=vss}
T {holds the switches off, else their gates float} 1780 3990 0 0 0.2 0.2 {}
C {pfet.sym} 2400 4000 0 0 {name=N96 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 3970 0 1 {name=l96d lab=up_on4}
C {lab_pin.sym} 2380 4000 0 0 {name=l96g lab=en4}
C {lab_pin.sym} 2420 4030 0 1 {name=l96s lab=vdd}
C {lab_pin.sym} 2420 4000 0 1 {name=l96b lab=vdd}
T {holds the switches off, else their gates float} 2580 3990 0 0 0.2 0.2 {}
C {capa.sym} 0 4160 0 0 {name=C3 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 0 4130 0 1 {name=c3a lab=sn1}
C {lab_pin.sym} 0 4190 0 1 {name=c3b lab=vss}
T {driver supply} 180 4150 0 0 0.2 0.2 {}
C {capa.sym} 800 4160 0 0 {name=C4 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 800 4130 0 1 {name=c4a lab=sn4}
C {lab_pin.sym} 800 4190 0 1 {name=c4b lab=vss}
T {driver supply} 980 4150 0 0 0.2 0.2 {}
C {capa.sym} 1600 4160 0 0 {name=C5 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 1600 4130 0 1 {name=c5a lab=sp1}
C {lab_pin.sym} 1600 4190 0 1 {name=c5b lab=vdd}
T {driver supply} 1780 4150 0 0 0.2 0.2 {}
C {capa.sym} 2400 4160 0 0 {name=C6 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 2400 4130 0 1 {name=c6a lab=sp4}
C {lab_pin.sym} 2400 4190 0 1 {name=c6b lab=vdd}
T {driver supply} 2580 4150 0 0 0.2 0.2 {}
