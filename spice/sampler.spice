* Phase sampler: eight StrongARM latches on a balanced clock tree

.subckt sampler sample_b p0 p1 p2 p3 p4 p5 p6 p7 lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 vdd vss

* Clock: one inverting driver per half, both from the same node, each with four latches.
* A single gate keeps the untrimmed part of the sample path short, so the lag from the
* sample to the freeze follows the trimmed replica step at every corner.
xbranch_a sample_b vss vss vdd vdd clk_a sky130_fd_sc_hd__clkinv_4
xbranch_b sample_b vss vss vdd vdd clk_b sky130_fd_sc_hd__clkinv_4
cw_a clk_a vss 5f
cw_b clk_b vss 5f

* latch k compares phase k with its complement, phase k+4. Each phase node carries one
* positive and one negative latch input, so all eight phase loads are equal.
xl0 clk_a p0 p4 lp0 ln0 vdd vss sa_latch
xl1 clk_a p1 p5 lp1 ln1 vdd vss sa_latch
xl2 clk_a p2 p6 lp2 ln2 vdd vss sa_latch
xl3 clk_a p3 p7 lp3 ln3 vdd vss sa_latch
xl4 clk_b p4 p0 lp4 ln4 vdd vss sa_latch
xl5 clk_b p5 p1 lp5 ln5 vdd vss sa_latch
xl6 clk_b p6 p2 lp6 ln6 vdd vss sa_latch
xl7 clk_b p7 p3 lp7 ln7 vdd vss sa_latch

* estimated output wiring to the logic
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
.ends sampler
