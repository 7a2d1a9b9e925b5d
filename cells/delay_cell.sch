v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring delay cell: pseudo-differential, current-starved, drain-side gating} -760 -520 0 0 0.4 0.4 {}
T {Keepers sit on the supplies, so a running ring's outputs reach the rails before their
next edge just as the frozen outputs do, and the first round after release runs like a
settled one. On the starved rails the outputs peaked about 0.14 V short of the supply
at ff_hot, and every stage's first switch took 1.2 to 1.3 steps.
While frozen, the steering pairs (M7/M8, M19/M20) leak part of the starving current
between the rails, so the starving devices keep some of their running gate charge.} -760 -470 0 0 0.15 0.15 {}
T {starving: lvt for headroom at 1.62 V, L = 1.5 um for flicker.
W = 56 um: at ss_cold this device stays in triode through the edge, and the width
sets the trim code there (25 for 204 ps). The wide pfet also shortened the first round at ff_hot.} -380 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=M1 L=1.5 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -270 0 0 {name=l1 lab=psp}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -380 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=vdd}
T {gate switch: normal Vt at L = 0.15 um holds about a fifth of the channel charge of
an lvt device at 0.35 um for the same resistance. W = 12 um, since at ss_cold this switch
set the step floor (236 ps at code 31 with 6 um)} -350 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M2 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l5 lab=pvp}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=run_b}
C {lab_pin.sym} -380 -230 0 0 {name=l7 lab=psp}
C {lab_pin.sym} -380 -200 0 0 {name=l8 lab=vdd}
T {inverter: lvt on both sides, so both edges start near mid-supply at every corner.
A normal-Vt pfet here made ff_hot faster and ss_cold slower. W = 3 um, since 4 um gained
1 to 3% at ss_cold and loads the previous node more.} -350 -115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -100 0 0 {name=M3 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -70 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -420 -100 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -380 -130 0 0 {name=l11 lab=pvp}
C {lab_pin.sym} -380 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} -420 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -380 30 0 0 {name=l15 lab=nvp}
C {lab_pin.sym} -380 0 0 0 {name=l16 lab=vss}
T {gate switch: lvt, 2.5 um in two fingers} -350 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 100 0 0 {name=M5 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l17 lab=nvp}
C {lab_pin.sym} -420 100 0 0 {name=l18 lab=run}
C {lab_pin.sym} -380 130 0 0 {name=l19 lab=nsp}
C {lab_pin.sym} -380 100 0 0 {name=l20 lab=vss}
T {starving: lvt, L = 1.5 um for flicker, 11.2 um in two fingers} -350 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 200 0 0 {name=M6 L=1.5 W=11.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l21 lab=nsp}
C {lab_pin.sym} -420 200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -380 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -380 200 0 0 {name=l24 lab=vss}
T {steering pair, on while frozen: pfet L = 0.5 um, nfet L = 0.35 um} -760 -255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -170 0 0 {name=l25 lab=hp}
C {lab_pin.sym} -720 -200 0 0 {name=l26 lab=run}
C {lab_pin.sym} -680 -230 0 0 {name=l27 lab=psp}
C {lab_pin.sym} -680 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 70 0 0 {name=l29 lab=hp}
C {lab_pin.sym} -720 100 0 0 {name=l30 lab=run_b}
C {lab_pin.sym} -680 130 0 0 {name=l31 lab=nsp}
C {lab_pin.sym} -680 100 0 0 {name=l32 lab=vss}
T {keepers on the supplies. pfet 0.84/0.15 um: the fight slows ff more than ss_cold and
pulls the high output to the rail. nfet 0.6/0.7 um for flicker, since at the rising
crossing it still conducts} -160 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -120 -100 0 0 {name=l34 lab=outn}
C {lab_pin.sym} -80 -130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -80 -100 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M10 L=0.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l37 lab=outp}
C {lab_pin.sym} -120 0 0 0 {name=l38 lab=outn}
C {lab_pin.sym} -80 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l40 lab=vss}
T {preset: outp low} -50 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l41 lab=outp}
C {lab_pin.sym} -120 200 0 0 {name=l42 lab=preset}
C {lab_pin.sym} -80 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -80 200 0 0 {name=l44 lab=vss}
T {off dummy: both outputs carry one nfet and one pfet drain} -50 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -270 0 0 {name=l45 lab=outp}
C {lab_pin.sym} -120 -300 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -80 -330 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -80 -300 0 0 {name=l48 lab=vdd}
T {n side: a copy of the p side} 560 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M13 L=1.5 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l49 lab=psn}
C {lab_pin.sym} 580 -300 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 620 -330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M14 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l53 lab=pvn}
C {lab_pin.sym} 580 -200 0 0 {name=l54 lab=run_b}
C {lab_pin.sym} 620 -230 0 0 {name=l55 lab=psn}
C {lab_pin.sym} 620 -200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M15 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 580 -100 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 620 -130 0 0 {name=l59 lab=pvn}
C {lab_pin.sym} 620 -100 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l63 lab=nvn}
C {lab_pin.sym} 620 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M17 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l65 lab=nvn}
C {lab_pin.sym} 580 100 0 0 {name=l66 lab=run}
C {lab_pin.sym} 620 130 0 0 {name=l67 lab=nsn}
C {lab_pin.sym} 620 100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M18 L=1.5 W=11.2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l69 lab=nsn}
C {lab_pin.sym} 580 200 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 620 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l73 lab=hn}
C {lab_pin.sym} 280 -200 0 0 {name=l74 lab=run}
C {lab_pin.sym} 320 -230 0 0 {name=l75 lab=psn}
C {lab_pin.sym} 320 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l77 lab=hn}
C {lab_pin.sym} 280 100 0 0 {name=l78 lab=run_b}
C {lab_pin.sym} 320 130 0 0 {name=l79 lab=nsn}
C {lab_pin.sym} 320 100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 880 -100 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 920 -130 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M22 L=0.7 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 880 0 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 920 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l88 lab=vss}
T {preset: outn high} 950 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 880 -300 0 0 {name=l90 lab=preset_b}
C {lab_pin.sym} 920 -330 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l92 lab=vdd}
T {off dummy} 950 185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 880 200 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 920 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l96 lab=vss}
T {release dummies: each gate switch forms its channel at release from its starved rail,
which left the first edges short of charge. A same-size device on the opposite signal gives
the charge back. The pfet pair takes run_local from its own inverter, because on run itself
its gates delayed run by about 380 ps and the two sides started apart.} -1100 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -300 0 0 {name=M25 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -270 0 0 {name=l100 lab=psp}
C {lab_pin.sym} -1020 -300 0 0 {name=l101 lab=run_local}
C {lab_pin.sym} -980 -330 0 0 {name=l102 lab=psp}
C {lab_pin.sym} -980 -300 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 200 0 0 {name=M26 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 170 0 0 {name=l104 lab=nsp}
C {lab_pin.sym} -1020 200 0 0 {name=l105 lab=run_b}
C {lab_pin.sym} -980 230 0 0 {name=l106 lab=nsp}
C {lab_pin.sym} -980 200 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M27 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l108 lab=psn}
C {lab_pin.sym} 1180 -300 0 0 {name=l109 lab=run_local}
C {lab_pin.sym} 1220 -330 0 0 {name=l110 lab=psn}
C {lab_pin.sym} 1220 -300 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M28 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l112 lab=nsn}
C {lab_pin.sym} 1180 200 0 0 {name=l113 lab=run_b}
C {lab_pin.sym} 1220 230 0 0 {name=l114 lab=nsn}
C {lab_pin.sym} 1220 200 0 0 {name=l115 lab=vss}
T {run_local: inverter for the pfet dummies} -1100 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 30 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 60 0 0 {name=l116 lab=run_local}
C {lab_pin.sym} -1020 30 0 0 {name=l117 lab=run_b}
C {lab_pin.sym} -980 0 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} -980 30 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 100 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 70 0 0 {name=l120 lab=run_local}
C {lab_pin.sym} -1020 100 0 0 {name=l121 lab=run_b}
C {lab_pin.sym} -980 130 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -980 100 0 0 {name=l123 lab=vss}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -600 0 0 {name=p3 lab=outp}
C {opin.sym} -800 -570 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -600 0 0 {name=p5 lab=run}
C {ipin.sym} -700 -570 0 0 {name=p6 lab=run_b}
C {ipin.sym} -600 -600 0 0 {name=p7 lab=preset}
C {ipin.sym} -600 -570 0 0 {name=p8 lab=preset_b}
C {ipin.sym} -500 -600 0 0 {name=p9 lab=vbn}
C {ipin.sym} -500 -570 0 0 {name=p10 lab=vbp}
C {iopin.sym} -400 -600 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p12 lab=vss}
