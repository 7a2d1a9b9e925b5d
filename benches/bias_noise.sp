bias noise: vbn line noise of bias_core, trim_dac and bias_filter as stage current noise, and poly resistor checks
* The noise voltage on vbn is turned into starving-nfet current with the gm of a copy of that
* device at mid-supply drain, so the copy's own noise stays out of the figure. inoise_ppm covers
* 1 Hz to 1.25 MHz at trim code 16 and the nfet half only. The noise bench gives the full estimate.

.param wsn=11.2 lstarve=1.5

vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
vmid vmid 0 {vdd/2}
ven en 0 {vdd}
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
vtrim4 t4 0 {vdd}

xbias en vbias d1 d1 vdd 0 bias_core
xdac en t0 t1 t2 t3 t4 vbias vbn_diode vbp_diode vdd 0 trim_dac
xfilter en vbias vbn_diode vbp_diode vbn vbp vdd 0 bias_filter

xmonn monn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L={lstarve} W={wsn} nf=1 ad={wsn*0.29} as={wsn*0.29} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
vmonn vmid monn 0

* lone resistor of the R2 type across 1 pF, and a copy on 1 V to read its value
vrin rin 0 dc 0 ac 1
xrcheck rin rout 0 sky130_fd_pr__res_high_po_0p35 l=22 mult=1
crcheck rout 0 1p
vrdc rdc 0 1
xrdc rdc 0 0 sky130_fd_pr__res_high_po_0p35 l=22 mult=1

* the same for the line filter's resistor
vfin fin 0 dc 0 ac 1
xfcheck fin fout 0 sky130_fd_pr__res_high_po_0p35 l=575 mult=1
cfcheck fout 0 1p
vfdc fdc 0 1
xfdc fdc 0 0 sky130_fd_pr__res_high_po_0p35 l=575 mult=1

.option klu=0

.control
set num_threads=1
op
let ibias = i(vmonn)
let gmon = @m.xmonn.msky130_fd_pr__nfet_01v8_lvt[gm]
let rvalue = -1/i(vrdc)
let fvalue = -1/i(vfdc)
set ibias = "$&ibias"
set gmon = "$&gmon"
set rvalue = "$&rvalue"
set fvalue = "$&fvalue"

* vbn, 1 Hz to 1.25 MHz; points 80 and 120 fall on 10 kHz and 1 MHz
noise v(vbn) vdd dec 20 1 1.25meg
setplot noise2
let inoise_ppm = onoise_total*$gmon/$ibias*1e6
setplot noise1
let white_pa = onoise_spectrum[120]*$gmon*1e12
let at10k_pa = onoise_spectrum[80]*$gmon*1e12

* resistor check: the density at 10 Hz (point 10) against 4kTR at 300 K
noise v(rout) vrin dec 10 1 1k
setplot noise3
let rnoise_ratio = onoise_spectrum[10]/sqrt(4*1.380649e-23*300*$rvalue)
noise v(fout) vfin dec 10 1 1k
setplot noise5
let fnoise_ratio = onoise_spectrum[10]/sqrt(4*1.380649e-23*300*$fvalue)

let ibias_ua = $ibias*1e6
let rvalue_kohm = $rvalue/1k
let fvalue_kohm = $fvalue/1k
echo "ibias_ua = $&ibias_ua"
echo "inoise_ppm = $&noise2.inoise_ppm"
echo "in_1meg_pa_rthz = $&noise1.white_pa"
echo "in_10k_pa_rthz = $&noise1.at10k_pa"
echo "rcheck_kohm = $&rvalue_kohm"
echo "rnoise_ratio = $&noise3.rnoise_ratio"
echo "filter_r_kohm = $&fvalue_kohm"
echo "filter_rnoise_ratio = $&fnoise_ratio"
.endc

.end
