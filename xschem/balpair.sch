v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {balpair.sch: triode balancing pair with gate holding capacitors} 0 -260 0 0 0.4 0.4 {}
T {---------------------------------------------------------------} 0 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VBR}
C {devices/ipin.sym} 0 -150 0 0 {name=p2 lab=GA}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=GB}
C {devices/iopin.sym} 0 -90 0 0 {name=p4 lab=BRA}
C {devices/iopin.sym} 0 -60 0 0 {name=p5 lab=BRB}
T {triode pair} 160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA[14:0]
L=0.15
W=100
nf=2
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
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=BRA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=GA}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=VBR}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VBR}
T {15 units of 100/0.15 (two 50 um fingers about one source): W/L 10000 at minimum L for Rds of 5 to 15 ohm at +-1% with gates 0.34 to 0.55 V at slow_cold, so Vds/Vov stays small for the triode residual} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPB[14:0]
L=0.15
W=100
nf=2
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
C {devices/lab_pin.sym} 220 230 0 0 {name=l5 lab=BRB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 220 170 0 0 {name=l7 lab=VBR}
C {devices/lab_pin.sym} 220 200 0 0 {name=l8 lab=VBR}
T {matched to MPA, units interdigitated A B A B in layout} 240 240 0 0 0.2 0.2 {}
T {gate holding capacitors} 560 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CA[9:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=GA}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=VBR}
T {16 units of 25 x 25 um per gate, 20.2 pF in all, hold the gate at the carrier and set the loop crossover; units stay under the generator's 30 um clamp} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CAD[5:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=GA}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=BRA}
T {6 of the 16 units to the drain: the gate then follows part of the Vsd ripple, which cancels the triode term of Rds (psr -75 to -97 dB at tt, 5 units -84 dB worst crossing, 7 units -88 dB)} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CB[9:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l11 lab=GB}
C {devices/lab_pin.sym} 600 230 0 0 {name=l12 lab=VBR}
T {matched to CA} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CBD[5:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l15 lab=GB}
C {devices/lab_pin.sym} 900 230 0 0 {name=l16 lab=BRB}
T {matched to CAD, all four groups interleaved about one centre} 940 240 0 0 0.2 0.2 {}
