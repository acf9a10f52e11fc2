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
T {diode for the 5 uA core current, unit of the tail} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MTAIL
L=4
W=320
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
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IBN}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {8 units, 40 uA; long L for output resistance, wide for 0.2 V headroom at slow_cold} 440 40 0 0 0.2 0.2 {}
T {input pair, one n-well on the tail} 160 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MINP
L=2
W=5000
nf=250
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
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=tail}
T {WL 10000 um2: offset sigma 0.15 mV for the pair; W/L 2500 for weak inversion, gm/I about 20} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MINN
L=2
W=5000
nf=250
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
C {devices/lab_pin.sym} 620 230 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 620 170 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 lab=tail}
T {matched to MINP, common centroid in layout} 640 240 0 0 0.2 0.2 {}
T {loads} 160 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RLN
W=2
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 200 430 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l19 lab=VSS}
T {28 kohm: I*RL 0.55 V at 27 C, so the drains stay saturated at ff, 85 C, 1.62 V with res high} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RLP
W=2
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l20 lab=OUTP}
C {devices/lab_pin.sym} 600 430 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=VSS}
T {matched to RLN; 340 um2 keeps the load mismatch under the pair offset} 640 440 0 0 0.2 0.2 {}
