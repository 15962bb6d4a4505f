"""Timing model of the MAC path"""

import itertools
import json
import math
from pathlib import Path

import numpy as np

import tree

# Sequencer's launch (clock port to col_in settled) and capture (col_mac to
# the capture flip-flops' setup) at the slow corner with the derate, from the
# routed flow's timing report (flow bench, design notes "Registered
# sequencer"). Capture is negative because the capture clock arrives through
# the clock tree after the port's edge.
LAUNCH_NS = 0.668
CAPTURE_NS = -0.101
CLOCK_NS = 2.5

EDGES = ("rise", "fall")

# Arcs by name: the output edge of every arc is the one named in its tables
ARCS = {
    "source_in": "bench source to IN, through 1 kOhm and two bench inverters",
    "in_p_adder": "IN to P of bits 0 and 2, input driver and NOR, loaded by a full adder",
    "in_p_driver": "IN to P of bits 1 and 3, input driver and NOR, loaded by a product driver",
    "p_pn": "product driver, P to PN",
    "a_con": "full adder, A to CON",
    "b_con": "full adder, B to CON",
    "ci_con": "full adder, CI to CON",
    "a_sn": "full adder, A to SN with CON held",
    "b_sn": "full adder, B to SN with CON held",
    "ci_sn": "full adder, CI to SN with CON held",
    "con_sn": "full adder, CON to SN, the second half of a sum through the carry core",
    "sn_s": "full adder, SN to S",
    "con_co": "full adder, CON to CO",
}
MIN_SAMPLES = 8
TABLE_POINTS = 5

# A gate swallows an output pulse no wider than this share of the arc delay
# that made it. With the whole arc, pulses of 0.98 times the arc were lost at
# tt that the transistors pass at full swing (design notes, "Inertial model").
INERTIA = 0.75


class TableError(Exception):
    """Raised for a characterisation table that is missing, incomplete or garbled."""


# Arc tables

class ArcTable:
    """Delay and output slew of one arc and output edge, over input slew in ps."""

    def __init__(self, slew, delay, out_slew, sigma, samples):
        self.slew = np.asarray(slew, dtype=float)
        self.delay_ps = np.asarray(delay, dtype=float)
        self.out_slew_ps = np.asarray(out_slew, dtype=float)
        self.sigma = float(sigma)
        self.samples = int(samples)

    def delay(self, slew):
        return float(np.interp(slew, self.slew, self.delay_ps))

    def out_slew(self, slew):
        return float(np.interp(slew, self.slew, self.out_slew_ps))

    def as_dict(self):
        return {"slew_ps": [round(v, 3) for v in self.slew],
                "delay_ps": [round(v, 3) for v in self.delay_ps],
                "out_slew_ps": [round(v, 3) for v in self.out_slew_ps],
                "sigma_ps": round(self.sigma, 3), "samples": self.samples}


def fit_table(points):
    """Fit a table to (input slew, delay, output slew) points of one arc and edge.

    Delay and output slew are taken as straight lines in the input slew, and the
    residual of the delay is the mismatch spread. Outside the characterised
    slews the end values hold.
    """
    if len(points) < MIN_SAMPLES:
        raise TableError(f"{len(points)} samples, at least {MIN_SAMPLES} needed")
    data = np.asarray(points, dtype=float)
    if not np.all(np.isfinite(data)):
        raise TableError("a sample is not a number")
    slew, delay, out_slew = data[:, 0], data[:, 1], data[:, 2]
    low, high = float(slew.min()), float(slew.max())

    # fall back to a flat table when the slews hardly differ
    if high - low < 5.0:
        axis = np.linspace(low - 1.0, high + 1.0, TABLE_POINTS)
        fitted_delay = np.full(TABLE_POINTS, delay.mean())
        fitted_slew = np.full(TABLE_POINTS, out_slew.mean())
        residual = delay - delay.mean()
    else:
        axis = np.linspace(low, high, TABLE_POINTS)
        delay_line = np.polyfit(slew, delay, 1)
        slew_line = np.polyfit(slew, out_slew, 1)
        fitted_delay = np.polyval(delay_line, axis)
        fitted_slew = np.polyval(slew_line, axis)
        residual = delay - np.polyval(delay_line, slew)
    sigma = float(np.sqrt(np.sum(residual ** 2) / max(len(points) - 2, 1)))
    return ArcTable(axis, fitted_delay, fitted_slew, sigma, len(points))


