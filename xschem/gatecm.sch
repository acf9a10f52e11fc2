v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==== gatecm.sch   gate common-mode loop ====} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=GA}
C {devices/ipin.sym} 0 -120 0 0 {name=p4 lab=GB}
C {devices/ipin.sym} 0 -100 0 0 {name=p5 lab=VG_CM}
C {devices/opin.sym} 0 -80 0 0 {name=p6 lab=CMC}
C {devices/opin.sym} 0 -60 0 0 {name=p7 lab=PDN}
C {devices/iopin.sym} 0 -40 0 0 {name=p8 lab=IBN}
T {==== bias ====} 260 -200 0 0 0.3 0.3 {}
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
W=16
nf=8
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
C {devices/lab_pin.sym} 320 90 0 1 {name=l7 lab=tail_a}
C {devices/lab_pin.sym} 320 60 0 1 {name=l8 lab=VDD}
T {40 nA sense tail} 390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M3
L=20
W=16
nf=8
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
C {devices/lab_pin.sym} 280 220 0 0 {name=l9 lab=IBN}
C {devices/lab_pin.sym} 320 190 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 320 250 0 1 {name=l11 lab=tail_b}
C {devices/lab_pin.sym} 320 220 0 1 {name=l12 lab=VDD}
T {40 nA sense tail} 390 210 0 0 0.2 0.2 {}
T {==== sense pairs ====} 680 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -100 0 0 {name=M4
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 700 -100 0 0 {name=l13 lab=GA}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l14 lab=tail_a}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l15 lab=gate_sum}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l16 lab=tail_a}
T {narrow and long, strong inversion for range} 810 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 60 0 0 {name=M5
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 700 60 0 0 {name=l17 lab=VG_CM}
C {devices/lab_pin.sym} 740 30 0 1 {name=l18 lab=tail_a}
C {devices/lab_pin.sym} 740 90 0 1 {name=l19 lab=ref_sum}
C {devices/lab_pin.sym} 740 60 0 1 {name=l20 lab=tail_a}
T {narrow and long, strong inversion for range} 810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 220 0 0 {name=M6
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 700 220 0 0 {name=l21 lab=GB}
C {devices/lab_pin.sym} 740 190 0 1 {name=l22 lab=tail_b}
C {devices/lab_pin.sym} 740 250 0 1 {name=l23 lab=gate_sum}
C {devices/lab_pin.sym} 740 220 0 1 {name=l24 lab=tail_b}
T {narrow and long, strong inversion for range} 810 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 380 0 0 {name=M7
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 700 380 0 0 {name=l25 lab=VG_CM}
C {devices/lab_pin.sym} 740 350 0 1 {name=l26 lab=tail_b}
C {devices/lab_pin.sym} 740 410 0 1 {name=l27 lab=ref_sum}
C {devices/lab_pin.sym} 740 380 0 1 {name=l28 lab=tail_b}
T {narrow and long, strong inversion for range} 810 370 0 0 0.2 0.2 {}
T {==== control current ====} 1100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=M8
L=10
W=2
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
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l29 lab=gate_sum}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l30 lab=gate_sum}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l32 lab=VSS}
T {diode for gate side sum} 1230 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 0 {name=M9
L=10
W=2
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
C {devices/lab_pin.sym} 1120 60 0 0 {name=l33 lab=gate_sum}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l34 lab=CMC}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l36 lab=VSS}
T {1:1 copy into CMC} 1230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 220 0 0 {name=M10
L=20
W=14
nf=7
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
C {devices/lab_pin.sym} 1120 220 0 0 {name=l37 lab=IBN}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1160 250 0 1 {name=l39 lab=CMC}
C {devices/lab_pin.sym} 1160 220 0 1 {name=l40 lab=VDD}
T {35 nA offset current} 1230 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 380 0 0 {name=M11
L=20
W=10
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
C {devices/lab_pin.sym} 1120 380 0 0 {name=l41 lab=CMC}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l43 lab=cmc_stack1}
C {devices/lab_pin.sym} 1160 380 0 1 {name=l44 lab=VDD}
T {twice a loopgm source, 5 nA} 1230 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 540 0 0 {name=M12
L=20
W=10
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
C {devices/lab_pin.sym} 1120 540 0 0 {name=l45 lab=CMC}
C {devices/lab_pin.sym} 1160 510 0 1 {name=l46 lab=cmc_stack1}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l47 lab=cmc_stack2}
C {devices/lab_pin.sym} 1160 540 0 1 {name=l48 lab=VDD}
T {series element, L 80 in all} 1230 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 700 0 0 {name=M13
L=20
W=10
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
C {devices/lab_pin.sym} 1120 700 0 0 {name=l49 lab=CMC}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l50 lab=cmc_stack2}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l51 lab=cmc_stack3}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l52 lab=VDD}
T {series element, L 80 in all} 1230 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 860 0 0 {name=M14
L=20
W=10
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
C {devices/lab_pin.sym} 1120 860 0 0 {name=l53 lab=CMC}
C {devices/lab_pin.sym} 1160 830 0 1 {name=l54 lab=cmc_stack3}
C {devices/lab_pin.sym} 1160 890 0 1 {name=l55 lab=CMC}
C {devices/lab_pin.sym} 1160 860 0 1 {name=l56 lab=VDD}
T {series element, L 80 in all} 1230 850 0 0 0.2 0.2 {}
T {==== start-up detector ====} 1520 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=M15
L=10
W=2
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
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l57 lab=ref_sum}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l58 lab=ref_sum}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l60 lab=VSS}
T {diode for reference side sum} 1650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 0 0 {name=M16
L=10
W=2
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
C {devices/lab_pin.sym} 1540 60 0 0 {name=l61 lab=gate_sum}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l62 lab=start}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l64 lab=VSS}
T {copy of gate side sum} 1650 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=M17
L=20
W=14.8
nf=7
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
C {devices/lab_pin.sym} 1540 220 0 0 {name=l65 lab=IBN}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l67 lab=start}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l68 lab=VDD}
T {37 nA, 2 nA above the offset current} 1650 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 380 0 0 {name=M18
L=4
W=0.42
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
C {devices/lab_pin.sym} 1540 380 0 0 {name=l69 lab=start}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l71 lab=run}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l72 lab=VDD}
T {inverter, long L limits crossover current} 1650 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 540 0 0 {name=M19
L=4
W=0.42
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
C {devices/lab_pin.sym} 1540 540 0 0 {name=l73 lab=start}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l74 lab=run}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1580 540 0 1 {name=l76 lab=VSS}
T {inverter, long L limits crossover current} 1650 530 0 0 0.2 0.2 {}
T {==== pull-down drive ====} 1940 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -100 0 0 {name=M20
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
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l77 lab=IBN}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l79 lab=pd_source}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l80 lab=VDD}
T {20 nA pull-down reference} 2070 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 60 0 0 {name=M21
L=1
W=1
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
C {devices/lab_pin.sym} 1960 60 0 0 {name=l81 lab=run}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l82 lab=pd_source}
C {devices/lab_pin.sym} 2000 90 0 1 {name=l83 lab=PDN}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l84 lab=VDD}
T {switch} 2070 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 220 0 0 {name=M22
L=4
W=0.42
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
C {devices/lab_pin.sym} 1960 220 0 0 {name=l85 lab=PDN}
C {devices/lab_pin.sym} 2000 190 0 1 {name=l86 lab=PDN}
C {devices/lab_pin.sym} 2000 250 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2000 220 0 1 {name=l88 lab=VSS}
T {PDN diode, loopgm pull-downs are 7.5 times} 2070 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 380 0 0 {name=M23
L=1
W=1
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
C {devices/lab_pin.sym} 1960 380 0 0 {name=l89 lab=run}
C {devices/lab_pin.sym} 2000 350 0 1 {name=l90 lab=PDN}
C {devices/lab_pin.sym} 2000 410 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l92 lab=VSS}
T {holds PDN at VSS} 2070 370 0 0 0.2 0.2 {}
T {Each sense pair compares one gate with VG_CM, so the summed gate side current stays linear with the gates 0.3 V apart.} 260 -420 0 0 0.25 0.25 {}
T {The pull-down is released while the gate side sum exceeds M17. In normal operation that sum is M10 plus the CMC diode (40 nA),} 260 -370 0 0 0.25 0.25 {}
T {so the pull-down trips about 20 mV above VG_CM. M17 must stay less than the CMC diode current above M10, or the pull-down never releases.} 260 -320 0 0 0.25 0.25 {}
