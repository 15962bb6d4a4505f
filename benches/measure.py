#!/usr/bin/env python3
"""Bus checks and settle times from a bench's waveform files."""

import os
import sys
from pathlib import Path

FAIL_NS = 99.0
FAIL_PCT = 999.0


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} has no data")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"waveform file {path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def bus_bits(columns, bus):
    """Return the columns of bus0, bus1, ... in bit order."""
    bits = []
    while True:
        name = f"{bus}{len(bits)}"
        signal = columns.get(f"v({name})", columns.get(name))
        if signal is None:
            break
        bits.append(signal)
    if not bits:
        raise MeasureError(f"bus {bus} is not in the waveform file")
    return bits


def value_at(times, signal, when):
    """Linear interpolation of a signal at one time."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform ({times[0]:g} to {times[-1]:g})")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = signal[index - 1], signal[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return signal[-1]


def named_signal(columns, name, kind="signal"):
    """Return one signal by its node or vector name."""
    signal = columns.get(f"v({name})", columns.get(name))
    if signal is None:
        raise MeasureError(f"{kind} {name} is not in the waveform file")
    return signal


def wrong_bits(got, expected):
    return bin(got ^ expected).count("1")


def bus_value(columns, bus, when, threshold):
    times = columns["time"]
    return sum(1 << bit for bit, signal in enumerate(bus_bits(columns, bus))
               if value_at(times, signal, when) > threshold)


def last_crossing(times, signal, start, stop, threshold):
    """Time of the last threshold crossing inside (start, stop], or None."""
    last = None
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 > stop:
            continue
        v0, v1 = signal[index - 1], signal[index]
        if (v0 - threshold) * (v1 - threshold) < 0 or (v1 == threshold and v0 != threshold):
            crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            if start < crossing <= stop:
                last = crossing
    return last


def settle_time(columns, bus, start, stop, threshold):
    """Last crossing of any bit of the bus after start, less start; 0 if none moved."""
    times = columns["time"]
    crossings = [last_crossing(times, signal, start, stop, threshold) for signal in bus_bits(columns, bus)]
    crossings = [c for c in crossings if c is not None]
    return max(crossings) - start if crossings else 0.0


def high_bits(columns, bus, when, level):
    """Number of bus bits above level at one time."""
    times = columns["time"]
    return sum(1 for signal in bus_bits(columns, bus) if value_at(times, signal, when) > level)


def first_fall(times, signal, threshold):
    """Time of the first falling crossing of threshold, or None."""
    for index in range(1, len(times)):
        v0, v1 = signal[index - 1], signal[index]
        if v0 > threshold >= v1:
            t0, t1 = times[index - 1], times[index]
            return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)
    return None


def entry_time(times, signal, start, stop, level, above):
    """Time after start from which the signal stays on its side of level up to stop, or None."""
    inside = value_at(times, signal, stop) > level if above else value_at(times, signal, stop) < level
    if not inside:
        return None
    crossing = last_crossing(times, signal, start, stop, level)
    return start if crossing is None else crossing


def switch_times(columns, sleep, supply, ground, stop, vdd, waking):
    """Times from the SLEEP edge until the switched supply and ground are back inside
    their 5 % bands of the rails (waking, SLEEP falls) or out of them (going to sleep,
    SLEEP rises), each for good up to stop; None for a rail that is not."""
    times = columns["time"]
    signal = named_signal(columns, sleep)
    if waking:
        edge = first_fall(times, signal, vdd / 2)
    else:
        edge = first_rise(times, signal, times[0], stop, vdd / 2)
    if edge is None or edge >= stop:
        raise MeasureError(f"{sleep} does not {'fall' if waking else 'rise'} before {stop:g}")
    supply_time = entry_time(times, named_signal(columns, supply), edge, stop, 0.95 * vdd, waking)
    ground_time = entry_time(times, named_signal(columns, ground), edge, stop, 0.05 * vdd, not waking)
    return [None if time is None else time - edge for time in (supply_time, ground_time)]


def peak_value(columns, name, start, stop):
    """Largest value of a signal inside [start, stop]."""
    times = columns["time"]
    signal = named_signal(columns, name)
    if start >= stop:
        raise MeasureError(f"the window of {name} from {start:g} to {stop:g} is empty")
    inside = [value for time, value in zip(times, signal) if start < time < stop]
    return max(inside + [value_at(times, signal, start), value_at(times, signal, stop)])


def window_edges(columns, opening, closing, vdd):
    """Times at which opening falls and, after it, closing rises through half vdd."""
    times = columns["time"]
    opened = first_fall(times, named_signal(columns, opening), vdd / 2)
    if opened is None:
        raise MeasureError(f"{opening} does not fall")
    closed = first_rise(times, named_signal(columns, closing), opened, times[-1], vdd / 2)
    if closed is None:
        raise MeasureError(f"{closing} does not rise after {opening} falls at {opened:g}")
    return opened, closed


def window_peak(columns, buses, opened, closed):
    """Highest value of any bit of the buses inside [opened, closed], as (value, bit name, time)."""
    times = columns["time"]
    worst = None
    for bus in buses:
        for bit, signal in enumerate(bus_bits(columns, bus)):
            points = [(value_at(times, signal, opened), opened), (value_at(times, signal, closed), closed)]
            points += [(value, time) for time, value in zip(times, signal) if opened < time < closed]
            value, time = max(points)
            if worst is None or value > worst[0]:
                worst = (value, f"{bus}{bit}", time)
    return worst


def first_rise(times, signal, start, stop, threshold):
    """Time of the first rising crossing inside (start, stop], or None."""
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 > stop:
            continue
        v0, v1 = signal[index - 1], signal[index]
        if v0 < threshold <= v1:
            crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            if start < crossing <= stop:
                return crossing
    return None


def launch_time(columns, clock, bus, start, stop, threshold):
    """From the clock's first rising crossing after start to the last crossing of any bus bit.

    Returns (clock edge, delay), with the delay None when no bit moves after the edge.
    """
    times = columns["time"]
    signal = named_signal(columns, clock, "clock")
    edge = first_rise(times, signal, start, stop, threshold)
    if edge is None:
        raise MeasureError(f"clock {clock} does not rise between {start:g} and {stop:g}")
    crossings = [last_crossing(times, bit, edge, stop, threshold) for bit in bus_bits(columns, bus)]
    crossings = [c for c in crossings if c is not None]
    return edge, (max(crossings) - edge if crossings else None)


def slowdown_pct(value, reference):
    if value >= FAIL_NS or reference >= FAIL_NS or reference <= 0:
        return FAIL_PCT
    return 100.0 * (value / reference - 1.0)


def run_checks(folder):
    """Read checks.txt in folder and return the figures it asks for."""
    folder = Path(folder)
    check_file = folder / "checks.txt"
    if not check_file.is_file():
        raise MeasureError(f"{check_file} is missing")
    vdd = None
    waveforms = {}
    errors = 0
    delays = []
    worst = {}
    launches = {}
    slowdowns = []
    for number, line in enumerate(check_file.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind == "vdd":
                vdd = float(fields[1])
                continue
            if vdd is None:
                raise MeasureError("the supply line must come first")
            if kind == "max" and len(fields) == 3:
                figure, value = fields[1], float(fields[2])
                print(f"{figure}: {value:g}")
                worst[figure] = max(worst.get(figure, value), value)
                continue
            if kind == "slowdown" and len(fields) == 4:
                slowdowns.append((fields[1], fields[2], fields[3]))
                continue
            threshold = vdd / 2
            name = fields[1]
            if name not in waveforms:
                waveforms[name] = read_waveforms(folder / name)
            columns = waveforms[name]
            if kind == "sample" and len(fields) == 5:
                bus, when, expected = fields[2], float(fields[3]), int(fields[4])
                got = bus_value(columns, bus, when, threshold)
                print(f"sample {bus} at {when * 1e9:.2f} ns: {got}, expected {expected}")
                errors += wrong_bits(got, expected)
            elif kind == "low" and len(fields) == 5:
                bus, when, fraction = fields[2], float(fields[3]), float(fields[4])
                level = fraction * vdd
                got = high_bits(columns, bus, when, level)
                print(f"low {bus} at {when * 1e9:.2f} ns: {got} bits above {level * 1e3:.0f} mV")
                errors += got
            elif kind in ("wake", "entry") and len(fields) == 6:
                sleep, supply, ground, stop = fields[2], fields[3], fields[4], float(fields[5])
                waking = kind == "wake"
                rails = switch_times(columns, sleep, supply, ground, stop, vdd, waking)
                missed = "not settled" if waking else "still in its band"
                shown = ", ".join(f"{rail} {missed if time is None else f'{time * 1e9:.3f} ns'}"
                                  for rail, time in zip((supply, ground), rails))
                print(f"{kind} from {sleep} until {stop * 1e9:.2f} ns: {shown}")
                figure = FAIL_NS if None in rails else max(rails) * 1e9
                name = "wake_ns" if waking else "entry_ns"
                worst[name] = max(worst.get(name, figure), figure)
                if not waking:
                    errors += rails.count(None)
            elif kind == "peak" and len(fields) == 6:
                signal, start, stop, figure = fields[2], float(fields[3]), float(fields[4]), fields[5]
                value = peak_value(columns, signal, start, stop)
                print(f"peak {signal} from {start * 1e9:.2f} to {stop * 1e9:.2f} ns: {value:g}")
                worst[figure] = max(worst.get(figure, value), value)
            elif kind == "window" and len(fields) >= 5:
                opening, closing, buses = fields[2], fields[3], fields[4:]
                opened, closed = window_edges(columns, opening, closing, vdd)
                value, bit, when = window_peak(columns, buses, opened, closed)
                percent = 100.0 * value / vdd
                print(f"window from {opening} falling at {opened * 1e9:.3f} ns to {closing} rising at "
                      f"{closed * 1e9:.3f} ns: {bit} peaks at {value * 1e3:.1f} mV ({percent:.2f} %) "
                      f"at {when * 1e9:.3f} ns")
                worst["clamp_peak_pct"] = max(worst.get("clamp_peak_pct", percent), percent)
            elif kind == "settle" and len(fields) == 6:
                bus, start, stop, expected = fields[2], float(fields[3]), float(fields[4]), int(fields[5])
                got = bus_value(columns, bus, stop, threshold)
                delay = settle_time(columns, bus, start, stop, threshold)
                print(f"settle {bus} from {start * 1e9:.2f} ns: {got}, expected {expected}, {delay * 1e9:.3f} ns")
                delays.append(delay * 1e9 if got == expected else FAIL_NS)
                errors += wrong_bits(got, expected)
            elif kind == "launch" and len(fields) == 7:
                clock, bus, start, stop, figure = fields[2], fields[3], float(fields[4]), float(fields[5]), fields[6]
                edge, delay = launch_time(columns, clock, bus, start, stop, threshold)
                delay_ns = FAIL_NS if delay is None else delay * 1e9
                print(f"launch {bus} from the {clock} edge at {edge * 1e9:.3f} ns: {delay_ns:.3f} ns")
                launches[figure] = max(launches.get(figure, delay_ns), delay_ns)
            else:
                raise MeasureError(f"cannot read the line {line!r}")
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{check_file}:{number}: {error}") from None
    if vdd is None:
        raise MeasureError(f"{check_file} has no checks")
    figures = dict(worst)
    figures.update(launches)
    for figure, reference, name in slowdowns:
        for needed in (figure, reference):
            if needed not in launches:
                raise MeasureError(f"slowdown {name} needs the launch figure {needed}")
        figures[name] = slowdown_pct(launches[figure], launches[reference])
    if waveforms:
        figures["errors"] = errors
    if delays:
        figures["delay_ns"] = max(delays)
    return figures


def asks_for(folder, kind):
    """True when the checks file holds a line of this kind, read leniently."""
    check_file = Path(folder) / "checks.txt"
    if not check_file.is_file():
        return False
    return any(line.split()[:1] == [kind] for line in check_file.read_text(errors="replace").splitlines())


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", argv[1] if len(argv) > 1 else ".")
    try:
        figures = run_checks(folder)
    except MeasureError as error:
        print(f"measure: {error}")
        print("errors = 999")
        print(f"delay_ns = {FAIL_NS}")
        if asks_for(folder, "window"):
            print(f"clamp_peak_pct = {FAIL_PCT}")
        if asks_for(folder, "wake"):
            print(f"wake_ns = {FAIL_NS}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
