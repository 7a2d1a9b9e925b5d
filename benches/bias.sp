bias start-up: bias_core and trim_dac after enable, ring gate load on vbn and vbp
* The settling figure uses the drain current of a starving-device copy on vbn and of one on
* vbp, each held at mid-supply: that is the ring stage current. settle_ns is the later of the
* two times after which the current stays within 5% of its final value.

.param wsn=4 wsp=10 lstarve=1.5
.param tedge=50n tstop=2550n

vdd vdd 0 {vdd}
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

xbias en vbias d1 d1 vdd 0 bias_core
xdac en t0 t1 t2 t3 t4 vbias vbn vbp vdd 0 trim_dac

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

* current monitors
xmonn monn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
vmonn vmid monn 0
xmonp monp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L={lstarve} W={wsp} nf=1 ad={wsp*0.29} as={wsp*0.29} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
vmonp monp vmid 0

* wire load on the two lines
cwn vbn 0 20f
cwp vbp 0 20f

.control
set num_threads=1
save v(vdd) v(en) v(vbias) v(vbn) v(vbp) i(vdd) i(vmonn) i(vmonp)
tran 0.2n 2550n

let vhalf = 0.5*v(vdd)[0]
let tmark = 0
meas tran tmark when v(en)=$&vhalf rise=1
let in = i(vmonn)
let ip = i(vmonp)
let supply = -i(vdd)

* final values from the last 300 ns
meas tran ifin avg in from=2250n to=2550n
meas tran ipfin avg ip from=2250n to=2550n
meas tran inmax max in from=2250n to=2550n
meas tran inmin min in from=2250n to=2550n
meas tran isupply avg supply from=2250n to=2550n
meas tran ioff avg supply from=20n to=45n
meas tran vbnoff avg v(vbn) from=20n to=45n
meas tran vbpoff avg v(vbp) from=20n to=45n
meas tran vbnfin avg v(vbn) from=2250n to=2550n
meas tran vbpfin avg v(vbp) from=2250n to=2550n
meas tran vbiasfin avg v(vbias) from=2250n to=2550n

* last time outside the 5% band, entered from either side; a vector sum rather than a measure,
* since a current that enters the band from below never crosses its upper edge
let nlo = 0.95*ifin
let nhi = 1.05*ifin
let plo = 0.95*ipfin
let phi = 1.05*ipfin
let nout = time*(((in lt nlo) + (in gt nhi)) gt 0)
let pout = time*(((ip lt plo) + (ip gt phi)) gt 0)

* a bias stuck at zero, or still moving at the end, never settled: report the whole window
let window = 2550n - tmark
let tlast = max(vecmax(nout), vecmax(pout))
let settle = tlast - tmark
if tmark le 0
  let settle = window
end
if ifin lt 5u
  let settle = window
end
if tlast lt tmark
  let settle = window
end
if (inmax - inmin) gt 0.01*ifin
  let settle = window
end

let settle_ns = settle*1e9
let ibias_ua = ifin*1e6
let ip_ua = ipfin*1e6
let supply_ua = isupply*1e6
let bias_mw = isupply*v(vdd)[0]*1e3
let off_ua = ioff*1e6
echo "settle_ns = $&settle_ns"
echo "ibias_ua = $&ibias_ua"
echo "ibias_p_ua = $&ip_ua"
echo "supply_ua = $&supply_ua"
echo "bias_mw = $&bias_mw"
echo "off_ua = $&off_ua"
echo "vbn_v = $&vbnfin"
echo "vbp_v = $&vbpfin"
echo "vbias_v = $&vbiasfin"
echo "vbn_off_v = $&vbnoff"
echo "vbp_off_v = $&vbpoff"
.endc

.end
