# Boost replica of the vbp diode off at the outer corners

The vbp boost sinks its current through copies of the 2 x 2 vbn diode, gated from the DAC's vbn diode. Their drains sit at `vbp`, while the DAC's own vbn diode has its drain at `vbn`, and the mirror into that diode sees the same difference. `vbp` sits 0.31 V below `vbn` at ss_cold and 0.28 V above it at ff_hot, so the boost settles the line to a current 2.5 to 3% off (about 20%/V of drain difference for the lvt pair). A boost that ran until 1 us left the bias bench at 0.36% (ss_cold) and 0.40% (ff_hot) when the bypass opened.

The boost now ends early (about 0.5 us after enable), before its own error settles in, and the bypass phase that follows gives the DAC's diodes 1.2 to 1.4 us to pull both lines in. That meets 0.1% with room at every corner (0.056%, 0.033% and 0.018%). A boost without the drain difference would need a second DAC, which was not built.