def tables_from_points(points):
    """Map {(arc, edge): [(slew, delay, out slew), ...]} to {(arc, edge): ArcTable}."""
    tables = {}
    for arc in ARCS:
        for edge in EDGES:
            try:
                tables[(arc, edge)] = fit_table(points.get((arc, edge), []))
            except TableError as error:
                raise TableError(f"arc {arc}, output {edge}: {error}") from None
    return tables


def write_tables(path, tables, header):
    document = dict(header)
    document["arcs"] = {arc: {edge: tables[(arc, edge)].as_dict() for edge in EDGES} for arc in ARCS}
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def read_tables(path):
    """Read and check a table file. Return {(arc, edge): ArcTable}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table file {path} is missing")
    try:
        document = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    arcs = document.get("arcs") if isinstance(document, dict) else None
    if not isinstance(arcs, dict):
        raise TableError(f"{path}: no arcs")
    tables = {}
    for arc in ARCS:
        for edge in EDGES:
            where = f"{path.name}: arc {arc}, output {edge}"
            try:
                entry = arcs[arc][edge]
                columns = [np.asarray(entry[key], dtype=float)
                           for key in ("slew_ps", "delay_ps", "out_slew_ps")]
                sigma = float(entry["sigma_ps"])
                samples = int(entry["samples"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{where}: missing or unreadable") from None
            lengths = {len(column) for column in columns}
            if len(lengths) != 1 or lengths.pop() < 2:
                raise TableError(f"{where}: columns of unequal or short length")
            if not all(np.all(np.isfinite(column)) for column in columns) or not math.isfinite(sigma):
                raise TableError(f"{where}: a value is not a number")
            if np.any(np.diff(columns[0]) <= 0):
                raise TableError(f"{where}: input slews do not rise")
            if np.any(columns[1] <= 0) or np.any(columns[2] <= 0) or sigma < 0:
                raise TableError(f"{where}: a delay, slew or spread is not positive")
            if samples < MIN_SAMPLES:
                raise TableError(f"{where}: {samples} samples")
            tables[(arc, edge)] = ArcTable(*columns, sigma, samples)
    return tables


# Gate network of the tree

def minority(values):
    a, b, c = values
    return 1 - ((a & b) | (a & c) | (b & c))


def sum_core(values):
    a, b, c, con = values
    return 1 - ((a & b & c) | (con & (a | b | c)))


def inverter(values):
    return 1 - values[0]


FUNCTIONS = {"con": minority, "sn": sum_core, "inv": inverter}


class Gate:
    def __init__(self, name, kind, output, inputs, arcs):
        self.name = name
        self.kind = kind
        self.function = FUNCTIONS[kind]
        self.output = output
        self.inputs = inputs
        self.arcs = arcs


class Network:
    """The tree as inverting gates: carry core, sum core, inverters and product drivers."""

    def __init__(self, tree_netlist):
        adders = {}
        gates = []
        for stage in tree_netlist.stages:
            if stage["cell"] == "product_driver":
                gates.append(Gate(stage["path"], "inv", stage["output"], stage["inputs"], ["p_pn"]))
            else:
                pins = adders.setdefault(stage["path"], {})
                pins[stage["output_pin"]] = stage["output"]
                if stage["output_pin"] == "SN":
                    pins.update(zip(stage["input_pins"], stage["inputs"]))
        # The tree's stages come in evaluation order, so its adders, taken in the
        # order of their first stage, follow the drivers of their inputs.
        for path, pins in adders.items():
            gates.append(Gate(path + ".con", "con", pins["CON"], [pins["A"], pins["B"], pins["CI"]],
                              ["a_con", "b_con", "ci_con"]))
            gates.append(Gate(path + ".sn", "sn", pins["SN"], [pins["A"], pins["B"], pins["CI"], pins["CON"]],
                              ["a_sn", "b_sn", "ci_sn", "con_sn"]))
            gates.append(Gate(path + ".s", "inv", pins["S"], [pins["SN"]], ["sn_s"]))
            gates.append(Gate(path + ".co", "inv", pins["CO"], [pins["CON"]], ["con_co"]))
        self.gates = gates
        self.nets = sorted({net for gate in gates for net in gate.inputs + [gate.output]}
                           | set(tree_netlist.inputs) | {"vdd", "vss"})
        self.outputs = list(tree_netlist.outputs)
        self.products = list(tree_netlist.inputs)

    def values(self, weights, in_bits):
        """Static value of every net for one vector."""
        tree.check_vector(weights, in_bits)
        value = {"vdd": 1, "vss": 0}
        for row in range(tree.ROWS):
            for bit in range(tree.BITS):
                value[f"p{row}_{bit}"] = (weights[row] >> bit) & in_bits[row]
        for gate in self.gates:
            value[gate.output] = gate.function([value[net] for net in gate.inputs])
        return value


def product_kind(bit):
    """Input path arc of a product bit: bits 1 and 3 feed a product driver."""
    return "in_p_driver" if bit % 2 else "in_p_adder"


def mac_of(value, outputs):
    return sum(value[net] << bit for bit, net in enumerate(outputs))


# Model

class Model:
    """Arc tables on the tree's gates, with an optional mismatch draw for each instance."""

    def __init__(self, network, tables, seed=None):
        self.network = network
        self.tables = tables
        generator = np.random.default_rng(seed) if seed is not None else None

        # draw one offset for each gate pin and edge, and for each product's input path
        def offset(arc, edge):
            if generator is None:
                return 0.0
            return float(generator.standard_normal()) * tables[(arc, edge)].sigma

        self.offsets = [[{edge: offset(arc, edge) for edge in EDGES} for arc in gate.arcs]
                        for gate in network.gates]
        self.product_offsets = {
            name: {edge: offset(product_kind(int(name.split("_")[1])), edge) for edge in EDGES}
            for name in network.products}

    def pin_delay(self, gate_number, pin, input_edge, slew):
        """Delay and output slew of a gate pin. Every gate inverts, so an input rise
        is delayed by the arc of a falling output."""
        gate = self.network.gates[gate_number]
        arc = gate.arcs[pin]
        edge = "fall" if input_edge == "rise" else "rise"
        table = self.tables[(arc, edge)]
        return table.delay(slew) + self.offsets[gate_number][pin][edge], table.out_slew(slew)

    def product_edge(self, name, edge, reference):
        """Crossing of a product whose row's IN moves in edge, against the IN
        crossing of a row moving in the reference edge, and its slew."""
        source = self.tables[("source_in", edge)]
        slew = source.slew[0]
        shift = source.delay(slew) - self.tables[("source_in", reference)].delay(slew)
        table = self.tables[(product_kind(int(name.split("_")[1])), edge)]
        in_slew = source.out_slew(slew)
        return shift + table.delay(in_slew) + self.product_offsets[name][edge], table.out_slew(in_slew)


