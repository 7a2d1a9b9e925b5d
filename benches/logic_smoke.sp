Logic smoke test through d_cosim

.include ../spice/logic.spice

* Gates with the slow SDF
* benches/logic_smoke.py puts in the image of the corner's SDF. Run alone,
* the deck takes the slowest cells, which leave the least time before the
* readout.
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tailtimer_logic_slow.vvp"]
+ delay=10p

vsupply vdd 0 {vdd}

* Controls
* Arm clears before each of twelve conversions. The first four are a plain
* one (code 299), a boundary on pair 0 with the inner count one ahead (167),
* an overflow (2047) and a Stop before Start (0). The other eight freeze on
* an inner wrap, every 120 ns from 500 ns. The q7 pulses are 2 ns wide,
* because the routed cells swallow pulses of 0.5 ns, and each readout comes
* 52 ns after Stop, because ready takes about 18 ns with the slow SDF.
venable enable 0 pwl(0 0 4n 0 4.2n {vdd})
varm arm 0 pwl(0 {vdd} 16n {vdd} 16.2n 0 120n 0 120.2n {vdd} 128n {vdd} 128.2n 0
+ 240n 0 240.2n {vdd} 248n {vdd} 248.2n 0 416n 0 416.2n {vdd} 424n {vdd} 424.2n 0
+ 500n 0 500.2n {vdd} 508n {vdd} 508.2n 0 620n 0 620.2n {vdd} 628n {vdd} 628.2n 0
+ 740n 0 740.2n {vdd} 748n {vdd} 748.2n 0 860n 0 860.2n {vdd} 868n {vdd} 868.2n 0
+ 980n 0 980.2n {vdd} 988n {vdd} 988.2n 0 1100n 0 1100.2n {vdd} 1108n {vdd} 1108.2n 0
+ 1220n 0 1220.2n {vdd} 1228n {vdd} 1228.2n 0 1340n 0 1340.2n {vdd} 1348n {vdd} 1348.2n 0)
vstop stop_q 0 pwl(0 0 48n 0 48.2n {vdd} 120.4n {vdd} 120.6n 0 152n 0 152.2n {vdd}
+ 240.4n {vdd} 240.6n 0 384n 0 384.2n {vdd} 416.4n {vdd} 416.6n 0 432n 0 432.2n {vdd}
+ 500.4n {vdd} 500.6n 0 580n 0 580.2n {vdd} 620.4n {vdd} 620.6n 0 700n 0 700.2n {vdd}
+ 740.4n {vdd} 740.6n 0 820n 0 820.2n {vdd} 860.4n {vdd} 860.6n 0 940n 0 940.2n {vdd}
+ 980.4n {vdd} 980.6n 0 1060n 0 1060.2n {vdd} 1100.4n {vdd} 1100.6n 0 1180n 0 1180.2n {vdd}
+ 1220.4n {vdd} 1220.6n 0 1300n 0 1300.2n {vdd} 1340.4n {vdd} 1340.6n 0 1420n 0 1420.2n {vdd})

