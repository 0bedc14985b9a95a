v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
ta_cell.sch    dual-delay inverter of the time amplifier
------------------------------------------------------------------------------} -400 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=in}
C {opin.sym} -400 -90 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -60 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -30 0 0 {name=p6 lab=enb}
T {X1 inverter} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 110 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 140 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
T {1 fin: sets tau_slow} 180 100 0 0 0.2 0.2 {}
C {nfet.sym} 800 110 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 80 0 1 {name=l5 lab=out}
C {lab_pin.sym} 780 110 0 0 {name=l6 lab=in}
C {lab_pin.sym} 820 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=l8 lab=vss}
T {1 fin: sets tau_slow} 980 100 0 0 0.2 0.2 {}
T {Tri-state inverter, enables at the rails} 0 270 0 0 0.3 0.3 {}
T {The enable devices sit at the rails so that the enable edges couple into pint and nint rather than into out.
With them next to the output, odd and even cells slowed down at different moments and y(dt) rippled by 20%.} 0 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 440 0 0 {name=N3 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=pint}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=vdd}
T {5 fins: same as N4, off once the other input rises} 180 430 0 0 0.2 0.2 {}
C {pfet.sym} 800 440 0 0 {name=N4 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 820 410 0 1 {name=l13 lab=pint}
C {lab_pin.sym} 780 440 0 0 {name=l14 lab=in}
C {lab_pin.sym} 820 470 0 1 {name=l15 lab=out}
C {lab_pin.sym} 820 440 0 1 {name=l16 lab=vdd}
T {5 fins: tau_slow/tau_fast = 4 with the x1 pair} 980 430 0 0 0.2 0.2 {}
C {nfet.sym} 1600 440 0 0 {name=N5 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1620 410 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1580 440 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1620 470 0 1 {name=l19 lab=nint}
C {lab_pin.sym} 1620 440 0 1 {name=l20 lab=vss}
T {5 fins: tau_slow/tau_fast = 4 with the x1 pair} 1780 430 0 0 0.2 0.2 {}
C {nfet.sym} 2400 440 0 0 {name=N6 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2420 410 0 1 {name=l21 lab=nint}
C {lab_pin.sym} 2380 440 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2420 470 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2420 440 0 1 {name=l24 lab=vss}
T {5 fins: same as N5, off once the other input rises} 2580 430 0 0 0.2 0.2 {}
