#!/usr/bin/env python3
"""Fine-code widths as the latches decide them: the Stop swept over one ring period.

The analog core converts as it does in the product (extracted ring core with its buffers and
latches, bias core, trim DAC, line filters, front end and inner counter, every latch output
loaded as by the logic, Start and Stop through 50 ohm with a 100 ps edge). The trim search
picks the code, and the Stop is then placed on a grid over one ring period, SETTLED after the
release, each Stop its own transient. The fine code is decoded from lp & ~ln after the
decisions, as the logic's decoder does, and every code change on the grid is bisected
BISECTIONS times. A fine code's width is the Stop time between its two boundaries, in steps of
the ring's own period over eight.
"""

import concurrent.futures
import itertools
import os
import queue
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import readout  # noqa: E402
import trim  # noqa: E402

MeasureError = readout.MeasureError

# the search only picks the code; the widths are taken in steps of the ring's own period
SEARCH_NS = 24
SEARCH_SETTLE_NS = 12
RELEASE = trim.RELEASE_NS * 1e-9
# first Stop of the grid, after the release
SETTLED = 6e-9
# the ring's own period from its P0 rises over this span, with no Stop
PERIOD_FROM = RELEASE + 4e-9
PERIOD_END = RELEASE + 18e-9
GRID = 50e-12
BISECTIONS = 3
# the latch clock comes about 1.4 ns after the Stop pin at ss_cold; the outputs are read this
# long after the Stop
READ_AFTER = 3e-9
# a latch output between these shares of the supply counts as undecided
LOW, HIGH = 0.3, 0.7
P0 = "xcore.p0"
OUTPUTS = [f"lp{k}" for k in range(8)] + [f"ln{k}" for k in range(8)]
# Its sessions run side by side, four by default.
WORKERS = int(os.environ.get("BENCH_WORKERS", "4"))


def fine_code(decision):
    """The decoder's fine code from the eight decisions lp & ~ln (the logic's decoder)."""
    d = [bool(bit) for bit in decision]
    first = d[0] if d[0] != d[4] else d[2]
    johnson = [first] + [d[k] if d[k] != d[k + 4] else not first for k in range(1, 4)]
    steps = {k: johnson[k] != (not first) for k in range(1, 4)}
    return (int(not first) << 2) | (int(steps[2]) << 1) | int((steps[1] and not steps[2]) or steps[3])


def decide(levels, vdd):
    """Decisions lp & ~ln from the sixteen final output levels, and the count of outputs left
    between LOW and HIGH of the supply, which the logic's gates read at half the supply."""
    undecided = sum(1 for level in levels if LOW * vdd < level < HIGH * vdd)
    high = [level > 0.5 * vdd for level in levels]
    return [high[k] and not high[k + 8] for k in range(8)], undecided


def deck(header, stops, code=None, search=False):
    """The converting core, one transient for each Stop time. With `search` the trim search runs
    first and picks the code, and one transient with no Stop writes P0 to p0.txt; else `code` is
    set."""
    saved = " ".join(f"v({node})" for node in [P0, *OUTPUTS])
    control = ["set num_threads=1", f"save {saved}"]
    if search:
        control += trim.search_control(phase=P0, run="xcore.run", stop_ns=SEARCH_NS, settle_ns=SEARCH_SETTLE_NS)
        control += ["if trim_found < 0", "  quit", "end",
                    "echo \"trim_code = $&trim_found\"", "echo \"trim_step_ps = $&trim_found_ps\"",
                    "alterparam trim_code = $&trim_found",
                    "reset", f"tran 10p {PERIOD_END:.6e}", f"wrdata p0.txt v({P0})"]
    else:
        control.append(f"alterparam trim_code = {code:d}")
    for index, stop in enumerate(stops):
        control += [f"alterparam stop_at = {stop:.6e}", "reset", f"tran 10p {stop + READ_AFTER:.6e}"]
        finals = " ".join(f"$&f{k}" for k in range(16))
        control += [f"let f{k} = v({node})[length(v({node})) - 1]" for k, node in enumerate(OUTPUTS)]
        control.append(f"echo \"point {index} {finals}\"")
    return trim.core_deck(header, "Stop sweep over one ring period on the converting core", control)