* Inner counter, h and g
* Inner 5 in the first two conversions, after two and one wraps of q7.
* In the wrap conversions q0 to q6 stay low, and the outer counter counts
* the falls of q7 while the decoder reads its last level (15 high, 0 low).
* That gives the mixed readings in which the outer counter counted a wrap
* that the inner reading did not, or missed one that it did.
*   wrap 2, fine 7, code 255: falls 1, high (clean before); falls 2, low
*   (clean after); falls 2, high (inner 15, outer counted); falls 1, low
*   (inner 0, outer not counted)
*   wrap 1, fine 5, code 125, g high: falls 1, high; falls 0, low
*   wrap 16, fine 6, code 2046: falls 16, high, with ovf; falls 15, low
vq0 q0 0 pwl(0 0 40n 0 40.2n {vdd} 120.4n {vdd} 120.6n 0 144n 0 144.2n {vdd} 240.4n {vdd} 240.6n 0)
vq1 q1 0 pwl(0 0 40n 0 40.2n {vdd} 120.4n {vdd} 120.6n 0 144n 0 144.2n {vdd} 240.4n {vdd} 240.6n 0)
vq2 q2 0 pwl(0 0 40n 0 40.2n {vdd} 120.4n {vdd} 120.6n 0 144n 0 144.2n {vdd} 240.4n {vdd} 240.6n 0)
vq3 q3 0 pwl(0 0 40n 0 40.2n {vdd} 120.4n {vdd} 120.6n 0 144n 0 144.2n {vdd} 240.4n {vdd} 240.6n 0)
vq4 q4 0 pwl(0 0 40n 0 40.2n {vdd} 120.4n {vdd} 120.6n 0 144n 0 144.2n {vdd} 240.4n {vdd} 240.6n 0)
vq5 q5 0 0
vq6 q6 0 0
vq7 q7 0 pwl(0 0 24n 0 24.2n {vdd} 28n {vdd} 28.2n 0 32n 0 32.2n {vdd} 36n {vdd} 36.2n 0
+ 136n 0 136.2n {vdd} 140n {vdd} 140.2n 0
+ 252n 0 252.2n {vdd} 256n {vdd} 256.2n 0 260n 0 260.2n {vdd} 264n {vdd} 264.2n 0
+ 268n 0 268.2n {vdd} 272n {vdd} 272.2n 0 276n 0 276.2n {vdd} 280n {vdd} 280.2n 0
+ 284n 0 284.2n {vdd} 288n {vdd} 288.2n 0 292n 0 292.2n {vdd} 296n {vdd} 296.2n 0
+ 300n 0 300.2n {vdd} 304n {vdd} 304.2n 0 308n 0 308.2n {vdd} 312n {vdd} 312.2n 0
+ 316n 0 316.2n {vdd} 320n {vdd} 320.2n 0 324n 0 324.2n {vdd} 328n {vdd} 328.2n 0
+ 332n 0 332.2n {vdd} 336n {vdd} 336.2n 0 340n 0 340.2n {vdd} 344n {vdd} 344.2n 0
+ 348n 0 348.2n {vdd} 352n {vdd} 352.2n 0 356n 0 356.2n {vdd} 360n {vdd} 360.2n 0
+ 364n 0 364.2n {vdd} 368n {vdd} 368.2n 0 372n 0 372.2n {vdd} 376n {vdd} 376.2n 0
+ 512n 0 512.2n {vdd} 514n {vdd} 514.2n 0 516n 0 516.2n {vdd} 621.2n {vdd} 621.4n 0
+ 632n 0 632.2n {vdd} 634n {vdd} 634.2n 0 636n 0 636.2n {vdd} 638n {vdd} 638.2n 0
+ 752n 0 752.2n {vdd} 754n {vdd} 754.2n 0 756n 0 756.2n {vdd} 758n {vdd} 758.2n 0
+ 760n 0 760.2n {vdd} 861.2n {vdd} 861.4n 0 872n 0 872.2n {vdd} 874n {vdd} 874.2n 0
+ 992n 0 992.2n {vdd} 994n {vdd} 994.2n 0 996n 0 996.2n {vdd} 1101.2n {vdd} 1101.4n 0
+ 1232n 0 1232.2n {vdd} 1234n {vdd} 1234.2n 0 1236n 0 1236.2n {vdd} 1238n {vdd} 1238.2n 0
+ 1240n 0 1240.2n {vdd} 1242n {vdd} 1242.2n 0 1244n 0 1244.2n {vdd} 1246n {vdd} 1246.2n 0
+ 1248n 0 1248.2n {vdd} 1250n {vdd} 1250.2n 0 1252n 0 1252.2n {vdd} 1254n {vdd} 1254.2n 0
+ 1256n 0 1256.2n {vdd} 1258n {vdd} 1258.2n 0 1260n 0 1260.2n {vdd} 1262n {vdd} 1262.2n 0
+ 1264n 0 1264.2n {vdd} 1266n {vdd} 1266.2n 0 1268n 0 1268.2n {vdd} 1270n {vdd} 1270.2n 0
+ 1272n 0 1272.2n {vdd} 1274n {vdd} 1274.2n 0 1276n 0 1276.2n {vdd} 1278n {vdd} 1278.2n 0
+ 1280n 0 1280.2n {vdd} 1282n {vdd} 1282.2n 0 1284n 0 1284.2n {vdd} 1286n {vdd} 1286.2n 0
+ 1288n 0 1288.2n {vdd} 1290n {vdd} 1290.2n 0 1292n 0 1292.2n {vdd} 1294n {vdd} 1294.2n 0
+ 1296n 0 1296.2n {vdd} 1341.2n {vdd} 1341.4n 0 1352n 0 1352.2n {vdd} 1354n {vdd} 1354.2n 0
+ 1356n 0 1356.2n {vdd} 1358n {vdd} 1358.2n 0 1360n 0 1360.2n {vdd} 1362n {vdd} 1362.2n 0
+ 1364n 0 1364.2n {vdd} 1366n {vdd} 1366.2n 0 1368n 0 1368.2n {vdd} 1370n {vdd} 1370.2n 0
+ 1372n 0 1372.2n {vdd} 1374n {vdd} 1374.2n 0 1376n 0 1376.2n {vdd} 1378n {vdd} 1378.2n 0
+ 1380n 0 1380.2n {vdd} 1382n {vdd} 1382.2n 0 1384n 0 1384.2n {vdd} 1386n {vdd} 1386.2n 0
+ 1388n 0 1388.2n {vdd} 1390n {vdd} 1390.2n 0 1392n 0 1392.2n {vdd} 1394n {vdd} 1394.2n 0
+ 1396n 0 1396.2n {vdd} 1398n {vdd} 1398.2n 0 1400n 0 1400.2n {vdd} 1402n {vdd} 1402.2n 0
+ 1404n 0 1404.2n {vdd} 1406n {vdd} 1406.2n 0 1408n 0 1408.2n {vdd} 1410n {vdd} 1410.2n 0)
vh h 0 pwl(0 0 40n 0 40.2n {vdd} 120.4n {vdd} 120.6n 0 144n 0 144.2n {vdd} 240.4n {vdd} 240.6n 0)
vg g 0 pwl(0 0 144n 0 144.2n {vdd} 240.4n {vdd} 240.6n 0 981.2n 0 981.4n {vdd} 1221.2n {vdd} 1221.4n 0)

