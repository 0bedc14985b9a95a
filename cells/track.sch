v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
track.sch    slow tracking integrator for the ring
------------------------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -390 0 0 {name=p2 lab=vss}
C {ipin.sym} 800 850 0 0 {name=p3 lab=vctrl}
C {opin.sym} 2600 960 0 0 {name=p4 lab=vtrack}
C {ipin.sym} 0 0 0 0 {name=p5 lab=track_hold}
C {ipin.sym} 0 240 0 0 {name=p6 lab=preset_en}
C {ipin.sym} 600 950 0 0 {name=p7 lab=ibias}
T {Control inverters} 160 -200 0 0 0.3 0.3 {}
N 0 0 180 0 {lab=track_hold}
N 180 -60 180 60 {lab=track_hold}
N 220 -30 220 30 {lab=run}
N 220 0 400 0 {lab=run}
N 220 -110 220 -90 {lab=vdd}
N 220 90 220 110 {lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l1 lab=run}
C {lab_pin.sym} 220 -110 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 110 0 1 {name=l3 lab=vss}
C {pfet.sym} 200 -60 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -60 0 1 {name=l4 lab=vdd}
T {drives two small switch gates} 240 -85 0 0 0.2 0.2 {}
C {nfet.sym} 200 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 60 0 1 {name=l5 lab=vss}
T {as N1} 240 35 0 0 0.2 0.2 {}
N 0 240 180 240 {lab=preset_en}
N 180 180 180 300 {lab=preset_en}
N 220 210 220 270 {lab=preset_b}
N 220 240 400 240 {lab=preset_b}
N 220 130 220 150 {lab=vdd}
N 220 330 220 350 {lab=vss}
C {lab_pin.sym} 400 240 0 1 {name=l6 lab=preset_b}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l8 lab=vss}
C {pfet.sym} 200 180 2 1 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 180 0 1 {name=l9 lab=vdd}
T {drives the preset switches, about 60 fins of gate} 240 155 0 0 0.2 0.2 {}
C {nfet.sym} 200 300 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 300 0 1 {name=l10 lab=vss}
T {as N3} 240 275 0 0 0.2 0.2 {}
T {Transconductor} 700 500 0 0 0.3 0.3 {}
T {A symmetric OTA in weak inversion. Its output current is at most a few nA, so vtrack
slews below 50 V/s and the loop follows through C1 + C2 with under 20 nA of pump current.} 700 530 0 0 0.2 0.2 {}
N 600 950 700 950 {lab=ibias}
N 700 950 740 950 {lab=ibias}
N 700 950 700 1000 {lab=ibias}
N 740 950 740 970 {lab=ibias}
N 740 1030 740 1050 {lab=vss}
C {nfet.sym} 720 1000 0 0 {name=N5 model=nmos_rvt l=40n nfin=32}
C {lab_pin.sym} 740 1000 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 1050 0 1 {name=l12 lab=vss}
T {32 fins: tail diode, 64 nA in} 760 1015 0 0 0.2 0.2 {}
C {nfet.sym} 920 1000 0 0 {name=N6 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 900 1000 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 940 1000 0 1 {name=l14 lab=vss}
N 940 1030 940 1050 {lab=vss}
C {lab_pin.sym} 940 1050 0 1 {name=l15 lab=vss}
T {1 fin: 1/32 of ibias, the 2 nA tail that sets the slew} 960 1015 0 0 0.2 0.2 {}
N 940 880 940 970 {lab=tail}
N 1140 880 1140 900 {lab=tail}
N 940 900 1140 900 {lab=tail}
C {lab_wire.sym} 1040 900 0 1 {name=l16 lab=tail}
N 800 850 900 850 {lab=vctrl}
C {nfet.sym} 920 850 0 0 {name=N7 model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 940 850 0 1 {name=l17 lab=vss}
T {4 fins: vctrl input, weak inversion} 960 865 0 0 0.2 0.2 {}
C {nfet.sym} 1120 850 0 0 {name=N8 model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1100 850 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 1140 850 0 1 {name=l19 lab=vss}
T {as N7, window centre input} 1160 865 0 0 0.2 0.2 {}
N 940 750 940 820 {lab=d1}
N 900 720 900 780 {lab=d1}
N 900 780 940 780 {lab=d1}
C {lab_wire.sym} 940 800 0 1 {name=l20 lab=d1}
N 940 670 940 690 {lab=vdd}
C {lab_pin.sym} 940 670 0 1 {name=l21 lab=vdd}
C {pfet.sym} 920 720 2 1 {name=N9 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 940 720 0 1 {name=l22 lab=vdd}
T {2 fins: load of the vctrl side} 960 695 0 0 0.2 0.2 {}
N 1140 750 1140 820 {lab=d2}
N 1100 720 1100 780 {lab=d2}
N 1100 780 1140 780 {lab=d2}
C {lab_wire.sym} 1140 800 0 1 {name=l23 lab=d2}
N 1140 670 1140 690 {lab=vdd}
C {lab_pin.sym} 1140 670 0 1 {name=l24 lab=vdd}
C {pfet.sym} 1120 720 2 1 {name=N10 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1140 720 0 1 {name=l25 lab=vdd}
T {as N9} 1160 695 0 0 0.2 0.2 {}
T {Output mirrors} 1280 500 0 0 0.3 0.3 {}
T {The vctrl side sources into vtrack, so vtrack rises, and the ring speeds up,
while vctrl sits above the window centre.} 1280 530 0 0 0.2 0.2 {}
N 1340 670 1340 690 {lab=vdd}
C {lab_pin.sym} 1340 670 0 1 {name=l26 lab=vdd}
C {pfet.sym} 1320 720 2 1 {name=N11 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1300 720 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 1340 720 0 1 {name=l28 lab=vdd}
T {as N9, sources into iout} 1360 695 0 0 0.2 0.2 {}
N 1340 750 1340 870 {lab=iout}
C {lab_wire.sym} 1340 790 0 1 {name=l29 lab=iout}
C {nfet.sym} 1320 900 0 0 {name=N12 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1300 900 0 0 {name=l30 lab=nm}
C {lab_pin.sym} 1340 900 0 1 {name=l31 lab=vss}
N 1340 930 1340 950 {lab=vss}
C {lab_pin.sym} 1340 950 0 1 {name=l32 lab=vss}
T {2 fins: sinks the centre side's current from iout} 1360 915 0 0 0.2 0.2 {}
N 1540 670 1540 690 {lab=vdd}
C {lab_pin.sym} 1540 670 0 1 {name=l33 lab=vdd}
C {pfet.sym} 1520 720 2 1 {name=N13 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1500 720 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 1540 720 0 1 {name=l35 lab=vdd}
T {as N10} 1560 695 0 0 0.2 0.2 {}
N 1540 750 1540 870 {lab=nm}
N 1500 900 1500 820 {lab=nm}
N 1500 820 1540 820 {lab=nm}
C {lab_wire.sym} 1540 790 0 1 {name=l36 lab=nm}
C {nfet.sym} 1520 900 0 0 {name=N14 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1540 900 0 1 {name=l37 lab=vss}
N 1540 930 1540 950 {lab=vss}
C {lab_pin.sym} 1540 950 0 1 {name=l38 lab=vss}
T {as N12, diode} 1560 915 0 0 0.2 0.2 {}
T {Hold switch and integrator} 1760 500 0 0 0.3 0.3 {}
T {track_hold opens the switch while lock is low, and vtrack keeps its charge.} 1760 530 0 0 0.2 0.2 {}
N 1340 810 2020 810 {lab=iout}
N 1820 810 1820 840 {lab=iout}
N 2020 810 2020 840 {lab=iout}
C {nfet.sym} 1800 870 0 0 {name=N15 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1780 870 0 0 {name=l39 lab=run}
C {lab_pin.sym} 1820 870 0 1 {name=l40 lab=vss}
T {rvt, l=40n: leaks far below the 2 nA tail at 125 C} 1840 885 0 0 0.2 0.2 {}
C {pfet.sym} 2000 870 0 0 {name=N16 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1980 870 0 0 {name=l41 lab=track_hold}
C {lab_pin.sym} 2020 870 0 1 {name=l42 lab=vdd}
T {PMOS half, as N15} 2040 885 0 0 0.2 0.2 {}
N 1820 900 1820 960 {lab=vtrack}
N 2020 900 2020 960 {lab=vtrack}
N 1820 960 2600 960 {lab=vtrack}
N 2200 960 2200 990 {lab=vtrack}
C {capa.sym} 2200 1020 0 0 {name=C1 value="\{80p*cscale\}" m=1}
T {integrating capacitor, 25 V/s from the 2 nA tail} 2240 995 0 0 0.2 0.2 {}
N 2200 1050 2200 1070 {lab=vss}
C {lab_pin.sym} 2200 1070 0 1 {name=l43 lab=vss}
T {Preset} 1760 1120 0 0 0.3 0.3 {}
T {preset_en sets vtrack to vdd/2 with the filter. From the bottom of the range it settles to 2 mV in 0.4 us (ff)
to 1.2 us (ss). The divider's middle is vref, so the open switch sits with both gates reverse biased, and
it leaks well under the tail at 125 C. Larger or lvt switches would settle sooner but leak more than the tail.} 1760 1150 0 0 0.2 0.2 {}
N 2100 960 2100 1200 {lab=vtrack}
N 1820 1200 2100 1200 {lab=vtrack}
N 1820 1200 1820 1260 {lab=vtrack}
N 2020 1200 2020 1260 {lab=vtrack}
C {nfet.sym} 1800 1290 0 0 {name=N17 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1780 1290 0 0 {name=l44 lab=preset_en}
C {lab_pin.sym} 1820 1290 0 1 {name=l45 lab=vss}
T {16 fins: about 1.5 kOhm with the PMOS half} 1840 1305 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1290 0 0 {name=N18 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1980 1290 0 0 {name=l46 lab=preset_b}
C {lab_pin.sym} 2020 1290 0 1 {name=l47 lab=vdd}
T {PMOS half: mid-rail needs both types} 2040 1305 0 0 0.2 0.2 {}
N 1820 1320 1820 1400 {lab=vref}
N 2020 1320 2020 1400 {lab=vref}
N 1820 1400 2420 1400 {lab=vref}
C {lab_wire.sym} 2200 1400 0 1 {name=l48 lab=vref}
N 2420 1210 2420 1230 {lab=vdd}
C {lab_pin.sym} 2420 1210 0 1 {name=l49 lab=vdd}
C {pfet.sym} 2400 1260 2 1 {name=N19 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2380 1260 0 0 {name=l50 lab=preset_b}
C {lab_pin.sym} 2420 1260 0 1 {name=l51 lab=vdd}
T {under 100 Ohm: keeps the divider centred} 2460 1245 0 0 0.2 0.2 {}
N 2420 1290 2420 1310 {lab=ptop}
C {lab_wire.sym} 2420 1300 0 1 {name=l52 lab=ptop}
C {res.sym} 2420 1340 0 0 {name=R1 value="\{1k*rscale\}" m=1}
T {upper half of the divider, 0.35 mA only in preset} 2460 1325 0 0 0.2 0.2 {}
N 2420 1370 2420 1400 {lab=vref}
C {res.sym} 2420 1430 0 0 {name=R2 value="\{1k*rscale\}" m=1}
T {lower half of the divider} 2460 1415 0 0 0.2 0.2 {}
N 2420 1460 2420 1490 {lab=pbot}
C {lab_wire.sym} 2420 1475 0 1 {name=l53 lab=pbot}
C {nfet.sym} 2400 1520 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2380 1520 0 0 {name=l54 lab=preset_en}
C {lab_pin.sym} 2420 1520 0 1 {name=l55 lab=vss}
T {as N19} 2460 1505 0 0 0.2 0.2 {}
N 2420 1550 2420 1570 {lab=vss}
C {lab_pin.sym} 2420 1570 0 1 {name=l56 lab=vss}
T {Window centre} 1160 1120 0 0 0.3 0.3 {}
N 1200 1210 1200 1230 {lab=vdd}
C {lab_pin.sym} 1200 1210 0 1 {name=l57 lab=vdd}
C {res.sym} 1200 1260 0 0 {name=R3 value="\{500k*rscale\}" m=1}
T {upper half, 0.7 uA: holds vref while the preset divider is off} 1240 1245 0 0 0.2 0.2 {}
N 1200 1290 1200 1320 {lab=vref}
N 1200 1320 1400 1320 {lab=vref}
C {lab_wire.sym} 1300 1320 0 1 {name=l58 lab=vref}
C {res.sym} 1200 1350 0 0 {name=R4 value="\{500k*rscale\}" m=1}
T {lower half} 1240 1365 0 0 0.2 0.2 {}
N 1200 1380 1200 1400 {lab=vss}
C {lab_pin.sym} 1200 1400 0 1 {name=l59 lab=vss}
C {capa.sym} 1400 1350 0 0 {name=C2 value="\{1p*cscale\}" m=1}
T {filters supply noise on vref} 1440 1365 0 0 0.2 0.2 {}
N 1400 1380 1400 1400 {lab=vss}
C {lab_pin.sym} 1400 1400 0 1 {name=l60 lab=vss}
