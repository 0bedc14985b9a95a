v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFHQNx1_ASAP7_75t_R"
template="name=X1"}
V {}
S {}
E {}
L 4 -20 -40 0 -40 {}
L 4 -20 -20 0 -20 {}
L 4 -20 0 0 0 {}
L 4 -20 20 0 20 {}
L 4 80 0 100 0 {}
B 4 0 -50 80 30 {}
L 4 0 -7 7 0 {}
L 4 7 0 0 7 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VSS dir=inout}
B 5 -22.5 -22.5 -17.5 -17.5 {name=VDD dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=CLK dir=in}
B 5 -22.5 17.5 -17.5 22.5 {name=D dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=QN dir=out}
T {VSS} 3 -46 0 0 0.15 0.15 {}
T {VDD} 3 -26 0 0 0.15 0.15 {}
T {CLK} 10 -6 0 0 0.15 0.15 {}
T {D} 3 14 0 0 0.15 0.15 {}
T {QN} 58 -6 0 0 0.15 0.15 {}
T {DFFHQNx1} 10 -70 0 0 0.2 0.2 {}
T {@name} 10 34 0 0 0.2 0.2 {}