* Latches
* Precharged high, then fine 3 (11110000), fine 7 with pair 0 equal
* (10001111), fine 2 (11100001) and the preset state (10000111), all from
* L0 to L7. The wrap conversions take fine 7 (00001111), then fine 5
* (00111100) at the first wrap and fine 6 (00011110) at the 16th.
vlp0 lp0 0 pwl(0 {vdd}
+ 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0 740.8n 0 741n {vdd}
+ 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0 980.8n 0 981n {vdd}
+ 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0 1220.8n 0 1221n {vdd}
+ 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vln0 ln0 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd}
+ 384.8n {vdd} 385n 0 416.8n 0 417n {vdd} 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd})
vlp1 lp1 0 pwl(0 {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd} 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd} 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0
+ 740.8n 0 741n {vdd} 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0
+ 980.8n 0 981n {vdd} 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0
+ 1220.8n 0 1221n {vdd} 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vln1 ln1 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd} 384.8n {vdd} 385n 0 416.8n 0 417n {vdd})
vlp2 lp2 0 pwl(0 {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd} 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd} 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0
+ 740.8n 0 741n {vdd} 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0
+ 980.8n 0 981n {vdd} 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vln2 ln2 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd} 384.8n {vdd} 385n 0 416.8n 0 417n {vdd}
+ 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0 1220.8n 0 1221n {vdd})
vlp3 lp3 0 pwl(0 {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd} 384.8n {vdd} 385n 0 416.8n 0 417n {vdd}
+ 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd} 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0
+ 740.8n 0 741n {vdd} 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0
+ 980.8n 0 981n {vdd})
vln3 ln3 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd}
+ 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0 1220.8n 0 1221n {vdd}
+ 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vlp4 lp4 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd} 384.8n {vdd} 385n 0 416.8n 0 417n {vdd}
+ 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd})
vln4 ln4 0 pwl(0 {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd}
+ 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0 740.8n 0 741n {vdd}
+ 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0 980.8n 0 981n {vdd}
+ 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0 1220.8n 0 1221n {vdd}
+ 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vlp5 lp5 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd} 384.8n {vdd} 385n 0 416.8n 0 417n {vdd})
vln5 ln5 0 pwl(0 {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd} 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd} 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0
+ 740.8n 0 741n {vdd} 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0
+ 980.8n 0 981n {vdd} 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0
+ 1220.8n 0 1221n {vdd} 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vlp6 lp6 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd} 384.8n {vdd} 385n 0 416.8n 0 417n {vdd}
+ 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0 1220.8n 0 1221n {vdd})
vln6 ln6 0 pwl(0 {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd} 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd} 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0
+ 740.8n 0 741n {vdd} 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0
+ 980.8n 0 981n {vdd} 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vlp7 lp7 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 120.8n 0 121n {vdd}
+ 1060.8n {vdd} 1061n 0 1100.8n 0 1101n {vdd} 1180.8n {vdd} 1181n 0 1220.8n 0 1221n {vdd}
+ 1300.8n {vdd} 1301n 0 1340.8n 0 1341n {vdd} 1420.8n {vdd} 1421n 0)
vln7 ln7 0 pwl(0 {vdd} 152.8n {vdd} 153n 0 240.8n 0 241n {vdd} 384.8n {vdd} 385n 0 416.8n 0 417n {vdd}
+ 432.8n {vdd} 433n 0
+ 500.8n 0 501n {vdd} 580.8n {vdd} 581n 0 620.8n 0 621n {vdd} 700.8n {vdd} 701n 0
+ 740.8n 0 741n {vdd} 820.8n {vdd} 821n 0 860.8n 0 861n {vdd} 940.8n {vdd} 941n 0
+ 980.8n 0 981n {vdd})

