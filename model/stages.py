"""Stage runs of the timing model"""

import itertools
import random

import numpy as np

import timing

SLICES = 20
ROWS = 16
WEIGHTS = [15] * ROWS
DRIVER_KINDS = ("sn_straight", "sn_through", "co")

# Row groups as (pin of the adders under test, rows, latency in ns from the
# source edge to that pin). Operands reach half of the adders through a
# level-1 adder and the other half straight from a product.
GROUPS = [(0, [0, 1, 2], 1.0), (0, [3, 4, 5], 0.45), (1, [6, 7, 8], 1.0), (1, [9, 10, 11], 0.45)]
QUIET_ROWS = [12, 13, 14, 15]
CARRY_LATENCY_NS = 0.3

# Stimulus timing in ns. A step moves one input of every adder under test,
# and each source moves early by the latency of its path to that input.
STEP_NS = 1.0
FIRST_NS = 1.5
WRITE_END_NS = 0.1
SOURCE_RAMP_NS = 0.05
STEPS = 8
SETTLE_NS = 0.25

# Measurement windows in ns
GUARD_NS = 0.05
WINDOW_NS = 0.95


class StageError(Exception):
    """Raised when the stage run cannot be measured."""


# Plan of the deck

def product_bits(row):
    return [bit for bit in range(4) if (WEIGHTS[row] >> bit) & 1]


def group_products(rows):
    """Five products of each kind from a row group: P of bits 0 and 2 feeds an
    operand straight, bits 1 and 3 through a product driver."""
    by_p = [("p", row, bit) for row in rows for bit in product_bits(row) if bit % 2 == 0]
    by_pn = [("pn", row, bit) for row in rows for bit in product_bits(row) if bit % 2 == 1]
    half = SLICES // 4
    if len(by_p) < half or len(by_pn) < half:
        raise StageError("a row group gives fewer than five products of a kind")
    return by_p[:half] + by_pn[:half]


