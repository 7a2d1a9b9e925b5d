v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 0 -420 0 0 0.4 0.4 {}
T {tail: 2x the input pair so the pair sets the gain} 40 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {input pair: 1 um each, about 2 fF on every phase node, equal on both.
Low-Vt: the mids cross at about 0.6 V at ss, -40 C, the threshold of a normal nfet} -260 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l5 lab=xn}
C {lab_pin.sym} -220 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -180 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {regenerating pair, same width as the input pair; low-Vt, so it still regenerates at ss, -40 C, 1.62 V} -260 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=outp}
C {lab_pin.sym} -180 130 0 0 {name=l15 lab=xn}
C {lab_pin.sym} -180 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -20 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 10 0 0 {name=l21 lab=outn}
C {lab_pin.sym} -220 -20 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -180 -50 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -180 -20 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -20 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 180 -20 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 220 -50 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -20 0 0 {name=l28 lab=vdd}
T {precharge, small: 800 ps of clock-low is plenty} -660 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -140 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -110 0 0 {name=l29 lab=outn}
C {lab_pin.sym} -620 -140 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -580 -170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -580 -140 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -140 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -110 0 0 {name=l33 lab=xn}
C {lab_pin.sym} -420 -140 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -380 -170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -380 -140 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -140 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 380 -140 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 420 -170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 -140 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -140 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 580 -140 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 -170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -140 0 0 {name=l44 lab=vdd}
T {static hold: the low output stays tied to the tail if the ring moves after the decision.
Long and narrow so it barely loads the regeneration; low-Vt like the pair it holds} 360 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 380 300 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 420 330 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 580 300 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 620 330 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l52 lab=vss}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 -270 0 0 {name=p2 lab=inp}
C {ipin.sym} -800 -240 0 0 {name=p3 lab=inn}
C {opin.sym} -700 -300 0 0 {name=p4 lab=outp}
C {opin.sym} -700 -270 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p7 lab=vss}
