v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bias.sym  Channel bias currents and references} -120 -140 0 0 0.2 0.2 {hide=true}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 60 -120 60 {}
L 4 -140 0 -120 0 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VBR dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=IBIAS dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=IPRE dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=IGA dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=ILGM dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=IGCM dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ISPARE dir=out}
B 5 137.5 37.5 142.5 42.5 {name=VG_CM dir=out}
B 5 137.5 57.5 142.5 62.5 {name=VCM dir=out}
T {VDD} -115 -67 0 0 0.15 0.15 {}
T {VBR} -115 -47 0 0 0.15 0.15 {}
T {IBIAS} -115 -7 0 0 0.15 0.15 {}
T {VSS} -115 53 0 0 0.15 0.15 {}
T {IPRE} 115 -67 0 1 0.15 0.15 {}
T {IGA} 115 -47 0 1 0.15 0.15 {}
T {ILGM} 115 -27 0 1 0.15 0.15 {}
T {IGCM} 115 -7 0 1 0.15 0.15 {}
T {ISPARE} 115 13 0 1 0.15 0.15 {}
T {VG_CM} 115 33 0 1 0.15 0.15 {}
T {VCM} 115 53 0 1 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
