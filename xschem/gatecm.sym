v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GA dir=in}
L 7 -100 40 -80 40 {}
T {GA} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=GB dir=in}
L 7 -100 60 -80 60 {}
T {GB} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VG_CM dir=in}
L 7 -100 80 -80 80 {}
T {VG_CM} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CMC dir=out}
L 7 -100 100 -80 100 {}
T {CMC} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=PDN dir=out}
L 7 -100 120 -80 120 {}
T {PDN} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=BOOST_N dir=out}
L 7 -100 140 -80 140 {}
T {BOOST_N} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=IBN dir=inout}
L 7 -100 160 -80 160 {}
T {IBN} -75 154 0 0 0.2 0.2 {}
T {@symname} -75 -50 0 0 0.3 0.3 {}
T {@name} -75 -35 0 0 0.2 0.2 {}
T {==== gatecm.sym   gate common-mode loop ====} -75 185 0 0 0.15 0.15 {}