class Events:
    """Event run of the model, gate by gate in the tree's order.

    An input transition reaches its gate after the arc delay of the output
    edge it causes, and a later transition on the same pin that is due no
    later removes it. The gate's output follows its function of the delayed
    inputs, but a new output level stands only if it then holds for longer
    than INERTIA times the arc delay that made it. A narrower pulse is
    swallowed with both its edges. Every transition of every net is kept.
    """

    def __init__(self, model, frozen=None):
        self.model = model
        self.network = model.network
        self.frozen = frozen

    def arc(self, gate_number, pin, edge, slew):
        if self.frozen is not None:
            return self.frozen[gate_number][pin][edge]
        return self.model.pin_delay(gate_number, pin, edge, slew)

    def product_moves(self, weights, in_before, in_after, reference):
        moves = {}
        for row in range(tree.ROWS):
            if in_before[row] == in_after[row]:
                continue
            edge = "rise" if in_after[row] else "fall"
            for bit in range(tree.BITS):
                if (weights[row] >> bit) & 1:
                    name = f"p{row}_{bit}"
                    if self.frozen is not None:
                        time, slew = self.frozen.products[name][edge]
                    else:
                        time, slew = self.model.product_edge(name, edge, reference)
                    moves[name] = [(time, in_after[row], slew)]
        return moves

    def arrivals(self, gate_number, pin, level, moves):
        """Transitions of one pin as they reach the gate: (time, value, output slew, delay)."""
        arrived = []
        for time, new, slew in moves:
            delay, out_slew = self.arc(gate_number, pin, "rise" if new else "fall", slew)
            due = time + delay
            while arrived and arrived[-1][0] >= due:
                arrived.pop()
            if new != (arrived[-1][1] if arrived else level):
                arrived.append((due, new, out_slew, delay))
        return arrived

    def gate_moves(self, gate_number, start, moves):
        """Output transitions of one gate from the transitions of its input nets."""
        gate = self.network.gates[gate_number]
        levels = [start[net] for net in gate.inputs]
        arrived = sorted((due, pin, new, slew, delay)
                         for pin, net in enumerate(gate.inputs)
                         for due, new, slew, delay in self.arrivals(gate_number, pin, levels[pin], moves.get(net, ())))

        # follow the function, taking each output edge from the fastest input that caused it
        output = start[gate.output]
        candidates = []
        for due, group in itertools.groupby(arrived, key=lambda item: item[0]):
            group = list(group)
            for _, pin, new, _, _ in group:
                levels[pin] = new
            value = gate.function(levels)
            if value != output:
                delay, slew = min((delay, slew) for _, _, new, slew, delay in group if new != value)
                candidates.append((due, value, slew, delay))
                output = value
        return inertial(candidates, start[gate.output])

    def run(self, weights, in_before, in_after, reference="rise"):
        """Return (transitions {net: [(ps, value, slew)]}, MAC before, MAC after)."""
        network = self.network
        tree.check_vector(weights, in_after)
        start = network.values(weights, in_before)
        transitions = {net: [] for net in network.nets}
        transitions.update(self.product_moves(weights, in_before, in_after, reference))
        for number, gate in enumerate(network.gates):
            transitions[gate.output] = self.gate_moves(number, start, transitions)
        final = {net: moves[-1][1] if moves else start[net] for net, moves in transitions.items()}
        return transitions, mac_of(start, network.outputs), mac_of(final, network.outputs)

    def settle(self, weights, in_before, in_after, reference="rise"):
        """Return (settle ns, MAC before, MAC after, {output: [(ns, value)]})."""
        transitions, mac_before, mac_after = self.run(weights, in_before, in_after, reference)
        outputs = {net: [(time / 1000, new) for time, new, _ in transitions[net]]
                   for net in self.network.outputs}
        last = max((events[-1][0] for events in outputs.values() if events), default=0.0)
        return last, mac_before, mac_after, outputs


