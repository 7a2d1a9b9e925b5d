bias loop check: a 100 mV supply step on the settled bias_core and trim_dac
* A loop with too little margin rings after the step and a loop that is unstable keeps
* oscillating, so the figures are the ring stage current's overshoot and its peak-to-peak
* ripple 600 ns after the step.

.param wsn=4 wsp=10 lstarve=1.5
.param tedge=50n tstep=1500n

vdd vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+0.1})
vddl vddl 0 {vdd}
vmid vmid 0 {vdd/2}

* enable: 100 ps edge through 50 ohm and two inverters
ven enraw 0 pwl(0 0 {tedge} 0 {tedge+100p} {vdd})
rsrc enraw enin 50
xdrv1 enb enin vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2 enb enin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv3 en enb vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv4 en enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim code 16, the middle of the range
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
vtrim4 t4 0 {vdd}

xbias en vbias vdd 0 bias_core
xdac en t0 t1 t2 t3 t4 vbias vbn vbp vdd 0 trim_dac

* ring gate load: 8 ring and 4 replica-cell starving gates on each line, the last one below
xloadn1 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn2 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn3 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn4 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn5 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn6 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn7 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn8 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn9 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn10 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn11 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadp1 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp2 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp3 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp4 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp5 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp6 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp7 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp8 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp9 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp10 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp11 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* current monitors
xmonn monn vbn 0 0 sky130_fd_pr__nfet_01v8 L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
vmonn vmid monn 0
xmonp monp vbp vddl vddl sky130_fd_pr__pfet_01v8 L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
vmonp monp vmid 0

* wire load on the two lines
cwn vbn 0 20f
cwp vbp 0 20f

.control
set num_threads=1
save v(vbn) i(vmonn)
tran 0.2n 2400n
let in = i(vmonn)
meas tran ibefore avg in from=1300n to=1490n
meas tran iafter avg in from=2200n to=2400n
meas tran ipeak max in from=1500n to=2400n
meas tran ilatemax max in from=2100n to=2400n
meas tran ilatemin min in from=2100n to=2400n
let overshoot = (ipeak - max(iafter, ibefore))/iafter*100
let ripple = (ilatemax - ilatemin)/iafter*100
let shift = (iafter - ibefore)/ibefore*100
echo "step_overshoot_pct = $&overshoot"
echo "late_ripple_pct = $&ripple"
echo "supply_shift_pct = $&shift"
.endc

.end
