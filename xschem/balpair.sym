v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 110 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 120 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VBR dir=inout}
L 4 -80 10 -60 10 {}
T {VBR} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=GA dir=in}
L 4 -80 30 -60 30 {}
T {GA} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=GB dir=in}
L 4 -80 50 -60 50 {}
T {GB} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=BRA dir=inout}
L 4 -80 70 -60 70 {}
T {BRA} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=BRB dir=inout}
L 4 -80 90 -60 90 {}
T {BRB} -55 84 0 0 0.15 0.15 {}