def inertial(candidates, level):
    """Keep each (time, value, slew, delay) candidate whose value then holds
    for longer than INERTIA times its delay. Return the kept ones as (time, value, slew)."""
    kept = []
    for number, (time, value, slew, delay) in enumerate(candidates):
        following = candidates[number + 1][0] if number + 1 < len(candidates) else math.inf
        if value != level and following - time > INERTIA * delay:
            kept.append((time, value, slew))
            level = value
    return kept


def transition_counts(events, weights, in_before, in_after, reference="rise"):
    """Return (transitions, needed) over every net; the rest are glitches."""
    transitions = events.run(weights, in_before, in_after, reference)[0]
    total = sum(len(moves) for moves in transitions.values())
    needed = sum(len(moves) % 2 for moves in transitions.values())
    return total, needed


# Frozen delays for the grid

class Frozen(list):
    """Delay and output slew of every gate pin and input edge, with slews fixed in advance."""

    products = None


def freeze(model):
    """Fix each net's slew at the output slew of its driver's first pin, worked
    through the tree in order, and take every delay at those slews. Time zero
    is the IN crossing of a rising row."""
    network = model.network
    frozen = Frozen()
    frozen.products = {name: {edge: model.product_edge(name, edge, "rise") for edge in EDGES}
                       for name in network.products}
    slews = {name: {edge: frozen.products[name][edge][1] for edge in EDGES} for name in network.products}
    for supply in ("vdd", "vss"):
        slews[supply] = {"rise": 50.0, "fall": 50.0}
    for number, gate in enumerate(network.gates):
        pins = []
        for pin, net in enumerate(gate.inputs):
            pins.append({edge: model.pin_delay(number, pin, edge, slews[net][edge]) for edge in EDGES})
        frozen.append(pins)
        # an input fall gives an output rise
        slews[gate.output] = {"rise": pins[0]["fall"][1], "fall": pins[0]["rise"][1]}
    return frozen


