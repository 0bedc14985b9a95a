v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
vco_stage.sch    starved ring stage with band capacitors
------------------------------------------------------------------------------} 0 -780 0 0 0.4 0.4 {}
C {iopin.sym} 0 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 260 0 0 {name=p3 lab=in}
C {opin.sym} 3580 260 0 0 {name=p4 lab=out}
C {ipin.sym} 0 -580 0 0 {name=p5 lab=vn}
C {ipin.sym} 0 -550 0 0 {name=p6 lab=vp}
C {ipin.sym} 0 -520 0 0 {name=p7 lab=c1}
C {ipin.sym} 0 -490 0 0 {name=p8 lab=c2}
C {ipin.sym} 0 -460 0 0 {name=p9 lab=c3}
C {ipin.sym} 0 -430 0 0 {name=p10 lab=c4}
C {ipin.sym} 0 -400 0 0 {name=p11 lab=c5}
C {ipin.sym} 0 -370 0 0 {name=p12 lab=c6}
C {ipin.sym} 0 -340 0 0 {name=p13 lab=c7}
N 0 260 100 260 {lab=in}
N 100 0 100 520 {lab=in}
N 100 0 180 0 {lab=in}
N 100 520 180 520 {lab=in}
N 800 0 800 520 {lab=out}
N 800 260 3580 260 {lab=out}
T {Fixed leg} 200 -200 0 0 0.3 0.3 {}
N 180 -60 180 60 {lab=in}
N 220 -30 220 30 {lab=out}
N 220 0 800 0 {lab=out}
N 220 -110 220 -90 {lab=vdd}
N 220 90 220 110 {lab=vss}
C {lab_pin.sym} 220 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 110 0 1 {name=l2 lab=vss}
C {pfet.sym} 200 -60 2 1 {name=N1 model=pmos_lvt l=40n nfin=230}
C {lab_pin.sym} 220 -60 0 1 {name=l3 lab=vdd}
T {230 fins: unstarved pull-up, its share holds the tuning span near 19%} 240 -85 0 0 0.2 0.2 {}
C {nfet.sym} 200 60 0 0 {name=N2 model=nmos_lvt l=40n nfin=230}
C {lab_pin.sym} 220 60 0 1 {name=l4 lab=vss}
T {230 fins: unstarved pull-down, as N1} 240 35 0 0 0.2 0.2 {}
T {Starved leg} 240 280 0 0 0.3 0.3 {}
N 180 460 180 580 {lab=in}
N 220 400 220 430 {lab=pa}
N 220 490 220 550 {lab=out}
N 220 520 800 520 {lab=out}
N 220 610 220 640 {lab=nb}
N 220 320 220 340 {lab=vdd}
N 220 700 220 720 {lab=vss}
C {lab_wire.sym} 220 415 0 1 {name=l5 lab=pa}
C {lab_wire.sym} 220 625 0 1 {name=l6 lab=nb}
C {lab_pin.sym} 220 320 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 720 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 370 2 1 {name=N3 model=pmos_lvt l=40n nfin=460}
C {lab_pin.sym} 180 370 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 220 370 0 1 {name=l10 lab=vdd}
T {460 fins: 8:1 mirror of the replica} 240 345 0 0 0.2 0.2 {}
C {pfet.sym} 200 460 2 1 {name=N4 model=pmos_lvt l=40n nfin=460}
C {lab_pin.sym} 220 460 0 1 {name=l11 lab=vdd}
T {460 fins: twice the fixed leg, ring sized for about 4 mW} 240 435 0 0 0.2 0.2 {}
C {nfet.sym} 200 580 0 0 {name=N5 model=nmos_lvt l=40n nfin=460}
C {lab_pin.sym} 220 580 0 1 {name=l12 lab=vss}
T {460 fins: as N4} 240 555 0 0 0.2 0.2 {}
C {nfet.sym} 200 670 0 0 {name=N6 model=nmos_lvt l=40n nfin=460}
C {lab_pin.sym} 180 670 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 220 670 0 1 {name=l14 lab=vss}
T {460 fins: 8:1 mirror of the replica} 240 645 0 0 0.2 0.2 {}
T {Fixed load} 880 60 0 0 0.3 0.3 {}
N 900 180 900 260 {lab=out}
N 900 260 900 340 {lab=out}
N 940 130 940 150 {lab=vdd}
N 940 150 940 210 {lab=vdd}
N 940 310 940 370 {lab=vss}
N 940 370 940 390 {lab=vss}
C {lab_pin.sym} 940 130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 940 390 0 1 {name=l16 lab=vss}
C {pfet.sym} 920 180 0 0 {name=N7 model=pmos_lvt l=40n nfin=900}
T {900 fins: MOS capacitor, puts band 0 at the window centre 5.4% above 6.875 GHz at ss} 970 165 0 0 0.2 0.2 {}
C {nfet.sym} 920 340 0 0 {name=N8 model=nmos_lvt l=40n nfin=900}
T {900 fins: pairs N7 for a flat C over the swing} 970 325 0 0 0.2 0.2 {}
T {Band segments} 1300 60 0 0 0.3 0.3 {}
T {A segment is in when its c input is high. The switch passes at most about vdd - Vth,
so the pmos capacitor to vdd stays inverted over most of the swing.} 1300 110 0 0 0.2 0.2 {}
N 1320 260 1320 290 {lab=out}
N 1320 350 1320 410 {lab=m1}
N 1360 380 1360 440 {lab=vdd}
N 1360 440 1360 460 {lab=vdd}
C {lab_wire.sym} 1320 380 0 0 {name=l17 lab=m1}
C {lab_pin.sym} 1360 460 0 1 {name=l18 lab=vdd}
C {nfet.sym} 1300 320 0 0 {name=N9 model=nmos_lvt l=20n nfin=100}
C {lab_pin.sym} 1280 320 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 1320 320 0 1 {name=l20 lab=vss}
T {100 fins: one switch fin per five capacitor fins, low series R} 1350 285 0 0 0.2 0.2 {}
C {pfet.sym} 1340 410 0 0 {name=N10 model=pmos_lvt l=40n nfin=500}
T {500 fins: step 1, 11% lower frequency} 1390 395 0 0 0.2 0.2 {}
N 1680 260 1680 290 {lab=out}
N 1680 350 1680 410 {lab=m2}
N 1720 380 1720 440 {lab=vdd}
N 1720 440 1720 460 {lab=vdd}
C {lab_wire.sym} 1680 380 0 0 {name=l21 lab=m2}
C {lab_pin.sym} 1720 460 0 1 {name=l22 lab=vdd}
C {nfet.sym} 1660 320 0 0 {name=N11 model=nmos_lvt l=20n nfin=105}
C {lab_pin.sym} 1640 320 0 0 {name=l23 lab=c2}
C {lab_pin.sym} 1680 320 0 1 {name=l24 lab=vss}
T {105 fins: one switch fin per five capacitor fins, low series R} 1710 285 0 0 0.2 0.2 {}
C {pfet.sym} 1700 410 0 0 {name=N12 model=pmos_lvt l=40n nfin=525}
T {525 fins: step 2, 11% lower frequency} 1750 395 0 0 0.2 0.2 {}
N 2040 260 2040 290 {lab=out}
N 2040 350 2040 410 {lab=m3}
N 2080 380 2080 440 {lab=vdd}
N 2080 440 2080 460 {lab=vdd}
C {lab_wire.sym} 2040 380 0 0 {name=l25 lab=m3}
C {lab_pin.sym} 2080 460 0 1 {name=l26 lab=vdd}
C {nfet.sym} 2020 320 0 0 {name=N13 model=nmos_lvt l=20n nfin=112}
C {lab_pin.sym} 2000 320 0 0 {name=l27 lab=c3}
C {lab_pin.sym} 2040 320 0 1 {name=l28 lab=vss}
T {112 fins: one switch fin per five capacitor fins, low series R} 2070 285 0 0 0.2 0.2 {}
C {pfet.sym} 2060 410 0 0 {name=N14 model=pmos_lvt l=40n nfin=560}
T {560 fins: step 3, 11% lower frequency} 2110 395 0 0 0.2 0.2 {}
N 2400 260 2400 290 {lab=out}
N 2400 350 2400 410 {lab=m4}
N 2440 380 2440 440 {lab=vdd}
N 2440 440 2440 460 {lab=vdd}
C {lab_wire.sym} 2400 380 0 0 {name=l29 lab=m4}
C {lab_pin.sym} 2440 460 0 1 {name=l30 lab=vdd}
C {nfet.sym} 2380 320 0 0 {name=N15 model=nmos_lvt l=20n nfin=121}
C {lab_pin.sym} 2360 320 0 0 {name=l31 lab=c4}
C {lab_pin.sym} 2400 320 0 1 {name=l32 lab=vss}
T {121 fins: one switch fin per five capacitor fins, low series R} 2430 285 0 0 0.2 0.2 {}
C {pfet.sym} 2420 410 0 0 {name=N16 model=pmos_lvt l=40n nfin=605}
T {605 fins: step 4, 11% lower frequency} 2470 395 0 0 0.2 0.2 {}
N 2760 260 2760 290 {lab=out}
N 2760 350 2760 410 {lab=m5}
N 2800 380 2800 440 {lab=vdd}
N 2800 440 2800 460 {lab=vdd}
C {lab_wire.sym} 2760 380 0 0 {name=l33 lab=m5}
C {lab_pin.sym} 2800 460 0 1 {name=l34 lab=vdd}
C {nfet.sym} 2740 320 0 0 {name=N17 model=nmos_lvt l=20n nfin=132}
C {lab_pin.sym} 2720 320 0 0 {name=l35 lab=c5}
C {lab_pin.sym} 2760 320 0 1 {name=l36 lab=vss}
T {132 fins: one switch fin per five capacitor fins, low series R} 2790 285 0 0 0.2 0.2 {}
C {pfet.sym} 2780 410 0 0 {name=N18 model=pmos_lvt l=40n nfin=660}
T {660 fins: step 5, 11% lower frequency} 2830 395 0 0 0.2 0.2 {}
N 3120 260 3120 290 {lab=out}
N 3120 350 3120 410 {lab=m6}
N 3160 380 3160 440 {lab=vdd}
N 3160 440 3160 460 {lab=vdd}
C {lab_wire.sym} 3120 380 0 0 {name=l37 lab=m6}
C {lab_pin.sym} 3160 460 0 1 {name=l38 lab=vdd}
C {nfet.sym} 3100 320 0 0 {name=N19 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 3080 320 0 0 {name=l39 lab=c6}
C {lab_pin.sym} 3120 320 0 1 {name=l40 lab=vss}
T {160 fins: one switch fin per five capacitor fins, low series R} 3150 285 0 0 0.2 0.2 {}
C {pfet.sym} 3140 410 0 0 {name=N20 model=pmos_lvt l=40n nfin=800}
T {800 fins: step 6, 12% lower frequency, graded with step 7} 3190 395 0 0 0.2 0.2 {}
N 3480 260 3480 290 {lab=out}
N 3480 350 3480 410 {lab=m7}
N 3520 380 3520 440 {lab=vdd}
N 3520 440 3520 460 {lab=vdd}
C {lab_wire.sym} 3480 380 0 0 {name=l41 lab=m7}
C {lab_pin.sym} 3520 460 0 1 {name=l42 lab=vdd}
C {nfet.sym} 3460 320 0 0 {name=N21 model=nmos_lvt l=20n nfin=176}
C {lab_pin.sym} 3440 320 0 0 {name=l43 lab=c7}
C {lab_pin.sym} 3480 320 0 1 {name=l44 lab=vss}
T {176 fins: one switch fin per five capacitor fins, low series R} 3510 285 0 0 0.2 0.2 {}
C {pfet.sym} 3500 410 0 0 {name=N22 model=pmos_lvt l=40n nfin=880}
T {880 fins: step 7, puts band 7 at the ff centre near 5.1 GHz for a 3% fast ring} 3550 395 0 0 0.2 0.2 {}
