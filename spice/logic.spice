* Logic of the converter, routed gates run by Icarus through d_cosim

.subckt logic arm enable stop_q lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7
+ q0 q1 q2 q3 q4 q5 q6 q7 h g armed ovf ready
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 vdd vss

* Input loads
* Each input port gets a buffer in the flow. We count its pin (about 2 fF)
* and the wire to it.
cin_arm arm vss 4f
cin_enable enable vss 4f
cin_stop_q stop_q vss 4f
cin_lp0 lp0 vss 4f
cin_lp1 lp1 vss 4f
cin_lp2 lp2 vss 4f
cin_lp3 lp3 vss 4f
cin_lp4 lp4 vss 4f
cin_lp5 lp5 vss 4f
cin_lp6 lp6 vss 4f
cin_lp7 lp7 vss 4f
cin_ln0 ln0 vss 4f
cin_ln1 ln1 vss 4f
cin_ln2 ln2 vss 4f
cin_ln3 ln3 vss 4f
cin_ln4 ln4 vss 4f
cin_ln5 ln5 vss 4f
cin_ln6 ln6 vss 4f
cin_ln7 ln7 vss 4f
cin_q0 q0 vss 4f
cin_q1 q1 vss 4f
cin_q2 q2 vss 4f
cin_q3 q3 vss 4f
cin_q4 q4 vss 4f
cin_q5 q5 vss 4f
cin_q6 q6 vss 4f
cin_q7 q7 vss 4f
cin_h h vss 4f
cin_g g vss 4f

* Input bridges
* They switch at half the supply with no band between in_low and in_high.
* An adc_bridge gives an unknown inside that band, and Verilog takes a
* change to or from unknown as a clock edge.
abridge_in [%vd(g vss) %vd(h vss) %vd(q7 vss) %vd(q6 vss) %vd(q5 vss) %vd(q4 vss) %vd(q3 vss)
+ %vd(q2 vss) %vd(q1 vss) %vd(q0 vss) %vd(ln7 vss) %vd(ln6 vss) %vd(ln5 vss) %vd(ln4 vss)
+ %vd(ln3 vss) %vd(ln2 vss) %vd(ln1 vss) %vd(ln0 vss) %vd(lp7 vss) %vd(lp6 vss) %vd(lp5 vss)
+ %vd(lp4 vss) %vd(lp3 vss) %vd(lp2 vss) %vd(lp1 vss) %vd(lp0 vss) %vd(stop_q vss)
+ %vd(enable vss) %vd(arm vss)]
+ [d_g d_h d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ln7 d_ln6 d_ln5 d_ln4 d_ln3 d_ln2 d_ln1 d_ln0
+ d_lp7 d_lp6 d_lp5 d_lp4 d_lp3 d_lp2 d_lp1 d_lp0 d_stop_q d_enable d_arm] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* Gates
* The including deck defines the model logic_gates, the d_cosim image of
* the routed netlist with the SDF of its corner, as below for typical:
*   .model logic_gates d_cosim simulation="ivlng"
*   + sim_args=["$ROOT/build/rtl/tailtimer_logic_typical.vvp"] delay=10p
* Images for the other corners end in _slow and _fast. ngspice cannot pick
* the model by a parameter here, because .if breaks the kit's parameter
* files in ngspice 45.
* The shim maps the first node of each vector to its top bit, so both lists
* run from the top bit down (digital_in[28] = g, digital_out[0] = armed).
* signoff resolves $ROOT in a deck. A bench that writes its own deck must
* resolve it too, with no capitals in the path, because ngspice lowercases it.
alogic [d_g d_h d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ln7 d_ln6 d_ln5 d_ln4 d_ln3 d_ln2 d_ln1 d_ln0
+ d_lp7 d_lp6 d_lp5 d_lp4 d_lp3 d_lp2 d_lp1 d_lp0 d_stop_q d_enable d_arm]
+ [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_ready d_ovf d_armed] logic_gates

* Output bridges
abridge_out [d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_ready d_ovf d_armed]
+ [%vd(code10 vss) %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss)
+ %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(ready vss)
+ %vd(ovf vss) %vd(armed vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p

.ends logic