# Bit-parallel count

def pack_lanes(bits):
    """Pack a boolean array [..., lanes] into uint64 words [..., words]."""
    bits = np.asarray(bits, dtype=bool)
    lanes = bits.shape[-1]
    words = (lanes + 63) // 64
    padded = np.zeros(bits.shape[:-1] + (words * 64,), dtype=bool)
    padded[..., :lanes] = bits
    packed = np.packbits(padded.reshape(bits.shape[:-1] + (words, 64)), axis=-1, bitorder="little")
    return packed.view(np.uint64).reshape(bits.shape[:-1] + (words,))


def unpack_lanes(words, lanes):
    raw = np.ascontiguousarray(words).view(np.uint8)
    bits = np.unpackbits(raw.reshape(words.shape[:-1] + (-1,)), axis=-1, bitorder="little")
    return bits[..., :lanes].astype(bool)


ONES = np.uint64(0xFFFFFFFFFFFFFFFF)


def shifted(wave, steps):
    """Delay a waveform [steps, words] by whole steps, holding its first value."""
    if steps <= 0:
        return wave
    moved = np.empty_like(wave)
    moved[steps:] = wave[:-steps]
    moved[:steps] = wave[0]
    return moved


def advanced(wave, steps):
    """Move a waveform [steps, words] earlier by whole steps, holding its last value."""
    if steps <= 0:
        return wave
    moved = np.empty_like(wave)
    moved[:-steps] = wave[steps:]
    moved[-steps:] = wave[-1]
    return moved


def window(wave, length, combine, move=shifted):
    """Combine each step with the length - 1 steps before it (after it with advanced)."""
    if length <= 1:
        return wave
    span = 1
    result = wave
    while span * 2 <= length:
        result = combine(result, move(result, span))
        span *= 2
    return combine(result, move(result, length - span))


def delayed(wave, rise_steps, fall_steps):
    """Transport delay with rises and falls apart, as the event run has it.

    With rises slower, the output is high only where the input stayed high over
    the whole window between the two delays, so a short pulse vanishes and a
    short gap widens.
    """
    if rise_steps >= fall_steps:
        return shifted(window(wave, rise_steps - fall_steps + 1, np.bitwise_and), fall_steps)
    return shifted(window(wave, fall_steps - rise_steps + 1, np.bitwise_or), rise_steps)


