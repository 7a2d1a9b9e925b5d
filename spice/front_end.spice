* Start and Stop capture, replica lag and ring gating

* Wiring of a ring node in the extracted ring core (mean of p0 to p7, see the ring core layout
* notes), which the replicas here carry
.param ring_wire = 14.0f

.subckt front_end start stop enable arm armed ovf vbn vbp run run_b preset preset_b start_q stop_q sample vdd vss

* identical capture on both pins, D from armed, so a Stop before Start leaves the ring preset.
* The receivers are gated by enable, so pin edges in standby reach nothing.
xstart start enable armed arm vss start_q vdd vss edge_capture
xstop stop enable armed arm ovf stop_q vdd vss edge_capture

* replica stages on the ring's own bias lines. The sample clock and the freeze both follow
* the trimmed step, so the sample-to-freeze lag stays near one step at every corner.
xstop_b stop_q vss vss vdd vdd stop_q_b sky130_fd_sc_hd__inv_1
xr1 stop_q_b stop_q sample sample_b vdd vss hold enable vbn vbp vdd vss delay_cell
xr2 sample_b sample r2p r2n vdd vss hold enable vbn vbp vdd vss delay_cell

* Replica loads copy a ring node: the next stage's input, one phase buffer and the ring node's
* wiring. The sample output drives the latch clock's copy of a buffer's first stage in the
* ring core, which stands in for its buffer.
xb1n sample_b b1n b1n_m vdd vss phase_buffer
xb2p r2p b2p b2p_m vdd vss phase_buffer
xb2n r2n b2n b2n_m vdd vss phase_buffer
xnext2 r2n r2p next2p next2n vdd vss hold enable vbn vbp vdd vss delay_cell
cw1p sample vss {ring_wire}
cw1n sample_b vss {ring_wire}
cw2p r2p vss {ring_wire}
cw2n r2n vss {ring_wire}

* Latch clock after one replica step (its falling output), freeze after two. The two buffers
* ahead of the freeze gate hold the sample-to-freeze lag above half a step at tt and ss_cold,
* where the latch aperture is longest against the trimmed step.
xlate_early r2p vss vss vdd vdd late_early sky130_fd_sc_hd__buf_1
xlate late_early vss vss vdd vdd stop_late sky130_fd_sc_hd__buf_1
xlate_b stop_late vss vss vdd vdd stop_late_b sky130_fd_sc_hd__inv_1

* With enable low the bias is off and the starved rails float, so the ring and the replicas
* are held in their preset states by devices on the real rails.
xhold enable vss vss vdd vdd hold sky130_fd_sc_hd__inv_1

* run = start_q & enable & ~stop_late. run_b carries the stages' pfet switches and gets the
* stronger driver. Its first inverter is an inv_4 because behind an inv_2 run_b trailed run by
* about 100 ps, and every stage released its n half that long before its p half.
xgate start_q enable stop_late_b vss vss vdd vdd gate_b sky130_fd_sc_hd__nand3_2
xgate_p gate_b vss vss vdd vdd gate_p sky130_fd_sc_hd__inv_4
xrun gate_b vss vss vdd vdd run sky130_fd_sc_hd__inv_4
xrun_b gate_p vss vss vdd vdd run_b sky130_fd_sc_hd__inv_8

* Preset while arm is high and in standby. It ends with arm rather than at Start: in a core
* run at typical the first steps after release came 45 to 60 ps sooner that way, and the
* keepers hold the preset state until Start.
xarm_b arm vss vss vdd vdd arm_b sky130_fd_sc_hd__inv_1
xpreset arm_b enable vss vss vdd vdd preset sky130_fd_sc_hd__nand2_1
xpreset_b preset vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_1
.ends front_end
