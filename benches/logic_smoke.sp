Logic smoke test through d_cosim

.include ../spice/logic.spice

vsupply vdd 0 {vdd}

* Controls
* Arm clears before each of four conversions: a plain one (code 299), a
* boundary on pair 0 with the inner count one ahead (167), an overflow
* (2047) and a Stop before Start (0).
venable enable 0 pwl(0 0 1n 0 1.05n {vdd})
varm arm 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0
+ 60n 0 60.05n {vdd} 62n {vdd} 62.05n 0 104n 0 104.05n {vdd} 106n {vdd} 106.05n 0)
vstop stop_q 0 pwl(0 0 12n 0 12.05n {vdd} 30.1n {vdd} 30.15n 0 38n 0 38.05n {vdd}
+ 60.1n {vdd} 60.15n 0 96n 0 96.05n {vdd} 104.1n {vdd} 104.15n 0 108n 0 108.05n {vdd})

* Inner counter and h
* Inner 5 in the first two conversions, after two and one wraps of q7.
vq0 q0 0 pwl(0 0 10n 0 10.05n {vdd} 30.1n {vdd} 30.15n 0 36n 0 36.05n {vdd} 60.1n {vdd} 60.15n 0)
vq1 q1 0 pwl(0 0 10n 0 10.05n {vdd} 30.1n {vdd} 30.15n 0 36n 0 36.05n {vdd} 60.1n {vdd} 60.15n 0)
vq2 q2 0 pwl(0 0 10n 0 10.05n {vdd} 30.1n {vdd} 30.15n 0 36n 0 36.05n {vdd} 60.1n {vdd} 60.15n 0)
vq3 q3 0 pwl(0 0 10n 0 10.05n {vdd} 30.1n {vdd} 30.15n 0 36n 0 36.05n {vdd} 60.1n {vdd} 60.15n 0)
vq4 q4 0 pwl(0 0 10n 0 10.05n {vdd} 30.1n {vdd} 30.15n 0 36n 0 36.05n {vdd} 60.1n {vdd} 60.15n 0)
vq5 q5 0 0
vq6 q6 0 0
vq7 q7 0 pwl(0 0 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0
+ 34n 0 34.05n {vdd} 35n {vdd} 35.05n 0
+ 63n 0 63.05n {vdd} 64n {vdd} 64.05n 0 65n 0 65.05n {vdd} 66n {vdd} 66.05n 0
+ 67n 0 67.05n {vdd} 68n {vdd} 68.05n 0 69n 0 69.05n {vdd} 70n {vdd} 70.05n 0
+ 71n 0 71.05n {vdd} 72n {vdd} 72.05n 0 73n 0 73.05n {vdd} 74n {vdd} 74.05n 0
+ 75n 0 75.05n {vdd} 76n {vdd} 76.05n 0 77n 0 77.05n {vdd} 78n {vdd} 78.05n 0
+ 79n 0 79.05n {vdd} 80n {vdd} 80.05n 0 81n 0 81.05n {vdd} 82n {vdd} 82.05n 0
+ 83n 0 83.05n {vdd} 84n {vdd} 84.05n 0 85n 0 85.05n {vdd} 86n {vdd} 86.05n 0
+ 87n 0 87.05n {vdd} 88n {vdd} 88.05n 0 89n 0 89.05n {vdd} 90n {vdd} 90.05n 0
+ 91n 0 91.05n {vdd} 92n {vdd} 92.05n 0 93n 0 93.05n {vdd} 94n {vdd} 94.05n 0)
vh h 0 pwl(0 0 10n 0 10.05n {vdd} 30.1n {vdd} 30.15n 0 36n 0 36.05n {vdd} 60.1n {vdd} 60.15n 0)

