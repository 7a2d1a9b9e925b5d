* Ring core: ring, phase buffers, latches and their clock drivers, drawn as one block.
* This is its LVS schematic, with no wiring; the benches simulate the extracted layout.

.subckt ring_core run run_b preset preset_b vbn vbp sample p0 p1 p2 p3 p4 p5 p6 p7 clk0 clk4
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 vdd vss

* Stage nets carry the phase names: a = p1, ab = p5, bb = p2, b = p6, c = p3, cb = p7,
* db = p4, d = p0. Stage k drives pk and p(k+4) from p(k+3) and p(k-1).
xs1 p4 p0 p1 p5 run run_b preset preset_b vbn vbp vdd vss delay_cell
xs2 p5 p1 p2 p6 run run_b preset preset_b vbn vbp vdd vss delay_cell
xs3 p6 p2 p3 p7 run run_b preset preset_b vbn vbp vdd vss delay_cell
xs4 p7 p3 p4 p0 run run_b preset preset_b vbn vbp vdd vss delay_cell

* dummy stages at both ends of the row, inputs tied so that they rest with no current
xstage_dummy_left vss vdd stage_dummy_left_p stage_dummy_left_n run run_b preset preset_b vbn vbp vdd vss delay_cell
xstage_dummy_right vss vdd stage_dummy_right_p stage_dummy_right_n run run_b preset preset_b vbn vbp vdd vss delay_cell

* one buffer on every phase, only P0 and P4 drive counter clocks. The buffer's first stage
* (mk) is the only gate on a phase node besides the stages, and the latches read it.
xb0 p0 clk0   m0 vdd vss phase_buffer
xb1 p1 spare1 m1 vdd vss phase_buffer
xb2 p2 spare2 m2 vdd vss phase_buffer
xb3 p3 spare3 m3 vdd vss phase_buffer
xb4 p4 clk4   m4 vdd vss phase_buffer
xb5 p5 spare5 m5 vdd vss phase_buffer
xb6 p6 spare6 m6 vdd vss phase_buffer
xb7 p7 spare7 m7 vdd vss phase_buffer
xbuffer_dummy_left vss buffer_dummy_left buffer_dummy_left_m vdd vss phase_buffer
xbuffer_dummy_right vss buffer_dummy_right buffer_dummy_right_m vdd vss phase_buffer

* Latch clock through a copy of the buffer's first stage, so the latches see the clock as late
* as they see the phases and the buffer's delay stays out of the sample-to-freeze lag. The two
* clock inverters' inputs (20.4 fF) load the copy about as much as a buffer's second stage, two
* latch inputs and their wiring load mk (about 20 fF).
xclock_copy_p sample_d sample vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1
xclock_copy_n sample_d sample vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xbranch_a sample_d vss vss vdd vdd clk_a sky130_fd_sc_hd__clkinv_4
xbranch_b sample_d vss vss vdd vdd clk_b sky130_fd_sc_hd__clkinv_4

* Latch k compares buffered phase k with buffered phase k+4. mk is inverted, so the pair is
* crossed to keep lpk high when phase k is high. Every mk carries one positive and one
* negative latch input.
xl0 clk_a m4 m0 lp0 ln0 vdd vss sa_latch
xl1 clk_a m5 m1 lp1 ln1 vdd vss sa_latch
xl2 clk_a m6 m2 lp2 ln2 vdd vss sa_latch
xl3 clk_a m7 m3 lp3 ln3 vdd vss sa_latch
xl4 clk_b m0 m4 lp4 ln4 vdd vss sa_latch
xl5 clk_b m1 m5 lp5 ln5 vdd vss sa_latch
xl6 clk_b m2 m6 lp6 ln6 vdd vss sa_latch
xl7 clk_b m3 m7 lp7 ln7 vdd vss sa_latch

* dummy latches, held in precharge
xlatch_dummy_left vss vss vss latch_dummy_left_p latch_dummy_left_n vdd vss sa_latch
xlatch_dummy_right vss vss vss latch_dummy_right_p latch_dummy_right_n vdd vss sa_latch
.ends ring_core