class Plan:
    """Nets and stimulus of the stage run."""

    def __init__(self):
        products = [group_products(rows) for _, rows, _ in GROUPS]
        self.operands = []
        for i in range(SLICES):
            half, index = i % 2, i // 2
            kind = DRIVER_KINDS[index % 3]
            if half == 0:
                self.operands.append({"a": (0, products[0][index], kind), "b": (3, products[3][index], "direct")})
            else:
                self.operands.append({"a": (1, products[1][index], "direct"), "b": (2, products[2][index], kind)})
        self.carry_pins = ["A" if (i // 2) % 2 == 0 else "CI" for i in range(SLICES)]
        self.sequence, self.start = choose_walk(self.inversions())

    def used_products(self):
        """(group, kind, row, bit) of every product that drives an operand."""
        return [(group, *product) for operands in self.operands for group, product, _ in operands.values()]

    def inversions(self):
        """For each slice, whether pin A, B and CI of the adder under test is the
        inverse of its source."""
        result = []
        for operands in self.operands:
            flips = [(product[0] == "pn") != (kind == "sn_straight") for _, product, kind in
                     (operands["a"], operands["b"])]
            result.append(tuple(flips + [True]))
        return result

    def operand_net(self, i, side):
        """Net on pin A or B of the adder under test in slice i."""
        _, (kind, row, bit), output = self.operands[i][side]
        if output == "direct":
            return f"{kind}{row}_{bit}"
        return f"x{i}_{side}"

    def pin_net(self, i, pin):
        return self.operand_net(i, pin) if pin in ("a", "b") else f"x{i}_{pin}"

    def source_levels(self):
        """Levels of the A, B and carry sources before each step and after the last."""
        levels = [list(self.start)]
        for pin in self.sequence:
            level = list(levels[-1])
            level[pin] ^= 1
            levels.append(level)
        return levels

    def step_times(self):
        return [FIRST_NS + step * STEP_NS for step in range(len(self.sequence))]

    def source_edges(self, pin, latency):
        """Times in ns at which a source of one pin moves."""
        return [time - latency for time, moved in zip(self.step_times(), self.sequence) if moved == pin]

    def stop_ns(self):
        return self.step_times()[-1] + STEP_NS + SETTLE_NS


def walk_categories(sequence, start):
    """(pin, sum arc, input edge) of each step of a walk over the three inputs."""
    values = list(start)
    found = []
    for pin in sequence:
        others = [values[other] for other in range(3) if other != pin]
        through = others[0] != others[1]
        values[pin] ^= 1
        found.append((pin, through, values[pin]))
    return found


def choose_walk(inversions, tries=4000, seed=1):
    """Pick the order of input steps and the sources' start levels that cover
    every pin, sum arc and edge over all slices most evenly."""
    generator = random.Random(seed)
    categories = list(itertools.product(range(3), (False, True), (0, 1)))
    best = None
    for _ in range(tries):
        sequence = [generator.randrange(3) for _ in range(STEPS)]
        if any(a == b for a, b in zip(sequence, sequence[1:])):
            continue
        start = tuple(generator.randrange(2) for _ in range(3))
        counts = dict.fromkeys(categories, 0)
        for flips in inversions:
            pins = tuple(level ^ flip for level, flip in zip(start, flips))
            for category in walk_categories(sequence, pins):
                counts[category] += 1
        score = (min(counts.values()), sum(1 for c in counts.values() if c > 0))
        if best is None or score > best[0]:
            best = (score, sequence, start)
    return best[1], best[2]


# Deck

def pwl(levels, edges):
    """PWL text for a source that starts at levels[0] and moves at each edge."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for level_before, level_after, time in zip(levels, levels[1:], edges):
        points.append(f"{time:.4f}n {{vdd*{level_before}}}")
        points.append(f"{time + SOURCE_RAMP_NS:.4f}n {{vdd*{level_after}}}")
    return "pwl(" + " ".join(points) + ")"


def group_levels(plan, group):
    levels = plan.source_levels()
    changes = [levels[0][group]]
    for step, pin in enumerate(plan.sequence):
        if pin == group:
            changes.append(levels[step + 1][group])
    return changes


def deck(plan, header, netlist, root, step_ps=50):
    """Text of the stage deck."""
    lines = ["Stage characterisation of the MAC path",
             f".include {header}", f".include {netlist}", f".include {root}/benches/bench_inv.sp", "",
             "vdd vcc 0 {vdd}", "vss vss 0 0", "vbench vbench 0 {vdd}", ""]

    # write weight 15 into every row through the bitlines, then precharge
    lines.append("* Every row holds weight 15, written through the bitlines during the operating")
    lines.append("* point, so that no node of the array needs an initial condition.")
    write = f"{WRITE_END_NS}n"
    release = f"{WRITE_END_NS + SOURCE_RAMP_NS}n"
    lines += [f"vwl wl 0 pwl(0 {{vdd}} {write} {{vdd}} {release} 0)",
              "vbl bl vcc 0",
              f"vblb blb 0 pwl(0 0 {release} 0 {WRITE_END_NS + 2 * SOURCE_RAMP_NS}n {{vdd}})", ""]

    # drive the rows through the bench's source resistor and inverters
    lines.append("* row groups; the other rows stay low")
    for group, (pin, rows, latency) in enumerate(GROUPS):
        lines.append(f"vsrc{group} src{group} 0 {pwl(group_levels(plan, pin), plan.source_edges(pin, latency))}")
        for row in rows:
            lines += [f"rs{row} src{group} t{row} 1k",
                      f"xs{row} t{row} u{row} vbench vss bench_inv",
                      f"xi{row} u{row} in{row} vbench vss bench_inv",
                      f"xin{row} in{row} inb{row} vcc vss input_driver"]
    for row in QUIET_ROWS:
        lines.append(f"xin{row} vss inb{row} vcc vss input_driver")
    products = " ".join(f"p{row}_{bit}" for row in range(ROWS) for bit in range(4))
    lines.append("xarray vcc vss " + " ".join(["bl blb"] * 4) + " " + " ".join(["wl"] * 16) + " "
                 + " ".join(f"inb{row}" for row in range(ROWS)) + " " + products + " bitcell_array")
    lines.append("")

    # drive each operand from a product, straight or through a level-1 adder
    lines.append("* operand drivers")
    for i, operands in enumerate(plan.operands):
        for side, (_, (kind, row, bit), output) in operands.items():
            name = f"d{side}{i}"
            net = f"p{row}_{bit}"
            if kind == "pn":
                net = f"pn{row}_{bit}"
                lines.append(f"xpd{row}_{bit} p{row}_{bit} {net} vcc vss product_driver")
            if output == "direct":
                continue
            other = "vss" if output == "sn_straight" else "vcc"
            operands = f"{net} {other}" if kind == "p" else f"{other} {net}"
            nets = {pin: f"{name}_{pin}" for pin in ("s", "sn", "co", "con")}
            nets["co" if output == "co" else "sn"] = f"x{i}_{side}"
            lines.append(f"x{name} {operands} vss {nets['s']} {nets['sn']} {nets['co']} {nets['con']} vcc vss full_adder")
    lines.append("")

    # drive each carry input from the carry core of an adder
    lines.append("* carry drivers")
    lines.append(f"vsrcc srcc 0 {pwl(group_levels(plan, 2), plan.source_edges(2, CARRY_LATENCY_NS))}")
    for i, pin in enumerate(plan.carry_pins):
        lines += [f"rc{i} srcc tc{i} 1k", f"xcs{i} tc{i} uc{i} vbench vss bench_inv",
                  f"xci{i} uc{i} c{i} vbench vss bench_inv"]
        inputs = f"c{i} vcc vss" if pin == "A" else f"vcc vss c{i}"
        lines.append(f"xdc{i} {inputs} dc{i}_s dc{i}_sn dc{i}_co x{i}_ci vcc vss full_adder")
    lines.append("")

    # place the adders under test, each loaded by an adder and an output load on S
    lines.append("* adders under test and their loads")
    for i in range(SLICES):
        lines += [f"xx{i} {plan.operand_net(i, 'a')} {plan.operand_net(i, 'b')} x{i}_ci x{i}_s x{i}_sn x{i}_co x{i}_con vcc vss full_adder",
                  f"xl{i} x{i}_sn x{i}_co x{i}_con l{i}_s l{i}_sn l{i}_co l{i}_con vcc vss full_adder",
                  f"xsink{i} x{i}_s sink{i} vbench vss bench_inv", f"cs{i} x{i}_s vss 3f"]
    lines.append("")

    saved = saved_nets(plan)
    lines += [f".tran {step_ps}p {plan.stop_ns():.3f}n", ".save " + " ".join(f"v({net})" for net in saved), "",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              "wrdata stages.txt " + " ".join(f"v({net})" for net in saved), ".endc", ".end", ""]
    return "\n".join(lines)


def saved_nets(plan):
    nets = [f"in{row}" for _, rows, _ in GROUPS for row in rows]
    for _, kind, row, bit in plan.used_products():
        nets.append(f"p{row}_{bit}")
        if kind == "pn":
            nets.append(f"pn{row}_{bit}")
    for i in range(SLICES):
        for pin in ("a", "b", "ci", "sn", "con", "s", "co"):
            net = plan.pin_net(i, pin)
            if net not in nets:
                nets.append(net)
    return nets


# Measurement

def crossings(times, values, level):
    """Times and directions (1 up, 0 down) at which a waveform crosses a level."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in found:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = times[index], times[index + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        result.append((float(time), int(above[index + 1])))
    return result


def edges(times, values, vdd):
    """Edges of a waveform as (50 % time, direction, 20-80 % time) in seconds.

    A 50 % crossing whose 20 % and 80 % crossings cannot be found on its own
    side is a glitch and is left out.
    """
    middle = crossings(times, values, 0.5 * vdd)
    low = crossings(times, values, 0.2 * vdd)
    high = crossings(times, values, 0.8 * vdd)
    result = []
    for number, (time, direction) in enumerate(middle):
        previous = middle[number - 1][0] if number else -np.inf
        following = middle[number + 1][0] if number + 1 < len(middle) else np.inf
        first, last = (low, high) if direction else (high, low)
        before = [t for t, d in first if d == direction and previous < t <= time]
        after = [t for t, d in last if d == direction and time <= t < following]
        if before and after:
            result.append((time, direction, after[0] - before[-1]))
    return result


def first_edge(found, start, stop, direction=None):
    for edge in found:
        if start <= edge[0] <= stop and (direction is None or edge[1] == direction):
            return edge
    return None


def level_at(times, values, when, vdd):
    index = int(np.searchsorted(times, when))
    index = min(max(index, 0), len(values) - 1)
    return int(values[index] > 0.5 * vdd)


def measure(columns, plan, vdd):
    """Turn the stage run's waveforms into arc samples {(arc, edge): [(slew, delay, out slew)]} in ps."""
    times = np.asarray(columns["time"], dtype=float)
    wave = {}
    for net in saved_nets(plan):
        key = f"v({net})"
        if key not in columns:
            raise StageError(f"the stage run did not save {net}")
        wave[net] = np.asarray(columns[key], dtype=float)
    found = {net: edges(times, values, vdd) for net, values in wave.items()}
    samples = {}

    def add(arc, direction, slew, delay, out_slew):
        edge = "rise" if direction else "fall"
        samples.setdefault((arc, edge), []).append((slew * 1e12, delay * 1e12, out_slew * 1e12))

    # source to IN, IN to P, P to PN
    window = WINDOW_NS * 1e-9
    used = plan.used_products()
    for group, (pin, rows, latency) in enumerate(GROUPS):
        for time in plan.source_edges(pin, latency):
            start = (time + SOURCE_RAMP_NS / 2) * 1e-9
            for row in rows:
                edge_in = first_edge(found[f"in{row}"], start, start + window)
                if edge_in is None:
                    raise StageError(f"IN{row} did not move after the source edge at {time:.2f} ns")
                add("source_in", edge_in[1], SOURCE_RAMP_NS * 0.6e-9, edge_in[0] - start, edge_in[2])
                for bit in [bit for g, _, r, bit in used if r == row]:
                    edge_p = first_edge(found[f"p{row}_{bit}"], edge_in[0], edge_in[0] + window, edge_in[1])
                    if edge_p is None:
                        raise StageError(f"P{row}_{bit} did not follow IN{row} at {edge_in[0] * 1e9:.2f} ns")
                    add(timing.product_kind(bit), edge_p[1], edge_in[2], edge_p[0] - edge_in[0], edge_p[2])
                    if bit % 2:
                        edge_pn = first_edge(found[f"pn{row}_{bit}"], edge_p[0], edge_p[0] + window, 1 - edge_p[1])
                        if edge_pn is None:
                            raise StageError(f"PN{row}_{bit} did not follow P at {edge_p[0] * 1e9:.2f} ns")
                        add("p_pn", edge_pn[1], edge_p[2], edge_pn[0] - edge_p[0], edge_pn[2])

    # adders under test: one input moves at a time
    pins = ("a", "b", "ci")
    for i in range(SLICES):
        inputs = [(edge, pin) for pin in pins for edge in found[plan.pin_net(i, pin)]]
        inputs.sort()
        for number, (edge, pin) in enumerate(inputs):
            time, direction, slew = edge
            following = inputs[number + 1][0][0] if number + 1 < len(inputs) else np.inf
            preceding = inputs[number - 1][0][0] if number else -np.inf
            if time - preceding < GUARD_NS * 1e-9:
                continue
            stop = min(following, time + window)
            others = [level_at(times, wave[plan.pin_net(i, other)], time, vdd) for other in pins if other != pin]
            through = others[0] != others[1]
            sn = first_edge(found[f"x{i}_sn"], time, stop)
            con = first_edge(found[f"x{i}_con"], time, stop)
            if sn is None or (through and con is None) or (not through and con is not None):
                continue
            if through:
                add(f"{pin}_con", con[1], slew, con[0] - time, con[2])
                add("con_sn", sn[1], con[2], sn[0] - con[0], sn[2])
                co = first_edge(found[f"x{i}_co"], con[0], con[0] + window, 1 - con[1])
                if co is not None:
                    add("con_co", co[1], con[2], co[0] - con[0], co[2])
            else:
                add(f"{pin}_sn", sn[1], slew, sn[0] - time, sn[2])
            s = first_edge(found[f"x{i}_s"], sn[0], sn[0] + window, 1 - sn[1])
            if s is not None:
                add("sn_s", s[1], sn[2], s[0] - sn[0], s[2])
    return samples
