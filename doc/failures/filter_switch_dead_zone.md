# Line switches that did not conduct at ss_cold

The bypass and boost switches were first transmission gates of regular 1.8 V devices. At ss_cold with a 1.62 V supply, a gate passing the vbn level (about 0.85 V) leaves both devices near threshold (body effect included), so the vbn boost reached its line through several kohm and the line crept 15% low for a microsecond. Every switch that passes a line or a diode level is now an lvt gate (nfet at 0.15 um, pfet at its 0.35 um minimum length), 16 um wide in the boost path. The boost path is a T switch whose middle node is held at the diode once the boost ends, so the wider lvt devices leak nothing onto the filtered line.
