Design review
=============

The plan of the converter was reviewed before any circuit work, by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and reported only
faults they could show. A second reading of the plan found five more cases (S1 to S5). The table
keeps each failing case, its severity, the fix, and the test or run that covers it. Where no run
covers a case yet, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the Stop flop's D tied to ``start_q``, Start and Stop together gave code 2047, and so
       did every interval under about two steps.
     - high
     - Both capture flops take D from ``armed``. A Stop before Start leaves the ring preset and
       gives code 0.
     - ``zero`` bench: zero interval and Stop one step early, every corner.
   * - R2
     - The outer counter clocked on the rising last inner stage (inner state 8). At 15 ns the code
       read 203 instead of 75, and overflow came at 1984 steps.
     - high
     - Outer counter on the falling edge of the last inner stage (wrap 15 to 0), ``ovf`` from its
       own wrap.
     - ``intervals``: one interval at inner count 11, one 10 ps before the first outer increment.
   * - R3
     - ``ready`` rose one gate after ``capture`` while the code still settled.
     - high
     - The decoded code is registered on ``capture``, and ``ready`` comes from a later flop.
     - ``flow`` bench: OpenSTA on the routed logic times ``code`` against ``ready`` at the
       slow and fast Liberty corners with a 5% derate (rows ``flow_setup_slow`` to
       ``flow_hold_fast``).
   * - R4
     - ``capture`` raced the outer counter. A Stop at fine code 7 could read inner 0 with the old
       outer count and give 2047 for 127.
     - high
     - ``capture`` is ``done`` through kit delay cells kept by synthesis.
     - ``flow`` bench (capture against the last count of the outer counter on one Stop edge),
       ``logic`` bench on the routed netlist with the slow and fast SDF (capture margin printed),
       and the whole-circuit benches, whose d_cosim image carries the SDF of the corner.
       ``intervals`` places one sample 10 ps before the first outer increment.
   * - R5
     - TSPC nodes drift while the converter waits for Start, and the count then starts from an
       illegal state.
     - medium
     - Inner counter and ``h`` held in reset until ``start_q`` (and, after S3, while ``enable``
       is low).
     - ``long_wait`` run outside CI at ff_hot (``doc/crossings.md``).
   * - R6
     - ``done`` waited for every mirror pair to disagree, which two latches on a crossing need not
       do, so ``done`` could never come.
     - high
     - ``done`` uses each latch's own output pair. The decoder reads a pair that decided alike as
       a boundary.
     - ``intervals`` boundary cases, the decoder test in ``tests/logic``, and the planted fault
       ``latch_inputs_swapped`` on the row ``latch_decisions``.
   * - R7
     - A plain beta multiplier spreads about 4 to 1 with the stage, and ss_cold needed more than
       code 31.
     - high
     - Ring reference from Vgs/R. The needed code must lie within 2 to 29.
     - ``trim`` at every corner. Four supply and resistor crossings were run outside CI on an
       earlier delay cell, and one of them needed code 31.
   * - R8
     - Flicker of short starving and bias devices gave about 47 ps and 90 ps at 400 ns.
     - high
     - Starving L of at least 1.5 um, about 2000 um\ :sup:`2` of gate in the shared bias, and a
       start-up that drives the larger lines.
     - ``bias`` settling at every corner, and the ``model`` bench's ``sigma_steps`` at every
       corner (missed, listed in ``signoff/pending``).
   * - R9
     - Source-side gating put about 14 fC on the bias lines, about 2 steps of INL.
     - medium
     - Drain-side gating with dummy switches. Release error at most 0.3 step.
     - ``trim`` prints ``release_error_ps`` at every corner.
   * - R10
     - A lag of untrimmed gates between sample and freeze reached 2 steps at ss_cold.
     - medium
     - The lag comes from replica delay cells on the ring's bias lines. The latch clock is one
       inverting gate on the first replica stage, and the freeze follows the second.
     - ``intervals`` at every corner prints the smallest and largest lag, and its first conversion
       samples 10 ps before the end of fine code 1.
   * - R11
     - CI CPU was 3 to 10 times the plan.
     - medium
     - One ngspice session a bench, the trim search by ``alterparam``.
     - CI wall time of each landing.
   * - R12
     - Power counted 1.2 to 1.9 mW with heavy phase buffers.
     - low
     - Two-stage phase buffers with equal first stages.
     - ``power`` at typical.
   * - S1
     - A freeze on the inner wrap can catch P0 mid-edge. The TSPC output stops halfway, the outer
       clock and the decoder read it differently, and the code is 128 steps off.
     - high
     - Regenerating keepers on every TSPC output, so a runt ends at a rail, and an outer
       parity bit ``g`` from the rising last inner stage (R17).
     - ``intervals`` freezes two conversions on the wrap edge (row ``wrap_error``), and the
       parity bit ``g`` of R17 is built.
   * - S2
     - Drain-side gating collapses the starving drains while frozen, so release puts about ten
       times the budgeted charge on the bias lines.
     - high
     - While frozen, each starving device is steered into a short dummy path, so its drain stays
       near its running level.
     - ``trim`` prints ``release_error_ps``, held by the row ``release_error`` (at most 0.3 step).
       The ``model`` bench fits the drift after release from all eight crossings and carries it
       into the INL.
   * - S3
     - With ``enable`` low after a conversion, ``start_q`` stays high, and the TSPC nodes drift and
       draw static current.
     - medium
     - Inner counter and ``h`` in reset whenever ``enable`` is low. The pin receivers are gated by
       ``enable`` too, so pin edges in standby reach nothing, and the ring and the replica stages
       are preset, because with the bias off their keepers hold nothing.
     - ``standby`` starts from a finished conversion, and the row ``standby_counter_reset`` holds
       the reset.
   * - S4
     - A short arm pulse leaves an old ``done`` edge in the ``capture`` chain, which raises a
       false ``ready`` for the new conversion.
     - medium
     - Every stage of the chain is gated by ``arm``.
     - ``logic`` bench: 50 arm pulses placed between ``done`` and ``capture`` at each of the
       slow and fast SDF corners, each followed by a checked conversion.
   * - S5
     - A negative zero offset reads as code 0 and passes the row.
     - medium
     - The ``zero`` bench adds a Stop four steps after Start, and reports its code less four when
       the zero-interval code is 0.
     - ``zero`` at every corner, through the locked row ``zero_offset``.

