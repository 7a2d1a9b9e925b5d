bias start-up: bias_core, trim_dac and bias_filter after enable at trim codes 0, 31 and 16
* The stage current is the drain current of a starving-device copy on each filtered line, held
* at mid-supply. It is judged against the same current at the operating point with enable high,
* which is where every whole-circuit bench starts, so a line that freezes off its value when
* the bypass opens shows as an error rather than as a new final value.
* The lines settle slowest at code 0, where the DAC's diodes carry the least current, and the
* two lines sit furthest apart at the ends of the range, so codes 0 and 31 bracket the worst
* case. The timing figures are the worst of the three codes, and the static ones are at code 16.

.param wsn=11.2 wsp=56 lstarve=1.5
.param tedge=50n tstop=3000n
.param enable_at_op=0
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vmid vmid 0 {vdd/2}

* enable: 100 ps edge through 50 ohm and two inverters
ven enraw 0 pwl(0 {enable_at_op} {tedge} {enable_at_op} {tedge+100p} {vdd})
rsrc enraw enin 50
xdrv1 enb enin vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2 enb enin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv3 en enb vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv4 en enb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

vtrim0 t0 0 {bit0*vdd}
vtrim1 t1 0 {bit1*vdd}
vtrim2 t2 0 {bit2*vdd}
vtrim3 t3 0 {bit3*vdd}
vtrim4 t4 0 {bit4*vdd}

xbias en vbias d1 d1 vdd 0 bias_core
xdac en t0 t1 t2 t3 t4 vbias vbn_diode vbp_diode vdd 0 trim_dac
xfilter en vbias vbn_diode vbp_diode vbn vbp vdd 0 bias_filter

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
setplot const
let settle_worst = 0
let settle_fine_worst = 0
let bypass_worst = 0
let bypass_error_worst = 0

