v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
ta_cell.sch    dual-delay inverter of the time amplifier
------------------------------------------------------------------------------} 0 -660 0 0 0.4 0.4 {}
N 0 -60 100 -60 {lab=in}
N 100 -300 100 -60 {lab=in}
N 100 -60 100 180 {lab=in}
N 100 -300 280 -300 {lab=in}
N 280 -360 280 -300 {lab=in}
N 280 -300 280 -240 {lab=in}
N 100 180 280 180 {lab=in}
N 280 100 280 180 {lab=in}
N 280 180 280 260 {lab=in}
N 320 -330 320 -300 {lab=out}
N 320 -300 320 -270 {lab=out}
N 320 -300 700 -300 {lab=out}
N 320 130 320 180 {lab=out}
N 320 180 320 230 {lab=out}
N 320 180 700 180 {lab=out}
N 700 -300 700 -60 {lab=out}
N 700 -60 700 180 {lab=out}
N 700 -60 800 -60 {lab=out}
N 200 0 280 0 {lab=enb}
N 200 360 280 360 {lab=en}
N 320 30 320 50 {lab=pint}
N 320 50 320 70 {lab=pint}
N 320 290 320 310 {lab=nint}
N 320 310 320 330 {lab=nint}
N 320 -420 320 -390 {lab=vdd}
N 320 -210 320 -180 {lab=vss}
N 320 -60 320 -30 {lab=vdd}
N 320 390 320 420 {lab=vss}
C {iopin.sym} 0 -540 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -510 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=in}
C {opin.sym} 800 -60 0 0 {name=p4 lab=out}
C {ipin.sym} 200 360 0 0 {name=p5 lab=en}
C {ipin.sym} 200 0 0 0 {name=p6 lab=enb}
C {lab_pin.sym} 320 -420 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -180 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 420 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 320 50 0 1 {name=l5 lab=pint}
C {lab_wire.sym} 320 310 0 1 {name=l6 lab=nint}
T {X1 inverter} 400 -460 0 0 0.3 0.3 {}
C {pfet.sym} 300 -360 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -360 0 1 {name=l7 lab=vdd}
T {1 fin: sets tau_slow} 360 -385 0 0 0.2 0.2 {}
C {nfet.sym} 300 -240 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -240 0 1 {name=l8 lab=vss}
T {1 fin: sets tau_slow} 360 -265 0 0 0.2 0.2 {}
T {Tri-state inverter, enables at the rails} 400 -100 0 0 0.3 0.3 {}
T {The enable devices sit at the rails so that the enable edges couple into pint and nint rather than into out.
With them next to the output, odd and even cells slowed down at different moments and y(dt) rippled by 20%.} 0 480 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=vdd}
T {5 fins: same as N4, off once the other input rises} 360 -25 0 0 0.2 0.2 {}
C {pfet.sym} 300 100 0 0 {name=N4 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 320 100 0 1 {name=l10 lab=vdd}
T {5 fins: tau_slow/tau_fast = 4 with the x1 pair} 360 75 0 0 0.2 0.2 {}
C {nfet.sym} 300 260 0 0 {name=N5 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 320 260 0 1 {name=l11 lab=vss}
T {5 fins: tau_slow/tau_fast = 4 with the x1 pair} 360 235 0 0 0.2 0.2 {}
C {nfet.sym} 300 360 0 0 {name=N6 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 320 360 0 1 {name=l12 lab=vss}
T {5 fins: same as N5, off once the other input rises} 360 335 0 0 0.2 0.2 {}