def points(text, count):
    """The sixteen final output levels of each Stop, in order."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 18 and words[0] == "point":
            found[int(words[1])] = [float(word) for word in words[2:]]
    if sorted(found) != list(range(count)):
        raise MeasureError(f"{len(found)} of {count} Stops gave their outputs")
    return [found[index] for index in range(count)]


def ring_period(folder, start, end, vdd):
    """Mean P0 period of the settled ring between start and end."""
    table = readout.read_table(Path(folder) / "p0.txt", [P0])
    rises = [t for t in readout.crossings(table["time"], table[P0], 0.5 * vdd) if start <= t <= end]
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} P0 rises between {start:.3e} and {end:.3e}")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def boundaries(codes):
    """Grid intervals (index) where the code changes."""
    return [index for index in range(len(codes) - 1) if codes[index] != codes[index + 1]]


def widths(edges, period):
    """Widths of the eight fine codes from the boundaries in one period, in steps: the code that
    starts at each boundary lasts until the next, and the last until the first one period on. A
    code that no boundary starts (the code jumped over it) has no width."""
    if not edges:
        raise MeasureError("no code boundary in one period")
    ordered = sorted(edges, key=lambda edge: edge[0])
    step = period / 8
    found = [0.0] * 8
    for index, (moment, code) in enumerate(ordered):
        following = ordered[index + 1][0] if index + 1 < len(ordered) else ordered[0][0] + period
        found[code] += (following - moment) / step
    return found


def width_error(step_widths):
    """Largest fine-width error against the mean width, sign kept."""
    mean = sum(step_widths) / len(step_widths)
    return max((width / mean - 1.0 for width in step_widths), key=abs)


def line_spread(edges, period):
    """Spread of the boundaries against a uniform line of period/8 fitted through them, in steps."""
    ordered = sorted(edges, key=lambda edge: edge[0])
    step = period / 8
    offsets = [(moment - ordered[0][0]) / step - (code - ordered[0][1]) % 8 for moment, code in ordered]
    mean = sum(offsets) / len(offsets)
    return max(offsets) - min(offsets), [offset - mean for offset in offsets]


class Pool:
    """Sessions side by side, each worker in its own folder."""

    def __init__(self, root, header, vdd, code, workers=WORKERS):
        self.folders = queue.Queue()
        for index in range(workers):
            folder = Path(root) / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)
        self.header, self.vdd, self.code, self.workers = header, vdd, code, workers
        self.undecided = 0
        self.serial = itertools.count(1)

    def session(self, stops):
        folder = self.folders.get()
        try:
            text = ngspice.run(deck(self.header, stops, self.code), folder, f"stops{next(self.serial)}")
            found = []
            for levels in points(text, len(stops)):
                decision, undecided = decide(levels, self.vdd)
                self.undecided += undecided
                found.append(fine_code(decision))
            return found
        finally:
            self.folders.put(folder)

    def codes(self, stops):
        """Fine code at each Stop, the Stops shared out over the workers."""
        shares = [stops[index::self.workers] for index in range(self.workers)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as executor:
            results = list(executor.map(self.session, [share for share in shares if share]))
        found = {}
        for share, result in zip(shares, results):
            found.update(zip(share, result))
        return [found[stop] for stop in stops]


def main():
    vdd = ngspice.corner()["vdd"]
    root = ngspice.run_folder("latch_sweep")
    header = ngspice.header()
    try:
        first = RELEASE + SETTLED
        text = ngspice.run(deck(header, [], search=True), root, "search")
        values = ngspice.figures(text)
        if values.get("trim_code", -1) < 0:
            raise MeasureError("the trim search found no code")
        code = int(values["trim_code"])
        period = ring_period(root, PERIOD_FROM, PERIOD_END, vdd)
        pool = Pool(root, header, vdd, code)

        count = int(period / GRID) + 2
        grid = [first + index * GRID for index in range(count)]
        codes = pool.codes(grid)
        changes = boundaries(codes)
        jumps = sum(1 for index in changes if (codes[index + 1] - codes[index]) % 8 != 1)

        # bisect every change, all changes side by side
        low = {index: grid[index] for index in changes}
        high = {index: grid[index + 1] for index in changes}
        for _ in range(BISECTIONS):
            middles = [0.5 * (low[index] + high[index]) for index in changes]
            found = pool.codes(middles)
            for index, middle, at in zip(changes, middles, found):
                if at == codes[index]:
                    low[index] = middle
                else:
                    high[index] = middle
        edges = [(0.5 * (low[index] + high[index]), codes[index + 1]) for index in changes]
        # the grid spans a little over one period, so a boundary may be found twice
        inside = [edge for edge in edges if edge[0] < edges[0][0] + period - 0.5 * GRID]
        step_widths = widths(inside, period)
        error = width_error(step_widths)
        spread, offsets = line_spread(inside, period)
    except (ngspice.SimulationError, MeasureError, KeyError, OSError) as failure:
        print(f"latch_sweep: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"ring_step_ps = {period / 8 * 1e12:.2f}")
    print(f"grid_stops = {count}")
    print(f"bisection_resolution_ps = {GRID / 2 ** BISECTIONS * 1e12:.2f}")
    for k in range(8):
        print(f"width{k}_steps = {step_widths[k]:.3f}")
    for index, offset in enumerate(offsets):
        print(f"boundary{index}_offset_steps = {offset:.3f}")
    print(f"boundary_spread_steps = {spread:.3f}")
    print(f"code_jumps = {jumps}")
    print(f"undecided_outputs = {pool.undecided}")
    print(f"fine_width_error_signed_steps = {error:.3f}")
    print(f"fine_width_error_steps = {abs(error):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
