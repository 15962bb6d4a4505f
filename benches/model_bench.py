#!/usr/bin/env python3
"""Timing model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import compute_levels  # noqa: E402
import measure  # noqa: E402
import stages  # noqa: E402
import timing  # noqa: E402
import tree  # noqa: E402

FAIL = {"agreement_pct": 999, "timing_errors": 100000, "delay_ns": 99, "transistor_ns": 99}
PAIRS_FAIL = {"worst_ns": 99}
GLITCH_FAIL = {"glitch_model_ns": 99, "glitch_transistor_ns": 99, "glitch_moves": 0, "agreement_pct": 999}
PAIR_STEP_PS = 20
# the pair deck moves the compute fixture's sources 0 -> mid at 0.5 ns
PAIR_EDGE_NS = 0.5
PAIR_WINDOW_NS = 4.0
GLITCH_PAIR = ([8, 7, 1] + [0] * 13, [1] + [0] * 15, [0, 1, 1] + [0] * 13)
PAIR_CASES = ROOT / "tests" / "cases" / "mac_pairs"
ERROR_VECTORS = 100000
ERROR_SEED = 1
DIE_SEED = 1
SEARCH_SEED = 1

# the array comes extracted in the netlist, and the compute path is read in place
FIXTURE_ARRAY = re.compile(r"^\.include \S*/(top/bitcell_array|benches/compute_path)\.sp\n", re.M)

# ngspice lines that void a run
LOG_ERRORS = re.compile(r"IC on non-existent node|^Error|error:|Timestep too small|"
                        r"simulation\(s\) aborted|no such vector|failed!", re.I | re.M)


class BenchError(Exception):
    """A simulation failed."""


class PairError(Exception):
    """The pair on transistors cannot be measured or ends on a wrong sum."""


def log(text):
    print(f"model: {text}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off command: {', '.join(missing)} unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def run_ngspice(folder, name, text):
    """Run one deck in folder; fail on a non-zero exit or an error in its log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    with open(Path(folder) / f"{name}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    report = (Path(folder) / f"{name}.log").read_text(errors="replace")
    check_log(report, done.returncode, name)
    children = os.times()
    log(f"{name} run done, ngspice CPU {children.children_user + children.children_system:.1f} s so far")
    return report


def check_log(text, returncode, name):
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} on the {name} deck")
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BenchError(f"the {name} run failed: {line.strip()}")


# Stages

def characterise(settings, folder):
    plan = stages.Plan()
    text = stages.deck(plan, settings["header"], settings["netlist"], ROOT)
    run_ngspice(folder, "stages", text)
    columns = measure.read_waveforms(Path(folder) / "stages.txt")
    samples = stages.measure(columns, plan, float(settings["vdd"]))
    tables = timing.tables_from_points(samples)
    header = {"corner": settings["corner"], "vdd": float(settings["vdd"]),
              "seed": os.environ.get("SIGNOFF_SEED", ""),
              "made_by": "benches/model_bench.py from the stage run stages.sp"}
    timing.write_tables(Path(folder) / "tables.json", tables, header)
    for (arc, edge), table in sorted(tables.items()):
        log(f"{arc:12s} {edge:4s} {table.delay_ps[0]:7.1f} to {table.delay_ps[-1]:7.1f} ps "
            f"over slews {table.slew[0]:6.1f} to {table.slew[-1]:6.1f} ps, sigma {table.sigma:5.1f} ps, "
            f"{table.samples} samples")
    return timing.read_tables(Path(folder) / "tables.json")


# Compute path

