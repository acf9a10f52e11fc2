v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch: weak-inversion PMOS preamplifier with poly loads} 0 -260 0 0 0.4 0.4 {}
T {---------------------------------------------------------------} 0 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 -120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 0 -100 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 0 -80 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=IBN}
T {tail mirror} 160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 1 {name=MBIAS
L=4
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
C {devices/lab_pin.sym} 180 30 0 0 {name=l1 lab=IBN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=IBN}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=VDD}
T {diode for the 5 uA core current, unit of the tail; 10 um fingers as in the tail} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MTAIL[1:0]
L=4
W=160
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
C {devices/lab_pin.sym} 500 30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 lab=IBN}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=VDD}
T {two halves either side of MBIAS, 8 units and 40 uA in all; long L for output resistance, wide for 0.2 V headroom at slow_cold} 520 40 0 0 0.2 0.2 {}
T {input pair, one n-well on VDD} 160 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MINP[7:0]
L=2
W=625.5
nf=9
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
C {devices/lab_pin.sym} 220 230 0 0 {name=l9 lab=OUTN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 220 170 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=VDD}
T {8 cells of nine 69.5/2 fingers, two to each common-centroid position, each in its own tap ring so that no finger is more than 15 um from a tap: WL 10008 um2 in all for a pair offset sigma of 0.15 mV; W/L 2500 for weak inversion} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 340 0 0 {name=MINN[7:0]
L=2
W=625.5
nf=9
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
C {devices/lab_pin.sym} 220 370 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 180 340 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 220 310 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 220 340 0 0 {name=l16 lab=VDD}
T {matched to MINP; rows A B B A and B A A B. The body on VDD lifts |Vth| by up to 0.15 V where the tail has room, which keeps 0.36 V of Vsd at fs, 85 C, 1.62 V} 240 380 0 0 0.2 0.2 {}
T {loads} 160 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 560 0 0 {name=RLN[7:0]
L=29.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 530 0 0 {name=l17 lab=OUTN,rn[6:0]}
C {devices/lab_pin.sym} 200 590 0 0 {name=l18 lab=rn[6:0],VSS}
C {devices/lab_pin.sym} 180 560 0 0 {name=l19 lab=VSS}
T {8 segments of 2.85 x 29.25 um in series, 27.2 kohm with their heads: I*RL 0.55 V at 27 C, so the drains stay saturated at ff, 85 C, 1.62 V with res high} 240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 560 0 0 {name=RLP[7:0]
L=29.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l20 lab=OUTP,rp[6:0]}
C {devices/lab_pin.sym} 600 590 0 0 {name=l21 lab=rp[6:0],VSS}
C {devices/lab_pin.sym} 580 560 0 0 {name=l22 lab=VSS}
T {matched to RLN, interleaved A B B A; 667 um2 keeps the load mismatch under the pair offset} 640 640 0 0 0.2 0.2 {}
