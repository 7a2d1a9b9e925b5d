"""Stops placed 0.1 and 0.9 step into every fine code, in the first inner period and across the first outer increment.

The trim search runs first. A probe conversion then samples the ring a little past the last
target and records when each step falls after Start and how long the Stop takes to reach the
latches. Each target is placed from that, shifted by the miss of one pilot target of its region,
as its own short session from the settled state, and a target whose sample misses by more than
PLACE_WINDOW is placed once more from its own run.
"""

import concurrent.futures
import math
import os
import queue
import resource
import sys
import time
from pathlib import Path

import conversion
import ngspice
import readout

# First code of each region. 124 puts fine 4 to 7 before the first outer increment and fine 0
# to 3 after it.
REGIONS = [0, 124]
FRACTIONS = [0.1, 0.9]

# The probe's sample comes two ring periods after the last target, so its own Stop edge,
# which reaches the ring's bias lines through the replicas, moves none of the steps we place on.
PROBE_BEYOND = 16

# A placed conversion's own Stop reaches the bias lines through the replicas a few steps before
# its sample and moves those steps by about the same amount in every conversion of a region, which
# the probe cannot see. One pilot target of each region is therefore placed first, and its miss
# moves every other target of the region.
PILOT = 4.1

# Largest time step of a session. The figure is each code against the ring's own count of steps
# in the same session, and every target is placed from sessions at the same step, so what a
# coarser step moves in the ring's timing moves code and count together. At tt, on the session of
# target 128.1 of the CI run of 7c45f2c, 20 ps against the 10 ps print step took 113 s against
# 198 s and gave the same code and count (128), a sample 2.4 ps later, a position 0.046 step lower
# (128.055) and a freeze lag of 1.551 against 1.551 step; the ring's last step after the freeze
# moved by 40 ps.
MAX_STEP = 20e-12

# A sample this far from its target, in steps, is placed again from its own run.
PLACE_WINDOW = 0.05
PLACEMENT_RETRIES = 1

# Each session is one ngspice thread in its own folder.
# Its sessions run side by side, four by default.
WORKERS = int(os.environ.get("BENCH_WORKERS", "4"))

# The decoder's windows hold for an advance strictly between these, half a step of margin
# included (see the logic document).
ADVANCE_LEAST = 0.5
ADVANCE_MOST = 3.5


def targets():
    """Sample positions in steps after release, longest first."""
    found = [base + code + fraction for base in REGIONS for code in range(8) for fraction in FRACTIONS]
    return sorted(found, reverse=True)


def region(aim):
    """The region that a target belongs to."""
    return max(base for base in REGIONS if base <= aim)


def timeline(table, one, vdd):
    """Release and the times of the ring's steps up to the read."""
    phases = [table[node] for node in conversion.PHASES]
    typed = readout.typed_events(table["time"], phases, one.start, one.read)
    return conversion.release(table, one, vdd), readout.ring_order(typed)


def measure(table, one, vdd, values):
    """Code, the ring's own count and position at the sample, and the advance after it."""
    code, expected, sample, _ = conversion.conversion_result(table, one, vdd, values["aperture"])
    release, events = timeline(table, one, vdd)

    # A Stop well before the Start can sample the ring before its release, which puts the sample
    # that many steps before position 0.
    if sample < release:
        position = (sample - release) / values["step"]
    else:
        position = readout.position(events, release, sample, values["step"])
    return {
        "code": code,
        "expected": expected,
        "sample": sample,
        "latency": sample - one.stop,
        "release": release,
        "events": events,
        "position": position,
        "advance": len(events) - position,
        "lag": conversion.freeze_lag(table, one, sample, vdd, values["step"]),
        "interval": one.stop - one.start,
    }


def placed_interval(result, target, probe=None):
    """The Stop-to-Start interval that puts the sample at the target, from a run's own latency and
    steps. A Stop well before the Start can freeze the ring before the step that the target lies
    in finishes, and then the probe's steps stand in."""
    steps = result if len(result["events"]) > target or probe is None else probe
    moment = readout.time_at(steps["events"], steps["release"], target)
    return result["interval"] + moment - result["sample"]


