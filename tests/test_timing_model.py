"""Timing model, its tables and its measurements"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402
import stages  # noqa: E402
import timing  # noqa: E402
import tree  # noqa: E402

# Arc delays in ps as (output rise, output fall), all different so that a
# swapped edge or arc moves a known answer
DELAYS = {
    "source_in": (85, 90), "in_p_adder": (290, 250), "in_p_driver": (190, 175), "p_pn": (95, 120),
    "a_con": (210, 180), "b_con": (205, 175), "ci_con": (177, 185),
    "a_sn": (330, 300), "b_sn": (320, 290), "ci_sn": (280, 260),
    "con_sn": (255, 235), "sn_s": (270, 220), "con_co": (360, 240),
}


def flat_tables(delays=DELAYS, sigma=10.0):
    return {(arc, edge): timing.ArcTable([20.0, 400.0], [value, value], [100.0, 100.0], sigma, 20)
            for arc, pair in delays.items() for edge, value in zip(timing.EDGES, pair)}


class ChainTree:
    """Two adders: the first sums through its carry core, the second straight."""

    inputs = [f"p{row}_{bit}" for row in range(tree.ROWS) for bit in range(tree.BITS)]
    outputs = ["y"]

    def __init__(self):
        adders = [("x1", {"A": "p0_0", "B": "vdd", "CI": "vss", "SN": "sn1", "CON": "con1", "S": "s1", "CO": "co1"}),
                  ("x2", {"A": "sn1", "B": "vss", "CI": "vss", "SN": "y", "CON": "con2", "S": "s2", "CO": "co2"})]
        self.stages = []
        for path, pins in adders:
            self.stages.append({"cell": "full_adder", "path": path, "output": pins["SN"], "output_pin": "SN",
                                "inputs": [pins["A"], pins["B"], pins["CI"]], "input_pins": ["A", "B", "CI"]})
            for pin in ("CON", "S", "CO"):
                self.stages.append({"cell": "full_adder", "path": path, "output": pins[pin], "output_pin": pin,
                                    "inputs": [], "input_pins": []})


class OneAdder:
    """One adder on rows 0 and 1 (bit 0), with its carry input tied and CO as output."""

    inputs = ChainTree.inputs
    outputs = ["co"]

    def __init__(self, carry_in):
        pins = {"A": "p0_0", "B": "p1_0", "CI": carry_in, "SN": "sn", "CON": "con", "S": "s", "CO": "co"}
        self.stages = [{"cell": "full_adder", "path": "x1", "output": "sn", "output_pin": "SN",
                        "inputs": [pins["A"], pins["B"], pins["CI"]], "input_pins": ["A", "B", "CI"]}]
        for pin in ("CON", "S", "CO"):
            self.stages.append({"cell": "full_adder", "path": "x1", "output": pins[pin], "output_pin": pin,
                                "inputs": [], "input_pins": []})


# Arcs of the pulse tests in ps: CON rises after A in 100 and falls after B in
# 160, and falls after A in 70 and rises after B in 130. IN to P is set per
# case. A pulse must be wider than 75 ps (rise first) or 52.5 ps (fall first).
PULSE_DELAYS = dict(DELAYS, source_in=(50, 50), a_con=(100, 70), b_con=(130, 160), con_co=(20, 25))


@pytest.mark.parametrize("carry_in, p_rise, p_fall, con, width, passed", [
    # CI high: CON is NOR(A, B), and A falling before B rises makes it rise, then fall
    ("vdd", 240, 200, [(300, 1), (400, 0)], 100, True),
    ("vdd", 205, 200, [], 65, False),
    # CI low: CON is NAND(A, B), and A rising before B falls makes it fall, then rise
    ("vss", 200, 210, [(270, 0), (340, 1)], 70, True),
    ("vss", 220, 200, [], 40, False),
])
def test_gate_swallows_a_pulse_within_its_inertia(carry_in, p_rise, p_fall, con, width, passed):
    print(f"checking a {width} ps pulse on the carry core with CI on {carry_in}")
    delays = dict(PULSE_DELAYS, in_p_adder=(p_rise, p_fall))
    model = timing.Model(timing.Network(OneAdder(carry_in)), flat_tables(delays))
    weights = [1, 1] + [0] * 14
    if carry_in == "vdd":
        before, after, reference = [1, 0] + [0] * 14, [0, 1] + [0] * 14, "fall"
    else:
        before, after, reference = [0, 1] + [0] * 14, [1, 0] + [0] * 14, "rise"
    moves = timing.Events(model).run(weights, before, after, reference)[0]
    assert [(time, value) for time, value, _ in moves["con"]] == [(pytest.approx(t), v) for t, v in con]
    assert len(moves["co"]) == (2 if passed else 0)

    # the grid keeps or drops the same pulse, seen at CO
    settle, _ = timing.Grid(model).settle_ns([weights], [before], [after])
    expected = (con[-1][0] + (20 if carry_in == "vdd" else 25)) / 1000 if passed else 0.0
    assert settle[0] == pytest.approx(expected)


def test_inertia_keeps_the_level_after_a_swallowed_pulse():
    print("checking that a pulse swallowed between two kept edges leaves the level alone")
    candidates = [(100.0, 1, 50.0, 40.0), (300.0, 0, 50.0, 60.0), (330.0, 1, 50.0, 40.0), (500.0, 0, 50.0, 60.0)]
    assert timing.inertial(candidates, 0) == [(100.0, 1, 50.0), (500.0, 0, 50.0)]
    assert timing.inertial(candidates[:2], 0) == [(100.0, 1, 50.0), (300.0, 0, 50.0)]
    assert timing.inertial([(100.0, 1, 50.0, 260.0), (300.0, 0, 50.0, 60.0)], 0) == [(100.0, 1, 50.0), (300.0, 0, 50.0)]
    assert timing.inertial([(100.0, 1, 50.0, 270.0), (300.0, 0, 50.0, 60.0)], 0) == []


def one_row(row, weight):
    weights = [0] * 16
    weights[row] = weight
    high = [0] * 16
    high[row] = 1
    return weights, [0] * 16, high


@pytest.fixture(scope="module")
def model():
    return timing.load_model(flat_tables())


def test_two_adder_chain_settles_exactly():
    print("checking a two-adder chain against its arcs, both edges")
    network = timing.Network(ChainTree())
    events = timing.Events(timing.Model(network, flat_tables()))
    weights, low, high = one_row(0, 1)

    # IN rises: P rises, CON1 falls, SN1 rises through the carry core, Y falls straight
    settle, before, after, outputs = events.settle(weights, low, high)
    assert (before, after) == (1, 0)
    assert settle == pytest.approx((290 + 180 + 255 + 300) / 1000)
    assert outputs["y"] == [(pytest.approx(1.025), 0)]

    # IN falls: every edge swaps, and a falling IN crosses 5 ps after a rising one
    settle, before, after, _ = events.settle(weights, high, low)
    assert (before, after) == (0, 1)
    assert settle == pytest.approx((5 + 250 + 210 + 235 + 330) / 1000)


def test_falling_reference_shifts_the_rows():
    print("checking that a falling reference row moves the time base")
    network = timing.Network(ChainTree())
    events = timing.Events(timing.Model(network, flat_tables()))
    weights, low, high = one_row(0, 1)
    rising = events.settle(weights, low, high, reference="rise")[0]
    falling = events.settle(weights, low, high, reference="fall")[0]
    # a rising IN crosses 5 ps before a falling one
    assert rising - falling == pytest.approx((90 - 85) / 1000)


def test_glitch_pair_settles_at_the_last_pulse_edge(model):
    print("checking the 8/7/1 pair: MAC stays 8 while MAC3 pulses")
    weights = [8, 7, 1] + [0] * 13
    before = [1] + [0] * 15
    after = [0, 1, 1] + [0] * 13
    settle, mac_before, mac_after, outputs = timing.Events(model).settle(weights, before, after)
    print(f"outputs: { {net: events for net, events in outputs.items() if events} }")
    assert (mac_before, mac_after) == (8, 8)
    assert [value for _, value in outputs["mac3"]] == [0, 1]
    assert settle == pytest.approx(outputs["mac3"][-1][0])
    assert settle > 1.0


def test_every_sum_is_exact(model):
    print("checking final sums over 2,000 random pairs on the grid and 200 event runs")
    weights, before, after = timing.random_vectors(2000, 7)
    _, mac = timing.Grid(model).run(weights, before, after)
    assert list(mac) == [tree.reference_mac(w, a) for w, a in zip(weights, after)]
    events = timing.Events(model)
    for lane in range(200):
        pair = [list(map(int, part[lane])) for part in (weights, before, after)]
        _, mac_before, mac_after, _ = events.settle(*pair)
        assert (mac_before, mac_after) == (tree.reference_mac(pair[0], pair[1]), tree.reference_mac(pair[0], pair[2]))


@pytest.mark.parametrize("seed", [None, 3])
def test_grid_agrees_with_events(seed):
    print(f"checking the grid against event runs on 400 pairs, mismatch seed {seed}")
    model = timing.Model(timing.Network(tree.load_tree(ROOT)), flat_tables(), seed=seed)
    grid = timing.Grid(model)
    events = grid.frozen_events()
    weights, before, after = timing.random_vectors(400, 11)
    settle, _ = grid.settle_ns(weights, before, after)
    glitches = 0
    for lane in range(400):
        pair = [list(map(int, part[lane])) for part in (weights, before, after)]
        expected, _, _, outputs = events.settle(*pair)
        glitches += any(len(events_of) > 1 for events_of in outputs.values())
        assert settle[lane] == pytest.approx(expected, abs=1e-9)
    print(f"{glitches} pairs with a glitching output")
    assert glitches > 20

    # count errors both ways at a clock that splits the vectors
    clock = float(np.median(settle)) + timing.LAUNCH_NS + timing.CAPTURE_NS
    limit = timing.budget_ns(clock)
    by_events = sum(1 for value in settle if 0 < value and value > limit)
    by_grid = timing.count_errors(grid, 400, 11, clock_ns=clock, chunk=128)
    assert by_grid == by_events
    assert 100 < by_grid < 300


def test_error_budget_subtracts_launch_and_capture():
    print("checking the error budget at 400 MHz")
    assert timing.budget_ns() == pytest.approx(2.5 - 0.668 + 0.101)
    assert timing.budget_ns(4.4) == pytest.approx(3.833)


def test_slower_arcs_give_more_errors():
    print("checking that doubled carry arcs give more errors, never fewer")
    slow = dict(DELAYS)
    for arc in ("a_con", "b_con", "ci_con"):
        slow[arc] = tuple(2 * value for value in DELAYS[arc])
    clock = 2.2 + timing.LAUNCH_NS + timing.CAPTURE_NS
    counts = []
    for delays in (DELAYS, slow):
        grid = timing.Grid(timing.load_model(flat_tables(delays)))
        counts.append(timing.count_errors(grid, 2000, 5, clock_ns=clock))
    print(f"errors: {counts}")
    assert counts[0] < counts[1]


@pytest.mark.parametrize("model_ns, transistor_ns, expected", [
    (2.4, 3.0, 20.0), (3.6, 3.0, 20.0), (3.0, 2.4, 25.0), (3.0, 3.6, 100 / 6)])
def test_agreement_fails_at_twenty_percent_either_way(model_ns, transistor_ns, expected):
    print(f"checking agreement of {model_ns} ns against {transistor_ns} ns")
    value = timing.agreement_pct(model_ns, transistor_ns)
    assert value == pytest.approx(expected)
    assert value > 15


def test_agreement_needs_a_transistor_figure():
    for transistor_ns in (0.0, float("nan")):
        with pytest.raises(ValueError):
            timing.agreement_pct(2.0, transistor_ns)


def test_search_finds_the_longest_pair(model):
    print("checking the search against the full swings and random pairs")
    worst, pair = timing.search_worst(model, random_pairs=2000, rounds=2, mutants=256, finalists=8)
    events = timing.Events(model)
    assert events.settle(*pair)[0] == pytest.approx(worst)
    for before, after in (([0] * 16, [1] * 16), ([1] * 16, [0] * 16)):
        assert worst >= events.settle([15] * 16, before, after)[0]


# Tables

def test_table_file_round_trip(tmp_path):
    print("checking that a written table reads back")
    tables = flat_tables()
    timing.write_tables(tmp_path / "tables.json", tables, {"corner": "test"})
    again = timing.read_tables(tmp_path / "tables.json")
    assert again[("a_con", "fall")].delay(100) == pytest.approx(180)
    assert again[("a_con", "rise")].delay(100) == pytest.approx(210)


def test_fit_interpolates_and_holds_its_ends():
    print("checking a table fitted to a straight line")
    points = [(slew, 100 + 0.5 * slew, 50 + slew) for slew in np.linspace(50, 250, 10)]
    table = timing.fit_table(points)
    assert table.delay(150) == pytest.approx(175)
    assert table.delay(400) == pytest.approx(225)
    assert table.out_slew(50) == pytest.approx(100)
    assert table.sigma == pytest.approx(0, abs=1e-9)


def test_garbled_and_missing_table_files_fail():
    print("checking that a cut-off table file and an absent one are refused")
    with pytest.raises(timing.TableError, match="Expecting|Unterminated"):
        timing.read_tables(CASES / "model_tables_garbled.json")
    with pytest.raises(timing.TableError, match="missing"):
        timing.read_tables(CASES / "absent.json")


@pytest.mark.parametrize("fault, reason", [("no_arc", "ci_con, output rise: missing"),
                                           ("short", "sn_s, output fall: columns"),
                                           ("text", "a_con, output fall: missing or unreadable"),
                                           ("negative", "p_pn, output rise: a delay")])
def test_damaged_table_files_fail(tmp_path, fault, reason):
    print(f"checking that a table file with a fault ({fault}) is refused")
    path = tmp_path / "tables.json"
    timing.write_tables(path, flat_tables(), {"corner": "test"})
    document = json.loads(path.read_text())
    if fault == "no_arc":
        del document["arcs"]["ci_con"]
    elif fault == "short":
        document["arcs"]["sn_s"]["fall"]["delay_ps"] = [220.0]
    elif fault == "text":
        document["arcs"]["a_con"]["fall"]["sigma_ps"] = "ten"
    else:
        document["arcs"]["p_pn"]["rise"]["delay_ps"] = [-95.0, -95.0]
    path.write_text(json.dumps(document))
    with pytest.raises(timing.TableError, match=reason):
        timing.read_tables(path)


def test_too_few_samples_fail():
    points = {(arc, edge): [(100.0, 200.0, 100.0)] * 20 for arc in timing.ARCS for edge in timing.EDGES}
    timing.tables_from_points(points)
    points[("con_sn", "rise")] = points[("con_sn", "rise")][:3]
    with pytest.raises(timing.TableError, match="con_sn"):
        timing.tables_from_points(points)


# Waveform measurements

def ramp(times, start, width, low, high):
    return np.clip(low + (high - low) * (times - start) / width, min(low, high), max(low, high))


def test_edges_of_a_ramp():
    print("checking the 50 % time and 20-80 % slew of ramps both ways")
    times = np.linspace(0, 4e-9, 4001)
    rising = ramp(times, 1e-9, 100e-12, 0.0, 1.0)
    falling = ramp(times, 2e-9, 300e-12, 1.0, 0.0)
    wave = np.where(times < 1.5e-9, rising, falling)
    found = stages.edges(times, wave, 1.0)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1.05e-9, abs=1e-13) and found[0][1] == 1
    assert found[0][2] == pytest.approx(60e-12, abs=1e-13)
    assert found[1][0] == pytest.approx(2.15e-9, abs=1e-13) and found[1][1] == 0
    assert found[1][2] == pytest.approx(180e-12, abs=1e-13)


def test_glitch_short_of_the_rails_is_left_out():
    times = np.linspace(0, 2e-9, 2001)
    wave = 0.7 * np.exp(-((times - 1e-9) / 100e-12) ** 2)
    assert stages.edges(times, wave, 1.0) == []
    assert len(stages.crossings(times, wave, 0.5)) == 2


def test_stage_run_without_a_net_fails():
    plan = stages.Plan()
    columns = {"time": [0.0, 1e-9]}
    with pytest.raises(stages.StageError, match="did not save"):
        stages.measure(columns, plan, 1.08)


def test_stage_plan_covers_every_arc():
    print("checking that the stage run's walk reaches every pin, sum arc and edge")
    plan = stages.Plan()
    counts = {}
    for flips in plan.inversions():
        pins = tuple(level ^ flip for level, flip in zip(plan.start, flips))
        for category in stages.walk_categories(plan.sequence, pins):
            counts[category] = counts.get(category, 0) + 1
    assert len(counts) == 12
    assert min(counts.values()) >= timing.MIN_SAMPLES


def pair_columns(mac_times, in_time, vdd=1.0):
    """A waveform set with IN rising at in_time and MAC moving from 0 to 5."""
    times = np.linspace(0, 4e-9, 4001)
    columns = {"time": list(times), "v(in3)": list(ramp(times, in_time - 25e-12, 50e-12, 0, vdd))}
    for bit in range(8):
        columns[f"v(mac{bit})"] = [0.0] * len(times)
    for bit, moved in mac_times.items():
        columns[f"v(mac{bit})"] = list(ramp(times, moved - 25e-12, 50e-12, 0, vdd))
    return columns


def test_pair_settle_on_transistors():
    print("checking the transistor settle time of a known pair")
    columns = pair_columns({0: 1.3e-9, 2: 2.5e-9}, 0.5e-9)
    assert model_bench.transistor_settle(columns, 3, 0, 5, 1.0, 4.0) == pytest.approx(2.0, abs=1e-6)


def test_pair_with_a_wrong_sum_fails():
    columns = pair_columns({0: 1.3e-9}, 0.5e-9)
    with pytest.raises(model_bench.PairError, match="MAC"):
        model_bench.transistor_settle(columns, 3, 0, 5, 1.0, 4.0)
    with pytest.raises(model_bench.PairError, match="IN7"):
        model_bench.transistor_settle(columns, 7, 0, 1, 1.0, 4.0)


def test_log_errors_void_a_run():
    model_bench.check_log("Total analysis time (seconds) = 3\n", 0, "pair")
    for text in ("Warning : IC on non-existent node - xarray.xr0b2_qq, ignored\n",
                 "Error: no such vector mac9\n", "doAnalyses: TRAN:  Timestep too small\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.check_log(text, 0, "pair")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("", 1, "pair")


def test_bench_outside_signoff_prints_failing_figures():
    print("checking that the bench fails with failing figures when not run by the sign-off command")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode != 0
    assert "agreement_pct = 999" in done.stdout
    assert "timing_errors = 100000" in done.stdout


def test_waveform_reader_is_shared():
    assert model_bench.measure is measure


def test_transition_counts_split_glitches():
    print("counting transitions and glitches on the chain and the glitch pair")
    network = timing.Network(ChainTree())
    events = timing.Events(timing.Model(network, flat_tables()))
    weights, low, high = one_row(0, 1)

    # one edge moves P, CON1, SN1, CO1, S1, Y and S2 once each, with no glitch
    assert timing.transition_counts(events, weights, low, high) == (7, 7)
    assert timing.transition_counts(events, weights, high, low, "fall") == (7, 7)


def test_glitch_pair_counts_the_mac3_pulse(model):
    weights = [8, 7, 1] + [0] * 13
    before = [1, 0, 0] + [0] * 13
    after = [0, 1, 1] + [0] * 13
    events = timing.Events(model)
    total, needed = timing.transition_counts(events, weights, before, after, "rise")
    moves = events.run(weights, before, after, "rise")[0]["mac3"]
    assert len(moves) == 2
    assert total - needed >= 2


def test_glitch_share_steps_and_bad_vector():
    sys.path.insert(0, str(ROOT / "model"))
    import glitch_share
    steps = glitch_share.mac_steps([9, 12] + [8] * 14)
    assert [name for name, _, _ in steps][0] == "idle to bit 3"
    assert steps[0][2][:2] == [1, 1]
    assert steps[1][2][:2] == [0, 1]
    assert steps[4][1][:2] == [1, 0]
    events = timing.Events(timing.load_model(flat_tables()))
    with pytest.raises(ValueError):
        timing.transition_counts(events, [1] * 15, [0] * 16, [1] * 16)
