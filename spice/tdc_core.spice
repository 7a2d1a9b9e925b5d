* Analog core: bias, trim DAC, line filter, front end, ring core and inner counter

.subckt tdc_core start stop arm enable armed ovf trim0 trim1 trim2 trim3 trim4
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7
+ q0 q1 q2 q3 q4 q5 q6 q7 h g stop_q vdd vss

xbias enable vbias bias_d1 bias_d1 vdd vss bias_core
xdac enable trim0 trim1 trim2 trim3 trim4 vbias vbn_diode vbp_diode vdd vss trim_dac
xfilter enable vbias vbn_diode vbp_diode vbn vbp vdd vss bias_filter

xfront start stop enable arm armed ovf vbn vbp run run_b preset preset_b start_q stop_q sample vdd vss front_end

xring run run_b preset preset_b vbn vbp sample p0 p1 p2 p3 p4 p5 p6 p7 clk0 clk4
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 vdd vss ring_core

* latch outputs to the logic, estimated wiring
cwp0 lp0 vss 2f
cwp1 lp1 vss 2f
cwp2 lp2 vss 2f
cwp3 lp3 vss 2f
cwp4 lp4 vss 2f
cwp5 lp5 vss 2f
cwp6 lp6 vss 2f
cwp7 lp7 vss 2f
cwn0 ln0 vss 2f
cwn1 ln1 vss 2f
cwn2 ln2 vss 2f
cwn3 ln3 vss 2f
cwn4 ln4 vss 2f
cwn5 ln5 vss 2f
cwn6 ln6 vss 2f
cwn7 ln7 vss 2f

xinner clk0 clk4 start_q enable q0 q1 q2 q3 q4 q5 q6 q7 h g vdd vss inner_counter
.ends tdc_core