def inertial_words(out, moving):
    """The event run's inertial rule on whole waveforms: an output edge stands
    only if the output then holds for longer than INERTIA times the delay of
    an input that moved against it at the same step. Between the edges that
    stand the output keeps its level."""
    before = shifted(out, 1)
    rose = out & ~before
    fell = before & ~out
    kept_rise = np.zeros_like(out)
    kept_fall = np.zeros_like(out)
    for wave, delays in moving:
        wave_before = shifted(wave, 1)
        kept_rise |= rose & wave_before & ~wave & window(out, held(delays["fall"]), np.bitwise_and, advanced)
        kept_fall |= fell & wave & ~wave_before & window(~out, held(delays["rise"]), np.bitwise_and, advanced)
    if not np.any((rose & ~kept_rise) | (fell & ~kept_fall)):
        return out

    # carry each kept level forward over the swallowed edges
    known = kept_rise | kept_fall
    known[0] = ONES
    level = kept_rise
    level[0] = out[0]
    span = 1
    while not np.all(known == ONES):
        level |= ~known & shifted(level, span)
        known |= shifted(known, span)
        span *= 2
    return level


def held(delay_steps):
    """Steps a new level must hold, counting its first, to stand against a delay."""
    return math.floor(INERTIA * delay_steps) + 1


def gate_words(kind, ins):
    if kind == "inv":
        return ~ins[0]
    if kind == "con":
        a, b, c = ins
        return ~((a & b) | (a & c) | (b & c))
    a, b, c, con = ins
    return ~((a & b & c) | (con & (a | b | c)))


