bias loop check: follower loop gain of bias_core by a Tian probe, and a 100 mV supply step
* The cell brings the follower loop out as d1 (drains of M3 and M5) and d1f (gate of M10 and
* C1), which the level above ties together. Here vprobe ties them, so the operating point is
* the closed loop's. Two ac runs (voltage, then current injected at d1f) give the return ratio T
* of that cut, and phase_margin_deg is 180 degrees plus the phase of T where |T| = 1.
* The transient then steps the settled supply by 100 mV: a loop with too little margin rings,
* and an unstable one keeps oscillating, so the ring stage current's overshoot and its ripple
* 600 ns after the step are printed too. The step comes once the line filter's timers have
* run down, since their sinks on vbias kick it as they leave saturation. The current is read at
* the DAC's diode, ahead of the filter, which would hide the loop's ringing.

.param wsn=11.2 wsp=56 lstarve=1.5
.param tedge=50n tstep=4500n

vdd vdd 0 dc {vdd} pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+0.1})
vddl vddl 0 {vdd}
vmid vmid 0 {vdd/2}

* enable: 100 ps edge through 50 ohm and two inverters, high at the ac operating point
ven enraw 0 dc {vdd} pwl(0 0 {tedge} 0 {tedge+100p} {vdd})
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

xbias en vbias d1 d1f vdd 0 bias_core
xdac en t0 t1 t2 t3 t4 vbias vbn_diode vbp_diode vdd 0 trim_dac
xfilter en vbias vbn_diode vbp_diode vbn vbp vdd 0 bias_filter

* Tian probe: both sources are zero at dc and in the transient
vprobe d1f d1 dc 0 ac 1
iprobe 0 d1f dc 0 ac 0

* ring gate load: 8 ring and 4 replica-cell starving gates on each line, the last one below
xloadn1 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn2 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn3 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn4 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn5 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn6 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn7 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn8 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn9 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn10 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadn11 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xloadp1 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp2 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp3 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp4 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp5 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp6 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp7 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp8 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp9 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp10 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xloadp11 vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* current monitor, a starving-device copy on the diode
xmonn monn vbn_diode 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
vmonn vmid monn 0

* wire load on the two lines
cwn vbn 0 20f
cwp vbp 0 20f

.control
set num_threads=1

* loop gain at the closed loop's operating point
op
let iop = i(vmonn)
if iop lt 5u
  echo "bias_loop: the operating point has no bias current ($&iop A), so the loop was not probed"
  quit 1
end
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g

* Voltage injection gives tv = -v(d1)/v(d1f), current injection gives ti = -iy/ix with the
* wire current iy = -i(vprobe) and ix = iy + 1. T follows from both by Middlebrook's formula.
let tv = -ac1.v(d1)/ac1.v(d1f)
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
let dc_gain_db = loop_db[0]
let unity_hz = -1
let unity_deg = 0
meas ac unity_hz when loop_db=0 cross=1
meas ac unity_deg find loop_deg when loop_db=0 cross=1
wrdata loop_gain.txt loop_db loop_deg
echo "loop_dc_gain_db = $&dc_gain_db"
* a loop that is positive at low frequency has no margin to report
if dc_gain_db gt 0 and unity_hz gt 0 and abs(loop_deg[0]) lt 90
  let margin = 180 + unity_deg
  let unity_mhz = unity_hz/1e6
  echo "unity_gain_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&margin"
else
  echo "bias_loop: no phase margin, the loop is not negative at 1 kHz or never falls through 0 dB by 1 GHz"
end

* supply step on the settled bias
tran 0.2n 5400n
let in = i(vmonn)
meas tran ibefore avg in from=4300n to=4490n
meas tran iafter avg in from=5200n to=5400n
meas tran ipeak max in from=4500n to=5400n
meas tran ilatemax max in from=5100n to=5400n
meas tran ilatemin min in from=5100n to=5400n
let overshoot = (ipeak - max(iafter, ibefore))/iafter*100
let ripple = (ilatemax - ilatemin)/iafter*100
let shift = (iafter - ibefore)/ibefore*100
wrdata loop_step.txt in v(vbn_diode)

echo "step_overshoot_pct = $&overshoot"
echo "late_ripple_pct = $&ripple"
echo "supply_shift_pct = $&shift"
.endc

.end
