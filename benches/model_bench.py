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

import measure  # noqa: E402
import stages  # noqa: E402
import timing  # noqa: E402
import tree  # noqa: E402

FAIL = {"agreement_pct": 999, "timing_errors": 100000, "delay_ns": 99, "transistor_ns": 99}
GLITCH_FAIL = {"glitch_model_ns": 99, "glitch_transistor_ns": 99, "glitch_moves": 0, "agreement_pct": 999}
PAIR_STEP_PS = 20
PAIR_EDGE_NS = 0.1
PAIR_WINDOW_NS = 4.0
GLITCH_PAIR = ([8, 7, 1] + [0] * 13, [1] + [0] * 15, [0, 1, 1] + [0] * 13)
ERROR_VECTORS = 100000
ERROR_SEED = 1
DIE_SEED = 1
SEARCH_SEED = 1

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

def pair_deck(settings, model, pair, reference_row):
    """The compute path of the mac bench, with one pair moving at PAIR_EDGE_NS."""
    weights, before, after = pair
    header, netlist, root = settings["header"], settings["netlist"], ROOT
    lines = ["Compute path, one vector pair", f".include {header}", f".include {netlist}"]
    lines += [f".include {root}/top/{name}.sp" for name in ("adder4", "adder5", "adder6", "adder7", "adder_tree")]
    lines += [f".include {root}/benches/bench_inv.sp", "",
              "vdd vcc 0 {vdd}", "vss vss 0 0", "vbench vbench 0 {vdd}", "vbl bl vcc 0", "vwl wl vss 0", "",
              "vsleep s_sleep 0 0", "rs_sleep s_sleep t_sleep 1k", "xs_sleep t_sleep u_sleep vbench vss bench_inv",
              "xi_sleep u_sleep sleep vbench vss bench_inv", "xfooter sleep vsst vcc vss tree_footer", ""]
    start = PAIR_EDGE_NS
    for row in range(tree.ROWS):
        lines += [f"vs{row} s{row} 0 pwl(0 {{vdd*{before[row]}}} {start}n {{vdd*{before[row]}}} "
                  f"{start + stages.SOURCE_RAMP_NS}n {{vdd*{after[row]}}})",
                  f"rs{row} s{row} t{row} 1k", f"xs{row} t{row} u{row} vbench vss bench_inv",
                  f"xi{row} u{row} in{row} vbench vss bench_inv", f"xin{row} in{row} inb{row} vcc vss input_driver"]
    products = " ".join(f"p{row}_{bit}" for row in range(tree.ROWS) for bit in range(tree.BITS))
    lines.append("xarray vcc vss " + " ".join(["bl"] * 8) + " " + " ".join(["wl"] * 16) + " "
                 + " ".join(f"inb{row}" for row in range(tree.ROWS)) + " " + products + " bitcell_array")
    lines.append("xtree " + products + " " + " ".join(f"mac{bit}" for bit in range(8)) + " vcc vss vsst adder_tree")
    for bit in range(8):
        lines += [f"xload{bit} mac{bit} sink{bit} vbench vss bench_inv", f"cmac{bit} mac{bit} vss 3f"]
    lines.append("")

    # preload the weights and hold every logic net for the operating point
    lines.append("* The weights are preloaded, and every logic net is held at its level for")
    lines.append("* the operating point, which then takes a fifth of the gmin steps.")
    for row in range(tree.ROWS):
        for bit in range(tree.BITS):
            q = (weights[row] >> bit) & 1
            lines.append(f".ic v(xarray.xr{row}b{bit}_q)={{vdd*{q}}} v(xarray.xr{row}b{bit}_qb)={{vdd*{1 - q}}}")
    values = model.network.values(weights, before)
    for row in range(tree.ROWS):
        level = before[row]
        lines.append(f".ic v(t{row})={{vdd*{level}}} v(u{row})={{vdd*{1 - level}}} "
                     f"v(in{row})={{vdd*{level}}} v(inb{row})={{vdd*{1 - level}}}")
    for net, value in sorted(values.items()):
        if net in ("vdd", "vss", "vsst"):
            continue
        node = net if net in model.network.products or net in model.network.outputs else f"xtree.{net}"
        lines.append(f".ic v({node})={{vdd*{value}}}")
    for bit, net in enumerate(model.network.outputs):
        lines.append(f".ic v(sink{bit})={{vdd*{1 - values[net]}}}")

    saved = [f"in{reference_row}"] + [f"mac{bit}" for bit in range(8)]
    stop = start + PAIR_WINDOW_NS
    lines += ["", f".tran {PAIR_STEP_PS}p {stop:.2f}n", ".save " + " ".join(f"v({net})" for net in saved), "",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage time",
              "wrdata pair.txt " + " ".join(f"v({net})" for net in saved), ".endc", ".end", ""]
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


def simulate_pair(settings, folder, model, pair):
    """Run a pair on the compute path. Return its waveforms, reference row and settle time."""
    weights, before, after = pair
    changed = [row for row in range(tree.ROWS) if before[row] != after[row]]
    if not changed:
        raise PairError("the pair moves no input")
    reference_row = changed[0]
    run_ngspice(folder, "pair", pair_deck(settings, model, pair, reference_row))
    columns = measure.read_waveforms(Path(folder) / "pair.txt")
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
    columns, reference_row, settle = simulate_pair(settings, folder, model, GLITCH_PAIR)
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
    _, reference_row, transistor_ns = simulate_pair(settings, folder, model, pair)
    reference = "rise" if after[reference_row] else "fall"
    model_ns = timing.Events(model).settle(weights, before, after, reference)[0]
    figures["delay_ns"] = model_ns
    figures["transistor_ns"] = transistor_ns
    figures["agreement_pct"] = timing.agreement_pct(model_ns, transistor_ns)


def main(argv):
    glitch_pair = "--glitch" in argv
    failing = GLITCH_FAIL if glitch_pair else FAIL
    figures = dict(failing)
    status = 0
    try:
        settings = environment()
        folder = Path(settings["dir"])
        log(f"corner {settings['corner']}, {settings['vdd']} V, sample {os.environ.get('SIGNOFF_SEED', '')}")
        tables = characterise(settings, folder)
        model = timing.load_model(tables)
        if glitch_pair:
            figures.update(glitch(settings, folder, model))
        else:
            worst(settings, folder, model, tables, figures)
    except (PairError, stages.StageError, timing.TableError, measure.MeasureError, ValueError) as error:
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