foreach code 0 31 16
  let rest = $code
  let bit = floor(rest/16)
  alterparam bit4 = $&bit
  let rest = rest - 16*bit
  let bit = floor(rest/8)
  alterparam bit3 = $&bit
  let rest = rest - 8*bit
  let bit = floor(rest/4)
  alterparam bit2 = $&bit
  let rest = rest - 4*bit
  let bit = floor(rest/2)
  alterparam bit1 = $&bit
  let rest = rest - 2*bit
  alterparam bit0 = $&rest

  * reference: the operating point with enable high
  alterparam enable_at_op = 0
  reset
  op
  let supply_op = v(vdd)
  alterparam enable_at_op = $&supply_op
  reset
  op
  let in_op = i(vmonn)
  let ip_op = i(vmonp)
  let vbn_op = v(vbn)
  let vbp_op = v(vbp)
  set in_op = "$&in_op"
  set ip_op = "$&ip_op"
  set vbn_op = "$&vbn_op"
  set vbp_op = "$&vbp_op"
  let op_ua = in_op*1e6
  echo "op_ibias_ua_code$code = $&op_ua"
  if in_op lt 5u
    echo "bias: no bias current at the operating point with enable high, code $code"
    quit 1
  end

  * start-up from enable low. Gear integration, because trapezoidal ringing on the filtered
  * lines moves the monitor currents by about 0.1% from one step to the next; reset drops the
  * option, so it is set after it.
  alterparam enable_at_op = 0
  reset
  option method=gear
  save v(vdd) v(en) v(vbias) v(vbn) v(vbp) v(vbn_diode) v(vbp_diode) v(xfilter.bypass) i(vdd) i(vmonn) i(vmonp)
  tran 1n 3000n

  let vhalf = 0.5*v(vdd)[0]
  let tmark = 0
  meas tran tmark when v(en)=$&vhalf rise=1
  let in = i(vmonn)
  let ip = i(vmonp)
  let supply = -i(vdd)
  let errn = abs(in/$in_op - 1)
  let errp = abs(ip/$ip_op - 1)
  let err = errn*(errn ge errp) + errp*(errp gt errn)

  let ifin = 0
  meas tran ifin avg in from=2700n to=3000n
  meas tran ipfin avg ip from=2700n to=3000n
  meas tran isupply avg supply from=2700n to=3000n
  meas tran ioff avg supply from=20n to=45n
  meas tran vbnoff avg v(vbn) from=20n to=45n
  meas tran vbpoff avg v(vbp) from=20n to=45n
  meas tran vbnfin avg v(vbn) from=2700n to=3000n
  meas tran vbpfin avg v(vbp) from=2700n to=3000n
  meas tran vbiasfin avg v(vbias) from=2700n to=3000n

  * last time outside each band around the operating point, entered from either side; a vector
  * sum rather than a measure, since a current that enters a band from below never crosses its
  * upper edge
  let out5 = time*(err gt 0.05)
  let out01 = time*(err gt 0.001)
  let window = 3000n - tmark
  let settle = vecmax(out5) - tmark
  let settle_fine = vecmax(out01) - tmark

  * The bypass opens at the last fall of its gate; it also falls once at enable, when the boost
  * takes the lines, and rises again when the boost ends.
  let tbypass = -1
  let tclose = -1
  meas tran tclose when v(xfilter.bypass)=$&vhalf rise=last
  meas tran tbypass when v(xfilter.bypass)=$&vhalf fall=last
  let bypass = tbypass - tmark
  let tbypass_late = tbypass + 300n
  let bypass_err = 1
  let err_at_bypass = 1
  meas tran bypass_err max err from=$&tbypass to=$&tbypass_late
  meas tran err_at_bypass find err at=$&tbypass
  * Tracking is read 10 ns ahead of the opening, before the gate edge kicks the diode nodes, and
  * the lines' own error 50 ns after it, with the switches' charge on them.
  let tbypass_ahead = tbypass - 10n
  let tbypass_after = tbypass + 50n
  meas tran vbn_ahead find v(vbn) at=$&tbypass_ahead
  meas tran vbp_ahead find v(vbp) at=$&tbypass_ahead
  meas tran vbnd_ahead find v(vbn_diode) at=$&tbypass_ahead
  meas tran vbpd_ahead find v(vbp_diode) at=$&tbypass_ahead
  meas tran vbn_at find v(vbn) at=$&tbypass_after
  meas tran vbp_at find v(vbp) at=$&tbypass_after

  * a bias that never starts, a bypass that never opens, or lines that end off their operating
  * point get the whole window
  if tmark le 0 or ifin lt 5u
    let settle = window
    let settle_fine = window
  end
  let err_end = 1
  meas tran err_end max err from=2900n to=3000n
  if err_end gt 0.01
    let settle = window
  end
  if tclose le tmark or tbypass le tclose
    let bypass = window
    let bypass_err = 1
  end

  let settle_ns = settle*1e9
  let settle_fine_ns = settle_fine*1e9
  let bypass_ns = bypass*1e9
  let bypass_error_pct = bypass_err*100
  let error_at_bypass_pct = err_at_bypass*100
  let vbn_track_uv = (vbn_ahead - vbnd_ahead)*1e6
  let vbp_track_uv = (vbp_ahead - vbpd_ahead)*1e6
  let vbn_diode_error_uv = (vbnd_ahead - $vbn_op)*1e6
  let vbp_diode_error_uv = (vbpd_ahead - $vbp_op)*1e6
  let vbn_line_error_uv = (vbn_at - $vbn_op)*1e6
  let vbp_line_error_uv = (vbp_at - $vbp_op)*1e6
  let end_error_pct = err_end*100
  echo "settle_ns_code$code = $&settle_ns"
  echo "settle_fine_ns_code$code = $&settle_fine_ns"
  echo "bypass_ns_code$code = $&bypass_ns"
  echo "bypass_error_pct_code$code = $&bypass_error_pct"
  echo "error_at_bypass_pct_code$code = $&error_at_bypass_pct"
  echo "end_error_pct_code$code = $&end_error_pct"
  echo "vbn_track_uv_code$code = $&vbn_track_uv"
  echo "vbp_track_uv_code$code = $&vbp_track_uv"
  echo "vbn_diode_error_uv_code$code = $&vbn_diode_error_uv"
  echo "vbp_diode_error_uv_code$code = $&vbp_diode_error_uv"
  echo "vbn_line_error_uv_code$code = $&vbn_line_error_uv"
  echo "vbp_line_error_uv_code$code = $&vbp_line_error_uv"
  let ibias_ua = ifin*1e6
  let ip_ua = ipfin*1e6
  let supply_ua = isupply*1e6
  let bias_mw = isupply*v(vdd)[0]*1e3
  let off_ua = ioff*1e6
  echo "ibias_ua_code$code = $&ibias_ua"
  echo "ibias_p_ua_code$code = $&ip_ua"
  echo "supply_ua_code$code = $&supply_ua"

  * static figures at code 16, the middle of the range
  if $code eq 16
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
  end

  set settle_ns = "$&settle_ns"
  set settle_fine_ns = "$&settle_fine_ns"
  set bypass_ns = "$&bypass_ns"
  set bypass_error_pct = "$&bypass_error_pct"
  setplot const
  let settle_worst = settle_worst + ($settle_ns - settle_worst)*($settle_ns gt settle_worst)
  let settle_fine_worst = settle_fine_worst + ($settle_fine_ns - settle_fine_worst)*($settle_fine_ns gt settle_fine_worst)
  let bypass_worst = bypass_worst + ($bypass_ns - bypass_worst)*($bypass_ns gt bypass_worst)
  let bypass_error_worst = bypass_error_worst + ($bypass_error_pct - bypass_error_worst)*($bypass_error_pct gt bypass_error_worst)
end

echo "settle_ns = $&settle_worst"
echo "settle_fine_ns = $&settle_fine_worst"
echo "bypass_ns = $&bypass_worst"
echo "bypass_error_pct = $&bypass_error_worst"
.endc

.end
