v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase buffer, two inverters} -200 -320 0 0 0.4 0.4 {}
T {first stage: the only load the buffer puts on a phase node. Its output (mid) feeds the two latches
that read this phase. The pfet is four times the nfet: a pair's rising mid then keeps up with its falling
one, and the pair crosses high enough for the latches' low-Vt input pair to conduct at ss, -40 C.} -220 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -70 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} -180 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} -180 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l8 lab=vss}
T {second stage: 3x, drives about 12 fF of counter clock} 80 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M3 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l9 lab=out}
C {lab_pin.sym} 80 -100 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 120 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 120 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
C {ipin.sym} -400 -250 0 0 {name=p1 lab=in}
C {opin.sym} -300 -250 0 0 {name=p2 lab=out}
C {opin.sym} -300 -220 0 0 {name=p5 lab=mid}
C {iopin.sym} -200 -250 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p4 lab=vss}
