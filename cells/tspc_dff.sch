v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flop, rising edge, reset to q = 0} 0 -520 0 0 0.4 0.4 {}
T {clock devices minimum width to keep the P0 clock load near 3 fF a flop} -700 -470 0 0 0.15 0.15 {}
T {first stage} -700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -340 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -370 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -340 0 0 {name=l2 lab=d}
C {lab_pin.sym} -580 -310 0 0 {name=l3 lab=n1}
C {lab_pin.sym} -580 -340 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -240 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -270 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -620 -240 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -580 -210 0 0 {name=l7 lab=a}
C {lab_pin.sym} -580 -240 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -140 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -170 0 0 {name=l9 lab=a}
C {lab_pin.sym} -620 -140 0 0 {name=l10 lab=d}
C {lab_pin.sym} -580 -110 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -580 -140 0 0 {name=l12 lab=vss}
T {second stage, precharged while clk is low} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -340 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -220 -340 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -180 -310 0 0 {name=l15 lab=n2}
C {lab_pin.sym} -180 -340 0 0 {name=l16 lab=vdd}
T {reset opens the precharge so the pull-down below wins} -150 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -240 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l17 lab=n2}
C {lab_pin.sym} -220 -240 0 0 {name=l18 lab=rst}
C {lab_pin.sym} -180 -210 0 0 {name=l19 lab=b}
C {lab_pin.sym} -180 -240 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -140 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 0 {name=l21 lab=b}
C {lab_pin.sym} -220 -140 0 0 {name=l22 lab=a}
C {lab_pin.sym} -180 -110 0 0 {name=l23 lab=n3}
C {lab_pin.sym} -180 -140 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -40 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -70 0 0 {name=l25 lab=n3}
C {lab_pin.sym} -220 -40 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -180 -10 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -180 -40 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l29 lab=b}
C {lab_pin.sym} -20 -140 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 20 -110 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 -140 0 0 {name=l32 lab=vss}
T {third stage} 200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 280 -340 0 0 {name=l34 lab=b}
C {lab_pin.sym} 320 -310 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 320 -340 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 280 -240 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 320 -210 0 0 {name=l39 lab=n4}
C {lab_pin.sym} 320 -240 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 280 -140 0 0 {name=l42 lab=b}
C {lab_pin.sym} 320 -110 0 0 {name=l43 lab=n5}
C {lab_pin.sym} 320 -140 0 0 {name=l44 lab=vss}
T {reset cuts the pull-down so the pull-up sets qb} 360 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l45 lab=n5}
C {lab_pin.sym} 280 -40 0 0 {name=l46 lab=rst_b}
C {lab_pin.sym} 320 -10 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 -40 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 480 -340 0 0 {name=l50 lab=rst_b}
C {lab_pin.sym} 520 -310 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 520 -340 0 0 {name=l52 lab=vdd}
T {output inverter with weak keepers back onto qb.
A runt clock that leaves qb halfway is pulled to a rail, so the counter never holds a half level} 700 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 780 -340 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 820 -310 0 0 {name=l55 lab=q}
C {lab_pin.sym} 820 -340 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l57 lab=q}
C {lab_pin.sym} 780 -240 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 820 -210 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 -240 0 0 {name=l60 lab=vss}
T {keepers: long so the third stage overrides them} 950 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 -340 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1020 -310 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 1020 -340 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 980 -240 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1020 -210 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 -240 0 0 {name=l68 lab=vss}
T {reset inverter} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 -40 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 820 -10 0 0 {name=l71 lab=rst_b}
C {lab_pin.sym} 820 -40 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l73 lab=rst_b}
C {lab_pin.sym} 780 60 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 820 90 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l76 lab=vss}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -900 -370 0 0 {name=p2 lab=d}
C {ipin.sym} -900 -340 0 0 {name=p3 lab=rst}
C {opin.sym} -800 -400 0 0 {name=p4 lab=q}
C {iopin.sym} -800 -370 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -340 0 0 {name=p6 lab=vss}