* Latches
* Precharged high, then fine 3 (11110000), fine 7 with pair 0 equal
* (10001111), fine 2 (11100001) and the preset state (10000111).
vlp0 lp0 0 {vdd}
vln0 ln0 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd}
+ 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd} 108.2n {vdd} 108.25n 0)
vlp1 lp1 0 pwl(0 {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd} 108.2n {vdd} 108.25n 0)
vln1 ln1 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd} 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd})
vlp2 lp2 0 pwl(0 {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd} 108.2n {vdd} 108.25n 0)
vln2 ln2 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd} 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd})
vlp3 lp3 0 pwl(0 {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd} 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd}
+ 108.2n {vdd} 108.25n 0)
vln3 ln3 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd})
vlp4 lp4 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd} 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd}
+ 108.2n {vdd} 108.25n 0)
vln4 ln4 0 pwl(0 {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd})
vlp5 lp5 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd} 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd})
vln5 ln5 0 pwl(0 {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd} 108.2n {vdd} 108.25n 0)
vlp6 lp6 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd} 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd})
vln6 ln6 0 pwl(0 {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd} 108.2n {vdd} 108.25n 0)
vlp7 lp7 0 pwl(0 {vdd} 12.2n {vdd} 12.25n 0 30.2n 0 30.25n {vdd})
vln7 ln7 0 pwl(0 {vdd} 38.2n {vdd} 38.25n 0 60.2n 0 60.25n {vdd} 96.2n {vdd} 96.25n 0 104.2n 0 104.25n {vdd}
+ 108.2n {vdd} 108.25n 0)

xlogic arm enable stop_q lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7
+ q0 q1 q2 q3 q4 q5 q6 q7 h armed ovf ready
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 vdd 0 logic

* Output loads
cready ready 0 5f
carmed armed 0 5f
covf ovf 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
ccode10 code10 0 5f

* Code as a number, for the measures only
bvalue value 0 v = (v(code0) > 0.9) + 2*(v(code1) > 0.9) + 4*(v(code2) > 0.9) + 8*(v(code3) > 0.9)
+ + 16*(v(code4) > 0.9) + 32*(v(code5) > 0.9) + 64*(v(code6) > 0.9) + 128*(v(code7) > 0.9)
+ + 256*(v(code8) > 0.9) + 512*(v(code9) > 0.9) + 1024*(v(code10) > 0.9)

.control
set num_threads=1
save value ready armed ovf stop_q vdd
tran 10p 125n

let vhalf = 0.5*v(vdd)[0]
meas tran code_plain find v(value) at=25n
meas tran code_boundary find v(value) at=55n
meas tran code_overflow find v(value) at=103n
meas tran code_early_stop find v(value) at=120n
meas tran code_armed find v(value) at=31.5n
meas tran ready_plain find v(ready) at=25n
meas tran ready_armed find v(ready) at=31.5n
meas tran ready_early_stop find v(ready) at=120n
meas tran ovf_overflow find v(ovf) at=103n
meas tran armed_idle find v(armed) at=20n
meas tran armed_arm find v(armed) at=31n
meas tran ready_delay trig v(stop_q) val=$&vhalf rise=1 targ v(ready) val=$&vhalf rise=1

* The sum source is only good to its tolerance, so round it.
let code_plain = floor(code_plain + 0.5)
let code_boundary = floor(code_boundary + 0.5)
let code_overflow = floor(code_overflow + 0.5)
let code_early_stop = floor(code_early_stop + 0.5)
let code_armed = floor(code_armed + 0.5)

let failures = (code_plain ne 299) + (code_boundary ne 167) + (code_overflow ne 2047)
let failures = failures + (code_early_stop ne 0) + (code_armed ne 0)
let failures = failures + (ready_plain lt vhalf) + (ready_armed gt vhalf) + (ready_early_stop lt vhalf)
let failures = failures + (ovf_overflow lt vhalf) + (armed_idle lt vhalf) + (armed_arm gt vhalf)
let ready_ns = ready_delay*1e9

echo "code_plain = $&code_plain"
echo "code_boundary = $&code_boundary"
echo "code_overflow = $&code_overflow"
echo "code_early_stop = $&code_early_stop"
echo "ready_ns = $&ready_ns"
echo "failures = $&failures"
.endc

.end