class Pool:
    """Sessions side by side, each worker in its own folder."""

    def __init__(self, root, workers, vdd, values):
        self.folders = queue.Queue()
        for index in range(workers):
            self.folders.put(Path(root) / f"worker{index}")
        self.workers, self.vdd, self.values = workers, vdd, values
        self.longest = 0.0

    def convert(self, label, interval):
        folder = self.folders.get()
        try:
            began = time.monotonic()
            one = conversion.schedule([interval], settle=conversion.single_settle())[0]
            _, table = conversion.session(label, [one], self.vdd, known=self.values, folder=folder,
                                          max_step=MAX_STEP)
            self.longest = max(self.longest, time.monotonic() - began)
            return measure(table, one, self.vdd, self.values)
        finally:
            self.folders.put(folder)

    def run(self, jobs):
        """{key: result} of (key, label, interval) jobs."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as executor:
            futures = {key: executor.submit(self.convert, label, interval) for key, label, interval in jobs}
            return {key: future.result() for key, future in futures.items()}


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    vdd = ngspice.corner()["vdd"]
    root = ngspice.run_folder("sweep")
    began = time.monotonic()
    try:
        values = conversion.calibrate("sweep", vdd)
        pool = Pool(root, WORKERS, vdd, values)
        aims = targets()

        probe_interval = (max(aims) + PROBE_BEYOND) * values["step"]
        probe = pool.run([("probe", "probe", probe_interval)])["probe"]
        if probe["position"] < max(aims) + 1:
            raise readout.MeasureError(f"the probe sampled at step {probe['position']:.2f}, short of the targets")
        pilots = {base: base + PILOT for base in REGIONS}
        results = pool.run([(aim, f"at{aim * 10:04.0f}", placed_interval(probe, aim)) for aim in pilots.values()])
        shift = {base: placed_interval(results[aim], aim) - placed_interval(probe, aim) for base, aim in pilots.items()}
        jobs = [(aim, f"at{aim * 10:04.0f}", placed_interval(probe, aim) + shift[region(aim)])
                for aim in aims if aim not in results]
        results.update(pool.run(jobs))

        sessions = 1 + len(pilots) + len(jobs)
        for _ in range(PLACEMENT_RETRIES):
            missed = [aim for aim in aims if abs(results[aim]["position"] - aim) > PLACE_WINDOW]
            if not missed:
                break
            again = [(aim, f"at{aim * 10:04.0f}_again", placed_interval(results[aim], aim, probe)) for aim in missed]
            results.update(pool.run(again))
            sessions += len(again)
    except (ngspice.SimulationError, readout.MeasureError) as failure:
        print(failure, file=sys.stderr)
        return 1

    found = [results[aim] for aim in aims]
    errors = [abs(one["code"] - one["expected"]) for one in found]
    # A Stop before the Start cuts the run pulse short, and the ring may even fall back to its
    # preset state. Those conversions sit below the zero-interval code, where no counter edge
    # lies before the sample, so their advance is printed apart.
    advances = [one["advance"] for one in found if one["interval"] >= 0]
    early = [one["advance"] for one in found if one["interval"] < 0]
    lags = [one["lag"] for one in found]
    misses = [one["position"] - aim for aim, one in zip(aims, found)]

    print(f"trim_code = {values['trim_code']:g}")
    print(f"trim_step_ps = {values['trim_step_ps']:.2f}")
    for index, (aim, one) in enumerate(sorted(zip(aims, found)), 1):
        print(f"sample{index}_target_steps = {aim:.1f}")
        print(f"sample{index}_position_steps = {one['position']:.3f}")
        print(f"sample{index}_interval_ns = {one['interval'] * 1e9:.4f}")
        print(f"sample{index}_code = {one['code']}")
        print(f"sample{index}_expected = {one['expected']}")
        print(f"sample{index}_advance_steps = {one['advance']:.3f}")
        print(f"sample{index}_lag_steps = {one['lag']:.3f}")
    print(f"probe_advance_steps = {probe['advance']:.3f}")
    print(f"placement_sessions = {sessions}")
    print(f"placement_miss_steps = {max(abs(miss) for miss in misses):.3f}")
    print(f"freeze_lag_min_steps = {min(lags):.3f}")
    print(f"freeze_lag_max_steps = {max(lags):.3f}")
    print(f"advance_min_steps = {min(advances):.3f}")
    if early:
        print(f"early_stops = {len(early)}")
        print(f"early_stop_advance_min_steps = {min(early):.3f}")
        print(f"early_stop_advance_steps = {max(early):.3f}")
    print(f"advance_steps = {max(advances):.3f}")
    print(f"workers = {pool.workers}")
    print(f"longest_session_minutes = {pool.longest / 60:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - began) / 60:.2f}")

    # A sample outside its own fine code would leave that code untested.
    strays = [aim for aim, one in zip(aims, found) if math.floor(one["position"]) != math.floor(aim)]
    if strays:
        print(f"samples outside their fine code at targets {strays}", file=sys.stderr)
        return 1
    if not (ADVANCE_LEAST < min(advances) and max(advances) < ADVANCE_MOST):
        print(f"the advance leaves the decoder's windows ({ADVANCE_LEAST} to {ADVANCE_MOST} steps)", file=sys.stderr)
    print(f"code_error_steps = {max(errors):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
