v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias core: beta multiplier with a Vgs/R output branch, start-up and power-down} -1000 -560 0 0 0.4 0.4 {}
T {vbias = gate line of the unit sinks, Iref = V(g1)/R2 into twenty units} -1000 -510 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -420 0 0 {name=p1 lab=enable}
C {opin.sym} -900 -420 0 0 {name=p2 lab=vbias}
C {iopin.sym} -1000 -390 0 0 {name=p5 lab=d1}
C {iopin.sym} -900 -390 0 0 {name=p6 lab=d1f}
C {iopin.sym} -800 -420 0 0 {name=p3 lab=vdd}
C {iopin.sym} -800 -390 0 0 {name=p4 lab=vss}
T {enable inverter} -860 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -200 0 0 {name=l2 lab=enable}
C {lab_pin.sym} -780 -170 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} -780 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 70 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} -820 100 0 0 {name=l6 lab=enable}
C {lab_pin.sym} -780 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 100 0 0 {name=l8 lab=vss}
T {mirror: lvt, because d1 carries two Vgs and must fit under 1.62 V;
W/L = 2 keeps Vov near 0.2 V, 128 um2 each for flicker} -560 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -200 0 0 {name=M3 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -520 -200 0 0 {name=l10 lab=pg}
C {lab_pin.sym} -480 -170 0 0 {name=l11 lab=d1}
C {lab_pin.sym} -480 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -200 0 0 {name=M4 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -270 -200 0 0 {name=l14 lab=pg}
C {lab_pin.sym} -230 -170 0 0 {name=l15 lab=pg}
C {lab_pin.sym} -230 -200 0 0 {name=l16 lab=vdd}
T {output mirror: lvt for headroom over the follower, W/L = 16 for Vov near 0.15 V,
256 um2 each because its flicker goes straight into Iref} 40 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M11 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l18 lab=pr}
C {lab_pin.sym} 120 -170 0 0 {name=l19 lab=pr}
C {lab_pin.sym} 120 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -200 0 0 {name=M12 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 330 -200 0 0 {name=l22 lab=pr}
C {lab_pin.sym} 370 -170 0 0 {name=l23 lab=vbias}
C {lab_pin.sym} 370 -200 0 0 {name=l24 lab=vdd}
T {start-up load: weak (L = 10), on while enabled} 600 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -200 0 0 {name=M23 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 630 -200 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 670 -170 0 0 {name=l27 lab=sx}
C {lab_pin.sym} 670 -200 0 0 {name=l28 lab=vdd}
T {sense inverters} 860 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=sx}
C {lab_pin.sym} 920 -170 0 0 {name=l31 lab=sxb}
C {lab_pin.sym} 920 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1130 -200 0 0 {name=l34 lab=sxb}
C {lab_pin.sym} 1170 -170 0 0 {name=l35 lab=kick}
C {lab_pin.sym} 1170 -200 0 0 {name=l36 lab=vdd}
T {power-down pull-ups} 1360 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 1420 -170 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 1420 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -200 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1630 -200 0 0 {name=l42 lab=enable}
C {lab_pin.sym} 1670 -170 0 0 {name=l43 lab=pr}
C {lab_pin.sym} 1670 -200 0 0 {name=l44 lab=vdd}
T {diode device: 40/8, four times the area of each copy, because its flicker goes
straight into V(g1) and so into Iref; W/L = 5 keeps V(g1) near Vth} -560 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=M5 L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 70 0 0 {name=l45 lab=d1}
C {lab_pin.sym} -520 100 0 0 {name=l46 lab=g1}
C {lab_pin.sym} -480 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -480 100 0 0 {name=l48 lab=vss}
T {K = 4: four copies of M5} -310 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 100 0 0 {name=M6 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 70 0 0 {name=l49 lab=pg}
C {lab_pin.sym} -270 100 0 0 {name=l50 lab=g1}
C {lab_pin.sym} -230 130 0 0 {name=l51 lab=ns}
C {lab_pin.sym} -230 100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M7 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l53 lab=pg}
C {lab_pin.sym} -20 100 0 0 {name=l54 lab=g1}
C {lab_pin.sym} 20 130 0 0 {name=l55 lab=ns}
C {lab_pin.sym} 20 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M8 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 70 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 230 100 0 0 {name=l58 lab=g1}
C {lab_pin.sym} 270 130 0 0 {name=l59 lab=ns}
C {lab_pin.sym} 270 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M9 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 480 100 0 0 {name=l62 lab=g1}
C {lab_pin.sym} 520 130 0 0 {name=l63 lab=ns}
C {lab_pin.sym} 520 100 0 0 {name=l64 lab=vss}
T {follower: lvt and wide, so its Vgs is small; it copies V(g1) onto R2} 690 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 100 0 0 {name=M10 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l65 lab=pr}
C {lab_pin.sym} 730 100 0 0 {name=l66 lab=d1f}
C {lab_pin.sym} 770 130 0 0 {name=l67 lab=g1}
C {lab_pin.sym} 770 100 0 0 {name=l68 lab=vss}
T {sense: W/L = 0.5, five unit widths, so it outpulls M23 before vbias is final} 940 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M24 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l69 lab=sx}
C {lab_pin.sym} 980 100 0 0 {name=l70 lab=vbias}
C {lab_pin.sym} 1020 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 70 0 0 {name=l73 lab=sxb}
C {lab_pin.sym} 1230 100 0 0 {name=l74 lab=sx}
C {lab_pin.sym} 1270 130 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1270 100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l77 lab=kick}
C {lab_pin.sym} 1480 100 0 0 {name=l78 lab=sxb}
C {lab_pin.sym} 1520 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l80 lab=vss}
T {matching switches, always on while enabled, as in every DAC unit} -860 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 370 0 0 {name=l81 lab=vbias}
C {lab_pin.sym} -820 400 0 0 {name=l82 lab=enable}
C {lab_pin.sym} -780 430 0 0 {name=l83 lab=u0}
C {lab_pin.sym} -780 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -550 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 370 0 0 {name=l85 lab=vbias}
C {lab_pin.sym} -570 400 0 0 {name=l86 lab=enable}
C {lab_pin.sym} -530 430 0 0 {name=l87 lab=u1}
C {lab_pin.sym} -530 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l89 lab=vbias}
C {lab_pin.sym} -320 400 0 0 {name=l90 lab=enable}
C {lab_pin.sym} -280 430 0 0 {name=l91 lab=u2}
C {lab_pin.sym} -280 400 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 400 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 370 0 0 {name=l93 lab=vbias}
C {lab_pin.sym} -70 400 0 0 {name=l94 lab=enable}
C {lab_pin.sym} -30 430 0 0 {name=l95 lab=u3}
C {lab_pin.sym} -30 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l97 lab=vbias}
C {lab_pin.sym} 180 400 0 0 {name=l98 lab=enable}
C {lab_pin.sym} 220 430 0 0 {name=l99 lab=u4}
C {lab_pin.sym} 220 400 0 0 {name=l100 lab=vss}
T {kick: pulls pg low to leave the zero-current state} 390 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M29 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 430 400 0 0 {name=l102 lab=kick}
C {lab_pin.sym} 470 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 470 400 0 0 {name=l104 lab=vss}
T {kick: L = 2 limits the charge current into vbias, and so the overshoot} 640 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M30 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l105 lab=pr}
C {lab_pin.sym} 680 400 0 0 {name=l106 lab=kick}
C {lab_pin.sym} 720 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l108 lab=vss}
T {power-down pull-downs} 890 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 400 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 370 0 0 {name=l109 lab=d1}
C {lab_pin.sym} 930 400 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 970 430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 970 400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l113 lab=vbias}
C {lab_pin.sym} 1180 400 0 0 {name=l114 lab=en_b}
C {lab_pin.sym} 1220 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 400 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 370 0 0 {name=l117 lab=sx}
C {lab_pin.sym} 1430 400 0 0 {name=l118 lab=en_b}
C {lab_pin.sym} 1470 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1470 400 0 0 {name=l120 lab=vss}
T {vbias diode: twenty DAC units (2/20 um), units 0 to 4 here} -860 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 700 0 0 {name=M18 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 670 0 0 {name=l121 lab=u0}
C {lab_pin.sym} -820 700 0 0 {name=l122 lab=vbias}
C {lab_pin.sym} -780 730 0 0 {name=l123 lab=vss}
C {lab_pin.sym} -780 700 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -550 700 0 0 {name=M19 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 670 0 0 {name=l125 lab=u1}
C {lab_pin.sym} -570 700 0 0 {name=l126 lab=vbias}
C {lab_pin.sym} -530 730 0 0 {name=l127 lab=vss}
C {lab_pin.sym} -530 700 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=M20 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 670 0 0 {name=l129 lab=u2}
C {lab_pin.sym} -320 700 0 0 {name=l130 lab=vbias}
C {lab_pin.sym} -280 730 0 0 {name=l131 lab=vss}
C {lab_pin.sym} -280 700 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 700 0 0 {name=M21 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 670 0 0 {name=l133 lab=u3}
C {lab_pin.sym} -70 700 0 0 {name=l134 lab=vbias}
C {lab_pin.sym} -30 730 0 0 {name=l135 lab=vss}
C {lab_pin.sym} -30 700 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M22 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l137 lab=u4}
C {lab_pin.sym} 180 700 0 0 {name=l138 lab=vbias}
C {lab_pin.sym} 220 730 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l140 lab=vss}
T {R1: about 16 kohm, sets the multiplier near 3 uA} 400 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 700 0 0 {name=R1 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 670 0 0 {name=l141 lab=ns}
C {lab_pin.sym} 450 730 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 430 700 0 0 {name=l143 lab=vss}
T {R2: Iref = V(g1)/R2; its length centres the trim code (21.8 um with the M5 above)} 650 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 700 0 0 {name=R2 L=21.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 670 0 0 {name=l144 lab=g1}
C {lab_pin.sym} 700 730 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 680 700 0 0 {name=l146 lab=vss}
T {C1: the M5/M10 loop has two poles of similar size and rings without it;
48 x 48 um (about 4.5 pF) from d1f to g1 keeps 50 degrees with the larger M5} 900 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 700 0 0 {name=C1 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 670 0 0 {name=l147 lab=d1f}
C {lab_pin.sym} 950 730 0 0 {name=l148 lab=g1}
T {vbias diode, continued: units 5 to 19} -860 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 900 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 870 0 0 {name=lr1 lab=vbias}
C {lab_pin.sym} -820 900 0 0 {name=lr2 lab=enable}
C {lab_pin.sym} -780 930 0 0 {name=lr3 lab=u5}
C {lab_pin.sym} -780 900 0 0 {name=lr4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 1050 0 0 {name=M51 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 1020 0 0 {name=lr5 lab=u5}
C {lab_pin.sym} -820 1050 0 0 {name=lr6 lab=vbias}
C {lab_pin.sym} -780 1080 0 0 {name=lr7 lab=vss}
C {lab_pin.sym} -780 1050 0 0 {name=lr8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -650 900 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 870 0 0 {name=lr9 lab=vbias}
C {lab_pin.sym} -670 900 0 0 {name=lr10 lab=enable}
C {lab_pin.sym} -630 930 0 0 {name=lr11 lab=u6}
C {lab_pin.sym} -630 900 0 0 {name=lr12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -650 1050 0 0 {name=M52 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 1020 0 0 {name=lr13 lab=u6}
C {lab_pin.sym} -670 1050 0 0 {name=lr14 lab=vbias}
C {lab_pin.sym} -630 1080 0 0 {name=lr15 lab=vss}
C {lab_pin.sym} -630 1050 0 0 {name=lr16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 900 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 870 0 0 {name=lr17 lab=vbias}
C {lab_pin.sym} -520 900 0 0 {name=lr18 lab=enable}
C {lab_pin.sym} -480 930 0 0 {name=lr19 lab=u7}
C {lab_pin.sym} -480 900 0 0 {name=lr20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 1050 0 0 {name=M53 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1020 0 0 {name=lr21 lab=u7}
C {lab_pin.sym} -520 1050 0 0 {name=lr22 lab=vbias}
C {lab_pin.sym} -480 1080 0 0 {name=lr23 lab=vss}
C {lab_pin.sym} -480 1050 0 0 {name=lr24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -350 900 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 870 0 0 {name=lr25 lab=vbias}
C {lab_pin.sym} -370 900 0 0 {name=lr26 lab=enable}
C {lab_pin.sym} -330 930 0 0 {name=lr27 lab=u8}
C {lab_pin.sym} -330 900 0 0 {name=lr28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -350 1050 0 0 {name=M54 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 1020 0 0 {name=lr29 lab=u8}
C {lab_pin.sym} -370 1050 0 0 {name=lr30 lab=vbias}
C {lab_pin.sym} -330 1080 0 0 {name=lr31 lab=vss}
C {lab_pin.sym} -330 1050 0 0 {name=lr32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 900 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 870 0 0 {name=lr33 lab=vbias}
C {lab_pin.sym} -220 900 0 0 {name=lr34 lab=enable}
C {lab_pin.sym} -180 930 0 0 {name=lr35 lab=u9}
C {lab_pin.sym} -180 900 0 0 {name=lr36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 1050 0 0 {name=M55 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1020 0 0 {name=lr37 lab=u9}
C {lab_pin.sym} -220 1050 0 0 {name=lr38 lab=vbias}
C {lab_pin.sym} -180 1080 0 0 {name=lr39 lab=vss}
C {lab_pin.sym} -180 1050 0 0 {name=lr40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 900 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 870 0 0 {name=lr41 lab=vbias}
C {lab_pin.sym} -70 900 0 0 {name=lr42 lab=enable}
C {lab_pin.sym} -30 930 0 0 {name=lr43 lab=u10}
C {lab_pin.sym} -30 900 0 0 {name=lr44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 1050 0 0 {name=M56 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 1020 0 0 {name=lr45 lab=u10}
C {lab_pin.sym} -70 1050 0 0 {name=lr46 lab=vbias}
C {lab_pin.sym} -30 1080 0 0 {name=lr47 lab=vss}
C {lab_pin.sym} -30 1050 0 0 {name=lr48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=lr49 lab=vbias}
C {lab_pin.sym} 80 900 0 0 {name=lr50 lab=enable}
C {lab_pin.sym} 120 930 0 0 {name=lr51 lab=u11}
C {lab_pin.sym} 120 900 0 0 {name=lr52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1050 0 0 {name=M57 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1020 0 0 {name=lr53 lab=u11}
C {lab_pin.sym} 80 1050 0 0 {name=lr54 lab=vbias}
C {lab_pin.sym} 120 1080 0 0 {name=lr55 lab=vss}
C {lab_pin.sym} 120 1050 0 0 {name=lr56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 900 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 870 0 0 {name=lr57 lab=vbias}
C {lab_pin.sym} 230 900 0 0 {name=lr58 lab=enable}
C {lab_pin.sym} 270 930 0 0 {name=lr59 lab=u12}
C {lab_pin.sym} 270 900 0 0 {name=lr60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1050 0 0 {name=M58 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 1020 0 0 {name=lr61 lab=u12}
C {lab_pin.sym} 230 1050 0 0 {name=lr62 lab=vbias}
C {lab_pin.sym} 270 1080 0 0 {name=lr63 lab=vss}
C {lab_pin.sym} 270 1050 0 0 {name=lr64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=lr65 lab=vbias}
C {lab_pin.sym} 380 900 0 0 {name=lr66 lab=enable}
C {lab_pin.sym} 420 930 0 0 {name=lr67 lab=u13}
C {lab_pin.sym} 420 900 0 0 {name=lr68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=M59 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=lr69 lab=u13}
C {lab_pin.sym} 380 1050 0 0 {name=lr70 lab=vbias}
C {lab_pin.sym} 420 1080 0 0 {name=lr71 lab=vss}
C {lab_pin.sym} 420 1050 0 0 {name=lr72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 900 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 870 0 0 {name=lr73 lab=vbias}
C {lab_pin.sym} 530 900 0 0 {name=lr74 lab=enable}
C {lab_pin.sym} 570 930 0 0 {name=lr75 lab=u14}
C {lab_pin.sym} 570 900 0 0 {name=lr76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 1050 0 0 {name=M60 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1020 0 0 {name=lr77 lab=u14}
C {lab_pin.sym} 530 1050 0 0 {name=lr78 lab=vbias}
C {lab_pin.sym} 570 1080 0 0 {name=lr79 lab=vss}
C {lab_pin.sym} 570 1050 0 0 {name=lr80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=lr81 lab=vbias}
C {lab_pin.sym} 680 900 0 0 {name=lr82 lab=enable}
C {lab_pin.sym} 720 930 0 0 {name=lr83 lab=u15}
C {lab_pin.sym} 720 900 0 0 {name=lr84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1050 0 0 {name=M61 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1020 0 0 {name=lr85 lab=u15}
C {lab_pin.sym} 680 1050 0 0 {name=lr86 lab=vbias}
C {lab_pin.sym} 720 1080 0 0 {name=lr87 lab=vss}
C {lab_pin.sym} 720 1050 0 0 {name=lr88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 900 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 870 0 0 {name=lr89 lab=vbias}
C {lab_pin.sym} 830 900 0 0 {name=lr90 lab=enable}
C {lab_pin.sym} 870 930 0 0 {name=lr91 lab=u16}
C {lab_pin.sym} 870 900 0 0 {name=lr92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 1050 0 0 {name=M62 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1020 0 0 {name=lr93 lab=u16}
C {lab_pin.sym} 830 1050 0 0 {name=lr94 lab=vbias}
C {lab_pin.sym} 870 1080 0 0 {name=lr95 lab=vss}
C {lab_pin.sym} 870 1050 0 0 {name=lr96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=lr97 lab=vbias}
C {lab_pin.sym} 980 900 0 0 {name=lr98 lab=enable}
C {lab_pin.sym} 1020 930 0 0 {name=lr99 lab=u17}
C {lab_pin.sym} 1020 900 0 0 {name=lr100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1050 0 0 {name=M63 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 0 {name=lr101 lab=u17}
C {lab_pin.sym} 980 1050 0 0 {name=lr102 lab=vbias}
C {lab_pin.sym} 1020 1080 0 0 {name=lr103 lab=vss}
C {lab_pin.sym} 1020 1050 0 0 {name=lr104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 900 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 870 0 0 {name=lr105 lab=vbias}
C {lab_pin.sym} 1130 900 0 0 {name=lr106 lab=enable}
C {lab_pin.sym} 1170 930 0 0 {name=lr107 lab=u18}
C {lab_pin.sym} 1170 900 0 0 {name=lr108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1050 0 0 {name=M64 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 1020 0 0 {name=lr109 lab=u18}
C {lab_pin.sym} 1130 1050 0 0 {name=lr110 lab=vbias}
C {lab_pin.sym} 1170 1080 0 0 {name=lr111 lab=vss}
C {lab_pin.sym} 1170 1050 0 0 {name=lr112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=lr113 lab=vbias}
C {lab_pin.sym} 1280 900 0 0 {name=lr114 lab=enable}
C {lab_pin.sym} 1320 930 0 0 {name=lr115 lab=u19}
C {lab_pin.sym} 1320 900 0 0 {name=lr116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1050 0 0 {name=M65 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1020 0 0 {name=lr117 lab=u19}
C {lab_pin.sym} 1280 1050 0 0 {name=lr118 lab=vbias}
C {lab_pin.sym} 1320 1080 0 0 {name=lr119 lab=vss}
C {lab_pin.sym} 1320 1050 0 0 {name=lr120 lab=vss}