xlogic arm enable stop_q lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7
+ q0 q1 q2 q3 q4 q5 q6 q7 h g armed ovf ready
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
tran 10p 1464n

let vhalf = 0.5*v(vdd)[0]
meas tran code_plain find v(value) at=100n
meas tran code_boundary find v(value) at=220n
meas tran code_overflow find v(value) at=412n
meas tran code_early_stop find v(value) at=480n
meas tran code_armed find v(value) at=126n
meas tran ready_plain find v(ready) at=100n
meas tran ready_armed find v(ready) at=126n
meas tran ready_early_stop find v(ready) at=480n
meas tran ovf_overflow find v(ovf) at=412n
meas tran armed_idle find v(armed) at=80n
meas tran armed_arm find v(armed) at=124n
meas tran code_wrap2_before find v(value) at=612n
meas tran code_wrap2_after find v(value) at=732n
meas tran code_wrap2_counted find v(value) at=852n
meas tran code_wrap2_missed find v(value) at=972n
meas tran code_wrap1_counted find v(value) at=1092n
meas tran code_wrap1_missed find v(value) at=1212n
meas tran code_wrap16_counted find v(value) at=1332n
meas tran code_wrap16_missed find v(value) at=1452n
meas tran ovf_wrap16_counted find v(ovf) at=1332n
meas tran ovf_wrap16_missed find v(ovf) at=1452n
meas tran ready_wrap16_missed find v(ready) at=1452n
* ready passes half the supply once while unknown at the start
meas tran ready_delay trig v(stop_q) val=$&vhalf rise=1 targ v(ready) val=$&vhalf td=40n rise=1

* The sum source is only good to its tolerance, so round it.
let code_plain = floor(code_plain + 0.5)
let code_boundary = floor(code_boundary + 0.5)
let code_overflow = floor(code_overflow + 0.5)
let code_early_stop = floor(code_early_stop + 0.5)
let code_armed = floor(code_armed + 0.5)
let code_wrap2_before = floor(code_wrap2_before + 0.5)
let code_wrap2_after = floor(code_wrap2_after + 0.5)
let code_wrap2_counted = floor(code_wrap2_counted + 0.5)
let code_wrap2_missed = floor(code_wrap2_missed + 0.5)
let code_wrap1_counted = floor(code_wrap1_counted + 0.5)
let code_wrap1_missed = floor(code_wrap1_missed + 0.5)
let code_wrap16_counted = floor(code_wrap16_counted + 0.5)
let code_wrap16_missed = floor(code_wrap16_missed + 0.5)

let failures = (code_plain ne 299) + (code_boundary ne 167) + (code_overflow ne 2047)
let failures = failures + (code_early_stop ne 0) + (code_armed ne 0)
let failures = failures + (ready_plain lt vhalf) + (ready_armed gt vhalf) + (ready_early_stop lt vhalf)
let failures = failures + (ovf_overflow lt vhalf) + (armed_idle lt vhalf) + (armed_arm gt vhalf)
let failures = failures + (code_wrap2_before ne 255) + (code_wrap2_after ne 255)
let failures = failures + (code_wrap2_counted ne 255) + (code_wrap2_missed ne 255)
let failures = failures + (code_wrap1_counted ne 125) + (code_wrap1_missed ne 125)
let failures = failures + (code_wrap16_counted ne 2046) + (code_wrap16_missed ne 2046)
let failures = failures + (ovf_wrap16_counted lt vhalf) + (ovf_wrap16_missed gt vhalf)
let failures = failures + (ready_wrap16_missed lt vhalf)
let ready_ns = ready_delay*1e9

echo "code_plain = $&code_plain"
echo "code_boundary = $&code_boundary"
echo "code_overflow = $&code_overflow"
echo "code_early_stop = $&code_early_stop"
echo "code_wrap2_before = $&code_wrap2_before"
echo "code_wrap2_after = $&code_wrap2_after"
echo "code_wrap2_counted = $&code_wrap2_counted"
echo "code_wrap2_missed = $&code_wrap2_missed"
echo "code_wrap1_counted = $&code_wrap1_counted"
echo "code_wrap1_missed = $&code_wrap1_missed"
echo "code_wrap16_counted = $&code_wrap16_counted"
echo "code_wrap16_missed = $&code_wrap16_missed"
echo "ready_ns = $&ready_ns"
echo "failures = $&failures"
.endc

.end