Review of the first whole circuit
---------------------------------

The first whole circuit was read as netlists and waveforms. Its cases (R13 to R17), and the
cases found when those fixes were read again (R18 to R21), are below. Figures named here are
from the bench runs listed in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The trim deck held the latch clock in evaluation, while a conversion precharges the
       latches. The search chose a code for 204 ps and the converter then ran at about 181 ps.
     - high
     - The trim search runs on the whole analog core (``tdc_core``) in its converting state:
       latches precharged, counters clocked, replicas on the lines, pins through 50 ohm and the
       logic's outputs from standard cells. ``convert``, ``intervals`` and ``power`` print the
       step of their longest conversion, and the row ``ring_step`` holds it to 196 to 212 ps.
     - ``trim`` and ``ring_step`` at every corner. At tt the search found code 9 for 205.2 ps
       and the placed conversions then ran at 204.7 ps.
   * - R14
     - The code error was taken only against the ring's own crossings, so it could not see a
       ring that ran at another step than the trim found.
     - high
     - The error is also taken against the interval (R19), and the worse figure is reported.
     - ``intervals`` and ``convert``, both errors printed.
   * - R15
     - The bias follower loop's margin was measured once, by breaking the loop, and no row held
       it.
     - medium
     - Locked row ``bias_stability``, probed without breaking the operating point.
     - ``bias_loop`` at every corner.
   * - R16
     - The shared bias lines carried about 374 ppm of current noise, about 0.7 step at 400 ns.
     - high
     - Shared lines at most 60 ppm (0.12 step) and the stage's own noise at most 0.15 step,
       both estimated from ``.noise``.
     - ``noise`` at every corner, rows ``shared_noise`` and ``stage_noise`` (both missed after
       three recorded attempts), and the model's ``sigma_steps``.
   * - R17
     - A freeze on the P0 edge of the inner wrap could leave the last inner stage between
       levels, and no bench froze the ring there.
     - high
     - Toggle flop ``g`` on the rising last inner stage. The decoder takes the outer parity from
       it where the inner count reads 15 or 0.
     - ``intervals`` freezes two conversions within a few picoseconds of the wrap edge at every
       corner (row ``wrap_error``). The decoder tests drive the four readings at every wrap.
   * - R18
     - Applying the ``h`` correction before looking at ``g`` gave 2047 or 511 for a true 255.
     - high
     - ``g`` is compared with the inner count as read, before the ``h`` correction.
     - ``tests/logic/decoder_interval_tb.sv`` (all four readings at fine 4 to 7 of every wrap,
       checked against the true code), and ``logic_smoke``.
   * - R19
     - A reference taken from the zero-interval code drops the offset's fraction, so an exact
       readout could fail near 60 ns.
     - high
     - The reference is the ring's fractional position at the zero-interval sample, and the
       error is the code plus one half less that reference plus the interval over the step.
     - ``intervals`` and ``convert``, with tests of the position and the error in
       ``tests/test_readout.py``.
   * - R20
     - ``zero`` and ``standby`` run no full period, so a step row on them could not run, and
       ``convert`` had no zero-interval conversion.
     - medium
     - The step row sits on ``intervals``, and ``convert`` adds a zero-interval conversion.
     - ``intervals``, ``convert``.
   * - R21
     - 75 ppm of shared noise and 0.15 step of stage noise add to 0.21 step, past the 0.2
       stretch row.
     - low
     - Shared lines at most 60 ppm, 0.19 step together.
     - ``noise`` rows.

