* Made-up cells in the kit's extracted form, for the tests of the kit cell flattening.
* chain: one inverter whose input net runs through resistors from pin a to an
* inner node and on to both gates, with 1f, 2f and 3f to vss on its nodes and a
* 0.5f coupling cap from the inner node to y.
.subckt CHAIN VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1 $Y=0.1
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1 $Y=0.2
x_PM_CHAIN%A vss A N_M0_g N_M1_g N_A_3 PM_CHAIN%A
cc_1 N_A_3 Y 0.5f $X=0.1 $Y=0.1
.ends
.subckt PM_CHAIN%A vss 1 2 3 4
c1 1 vss 1f
c2 4 vss 2f
c3 2 vss 3000a
r1 1 4 10.5
r2 4 2 0.00001
r3 4 3 5.2 $w=1e-08
+ $X=0.1 $Y=0.1
.ends
* short: its parasitic network joins its two ports, which no real cell does.
.subckt SHORT VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_SHORT%A vss A Y PM_SHORT%A
.ends
.subckt PM_SHORT%A vss 1 2
r1 1 2 1
.ends
* garbled: a capacitor whose value is not a number.
.subckt GARBLED VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
c1 A VSS two
.ends
