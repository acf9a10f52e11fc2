v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -120 -410 1700 -410 {}
T {bias.sch  Channel bias currents and references} -120 -400 0 0 0.5 0.5 {}
L 4 -120 -365 1700 -365 {}
T {Ports} -120 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -280 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -260 0 0 {name=p2 lab=VBR}
C {devices/iopin.sym} -100 -240 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -100 -220 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -100 -200 0 0 {name=p5 lab=IPRE}
C {devices/opin.sym} -100 -180 0 0 {name=p6 lab=IGA}
C {devices/opin.sym} -100 -160 0 0 {name=p7 lab=ILGM}
C {devices/opin.sym} -100 -140 0 0 {name=p8 lab=IGCM}
C {devices/opin.sym} -100 -120 0 0 {name=p9 lab=ISPARE}
C {devices/opin.sym} -100 -100 0 0 {name=p10 lab=VG_CM}
C {devices/opin.sym} -100 -80 0 0 {name=p11 lab=VCM}
T {Bench current input} -120 20 0 0 0.4 0.4 {}
L 4 -120 50 1700 50 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 140 0 0 {name=MN1
L=2
W=8
nf=2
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
C {devices/lab_pin.sym} 80 110 0 0 {name=l1 lab=bench_mid}
C {devices/lab_pin.sym} 80 170 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 80 140 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 40 140 0 1 {name=l4 lab=bench_gate}
T {L 2 for mirror matching} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=MN2
L=0.5
W=16
nf=2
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
C {devices/lab_pin.sym} 500 110 0 0 {name=l5 lab=bench_gate}
C {devices/lab_pin.sym} 500 170 0 0 {name=l6 lab=bench_mid}
C {devices/lab_pin.sym} 500 140 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 460 140 0 1 {name=l8 lab=IBIAS}
T {wide, holds MN1 drain near 0.3 V} 580 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 140 0 0 {name=R1
W=0.69
L=61
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 110 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 900 170 0 0 {name=l10 lab=bench_gate}
C {devices/lab_pin.sym} 880 140 0 1 {name=l11 lab=VSS}
T {lifts cascode gate 0.3 V} 1000 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 140 0 0 {name=MN3
L=2
W=8
nf=2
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
C {devices/lab_pin.sym} 1340 110 0 0 {name=l12 lab=gain_mid}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1340 140 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l15 lab=bench_gate}
T {copy of MN1} 1420 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 320 0 0 {name=MN4
L=0.5
W=16
nf=2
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
C {devices/lab_pin.sym} 80 290 0 0 {name=l16 lab=IGA}
C {devices/lab_pin.sym} 80 350 0 0 {name=l17 lab=gain_mid}
C {devices/lab_pin.sym} 80 320 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 40 320 0 1 {name=l19 lab=IBIAS}
T {copy of MN2} 160 310 0 0 0.2 0.2 {}
T {PMOS cascode bias} -120 540 0 0 0.4 0.4 {}
L 4 -120 570 1700 570 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 660 0 0 {name=MN5
L=2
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
C {devices/lab_pin.sym} 80 630 0 0 {name=l20 lab=pbias_mid}
C {devices/lab_pin.sym} 80 690 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 80 660 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 40 660 0 1 {name=l23 lab=bench_gate}
T {quarter of MN1, 2.5 uA} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 660 0 0 {name=MN6
L=0.5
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
C {devices/lab_pin.sym} 500 630 0 0 {name=l24 lab=p_cascode}
C {devices/lab_pin.sym} 500 690 0 0 {name=l25 lab=pbias_mid}
C {devices/lab_pin.sym} 500 660 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 460 660 0 1 {name=l27 lab=IBIAS}
T {cascode, see note} 580 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 660 0 0 {name=R2
W=0.69
L=400
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 630 0 0 {name=l28 lab=p_gate}
C {devices/lab_pin.sym} 900 690 0 0 {name=l29 lab=p_cascode}
C {devices/lab_pin.sym} 880 660 0 1 {name=l30 lab=VSS}
T {p_cascode 0.44 V below p_gate} 1000 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 660 0 0 {name=MP1
L=8
W=16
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
C {devices/lab_pin.sym} 1340 630 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1340 690 0 0 {name=l32 lab=pbench_mid}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l34 lab=p_gate}
T {core PMOS density} 1420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 840 0 0 {name=MP2
L=0.5
W=4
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
C {devices/lab_pin.sym} 80 810 0 0 {name=l35 lab=pbench_mid}
C {devices/lab_pin.sym} 80 870 0 0 {name=l36 lab=p_gate}
C {devices/lab_pin.sym} 80 840 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 40 840 0 1 {name=l38 lab=p_cascode}
T {cascode} 160 830 0 0 0.2 0.2 {}
T {MN6 must stay cascoded. Its drain sets p_cascode, whose ripple against VDD
reaches the core and VCM mirrors as a drain voltage error.} -120 1020 0 0 0.25 0.25 {}
T {Constant-gm core} -120 1140 0 0 0.4 0.4 {}
L 4 -120 1170 1700 1170 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1260 0 0 {name=MN7
L=1
W=40
nf=8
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
C {devices/lab_pin.sym} 80 1230 0 0 {name=l39 lab=core_unit_mid}
C {devices/lab_pin.sym} 80 1290 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 80 1260 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 40 1260 0 1 {name=l42 lab=core_gate}
T {weak inversion, gm/Id 23} 160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1260 0 0 {name=MN8
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 500 1230 0 0 {name=l43 lab=core_gate}
C {devices/lab_pin.sym} 500 1290 0 0 {name=l44 lab=core_unit_mid}
C {devices/lab_pin.sym} 500 1260 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 460 1260 0 1 {name=l46 lab=IBIAS}
T {cascode} 580 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1260 0 0 {name=MN9
L=1
W=320
nf=64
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
C {devices/lab_pin.sym} 920 1230 0 0 {name=l47 lab=core_wide_mid}
C {devices/lab_pin.sym} 920 1290 0 0 {name=l48 lab=core_degen}
C {devices/lab_pin.sym} 920 1260 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 880 1260 0 1 {name=l50 lab=core_gate}
T {eight times MN7} 1000 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1260 0 0 {name=MN10
L=0.5
W=10
nf=2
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
C {devices/lab_pin.sym} 1340 1230 0 0 {name=l51 lab=core_pgate}
C {devices/lab_pin.sym} 1340 1290 0 0 {name=l52 lab=core_wide_mid}
C {devices/lab_pin.sym} 1340 1260 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1300 1260 0 1 {name=l54 lab=IBIAS}
T {cascode} 1420 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 1440 0 0 {name=R3
W=1.41
L=116
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 1410 0 0 {name=l55 lab=core_degen}
C {devices/lab_pin.sym} 60 1470 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 40 1440 0 1 {name=l57 lab=VSS}
T {2.5 uA per core branch} 160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1440 0 0 {name=MP3_1
L=8
W=4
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
C {devices/lab_pin.sym} 500 1410 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l59 lab=core_unit_pmid}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 460 1440 0 1 {name=l61 lab=core_pgate}
T {long L against VDD ripple} 580 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1440 0 0 {name=MP3_2
L=8
W=4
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
C {devices/lab_pin.sym} 920 1410 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l63 lab=core_unit_pmid}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 880 1440 0 1 {name=l65 lab=core_pgate}
T {unit} 1000 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1440 0 0 {name=MP3_3
L=8
W=4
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
C {devices/lab_pin.sym} 1340 1410 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1340 1470 0 0 {name=l67 lab=core_unit_pmid}
C {devices/lab_pin.sym} 1340 1440 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1300 1440 0 1 {name=l69 lab=core_pgate}
T {unit} 1420 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1620 0 0 {name=MP3_4
L=8
W=4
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
C {devices/lab_pin.sym} 80 1590 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 80 1650 0 0 {name=l71 lab=core_unit_pmid}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 40 1620 0 1 {name=l73 lab=core_pgate}
T {unit} 160 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1620 0 0 {name=MP4
L=2
W=16
nf=8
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
C {devices/lab_pin.sym} 500 1590 0 0 {name=l74 lab=core_unit_pmid}
C {devices/lab_pin.sym} 500 1650 0 0 {name=l75 lab=core_gate}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 460 1620 0 1 {name=l77 lab=p_cascode}
T {wide cascode, low Vsg} 580 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1620 0 0 {name=MP5_1
L=8
W=4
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
C {devices/lab_pin.sym} 920 1590 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 920 1650 0 0 {name=l79 lab=core_pgate}
C {devices/lab_pin.sym} 920 1620 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 880 1620 0 1 {name=l81 lab=core_pgate}
T {plain diode, stays saturated} 1000 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1620 0 0 {name=MP5_2
L=8
W=4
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
C {devices/lab_pin.sym} 1340 1590 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1340 1650 0 0 {name=l83 lab=core_pgate}
C {devices/lab_pin.sym} 1340 1620 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 1300 1620 0 1 {name=l85 lab=core_pgate}
T {unit} 1420 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1800 0 0 {name=MP5_3
L=8
W=4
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
C {devices/lab_pin.sym} 80 1770 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 80 1830 0 0 {name=l87 lab=core_pgate}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l89 lab=core_pgate}
T {unit} 160 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1800 0 0 {name=MP5_4
L=8
W=4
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
C {devices/lab_pin.sym} 500 1770 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l91 lab=core_pgate}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l93 lab=core_pgate}
T {unit} 580 1790 0 0 0.2 0.2 {}
T {The PMOS and MN18 units are separate devices because the corner threshold shift
of the PDK models depends on the total width of each device.} -120 1980 0 0 0.25 0.25 {}
T {Core start-up} -120 2100 0 0 0.4 0.4 {}
L 4 -120 2130 1700 2130 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2220 0 0 {name=MN11
L=2
W=0.8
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
C {devices/lab_pin.sym} 80 2190 0 0 {name=l94 lab=start_mid}
C {devices/lab_pin.sym} 80 2250 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 80 2220 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 40 2220 0 1 {name=l97 lab=bench_gate}
T {about 1 uA injection} 160 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2220 0 0 {name=MN12
L=0.5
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
C {devices/lab_pin.sym} 500 2190 0 0 {name=l98 lab=core_pgate}
C {devices/lab_pin.sym} 500 2250 0 0 {name=l99 lab=start_mid}
C {devices/lab_pin.sym} 500 2220 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 460 2220 0 1 {name=l101 lab=start_enable}
T {injection switch} 580 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2220 0 0 {name=MP7
L=2
W=0.5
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
C {devices/lab_pin.sym} 920 2190 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 920 2250 0 0 {name=l103 lab=start_enable}
C {devices/lab_pin.sym} 920 2220 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 880 2220 0 1 {name=l105 lab=p_gate}
T {weak pull-up, 0.3 uA} 1000 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2220 0 0 {name=MN13
L=1
W=20
nf=4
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
C {devices/lab_pin.sym} 1340 2190 0 0 {name=l106 lab=start_enable}
C {devices/lab_pin.sym} 1340 2250 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1340 2220 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1300 2220 0 1 {name=l109 lab=core_gate}
T {outruns MP7 once core runs} 1420 2210 0 0 0.2 0.2 {}
T {MN11 pulls about 1 uA from core_pgate while start_enable is high. Once the core
runs, MN13 pulls start_enable low and the injection stops. Without it the core
stays off at the slow cold corner.} -120 2400 0 0 0.25 0.25 {}
T {Core outputs} -120 2545 0 0 0.4 0.4 {}
L 4 -120 2575 1700 2575 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2665 0 0 {name=MN14
L=1
W=80
nf=16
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
C {devices/lab_pin.sym} 80 2635 0 0 {name=l110 lab=pre_mid}
C {devices/lab_pin.sym} 80 2695 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 80 2665 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 40 2665 0 1 {name=l113 lab=core_gate}
T {two MN7 units, 5 uA} 160 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2665 0 0 {name=MN15
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 500 2635 0 0 {name=l114 lab=IPRE}
C {devices/lab_pin.sym} 500 2695 0 0 {name=l115 lab=pre_mid}
C {devices/lab_pin.sym} 500 2665 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 460 2665 0 1 {name=l117 lab=IBIAS}
T {cascode} 580 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2665 0 0 {name=MN16
L=1
W=80
nf=16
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
C {devices/lab_pin.sym} 920 2635 0 0 {name=l118 lab=spare_mid}
C {devices/lab_pin.sym} 920 2695 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 920 2665 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 880 2665 0 1 {name=l121 lab=core_gate}
T {two MN7 units, 5 uA} 1000 2655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2665 0 0 {name=MN17
L=0.5
W=20
nf=4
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
C {devices/lab_pin.sym} 1340 2635 0 0 {name=l122 lab=ISPARE}
C {devices/lab_pin.sym} 1340 2695 0 0 {name=l123 lab=spare_mid}
C {devices/lab_pin.sym} 1340 2665 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1300 2665 0 1 {name=l125 lab=IBIAS}
T {cascode} 1420 2655 0 0 0.2 0.2 {}
T {Nanoamp outputs} -120 2885 0 0 0.4 0.4 {}
L 4 -120 2915 1700 2915 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 3005 0 0 {name=MP8
L=8
W=4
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
C {devices/lab_pin.sym} 80 2975 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 80 3035 0 0 {name=l127 lab=small_pmid}
C {devices/lab_pin.sym} 80 3005 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 40 3005 0 1 {name=l129 lab=core_pgate}
T {one core unit, 0.6 uA} 160 2995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3005 0 0 {name=MP9
L=0.5
W=1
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
C {devices/lab_pin.sym} 500 2975 0 0 {name=l130 lab=small_pmid}
C {devices/lab_pin.sym} 500 3035 0 0 {name=l131 lab=small_gate}
C {devices/lab_pin.sym} 500 3005 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 460 3005 0 1 {name=l133 lab=p_cascode}
T {cascode} 580 2995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3005 0 0 {name=MN18_1
L=16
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
C {devices/lab_pin.sym} 920 2975 0 0 {name=l134 lab=small_gate}
C {devices/lab_pin.sym} 920 3035 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 920 3005 0 0 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 880 3005 0 1 {name=l137 lab=small_gate}
T {31 units against one} 1000 2995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3005 0 0 {name=MN18_2
L=16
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
C {devices/lab_pin.sym} 1340 2975 0 0 {name=l138 lab=small_gate}
C {devices/lab_pin.sym} 1340 3035 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1340 3005 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 1300 3005 0 1 {name=l141 lab=small_gate}
T {diode unit} 1420 2995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3185 0 0 {name=MN18_3
L=16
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
C {devices/lab_pin.sym} 80 3155 0 0 {name=l142 lab=small_gate}
C {devices/lab_pin.sym} 80 3215 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 80 3185 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 40 3185 0 1 {name=l145 lab=small_gate}
T {diode unit} 160 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3185 0 0 {name=MN18_4
L=16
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
C {devices/lab_pin.sym} 500 3155 0 0 {name=l146 lab=small_gate}
C {devices/lab_pin.sym} 500 3215 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 500 3185 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 460 3185 0 1 {name=l149 lab=small_gate}
T {diode unit} 580 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3185 0 0 {name=MN18_5
L=16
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
C {devices/lab_pin.sym} 920 3155 0 0 {name=l150 lab=small_gate}
C {devices/lab_pin.sym} 920 3215 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 920 3185 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 880 3185 0 1 {name=l153 lab=small_gate}
T {diode unit} 1000 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3185 0 0 {name=MN18_6
L=16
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
C {devices/lab_pin.sym} 1340 3155 0 0 {name=l154 lab=small_gate}
C {devices/lab_pin.sym} 1340 3215 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1340 3185 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 1300 3185 0 1 {name=l157 lab=small_gate}
T {diode unit} 1420 3175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3365 0 0 {name=MN18_7
L=16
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
C {devices/lab_pin.sym} 80 3335 0 0 {name=l158 lab=small_gate}
C {devices/lab_pin.sym} 80 3395 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 80 3365 0 0 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 40 3365 0 1 {name=l161 lab=small_gate}
T {diode unit} 160 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3365 0 0 {name=MN18_8
L=16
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
C {devices/lab_pin.sym} 500 3335 0 0 {name=l162 lab=small_gate}
C {devices/lab_pin.sym} 500 3395 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 500 3365 0 0 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 460 3365 0 1 {name=l165 lab=small_gate}
T {diode unit} 580 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3365 0 0 {name=MN18_9
L=16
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
C {devices/lab_pin.sym} 920 3335 0 0 {name=l166 lab=small_gate}
C {devices/lab_pin.sym} 920 3395 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 920 3365 0 0 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 880 3365 0 1 {name=l169 lab=small_gate}
T {diode unit} 1000 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3365 0 0 {name=MN18_10
L=16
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
C {devices/lab_pin.sym} 1340 3335 0 0 {name=l170 lab=small_gate}
C {devices/lab_pin.sym} 1340 3395 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1340 3365 0 0 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 1300 3365 0 1 {name=l173 lab=small_gate}
T {diode unit} 1420 3355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3545 0 0 {name=MN18_11
L=16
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
C {devices/lab_pin.sym} 80 3515 0 0 {name=l174 lab=small_gate}
C {devices/lab_pin.sym} 80 3575 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 80 3545 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 40 3545 0 1 {name=l177 lab=small_gate}
T {diode unit} 160 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3545 0 0 {name=MN18_12
L=16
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
C {devices/lab_pin.sym} 500 3515 0 0 {name=l178 lab=small_gate}
C {devices/lab_pin.sym} 500 3575 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 500 3545 0 0 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 460 3545 0 1 {name=l181 lab=small_gate}
T {diode unit} 580 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3545 0 0 {name=MN18_13
L=16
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
C {devices/lab_pin.sym} 920 3515 0 0 {name=l182 lab=small_gate}
C {devices/lab_pin.sym} 920 3575 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 920 3545 0 0 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 880 3545 0 1 {name=l185 lab=small_gate}
T {diode unit} 1000 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3545 0 0 {name=MN18_14
L=16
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
C {devices/lab_pin.sym} 1340 3515 0 0 {name=l186 lab=small_gate}
C {devices/lab_pin.sym} 1340 3575 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1340 3545 0 0 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 1300 3545 0 1 {name=l189 lab=small_gate}
T {diode unit} 1420 3535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3725 0 0 {name=MN18_15
L=16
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
C {devices/lab_pin.sym} 80 3695 0 0 {name=l190 lab=small_gate}
C {devices/lab_pin.sym} 80 3755 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 80 3725 0 0 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 40 3725 0 1 {name=l193 lab=small_gate}
T {diode unit} 160 3715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3725 0 0 {name=MN18_16
L=16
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
C {devices/lab_pin.sym} 500 3695 0 0 {name=l194 lab=small_gate}
C {devices/lab_pin.sym} 500 3755 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 500 3725 0 0 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 460 3725 0 1 {name=l197 lab=small_gate}
T {diode unit} 580 3715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3725 0 0 {name=MN18_17
L=16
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
C {devices/lab_pin.sym} 920 3695 0 0 {name=l198 lab=small_gate}
C {devices/lab_pin.sym} 920 3755 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 920 3725 0 0 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 880 3725 0 1 {name=l201 lab=small_gate}
T {diode unit} 1000 3715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3725 0 0 {name=MN18_18
L=16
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
C {devices/lab_pin.sym} 1340 3695 0 0 {name=l202 lab=small_gate}
C {devices/lab_pin.sym} 1340 3755 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1340 3725 0 0 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 1300 3725 0 1 {name=l205 lab=small_gate}
T {diode unit} 1420 3715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3905 0 0 {name=MN18_19
L=16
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
C {devices/lab_pin.sym} 80 3875 0 0 {name=l206 lab=small_gate}
C {devices/lab_pin.sym} 80 3935 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 80 3905 0 0 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 40 3905 0 1 {name=l209 lab=small_gate}
T {diode unit} 160 3895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3905 0 0 {name=MN18_20
L=16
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
C {devices/lab_pin.sym} 500 3875 0 0 {name=l210 lab=small_gate}
C {devices/lab_pin.sym} 500 3935 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 500 3905 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 460 3905 0 1 {name=l213 lab=small_gate}
T {diode unit} 580 3895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3905 0 0 {name=MN18_21
L=16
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
C {devices/lab_pin.sym} 920 3875 0 0 {name=l214 lab=small_gate}
C {devices/lab_pin.sym} 920 3935 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 920 3905 0 0 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 880 3905 0 1 {name=l217 lab=small_gate}
T {diode unit} 1000 3895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3905 0 0 {name=MN18_22
L=16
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
C {devices/lab_pin.sym} 1340 3875 0 0 {name=l218 lab=small_gate}
C {devices/lab_pin.sym} 1340 3935 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1340 3905 0 0 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 1300 3905 0 1 {name=l221 lab=small_gate}
T {diode unit} 1420 3895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 4085 0 0 {name=MN18_23
L=16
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
C {devices/lab_pin.sym} 80 4055 0 0 {name=l222 lab=small_gate}
C {devices/lab_pin.sym} 80 4115 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 80 4085 0 0 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 40 4085 0 1 {name=l225 lab=small_gate}
T {diode unit} 160 4075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4085 0 0 {name=MN18_24
L=16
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
C {devices/lab_pin.sym} 500 4055 0 0 {name=l226 lab=small_gate}
C {devices/lab_pin.sym} 500 4115 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 500 4085 0 0 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 460 4085 0 1 {name=l229 lab=small_gate}
T {diode unit} 580 4075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4085 0 0 {name=MN18_25
L=16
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
C {devices/lab_pin.sym} 920 4055 0 0 {name=l230 lab=small_gate}
C {devices/lab_pin.sym} 920 4115 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 920 4085 0 0 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 880 4085 0 1 {name=l233 lab=small_gate}
T {diode unit} 1000 4075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4085 0 0 {name=MN18_26
L=16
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
C {devices/lab_pin.sym} 1340 4055 0 0 {name=l234 lab=small_gate}
C {devices/lab_pin.sym} 1340 4115 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1340 4085 0 0 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 1300 4085 0 1 {name=l237 lab=small_gate}
T {diode unit} 1420 4075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 4265 0 0 {name=MN18_27
L=16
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
C {devices/lab_pin.sym} 80 4235 0 0 {name=l238 lab=small_gate}
C {devices/lab_pin.sym} 80 4295 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 80 4265 0 0 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 40 4265 0 1 {name=l241 lab=small_gate}
T {diode unit} 160 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4265 0 0 {name=MN18_28
L=16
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
C {devices/lab_pin.sym} 500 4235 0 0 {name=l242 lab=small_gate}
C {devices/lab_pin.sym} 500 4295 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 500 4265 0 0 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 460 4265 0 1 {name=l245 lab=small_gate}
T {diode unit} 580 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4265 0 0 {name=MN18_29
L=16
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
C {devices/lab_pin.sym} 920 4235 0 0 {name=l246 lab=small_gate}
C {devices/lab_pin.sym} 920 4295 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 920 4265 0 0 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 880 4265 0 1 {name=l249 lab=small_gate}
T {diode unit} 1000 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4265 0 0 {name=MN18_30
L=16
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
C {devices/lab_pin.sym} 1340 4235 0 0 {name=l250 lab=small_gate}
C {devices/lab_pin.sym} 1340 4295 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 1340 4265 0 0 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 1300 4265 0 1 {name=l253 lab=small_gate}
T {diode unit} 1420 4255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 4445 0 0 {name=MN18_31
L=16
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
C {devices/lab_pin.sym} 80 4415 0 0 {name=l254 lab=small_gate}
C {devices/lab_pin.sym} 80 4475 0 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 80 4445 0 0 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 40 4445 0 1 {name=l257 lab=small_gate}
T {diode unit} 160 4435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4445 0 0 {name=MN19
L=16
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
C {devices/lab_pin.sym} 500 4415 0 0 {name=l258 lab=lgm_mid}
C {devices/lab_pin.sym} 500 4475 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 500 4445 0 0 {name=l260 lab=VSS}
C {devices/lab_pin.sym} 460 4445 0 1 {name=l261 lab=small_gate}
T {one unit, 20 nA} 580 4435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4445 0 0 {name=MN20
L=1
W=0.5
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
C {devices/lab_pin.sym} 920 4415 0 0 {name=l262 lab=ILGM}
C {devices/lab_pin.sym} 920 4475 0 0 {name=l263 lab=lgm_mid}
C {devices/lab_pin.sym} 920 4445 0 0 {name=l264 lab=VSS}
C {devices/lab_pin.sym} 880 4445 0 1 {name=l265 lab=IBIAS}
T {cascode} 1000 4435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4445 0 0 {name=MN21
L=16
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
C {devices/lab_pin.sym} 1340 4415 0 0 {name=l266 lab=gcm_mid}
C {devices/lab_pin.sym} 1340 4475 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1340 4445 0 0 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 1300 4445 0 1 {name=l269 lab=small_gate}
T {one unit, 20 nA} 1420 4435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 4625 0 0 {name=MN22
L=1
W=0.5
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
C {devices/lab_pin.sym} 80 4595 0 0 {name=l270 lab=IGCM}
C {devices/lab_pin.sym} 80 4655 0 0 {name=l271 lab=gcm_mid}
C {devices/lab_pin.sym} 80 4625 0 0 {name=l272 lab=VSS}
C {devices/lab_pin.sym} 40 4625 0 1 {name=l273 lab=IBIAS}
T {cascode} 160 4615 0 0 0.2 0.2 {}
T {VCM reference} -120 4845 0 0 0.4 0.4 {}
L 4 -120 4875 1700 4875 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 4965 0 0 {name=MP10
L=8
W=64
nf=16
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
C {devices/lab_pin.sym} 80 4935 0 0 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 80 4995 0 0 {name=l275 lab=vcm_pmid}
C {devices/lab_pin.sym} 80 4965 0 0 {name=l276 lab=VDD}
C {devices/lab_pin.sym} 40 4965 0 1 {name=l277 lab=core_pgate}
T {16 core units, 10 uA} 160 4955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 4965 0 0 {name=MP11
L=4
W=256
nf=32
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
C {devices/lab_pin.sym} 500 4935 0 0 {name=l278 lab=vcm_pmid}
C {devices/lab_pin.sym} 500 4995 0 0 {name=l279 lab=VCM}
C {devices/lab_pin.sym} 500 4965 0 0 {name=l280 lab=VDD}
C {devices/lab_pin.sym} 460 4965 0 1 {name=l281 lab=p_cascode}
T {long and wide against VDD ripple} 580 4955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4965 0 0 {name=R4
W=0.69
L=61
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 4935 0 0 {name=l282 lab=VCM}
C {devices/lab_pin.sym} 900 4995 0 0 {name=l283 lab=vcm_diode}
C {devices/lab_pin.sym} 880 4965 0 1 {name=l284 lab=VSS}
T {PTAT share of VCM} 1000 4955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4965 0 0 {name=MN23
L=1
W=20
nf=4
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
C {devices/lab_pin.sym} 1340 4935 0 0 {name=l285 lab=vcm_diode}
C {devices/lab_pin.sym} 1340 4995 0 0 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 1340 4965 0 0 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 1300 4965 0 1 {name=l288 lab=vcm_diode}
T {CTAT share of VCM} 1420 4955 0 0 0.2 0.2 {}
T {VCM is the core current through R4 plus the Vgs of MN23. The PTAT and CTAT shares
hold VCM near 0.9 V over corners without a divider from VDD.} -120 5145 0 0 0.25 0.25 {}
T {VG_CM replica} -120 5265 0 0 0.4 0.4 {}
L 4 -120 5295 1700 5295 {}
C {sky130_fd_pr/res_high_po.sym} 60 5385 0 0 {name=R5
W=0.69
L=440
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 5355 0 0 {name=l289 lab=VBR}
C {devices/lab_pin.sym} 60 5415 0 0 {name=l290 lab=replica_in}
C {devices/lab_pin.sym} 40 5385 0 1 {name=l291 lab=VSS}
T {about 9 uA from VBR} 160 5375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 5385 0 0 {name=MN24
L=2
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 5355 0 0 {name=l292 lab=replica_in}
C {devices/lab_pin.sym} 500 5415 0 0 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 500 5385 0 0 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 460 5385 0 1 {name=l295 lab=replica_gate}
T {input held near 0.2 V} 580 5375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 5385 0 0 {name=MN25
L=2
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 5355 0 0 {name=l296 lab=VG_CM}
C {devices/lab_pin.sym} 920 5415 0 0 {name=l297 lab=VSS}
C {devices/lab_pin.sym} 920 5385 0 0 {name=l298 lab=VSS}
C {devices/lab_pin.sym} 880 5385 0 1 {name=l299 lab=replica_gate}
T {copy of MN24} 1000 5375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 5385 0 0 {name=MN26
L=2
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
C {devices/lab_pin.sym} 1340 5355 0 0 {name=l300 lab=replica_gate}
C {devices/lab_pin.sym} 1340 5415 0 0 {name=l301 lab=replica_in}
C {devices/lab_pin.sym} 1340 5385 0 0 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 1300 5385 0 1 {name=l303 lab=replica_bias}
T {common gate, senses replica_in} 1420 5375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 5565 0 0 {name=MP13
L=8
W=8
nf=2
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
C {devices/lab_pin.sym} 80 5535 0 0 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 80 5595 0 0 {name=l305 lab=replica_gate}
C {devices/lab_pin.sym} 80 5565 0 0 {name=l306 lab=VDD}
C {devices/lab_pin.sym} 40 5565 0 1 {name=l307 lab=core_pgate}
T {two core units} 160 5555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 5565 0 0 {name=MP14
L=8
W=8
nf=2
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
C {devices/lab_pin.sym} 500 5535 0 0 {name=l308 lab=VDD}
C {devices/lab_pin.sym} 500 5595 0 0 {name=l309 lab=replica_bias}
C {devices/lab_pin.sym} 500 5565 0 0 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 460 5565 0 1 {name=l311 lab=core_pgate}
T {two core units} 580 5555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 5565 0 0 {name=R6
W=0.69
L=450
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 5535 0 0 {name=l312 lab=replica_bias}
C {devices/lab_pin.sym} 900 5595 0 0 {name=l313 lab=replica_level}
C {devices/lab_pin.sym} 880 5565 0 1 {name=l314 lab=VSS}
T {sets replica_in, PTAT} 1000 5555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 5565 0 0 {name=MN27
L=2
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
C {devices/lab_pin.sym} 1340 5535 0 0 {name=l315 lab=replica_level}
C {devices/lab_pin.sym} 1340 5595 0 0 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 1340 5565 0 0 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 1300 5565 0 1 {name=l318 lab=replica_level}
T {matches MN26} 1420 5555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 5745 0 0 {name=MP12
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 80 5715 0 0 {name=l319 lab=VBR}
C {devices/lab_pin.sym} 80 5775 0 0 {name=l320 lab=VG_CM}
C {devices/lab_pin.sym} 80 5745 0 0 {name=l321 lab=VBR}
C {devices/lab_pin.sym} 40 5745 0 1 {name=l322 lab=VG_CM}
T {balancing pair L, narrow for Vsg} 160 5735 0 0 0.2 0.2 {}
T {MN26 holds replica_in near the drop across R6 (0.19 to 0.26 V), so the replica
current follows VBR instead of the threshold of MN24.} -120 5925 0 0 0.25 0.25 {}
