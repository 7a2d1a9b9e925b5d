# Integration method lost at the bench's reset

When the `bias` bench was extended to run three trim codes in a loop, `option method=gear` was set once before the loop. Every code runs `reset` before its transient, and `reset` returns the options to the deck's own, so the transients ran with trapezoidal integration again. The bypass error at code 16 and tt read 0.090% instead of 0.056%, which is the ringing described in the note on trapezoidal ringing. The option is now set after each `reset`, and code 16 reads 0.056% again on the unchanged circuit.
