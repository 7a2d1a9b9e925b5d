# The whole CI run took longer than its two hours

The `.ci/run` of commit 7c45f2c did not finish within the 7200 s that CI allows. A fresh-clone run of the same commit here had spent 137 minutes in `signoff run signoff/tailtimer.toml` and still had sweep, phases, latch_sweep, noise, logic_smoke and the faults to run. The run of 0e7cc1c, before the Stop sweep on transistors was added, had taken 98.3 minutes in all.

Cause, from the run folders of that run (file times) and from single runs of their decks here:

- A transient that gives no largest step takes its print step as one. The latch decks (model, agree, phases and the aperture of every whole-circuit bench) print at 2 ps, so every decision run took 2 ps steps: 22 s a bisection run of the model's latch deck at tt, 13 runs a deck, 7.5 of the 16 minutes of model run tt sample 4, one of 27 model runs.
- The standby bench runs the whole circuit for 1.5 us of quiet time, at the whole-circuit print step of 10 ps: about 55 minutes a corner.
- The trim deck used the kit's default sparse solver. On mismatch sample 4 at tt its direct Newton step failed, and dynamic and then true gmin stepping took 20 s before every run, against 2 s with KLU for the same operating point.
- The trim search halved the codes 0 to 31, five runs of 24 to 40 ns each.
- In that run signoff started the benches in the order of the rows, the locked rows first. The sweep's sessions then start late and make the end of the run, and they ran on two workers.

Fix:

- Latch decision runs may take steps of up to 20 ps. On the model's latch deck this moved the flip times by at most 1.0 ps (0.9 ps against the latch clock) at tt and ss_cold, and a bisection run took 4.9 s instead of 22.4 s. The whole latch deck at tt took 1.5 minutes in `signoff sim signoff/tailtimer.toml phases --corner tt`.
- The standby bench lets the whole circuit take steps of up to 20 ps (100 ps at first: at tt on the CI run's deck 7 minutes, the same code and ring edges and 0.1131 uA at the end, but see below). With 20 ps: no time reversal at any corner, 0.1131, 0.0430 and 4.444 uA at tt, ss_cold and ff_hot, about 30 minutes a corner (`signoff sim signoff/tailtimer.toml standby`).
- Every deck of the analog core, the latch decks and the aperture deck use KLU (`.options klu`). A 24 ns trim run of tt sample 4 took 44 s against 78 s, with the same P0 rises to seven digits; a nominal 40 ns trim run at tt took 82 s against 98 s.
- The trim search interpolates the ring's frequency once both ends of its bracket have run. It finds the same code in three or four runs at tt, ss_cold and ff_hot (`signoff sim signoff/tailtimer.toml trim --corner ss_cold`: codes 15, 23 and 22, code 22 at 204.32 ps as before).
- The sweep runs four sessions side by side, and a session of one conversion is read 15 ns after its Stop with the typical logic image and 12 ns with the fast one (24 ns with the slow one, as before). Its sessions take steps of up to 20 ps: on the session of target 128.1 at tt that took 113 s instead of 198 s with the same code and count (128); the ring's position at the sample moved by 0.046 step after 128 steps, and its last step after the freeze by 40 ps. The sweep judges each code against the ring's own count in the same session and places its targets from sessions at the same step, so that shift moves code and count together.
- The phases bench searches the trim code with 24 ns runs, as the model's block runs do.
- The Stop sweep on transistors (row `latch_widths`) runs outside CI (`make latch-sweep`): its two samples took about 100 CPU minutes in the run of 7c45f2c.
- The sweep of every fine code (row `fine_sweep`) runs outside CI too (`make fine-sweep`): in the run of 50876bf its sessions took 50, 52 and 47 CPU minutes at tt, ss_cold and ff_hot and ran from 04:00 to 04:29, at the end of the run, while signoff counted each corner as one job.

A fresh-clone run of f5df1b3, which had all of these changes except the sweep's 20 ps step, the phases search and the Stop sweep's move out of CI, was stopped after 44 minutes: projected from its finished runs (model runs 8.5 to 8.9 minutes each, standby 12 minutes a corner, zero 10), it would have taken about 126 minutes in all.

Not changed: the whole-circuit print step of 10 ps in every other bench. There the ring's own timing is set against the trim search's step or the model's, and a 0.046 step shift over 128 steps is a large part of the code error's limit.

The fresh-clone run of 50876bf (started 02:39) took 121 minutes, one more than CI allows: the build and the ring core's configuration took 8 minutes, the spec check 105 and the faults 8; the locked rows' benches ended at 03:59 (the 27 model runs 8.5 to 9.9 minutes each, `intervals` about an hour a corner), and the sweep, `noise`, `phases` and the faults came after. In the same run the standby bench failed at ss_cold and ff_hot: with steps of up to 100 ps, ngspice went back in time after the logic had moved on, and the Icarus shim of d_cosim reported "time reversal" (at 3.78 ns at ss_cold, during the first conversion). tt ran through. After that run the sweep moved out of CI, and the standby's largest step came down to 20 ps; 50 ps also gave time reversals, at all three corners, in a trial.
