* Analog core: bias, trim DAC, front end, ring, sampler and inner counter

.subckt tdc_core start stop arm enable armed ovf trim0 trim1 trim2 trim3 trim4
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7
+ q0 q1 q2 q3 q4 q5 q6 q7 h stop_q vdd vss

xbias enable vbias vdd vss bias_core
xdac enable trim0 trim1 trim2 trim3 trim4 vbias vbn vbp vdd vss trim_dac

xfront start stop enable arm armed ovf vbn vbp run run_b preset preset_b start_q stop_q sample_b vdd vss front_end

xring run run_b preset preset_b vbn vbp p0 p1 p2 p3 p4 p5 p6 p7 clk0 clk4 vdd vss ring

xsampler sample_b p0 p1 p2 p3 p4 p5 p6 p7 lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 vdd vss sampler

xinner clk0 clk4 start_q enable q0 q1 q2 q3 q4 q5 q6 q7 h vdd vss inner_counter
.ends tdc_core