class Grid:
    """Time-stepped bit-parallel run of the model with frozen delays, one vector a lane."""

    def __init__(self, model, step_ps=5.0):
        self.model = model
        self.network = model.network
        self.frozen = freeze(model)
        self.step_ps = step_ps
        self.product_steps = {name: {edge: self._steps(self.frozen.products[name][edge][0])
                                     for edge in EDGES} for name in self.network.products}
        self.pin_steps = [[{edge: self._steps(pin[edge][0]) for edge in EDGES} for pin in gate]
                          for gate in self.frozen]
        self.spans = self._spans()
        self.length = max(self.spans[net][1] for net in self.network.outputs) + 4
        remaining = {}
        for gate in self.network.gates:
            for net in gate.inputs:
                remaining[net] = remaining.get(net, 0) + 1
        self.readers = remaining

    def _steps(self, delay_ps):
        return max(int(round(delay_ps / self.step_ps)), 0)

    def _spans(self):
        """First and last step at which each net can move; supplies never move."""
        spans = {name: (min(steps.values()), max(steps.values())) for name, steps in self.product_steps.items()}
        for number, gate in enumerate(self.network.gates):
            moving = [(spans[net], self.pin_steps[number][pin].values())
                      for pin, net in enumerate(gate.inputs) if net in spans]
            spans[gate.output] = (min(first + min(steps) for (first, _), steps in moving),
                                  max(last + max(steps) for (_, last), steps in moving))
        return spans

    def frozen_events(self):
        """An event-driven run with the same delays, rounded to the same grid."""
        frozen = Frozen()
        frozen.products = {name: {edge: (self.product_steps[name][edge] * self.step_ps, 0.0)
                                  for edge in EDGES} for name in self.network.products}
        for gate in self.pin_steps:
            frozen.append([{edge: (pin[edge] * self.step_ps, 0.0) for edge in EDGES} for pin in gate])
        return Events(self.model, frozen=frozen)

    def run(self, weights, in_before, in_after):
        """Return the last step at which any MAC output moves (-1 if none), and MAC after, per lane."""
        weights = np.asarray(weights, dtype=np.int64)
        in_before = np.asarray(in_before, dtype=np.int64)
        in_after = np.asarray(in_after, dtype=np.int64)
        lanes = weights.shape[0]
        length = self.length
        time = np.arange(length)[:, None]
        wave = {}
        words = (lanes + 63) // 64
        wave["vdd"] = np.full((1, words), ONES, dtype=np.uint64)
        wave["vss"] = np.zeros((1, words), dtype=np.uint64)

        # build each product's waveform from its row's edge
        for row in range(tree.ROWS):
            for bit in range(tree.BITS):
                name = f"p{row}_{bit}"
                has = (weights[:, row] >> bit) & 1
                before = pack_lanes(has & in_before[:, row])
                rising = pack_lanes(has & (1 - in_before[:, row]) & in_after[:, row])
                falling = pack_lanes(has & in_before[:, row] & (1 - in_after[:, row]))
                at_rise = time >= self.product_steps[name]["rise"]
                at_fall = time >= self.product_steps[name]["fall"]
                wave[name] = (before[None, :] | np.where(at_rise, rising[None, :], np.uint64(0))) \
                    & ~np.where(at_fall, falling[None, :], np.uint64(0))

        # evaluate the gates in order and drop each net once its readers are done
        readers = dict(self.readers)
        for number, gate in enumerate(self.network.gates):
            ins = []
            moving = []
            for pin, net in enumerate(gate.inputs):
                source = wave[net]
                if source.shape[0] == 1:
                    ins.append(np.broadcast_to(source, (length, source.shape[1])))
                else:
                    steps = self.pin_steps[number][pin]
                    ins.append(delayed(source, steps["rise"], steps["fall"]))
                    moving.append((ins[-1], steps))
                readers[net] -= 1
                if readers[net] == 0 and net not in self.network.outputs and net not in ("vdd", "vss"):
                    del wave[net]
            out = gate_words(gate.kind, ins)
            # a net that moves after the last output is read by none of them
            first, last = self.spans[gate.output]
            if first < length:
                rows = slice(max(first - 1, 0), last + 1)
                out[rows] = inertial_words(out[rows], [(pin[rows], steps) for pin, steps in moving])
            wave[gate.output] = out

        # find the last move of any output
        words = wave[self.network.outputs[0]].shape[1]
        moved = np.zeros((length, words), dtype=np.uint64)
        after = []
        for net in self.network.outputs:
            signal = np.broadcast_to(wave[net], (length, words))
            moved[1:] |= signal[1:] ^ signal[:-1]
            after.append(unpack_lanes(signal[-1], lanes))
        moves = unpack_lanes(moved, lanes)
        last = np.where(moves.any(axis=0), length - 1 - np.argmax(moves[::-1], axis=0), -1)
        mac_after = sum(bits.astype(np.int64) << bit for bit, bits in enumerate(after))
        return last, mac_after

    def settle_ns(self, weights, in_before, in_after):
        last, mac_after = self.run(weights, in_before, in_after)
        return np.where(last >= 0, last * self.step_ps / 1000, 0.0), mac_after


def random_vectors(count, seed):
    generator = np.random.default_rng(seed)
    weights = generator.integers(0, 16, size=(count, tree.ROWS))
    before = generator.integers(0, 2, size=(count, tree.ROWS))
    after = generator.integers(0, 2, size=(count, tree.ROWS))
    return weights, before, after


def budget_ns(clock_ns=CLOCK_NS, launch_ns=LAUNCH_NS, capture_ns=CAPTURE_NS):
    """Time the column has from col_in settled to the accumulator's setup."""
    return clock_ns - launch_ns - capture_ns


def count_errors(grid, count=100000, seed=1, clock_ns=CLOCK_NS, chunk=8192, report=None):
    """Count vectors whose last MAC output moves later than the budget. A vector
    whose outputs never move is captured right whatever the clock."""
    limit = budget_ns(clock_ns)
    weights, before, after = random_vectors(count, seed)
    errors = 0
    for first in range(0, count, chunk):
        part = slice(first, first + chunk)
        last, _ = grid.run(weights[part], before[part], after[part])
        settle = last * grid.step_ps / 1000
        errors += int(np.sum((last >= 0) & (settle > limit)))
        if report:
            report(f"vectors {min(first + chunk, count)} of {count}, {errors} late")
    return errors


