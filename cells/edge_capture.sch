v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edge capture: receiver and static edge flop with asynchronous set and clear} 0 -700 0 0 0.4 0.4 {}
T {receiver: NAND with enable, then an inverter, 1.68/0.84 so the 100 ps pin edge is sharpened.
With enable low no pin edge reaches the flop, so the ring and the flops stand still} -100 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=M1 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -590 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -560 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} -20 -460 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -430 0 0 {name=l7 lab=rx}
C {lab_pin.sym} 20 -460 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l201 lab=in_b}
C {lab_pin.sym} -220 -560 0 0 {name=l202 lab=en}
C {lab_pin.sym} -180 -590 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} -180 -560 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -460 0 0 {name=M50 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -490 0 0 {name=l205 lab=rx}
C {lab_pin.sym} -220 -460 0 0 {name=l206 lab=en}
C {lab_pin.sym} -180 -430 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -180 -460 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 180 -560 0 0 {name=l10 lab=in_b}
C {lab_pin.sym} 220 -590 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -560 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -490 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 180 -460 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 220 -430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -460 0 0 {name=l16 lab=vss}
T {control inverters} 400 -640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l17 lab=clr_b}
C {lab_pin.sym} 380 -560 0 0 {name=l18 lab=clr}
C {lab_pin.sym} 420 -590 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -560 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -490 0 0 {name=l21 lab=clr_b}
C {lab_pin.sym} 380 -460 0 0 {name=l22 lab=clr}
C {lab_pin.sym} 420 -430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -460 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l25 lab=set_b}
C {lab_pin.sym} 580 -560 0 0 {name=l26 lab=set}
C {lab_pin.sym} 620 -590 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -560 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -460 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -490 0 0 {name=l29 lab=set_b}
C {lab_pin.sym} 580 -460 0 0 {name=l30 lab=set}
C {lab_pin.sym} 620 -430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 -460 0 0 {name=l32 lab=vss}
T {edge flop of six NAND3: pull-ups 0.84, stacks 1.26 to match a 3-high series path} -100 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -250 0 0 {name=l33 lab=n1}
C {lab_pin.sym} -20 -280 0 0 {name=l34 lab=set_b}
C {lab_pin.sym} 20 -310 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 -280 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -250 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 180 -280 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 220 -310 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 -280 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -250 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 380 -280 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 420 -310 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 -280 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 580 -280 0 0 {name=l46 lab=set_b}
C {lab_pin.sym} 620 -250 0 0 {name=l47 lab=g1a}
C {lab_pin.sym} 620 -280 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=M13 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=l49 lab=g1a}
C {lab_pin.sym} 780 -280 0 0 {name=l50 lab=n4}
C {lab_pin.sym} 820 -250 0 0 {name=l51 lab=g1b}
C {lab_pin.sym} 820 -280 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=M14 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 0 {name=l53 lab=g1b}
C {lab_pin.sym} 980 -280 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 1020 -250 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 -280 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l57 lab=n2}
C {lab_pin.sym} -20 -160 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 20 -190 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 180 -160 0 0 {name=l62 lab=clr_b}
C {lab_pin.sym} 220 -190 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 -160 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l65 lab=n2}
C {lab_pin.sym} 380 -160 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 420 -190 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 -160 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M18 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 580 -160 0 0 {name=l70 lab=n1}
C {lab_pin.sym} 620 -130 0 0 {name=l71 lab=g2a}
C {lab_pin.sym} 620 -160 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=l73 lab=g2a}
C {lab_pin.sym} 780 -160 0 0 {name=l74 lab=clr_b}
C {lab_pin.sym} 820 -130 0 0 {name=l75 lab=g2b}
C {lab_pin.sym} 820 -160 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 0 {name=l77 lab=g2b}
C {lab_pin.sym} 980 -160 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1020 -130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 -160 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l81 lab=n3}
C {lab_pin.sym} -20 -40 0 0 {name=l82 lab=n2}
C {lab_pin.sym} 20 -70 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l85 lab=n3}
C {lab_pin.sym} 180 -40 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 220 -70 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l89 lab=n3}
C {lab_pin.sym} 380 -40 0 0 {name=l90 lab=n4}
C {lab_pin.sym} 420 -70 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 420 -40 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=M24 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l93 lab=n3}
C {lab_pin.sym} 580 -40 0 0 {name=l94 lab=n2}
C {lab_pin.sym} 620 -10 0 0 {name=l95 lab=g3a}
C {lab_pin.sym} 620 -40 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M25 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l97 lab=g3a}
C {lab_pin.sym} 780 -40 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 820 -10 0 0 {name=l99 lab=g3b}
C {lab_pin.sym} 820 -40 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=M26 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l101 lab=g3b}
C {lab_pin.sym} 980 -40 0 0 {name=l102 lab=n4}
C {lab_pin.sym} 1020 -10 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1020 -40 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l105 lab=n4}
C {lab_pin.sym} -20 80 0 0 {name=l106 lab=n3}
C {lab_pin.sym} 20 50 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 80 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 0 {name=l109 lab=n4}
C {lab_pin.sym} 180 80 0 0 {name=l110 lab=clr_b}
C {lab_pin.sym} 220 50 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 220 80 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 0 {name=l113 lab=n4}
C {lab_pin.sym} 380 80 0 0 {name=l114 lab=d}
C {lab_pin.sym} 420 50 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 420 80 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M30 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 0 {name=l117 lab=n4}
C {lab_pin.sym} 580 80 0 0 {name=l118 lab=n3}
C {lab_pin.sym} 620 110 0 0 {name=l119 lab=g4a}
C {lab_pin.sym} 620 80 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 50 0 0 {name=l121 lab=g4a}
C {lab_pin.sym} 780 80 0 0 {name=l122 lab=clr_b}
C {lab_pin.sym} 820 110 0 0 {name=l123 lab=g4b}
C {lab_pin.sym} 820 80 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 50 0 0 {name=l125 lab=g4b}
C {lab_pin.sym} 980 80 0 0 {name=l126 lab=d}
C {lab_pin.sym} 1020 110 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1020 80 0 0 {name=l128 lab=vss}
T {output latch} -100 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l129 lab=qi}
C {lab_pin.sym} -20 200 0 0 {name=l130 lab=set_b}
C {lab_pin.sym} 20 170 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l133 lab=qi}
C {lab_pin.sym} 180 200 0 0 {name=l134 lab=n2}
C {lab_pin.sym} 220 170 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l137 lab=qi}
C {lab_pin.sym} 380 200 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 420 170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M36 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l141 lab=qi}
C {lab_pin.sym} 580 200 0 0 {name=l142 lab=set_b}
C {lab_pin.sym} 620 230 0 0 {name=l143 lab=g5a}
C {lab_pin.sym} 620 200 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M37 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l145 lab=g5a}
C {lab_pin.sym} 780 200 0 0 {name=l146 lab=n2}
C {lab_pin.sym} 820 230 0 0 {name=l147 lab=g5b}
C {lab_pin.sym} 820 200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M38 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l149 lab=g5b}
C {lab_pin.sym} 980 200 0 0 {name=l150 lab=qb}
C {lab_pin.sym} 1020 230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l153 lab=qb}
C {lab_pin.sym} -20 320 0 0 {name=l154 lab=qi}
C {lab_pin.sym} 20 290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 180 320 0 0 {name=l158 lab=clr_b}
C {lab_pin.sym} 220 290 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 380 320 0 0 {name=l162 lab=n3}
C {lab_pin.sym} 420 290 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M42 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l165 lab=qb}
C {lab_pin.sym} 580 320 0 0 {name=l166 lab=qi}
C {lab_pin.sym} 620 350 0 0 {name=l167 lab=g6a}
C {lab_pin.sym} 620 320 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M43 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l169 lab=g6a}
C {lab_pin.sym} 780 320 0 0 {name=l170 lab=clr_b}
C {lab_pin.sym} 820 350 0 0 {name=l171 lab=g6b}
C {lab_pin.sym} 820 320 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M44 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l173 lab=g6b}
C {lab_pin.sym} 980 320 0 0 {name=l174 lab=n3}
C {lab_pin.sym} 1020 350 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l176 lab=vss}
T {output buffer: the last stage drives the latch clock tree or the run gate} -100 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l177 lab=q_b}
C {lab_pin.sym} -20 480 0 0 {name=l178 lab=qi}
C {lab_pin.sym} 20 450 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l181 lab=q_b}
C {lab_pin.sym} -20 580 0 0 {name=l182 lab=qi}
C {lab_pin.sym} 20 610 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=M47 L=0.15 W=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l185 lab=q}
C {lab_pin.sym} 180 480 0 0 {name=l186 lab=q_b}
C {lab_pin.sym} 220 450 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 220 480 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 580 0 0 {name=M48 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l189 lab=q}
C {lab_pin.sym} 180 580 0 0 {name=l190 lab=q_b}
C {lab_pin.sym} 220 610 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 220 580 0 0 {name=l192 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -670 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -610 0 0 {name=p2 lab=d}
C {ipin.sym} -400 -580 0 0 {name=p3 lab=clr}
C {ipin.sym} -400 -550 0 0 {name=p4 lab=set}
C {opin.sym} -300 -640 0 0 {name=p5 lab=q}
C {iopin.sym} -300 -610 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -580 0 0 {name=p7 lab=vss}
