v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==== loopgm.sch   balance loop transconductor ====} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 -120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 0 -100 0 0 {name=p5 lab=GA}
C {devices/opin.sym} 0 -80 0 0 {name=p6 lab=GB}
C {devices/ipin.sym} 0 -60 0 0 {name=p7 lab=CMC}
C {devices/ipin.sym} 0 -40 0 0 {name=p8 lab=PDN}
C {devices/iopin.sym} 0 -20 0 0 {name=p9 lab=IBN}
T {==== bias and tail ====} 260 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M1
L=20
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l1 lab=IBN}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 lab=IBN}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 lab=VDD}
T {diode, four units of 5 nA} 390 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=M2
L=20
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 60 0 0 {name=l5 lab=IBN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 90 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 60 0 1 {name=l8 lab=VDD}
T {one unit, 5 nA tail} 390 50 0 0 0.2 0.2 {}
T {==== input pair ====} 680 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -100 0 0 {name=M3
L=20
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l11 lab=fold_a}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l12 lab=tail}
T {large WL for offset, deep weak inversion} 810 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 60 0 0 {name=M4
L=20
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 60 0 0 {name=l13 lab=INN}
C {devices/lab_pin.sym} 740 30 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 740 90 0 1 {name=l15 lab=fold_b}
C {devices/lab_pin.sym} 740 60 0 1 {name=l16 lab=tail}
T {large WL for offset, deep weak inversion} 810 50 0 0 0.2 0.2 {}
T {==== fold into gates ====} 1100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=M5
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l17 lab=fold_a}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l18 lab=fold_a}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l19 lab=fold_a_stack1}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l20 lab=VSS}
T {diode, four in series as the sink} 1230 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 0 {name=M6
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l21 lab=fold_a}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l22 lab=fold_a_stack1}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l23 lab=fold_a_stack2}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l24 lab=VSS}
T {series element, L 80 in all} 1230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 220 0 0 {name=M7
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l25 lab=fold_a}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l26 lab=fold_a_stack2}
C {devices/lab_pin.sym} 1160 250 0 1 {name=l27 lab=fold_a_stack3}
C {devices/lab_pin.sym} 1160 220 0 1 {name=l28 lab=VSS}
T {series element, L 80 in all} 1230 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 380 0 0 {name=M8
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l29 lab=fold_a}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l30 lab=fold_a_stack3}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1160 380 0 1 {name=l32 lab=VSS}
T {series element, L 80 in all} 1230 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 540 0 0 {name=M9
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 540 0 0 {name=l33 lab=fold_a}
C {devices/lab_pin.sym} 1160 510 0 1 {name=l34 lab=GA}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l35 lab=sink_a_stack1}
C {devices/lab_pin.sym} 1160 540 0 1 {name=l36 lab=VSS}
T {L 80 as four in series, gate resistance} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 700 0 0 {name=M10
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l37 lab=fold_a}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l38 lab=sink_a_stack1}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l39 lab=sink_a_stack2}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l40 lab=VSS}
T {series element, L 80 in all} 1230 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 860 0 0 {name=M11
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 860 0 0 {name=l41 lab=fold_a}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l42 lab=sink_a_stack2}
C {devices/lab_pin.sym} 1160 890 0 1 {name=l43 lab=sink_a_stack3}
C {devices/lab_pin.sym} 1160 860 0 1 {name=l44 lab=VSS}
T {series element, L 80 in all} 1230 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1020 0 0 {name=M12
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l45 lab=fold_a}
C {devices/lab_pin.sym} 1160 990 0 1 {name=l46 lab=sink_a_stack3}
C {devices/lab_pin.sym} 1160 1050 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1160 1020 0 1 {name=l48 lab=VSS}
T {series element, L 80 in all} 1230 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1180 0 0 {name=M13
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l49 lab=fold_b}
C {devices/lab_pin.sym} 1160 1150 0 1 {name=l50 lab=fold_b}
C {devices/lab_pin.sym} 1160 1210 0 1 {name=l51 lab=fold_b_stack1}
C {devices/lab_pin.sym} 1160 1180 0 1 {name=l52 lab=VSS}
T {diode, four in series as the sink} 1230 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1340 0 0 {name=M14
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1340 0 0 {name=l53 lab=fold_b}
C {devices/lab_pin.sym} 1160 1310 0 1 {name=l54 lab=fold_b_stack1}
C {devices/lab_pin.sym} 1160 1370 0 1 {name=l55 lab=fold_b_stack2}
C {devices/lab_pin.sym} 1160 1340 0 1 {name=l56 lab=VSS}
T {series element, L 80 in all} 1230 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1500 0 0 {name=M15
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l57 lab=fold_b}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l58 lab=fold_b_stack2}
C {devices/lab_pin.sym} 1160 1530 0 1 {name=l59 lab=fold_b_stack3}
C {devices/lab_pin.sym} 1160 1500 0 1 {name=l60 lab=VSS}
T {series element, L 80 in all} 1230 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1660 0 0 {name=M16
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1660 0 0 {name=l61 lab=fold_b}
C {devices/lab_pin.sym} 1160 1630 0 1 {name=l62 lab=fold_b_stack3}
C {devices/lab_pin.sym} 1160 1690 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1160 1660 0 1 {name=l64 lab=VSS}
T {series element, L 80 in all} 1230 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1820 0 0 {name=M17
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l65 lab=fold_b}
C {devices/lab_pin.sym} 1160 1790 0 1 {name=l66 lab=GB}
C {devices/lab_pin.sym} 1160 1850 0 1 {name=l67 lab=sink_b_stack1}
C {devices/lab_pin.sym} 1160 1820 0 1 {name=l68 lab=VSS}
T {L 80 as four in series, gate resistance} 1230 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1980 0 0 {name=M18
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1980 0 0 {name=l69 lab=fold_b}
C {devices/lab_pin.sym} 1160 1950 0 1 {name=l70 lab=sink_b_stack1}
C {devices/lab_pin.sym} 1160 2010 0 1 {name=l71 lab=sink_b_stack2}
C {devices/lab_pin.sym} 1160 1980 0 1 {name=l72 lab=VSS}
T {series element, L 80 in all} 1230 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2140 0 0 {name=M19
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 2140 0 0 {name=l73 lab=fold_b}
C {devices/lab_pin.sym} 1160 2110 0 1 {name=l74 lab=sink_b_stack2}
C {devices/lab_pin.sym} 1160 2170 0 1 {name=l75 lab=sink_b_stack3}
C {devices/lab_pin.sym} 1160 2140 0 1 {name=l76 lab=VSS}
T {series element, L 80 in all} 1230 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2300 0 0 {name=M20
L=20
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l77 lab=fold_b}
C {devices/lab_pin.sym} 1160 2270 0 1 {name=l78 lab=sink_b_stack3}
C {devices/lab_pin.sym} 1160 2330 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1160 2300 0 1 {name=l80 lab=VSS}
T {series element, L 80 in all} 1230 2290 0 0 0.2 0.2 {}
T {==== common-mode sources ====} 1520 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=M21
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l81 lab=CMC}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l83 lab=source_a_stack1}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l84 lab=VDD}
T {half the CMC diode, L 80 in series} 1650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=M22
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l85 lab=CMC}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l86 lab=source_a_stack1}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l87 lab=source_a_stack2}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l88 lab=VDD}
T {series element, L 80 in all} 1650 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=M23
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l89 lab=CMC}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l90 lab=source_a_stack2}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l91 lab=source_a_stack3}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l92 lab=VDD}
T {series element, L 80 in all} 1650 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 380 0 0 {name=M24
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l93 lab=CMC}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l94 lab=source_a_stack3}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l95 lab=GA}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l96 lab=VDD}
T {series element, L 80 in all} 1650 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 540 0 0 {name=M25
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 540 0 0 {name=l97 lab=CMC}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l99 lab=source_b_stack1}
C {devices/lab_pin.sym} 1580 540 0 1 {name=l100 lab=VDD}
T {half the CMC diode, L 80 in series} 1650 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=M26
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l101 lab=CMC}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l102 lab=source_b_stack1}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l103 lab=source_b_stack2}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l104 lab=VDD}
T {series element, L 80 in all} 1650 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 860 0 0 {name=M27
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l105 lab=CMC}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l106 lab=source_b_stack2}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l107 lab=source_b_stack3}
C {devices/lab_pin.sym} 1580 860 0 1 {name=l108 lab=VDD}
T {series element, L 80 in all} 1650 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1020 0 0 {name=M28
L=20
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1020 0 0 {name=l109 lab=CMC}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l110 lab=source_b_stack3}
C {devices/lab_pin.sym} 1580 1050 0 1 {name=l111 lab=GB}
C {devices/lab_pin.sym} 1580 1020 0 1 {name=l112 lab=VDD}
T {series element, L 80 in all} 1650 1010 0 0 0.2 0.2 {}
T {==== start-up pull-down ====} 1940 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -100 0 0 {name=M29
L=4
W=3.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l113 lab=PDN}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l114 lab=GA}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l116 lab=VSS}
T {7.5 times PDN diode, 150 nA} 2070 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 60 0 0 {name=M30
L=4
W=3.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l117 lab=PDN}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l118 lab=GB}
C {devices/lab_pin.sym} 2000 90 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l120 lab=VSS}
T {7.5 times PDN diode, 150 nA} 2070 50 0 0 0.2 0.2 {}
T {Output branches are four L 20 devices in series instead of cascodes, because the gates must work down to 0.1 V.} 260 -420 0 0 0.25 0.25 {}
T {The fold stays 1:1 to the gates. A divided copy would scale up the offset of the output branches.} 260 -370 0 0 0.25 0.25 {}