def pair_deck(settings, network, pair, reference_row, name="pair"):
    """The mac bench's compute path, with one pair moving at PAIR_EDGE_NS."""
    weights, before, after = pair
    parts = ("compute_fixture.sp", "compute_path.sp", "compute_levels.sp")
    fixture = "".join((ROOT / "benches" / part).read_text() for part in parts)
    fixture = FIXTURE_ARRAY.sub("", fixture.replace("$ROOT", str(ROOT)))
    lines = ["Compute path, one vector pair", f".include {settings['header']}", f".include {settings['netlist']}",
             fixture, "* set the pair"]
    lines += [f".param weight{row}={weights[row]} in_start{row}={before[row]} in_mid{row}={after[row]}"
              for row in range(tree.ROWS)]

    # The holds of compute_levels.sp take their levels from the pair's first vector.
    # Check those levels here, so that a holds file left behind by a change of the
    # tree fails before the run.
    values = network.values(weights, before)
    levels = compute_levels.levels(network, weights, before)
    wrong = sorted(net for net in values if net not in ("vdd", "vss", "vsst") and levels.get(net) != values[net])
    if wrong:
        raise PairError(f"compute_levels.sp disagrees with the tree on {', '.join(wrong[:5])}")
    lines.append(f".param mid_at={PAIR_EDGE_NS}n")

    saved = [f"in{reference_row}"] + [f"mac{bit}" for bit in range(8)]
    # run two steps past the window, so that its end lies inside the waveform
    stop = PAIR_EDGE_NS + PAIR_WINDOW_NS + 2 * PAIR_STEP_PS / 1000
    lines += ["", f".tran {PAIR_STEP_PS}p {stop:.2f}n", ".save " + " ".join(f"v({net})" for net in saved), "",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {name}.txt " + " ".join(f"v({net})" for net in saved), ".endc", ".end", ""]
    return "\n".join(lines)


def transistor_settle(columns, reference_row, mac_before, mac_after, vdd, stop_ns):
    """Settle time in ns of the MAC bus from the reference IN's 50 % crossing.
    A bus that starts or ends on a wrong value fails."""
    times = columns["time"]
    name = f"v(in{reference_row})"
    if name not in columns:
        raise PairError(f"the pair run did not save IN{reference_row}")
    found = stages.crossings(times, columns[name], vdd / 2)
    if len(found) != 1:
        raise PairError(f"IN{reference_row} crossed half supply {len(found)} times")
    edge = found[0][0]
    threshold = vdd / 2
    first = measure.bus_value(columns, "mac", max(edge - 0.05e-9, times[0]), threshold)
    last = measure.bus_value(columns, "mac", stop_ns * 1e-9, threshold)
    if first != mac_before or last != mac_after:
        raise PairError(f"MAC went {first} -> {last} on transistors, {mac_before} -> {mac_after} expected")
    return measure.settle_time(columns, "mac", edge, stop_ns * 1e-9, threshold) * 1e9


def simulate_pair(settings, folder, network, pair, name="pair"):
    """Run a pair on the compute path. Return its waveforms, reference row and settle time."""
    weights, before, after = pair
    changed = [row for row in range(tree.ROWS) if before[row] != after[row]]
    if not changed:
        raise PairError("the pair moves no input")
    reference_row = changed[0]
    run_ngspice(folder, name, pair_deck(settings, network, pair, reference_row, name))
    columns = measure.read_waveforms(Path(folder) / f"{name}.txt")
    stop = PAIR_EDGE_NS + PAIR_WINDOW_NS
    settle = transistor_settle(columns, reference_row, tree.reference_mac(weights, before),
                               tree.reference_mac(weights, after), float(settings["vdd"]), stop)
    return columns, reference_row, settle


def last_move(columns, bit, reference_row, vdd):
    """Crossings of one MAC bit, and its last one in ns after the reference IN's crossing."""
    times = columns["time"]
    edge = stages.crossings(times, columns[f"v(in{reference_row})"], vdd / 2)[0][0]
    found = [time for time, _ in stages.crossings(times, columns[f"v(mac{bit})"], vdd / 2) if time > edge]
    if not found:
        raise PairError(f"MAC{bit} never moved on transistors")
    return len(found), (found[-1] - edge) * 1e9


def glitch(settings, folder, model):
    """The 8/7/1 pair: MAC stays 8 while MAC3 pulses. Compare MAC3's last move."""
    weights, before, after = GLITCH_PAIR
    first = next(row for row in range(tree.ROWS) if before[row] != after[row])
    reference = "rise" if after[first] else "fall"
    _, _, _, outputs = timing.Events(model).settle(weights, before, after, reference)
    log("model MAC3 moves at " + ", ".join(f"{time:.3f} ns to {value}" for time, value in outputs["mac3"]))
    if not outputs["mac3"]:
        raise PairError("MAC3 does not move in the model")
    model_ns = outputs["mac3"][-1][0]
    columns, reference_row, settle = simulate_pair(settings, folder, model.network, GLITCH_PAIR)
    log(f"bus settled {settle:.3f} ns after IN{reference_row} on transistors")
    moves, transistor_ns = last_move(columns, 3, reference_row, float(settings["vdd"]))
    log(f"MAC3 crossed half supply {moves} times on transistors")
    return {"glitch_model_ns": model_ns, "glitch_transistor_ns": transistor_ns,
            "glitch_moves": moves, "agreement_pct": timing.agreement_pct(model_ns, transistor_ns)}


def worst(settings, folder, model, tables, figures):
    """Search the worst pair, count errors and time the pair on transistors."""
    model_ns, pair = timing.search_worst(model, seed=SEARCH_SEED, report=log)
    weights, before, after = pair
    log("worst pair: weights " + " ".join(map(str, weights)) + ", IN before "
        + "".join(map(str, before)) + ", after " + "".join(map(str, after)))

    # count errors on one die
    die = timing.Model(model.network, tables, seed=DIE_SEED)
    figures["timing_errors"] = timing.count_errors(timing.Grid(die), ERROR_VECTORS, ERROR_SEED)
    log(f"budget {timing.budget_ns():.2f} ns: {timing.CLOCK_NS} ns clock less launch {timing.LAUNCH_NS} ns "
        f"and capture {timing.CAPTURE_NS} ns")

    # time the pair on transistors against the model, from the same IN pin
    _, reference_row, transistor_ns = simulate_pair(settings, folder, model.network, pair)
    reference = "rise" if after[reference_row] else "fall"
    model_ns = timing.Events(model).settle(weights, before, after, reference)[0]
    figures["delay_ns"] = model_ns
    figures["transistor_ns"] = transistor_ns
    figures["agreement_pct"] = timing.agreement_pct(model_ns, transistor_ns)


# Kept pairs

def read_pair_case(path):
    """Weights and IN bits before and after, from a pair case file."""
    fields = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, separator, value = line.partition("=")
        if not separator:
            raise ValueError(f"{path}: unparsed line: {line}")
        fields[key.strip()] = value.split()
    missing = {"weights", "in_before", "in_after"} - set(fields)
    if missing:
        raise ValueError(f"{path}: no {', '.join(sorted(missing))}")
    weights = [int(value) for value in fields["weights"]]
    before = [int(bit) for bit in "".join(fields["in_before"])]
    after = [int(bit) for bit in "".join(fields["in_after"])]
    tree.check_vector(weights, before)
    tree.check_vector(weights, after)
    return weights, before, after


def kept_pairs(settings, folder, figures, cases=PAIR_CASES):
    """Time every kept pair on the compute path; the worst is the figure."""
    network = timing.Network(tree.load_tree(ROOT))
    paths = sorted(Path(cases).glob("*.txt"))
    if not paths:
        raise PairError(f"no pair cases in {cases}")
    times = {}
    for path in paths:
        pair = read_pair_case(path)
        _, _, settle = simulate_pair(settings, folder, network, pair, f"pair_{path.stem}")
        log(f"{path.stem}: MAC {tree.reference_mac(pair[0], pair[1])} -> {tree.reference_mac(pair[0], pair[2])}, "
            f"settled {settle:.4f} ns after the IN edge")
        times[f"{path.stem}_ns"] = settle
    figures.update(times)
    figures["worst_ns"] = max(times.values())


def main(argv):
    glitch_pair = "--glitch" in argv
    pairs_only = "--pairs" in argv
    failing = GLITCH_FAIL if glitch_pair else PAIRS_FAIL if pairs_only else FAIL
    figures = dict(failing)
    status = 0
    try:
        settings = environment()
        folder = Path(settings["dir"])
        log(f"corner {settings['corner']}, {settings['vdd']} V, sample {os.environ.get('SIGNOFF_SEED', '')}")
        if pairs_only:
            kept_pairs(settings, folder, figures)
        else:
            tables = characterise(settings, folder)
            model = timing.load_model(tables)
            if glitch_pair:
                figures.update(glitch(settings, folder, model))
            else:
                worst(settings, folder, model, tables, figures)
    except (PairError, stages.StageError, timing.TableError, measure.MeasureError, compute_levels.LevelError,
            ValueError) as error:
        log(f"measurement failed: {error}")
        figures = dict(failing)
    except (BenchError, OSError) as error:
        log(f"simulation failed: {error}")
        figures = dict(failing)
        status = 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
