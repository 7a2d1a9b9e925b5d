* Gated ring oscillator: four delay cells with a crossed wrap, eight phases

.subckt ring run run_b preset preset_b vbn vbp p0 p1 p2 p3 p4 p5 p6 p7 clk0 clk4 vdd vss

* Stage nets carry the phase names: a = p1, ab = p5, bb = p2, b = p6, c = p3, cb = p7,
* db = p4, d = p0. Stage k drives pk and p(k+4) from p(k+3) and p(k-1).
xs1 p4 p0 p1 p5 run run_b preset preset_b vbn vbp vdd vss delay_cell
xs2 p5 p1 p2 p6 run run_b preset preset_b vbn vbp vdd vss delay_cell
xs3 p6 p2 p3 p7 run run_b preset preset_b vbn vbp vdd vss delay_cell
xs4 p7 p3 p4 p0 run run_b preset preset_b vbn vbp vdd vss delay_cell

* one buffer on every phase
xb0 p0 clk0   vdd vss phase_buffer
xb1 p1 spare1 vdd vss phase_buffer
xb2 p2 spare2 vdd vss phase_buffer
xb3 p3 spare3 vdd vss phase_buffer
xb4 p4 clk4   vdd vss phase_buffer
xb5 p5 spare5 vdd vss phase_buffer
xb6 p6 spare6 vdd vss phase_buffer
xb7 p7 spare7 vdd vss phase_buffer

* estimated wiring, phase nodes
cw0 p0 vss 2.5f
cw1 p1 vss 2.5f
cw2 p2 vss 2.5f
cw3 p3 vss 2.5f
cw4 p4 vss 2.5f
cw5 p5 vss 2.5f
cw6 p6 vss 2.5f
cw7 p7 vss 2.5f

* estimated wiring, unused buffer outputs
cs1 spare1 vss 2f
cs2 spare2 vss 2f
cs3 spare3 vss 2f
cs5 spare5 vss 2f
cs6 spare6 vss 2f
cs7 spare7 vss 2f

.ends ring