A third review read the pending list, the failure and noise notes and the drawn core, with a
fresh-clone CI run of the whole project. The cases below are the ones built so far. R26 and
R31 belong to the core's new drawing and the benches' short sessions, which are not built yet,
and are listed in the open items. R22, R23, R28 and R29 are built, and every whole-circuit
bench runs on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The drawn core could not be trimmed. Its ring nodes carried 22.6 to 23.5 fF of wiring,
       part of it a phase channel that also fed the latches, and the extracted ring ran at 623,
       639 and 707 ps a step at code 31.
     - high
     - The latches read the first stages of the phase buffers, so a ring node carries its
       stage's output, the next stage's input and one buffer input. The drawn core carries
       13.75 to 14.23 fF of wiring on each ring node.
     - ``ring_core`` step on the extraction at every corner, and every whole-circuit bench on
       the extracted core.
   * - R23
     - The ring's first round after release was slow, because the stage drew its edges from the
       charge on its starved rails. The start delay was 416, 194 and 628 ps.
     - high
     - The stage was resized against the new node load: wider starving devices, switches that
       store little charge, and keepers on the supply rails. ``trim`` prints
       ``start_delay_ps`` and ``first_round_ratio``.
     - ``trim`` rows ``start_delay`` (at most 61 ps) and ``first_round`` (at most 1.15) at every
       corner.
   * - R24
     - The shared lines carried 236, 168 and 278 ppm of relative current noise, mostly white,
       against 60 ppm. A first line filter froze at an overshoot because its bypass opened
       before the bias core had settled.
     - high
     - ``bias_filter``: each line reaches its diode through about 570 kohm of poly and carries
       about 50 pF of MOS capacitance, bypassed after enable until the bias core is within 0.1%
       of its operating point. The ``bias`` bench judges settling against ``.op``.
     - ``bias`` rows ``bypass_error`` and ``bypass_time`` and ``noise`` row ``shared_noise`` at
       every corner. The shared row is still missed (99, 79 and 115 ppm, white part 28 to 44
       ppm), and the bypass error holds at trim code 16 only (open items).
   * - R25
     - The logic's power came from activities set on the ports, so the decoder followed the
       inner count through the whole conversion (0.359 mW).
     - low
     - The decoder's count inputs are held by ``done`` through kept gates, and OpenSTA reads the
       activity of the routed netlist's own conversion (``read_vcd``).
     - ``power`` at typical, which prints the logic's share with the others (0.089 mW in
       ``signoff sim signoff/tailtimer.toml power --corner tt``).
   * - R27
     - A line held by a switch keeps the tracking line's whole white noise at the instant it
       opens, which is worse than an unheld line unless tau exceeds 200 ns.
     - high
     - No hold switch. The filter's RC of about 29 us leaves the resistor's kT/C, quasi-static
       within a conversion.
     - ``noise`` row ``shared_noise`` (white part 28 to 44 ppm), ``bias_noise`` row
       ``filter_resistor_noise`` (the filter resistor makes its 4kTR in ``.noise``).
   * - R28
     - A ring node with a two-pitch link was estimated at 12.5 fF or more against a 10 fF budget,
       so a stage sized for 10 fF would not reach 212 ps at ss_cold.
     - high
     - One stage, one buffer input and the longest link were drawn in the core's style and
       extracted (``make trial``). One row gave 16.31 fF, stages two by two 13.68 fF, and two by
       two with the stage outputs facing the axis 13.35 fF. None reached 12 fF, and the stage was
       sized against 13.35 fF plus 10%.
     - ``ring_core`` step on the extraction at every corner (codes 7, 17 and 10).
   * - R29
     - Buffered latch inputs add the buffer's first stage to the sample-to-freeze lag, so a Stop
       read late in fine code 5 (or 1, through ``h``) could freeze the ring past the next P0
       crossing.
     - high
     - The latch clock runs through a copy of the buffer's first stage, loaded by the two clock
       inverters about as much as a buffer output is loaded. The latch benches drive the ring
       core as a sampler, so the aperture includes the buffers, and the lag is taken from the
       instant the latches read.
     - ``intervals`` with Stops read 10 ps before the end of fine codes 1 and 5 at every corner,
       and ``sweep`` (row ``fine_sweep``, outside CI by ``make fine-sweep``).
   * - R30
     - The power table missed about 0.1 mW of buffers and their short-circuit current.
     - medium
     - The ``power`` bench feeds the ring, the buffers with the latches, the inner counter, the
       bias with the DAC and filter, and the front end from separate supply sources.
     - ``power`` at typical (row ``power``), with the shares printed and checked against the
       single-supply total of the same run.
   * - R33
     - The drawn core fell behind its resized stage and buffered latches, so it could not be
       extracted.
     - high
     - Leaves and core drawn again, keepers on the stage axis.
     - ``ring_core`` DRC, LVS and step.
   * - R34
     - At ss_cold the mids crossed near the latch threshold and the drawn latch was lopsided, so
       fine widths missed by 1.1 step.
     - high
     - Low-Vt latch nfets, mirrored latch tracks, wider buffer first stage.
     - ``latch_sweep`` (row ``latch_widths``, outside CI by ``make latch-sweep``), ``model``.

A conversion outside every bench of the project gave one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - At ff_hot a sample 0.42 step into fine code 5 read 8 steps above the ring's own count. The
       ring ran on 1.67 steps to the fall of ``run`` and then finished the transition in flight
       through P0, while the decoder trusted the inner count at fine 5. A sample late in fine 1
       can fail the same way through ``h``.
     - high
     - The advance after the sample (lag plus coast) is measured, and the decoder's windows are
       set from it with half a step of margin: fine 0 to 3 trust the inner count, fine 4 to 7
       take the parity from ``h``. They hold for an advance from 0.5 to 3.5 steps. The model's
       counters rest a measured coast past the freeze.
     - ``sweep`` at every corner (row ``fine_sweep``, outside CI by ``make fine-sweep``), the decoder testbenches, ``logic_smoke``
       and the logic bench with the advance at both ends of its budget.