# Worst pair search

def search_worst(model, seed=1, random_pairs=10000, rounds=8, mutants=1024, finalists=24, dies=3, report=None):
    """Find the pair whose last MAC output settles latest on every die.

    A pair that is late only through a glitch that survives a close race of
    two arcs is late on some dies and not on others. Each candidate is
    therefore ranked by its earliest settle time over the nominal model and a
    few mismatch draws, on the grid, which keeps every glitch. The finalists
    are ranked the same way with slews carried from arc to arc, and the
    figure is the chosen pair's settle time on the nominal model.
    """
    models = [model] + [Model(model.network, model.tables, seed=1000 + number) for number in range(dies)]
    grids = [Grid(each) for each in models]
    generator = np.random.default_rng(seed)
    full = np.full(tree.ROWS, 15)
    zeros = np.zeros(tree.ROWS, dtype=np.int64)
    ones = np.ones(tree.ROWS, dtype=np.int64)
    weights, before, after = random_vectors(random_pairs, seed)
    weights[:2] = full
    before[0], after[0] = zeros, ones
    before[1], after[1] = ones, zeros
    kept = _best(grids, weights, before, after, finalists)
    if report:
        report(f"random pairs: {random_pairs}, latest on every die {kept[0][0]:.3f} ns")

    # mutate the best pairs one bit at a time
    for round_number in range(rounds):
        parents = [pair for _, pair in kept[:8]]
        choice = generator.integers(0, len(parents), size=mutants)
        weights = np.array([parents[c][0] for c in choice])
        before = np.array([parents[c][1] for c in choice])
        after = np.array([parents[c][2] for c in choice])
        rows = generator.integers(0, tree.ROWS, size=mutants)
        kind = generator.integers(0, 3, size=mutants)
        bits = generator.integers(0, tree.BITS, size=mutants)
        lanes = np.arange(mutants)
        weights[lanes[kind == 0], rows[kind == 0]] ^= 1 << bits[kind == 0]
        before[lanes[kind == 1], rows[kind == 1]] ^= 1
        after[lanes[kind == 2], rows[kind == 2]] ^= 1
        merged = sorted(kept + _best(grids, weights, before, after, finalists), key=lambda item: -item[0])
        kept = []
        for item in merged:
            if all(item[1] != other[1] for other in kept):
                kept.append(item)
        kept = kept[:finalists]
        if report:
            report(f"round {round_number + 1}: latest on every die {kept[0][0]:.3f} ns")

    # rank the finalists with slews carried
    runs = [Events(each) for each in models]
    best_time, best_pair = -1.0, None
    for _, pair in kept:
        time = min(run.settle(*pair)[0] for run in runs)
        if time > best_time:
            best_time, best_pair = time, pair
    nominal = runs[0].settle(*best_pair)[0]
    if report:
        report(f"worst pair with slews carried: {best_time:.3f} ns on every die, {nominal:.3f} ns nominal")
    return nominal, best_pair


def _best(grids, weights, before, after, count):
    settle = np.min([grid.settle_ns(weights, before, after)[0] for grid in grids], axis=0)
    order = np.argsort(-settle, kind="stable")[:count]
    return [(float(settle[i]), ([int(v) for v in weights[i]], [int(v) for v in before[i]],
                                [int(v) for v in after[i]])) for i in order]


def agreement_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not math.isfinite(model_ns):
        raise ValueError("no transistor figure to compare with")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def load_model(tables, root=tree.ROOT, seed=None):
    network = Network(tree.load_tree(root))
    return Model(network, tables, seed)
