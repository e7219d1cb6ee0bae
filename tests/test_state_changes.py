# ============================================================================
# test_state_changes.py  -  stray latch flips and missing plate cycles
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/state_changes"
STEP = 1e-9
SUPPLY = 1.8
PERIOD = 500e-9


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: state count test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name if name == 'time' else f'v({name})'}\tvoltage")
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def steps(time, start, changes):
    """Logic waveform at start level with (time, level) changes, 1 ns edges."""
    wave = np.full(len(time), float(start) * SUPPLY)
    for at, level in changes:
        ramp = np.clip((time - at) / 1e-9, 0, 1)
        wave = np.where(time >= at, wave[np.searchsorted(time, at) - 1] * (1 - ramp) + level * SUPPLY * ramp, wave)
    return wave


def clock(time, begin=0.0, end=None):
    wave = np.where(((time - begin) % PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    wave[time < begin] = 0.0
    if end is not None:
        wave[time > end] = 0.0
    return wave


def run(tmp_path, vectors, netlist="cells.spice", deck="deck.sp", extra=()):
    raw = tmp_path / "run.raw"
    write_raw(raw, vectors)
    command = [sys.executable, str(ROOT / "scripts/state_changes.py"), "--netlist", str(CASES / netlist),
               "--deck", str(CASES / deck), "--raw", str(raw), "--supply", "vdd", "--start", "100n", *extra]
    return subprocess.run(command, capture_output=True, text=True)


def figure(done, name):
    assert done.returncode == 0, done.stderr
    values = [line.split("=")[1] for line in done.stdout.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, done.stdout
    return int(values[0])


def quiet(time):
    """A flip-flop clocked at 200 ns with D high, and a latch that is closed."""
    return {"time": time, "vdd": np.full(len(time), SUPPLY),
            "clk": steps(time, 0, [(200e-9, 1), (400e-9, 0)]), "d": steps(time, 1, []),
            "rb": steps(time, 1, []), "q": steps(time, 0, [(201e-9, 1)]),
            "gate": steps(time, 1, []), "d2": steps(time, 0, []), "sb": steps(time, 1, []),
            "q2": steps(time, 0, [])}


TIME = np.arange(0, 1e-6, STEP)


# ----------------------------------------------------------------------------
# Storage elements
# ----------------------------------------------------------------------------
def test_capture_at_the_clock_edge_is_no_stray_change(tmp_path):
    assert figure(run(tmp_path, quiet(TIME)), "state_changes") == 0


def test_flip_with_the_clock_steady_counts_once(tmp_path):
    vectors = quiet(TIME)
    vectors["q"] = steps(TIME, 0, [(201e-9, 1), (600e-9, 0)])
    done = run(tmp_path, vectors)
    assert figure(done, "state_changes") == 1
    assert "xdut.x1 q to 0 at 0.6" in done.stdout


def test_flip_against_the_data_at_an_edge_counts(tmp_path):
    vectors = quiet(TIME)
    vectors["clk"] = steps(TIME, 0, [(200e-9, 1), (400e-9, 0), (600e-9, 1)])
    vectors["q"] = steps(TIME, 0, [(201e-9, 1), (602e-9, 0)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1


def test_data_changing_with_the_edge_may_be_taken(tmp_path):
    vectors = quiet(TIME)
    vectors["d"] = steps(TIME, 0, [(200e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 0
    vectors["d"] = steps(TIME, 0, [(203e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1


def test_change_long_after_the_edge_counts(tmp_path):
    vectors = quiet(TIME)
    vectors["q"] = steps(TIME, 0, [(215e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1


def test_falling_clock_edge_captures_nothing(tmp_path):
    vectors = quiet(TIME)
    vectors["q"] = steps(TIME, 0, [(401e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1


def test_reset_clears_but_cannot_set(tmp_path):
    vectors = quiet(TIME)
    vectors["rb"] = steps(TIME, 1, [(500e-9, 0), (700e-9, 1)])
    vectors["q"] = steps(TIME, 0, [(201e-9, 1), (501e-9, 0)])
    assert figure(run(tmp_path, vectors), "state_changes") == 0
    vectors["q"] = steps(TIME, 0, [(201e-9, 1), (501e-9, 0), (510e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1


def test_reset_released_with_the_edge_may_capture(tmp_path):
    vectors = quiet(TIME)
    vectors["rb"] = steps(TIME, 0, [(200e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 0
    vectors["rb"] = steps(TIME, 0, [(205e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1


def test_latch_follows_only_while_open(tmp_path):
    vectors = quiet(TIME)
    vectors["gate"] = steps(TIME, 1, [(300e-9, 0), (500e-9, 1)])
    vectors["d2"] = steps(TIME, 0, [(350e-9, 1)])
    vectors["q2"] = steps(TIME, 0, [(351e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 0
    vectors["q2"] = steps(TIME, 0, [(351e-9, 1), (700e-9, 0)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1


def test_changes_before_the_start_are_not_counted(tmp_path):
    vectors = quiet(TIME)
    vectors["q2"] = steps(TIME, 0, [(50e-9, 1)])
    assert figure(run(tmp_path, vectors), "state_changes") == 0


@pytest.mark.parametrize("data_at, fall_at, stray", [(197e-9, 240e-9, 0), (150e-9, 240e-9, 1), (197e-9, 350e-9, 1)])
def test_metastable_master_may_settle_late(data_at, fall_at, stray, tmp_path):
    vectors = quiet(TIME)
    vectors["d"] = steps(TIME, 0, [(data_at, 1)])
    vectors["q"] = steps(TIME, 0, [(202e-9, 1), (fall_at, 0)])
    assert figure(run(tmp_path, vectors), "state_changes") == stray


@pytest.mark.parametrize("release_at, stray", [(197e-9, 0), (150e-9, 1)])
def test_reset_released_just_before_the_edge_may_settle_late(release_at, stray, tmp_path):
    vectors = quiet(TIME)
    vectors["rb"] = steps(TIME, 0, [(release_at, 1)])
    vectors["q"] = steps(TIME, 0, [(202e-9, 1), (240e-9, 0)])
    assert figure(run(tmp_path, vectors), "state_changes") == stray


@pytest.mark.parametrize("change_at, data, stray", [(347e-9, 1, 0), (347e-9, 0, 1), (320e-9, 1, 1)])
def test_latch_may_take_its_data_one_step_before_opening(change_at, data, stray, tmp_path):
    """The latch's output rises at change_at, and its gate opens at 350 ns onto data."""
    vectors = quiet(TIME)
    vectors["gate"] = steps(TIME, 1, [(350e-9, 0), (500e-9, 1)])
    vectors["d2"] = steps(TIME, data, [])
    vectors["q2"] = steps(TIME, 0, [(change_at, 1)] + ([] if data else [(351e-9, 0)]))
    assert figure(run(tmp_path, vectors), "state_changes") == stray


def test_changes_while_the_supply_is_lost_are_not_counted(tmp_path):
    vectors = quiet(TIME)
    vectors["q"] = steps(TIME, 0, [(201e-9, 1), (700e-9, 0)])
    vectors["vdd"] = steps(TIME, 1, [(650e-9, 0.5)])
    assert figure(run(tmp_path, vectors), "state_changes") == 1
    assert figure(run(tmp_path, vectors, extra=["--supply-floor", "1.5"]), "state_changes") == 0


def cases(tmp_path, flips):
    """One named raw a case, the flip-flop flipping at each time of its tuple."""
    arguments = []
    for number, times in enumerate(flips):
        vectors = quiet(TIME)
        vectors["q"] = steps(TIME, 0, [(201e-9, 1)] + [(at, index % 2) for index, at in enumerate(times)])
        raw = tmp_path / f"case{number}.raw"
        write_raw(raw, vectors)
        arguments.append(f"case{number}={raw}")
    command = [sys.executable, str(ROOT / "scripts/state_changes.py"), "--netlist", str(CASES / "cells.spice"),
               "--deck", str(CASES / "deck.sp"), "--supply", "vdd", "--start", "100n"]
    for argument in arguments:
        command += ["--raw", argument]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("flips", [((600e-9, 700e-9), ()), ((), (600e-9, 700e-9))])
def test_named_runs_count_each_and_in_all(flips, tmp_path):
    done = cases(tmp_path, flips)
    assert [figure(done, f"case{number}_state_changes") for number in range(2)] == [len(times) for times in flips]
    assert figure(done, "state_changes") == 2


def test_bad_case_name_fails(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, quiet(TIME))
    command = [sys.executable, str(ROOT / "scripts/state_changes.py"), "--netlist", str(CASES / "cells.spice"),
               "--deck", str(CASES / "deck.sp"), "--raw", f"Bad-Case={raw}", "--supply", "vdd", "--start", "100n"]
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0


# ----------------------------------------------------------------------------
# Plate cycles
# ----------------------------------------------------------------------------
LONG = np.arange(0, 30e-6, 5e-9)


def plates(tmp_path, plate_a, plate_b, begin="2u", end="28u"):
    vectors = quiet(LONG)
    vectors.update({"clk": clock(LONG), "vmid": np.full(len(LONG), 3.0), "plate_a": plate_a, "plate_b": plate_b})
    vectors["q"] = steps(LONG, 0, [(LONG[np.argmax(vectors["clk"] > 0.7 * SUPPLY)] + 1e-9, 1)])
    vectors["d"] = steps(LONG, 1, [])
    extra = ["--clock", "clk", "--level", "vmid", "--side", f"p=plate_a,plate_b@{begin}:{end}"]
    return run(tmp_path, vectors, extra=extra)


def plate(drops=(), begin=3e-6, end=28e-6):
    wave = np.where((LONG % PERIOD) < PERIOD / 2, 3.0, 0.0)
    wave[(LONG < begin) | (LONG > end)] = 0.0
    for cycle in drops:
        wave[(LONG >= cycle * PERIOD) & (LONG < (cycle + 1) * PERIOD)] = 0.0
    return wave


def test_steady_pumping_misses_nothing(tmp_path):
    assert figure(plates(tmp_path, plate(), plate()), "missing_cycles") == 0


@pytest.mark.parametrize("drops_a, drops_b", [((20,), (20, 31)), ((20, 31), (20,))])
def test_worse_plate_counts_in_either_order(drops_a, drops_b, tmp_path):
    assert figure(plates(tmp_path, plate(drops_a), plate(drops_b)), "missing_cycles") == 2


def test_late_start_and_early_stop_count(tmp_path):
    late = plate(begin=6e-6)
    assert figure(plates(tmp_path, late, late, begin="2.2u", end="27.8u"), "missing_cycles") == 4
    early = plate(end=25.1e-6)
    assert figure(plates(tmp_path, early, early, begin="2.2u", end="27.8u"), "missing_cycles") == 4


def test_side_that_never_pumps_misses_every_cycle(tmp_path):
    silent = np.zeros(len(LONG))
    assert figure(plates(tmp_path, silent, silent), "missing_cycles") == 49


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_unsaved_node_fails(tmp_path):
    vectors = quiet(TIME)
    del vectors["q2"]
    done = run(tmp_path, vectors)
    assert done.returncode != 0
    assert "q2" in done.stderr


def test_netlist_without_storage_elements_fails(tmp_path):
    done = run(tmp_path, quiet(TIME), netlist="empty.spice", deck="plain.sp")
    assert done.returncode != 0


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, quiet(TIME))
    raw.write_text(raw.read_text()[:5000])
    command = [sys.executable, str(ROOT / "scripts/state_changes.py"), "--netlist", str(CASES / "cells.spice"),
               "--deck", str(CASES / "deck.sp"), "--raw", str(raw), "--supply", "vdd", "--start", "100n"]
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0


def test_side_without_clock_fails(tmp_path):
    done = run(tmp_path, quiet(TIME), extra=["--side", "p=q@100n:900n"])
    assert done.returncode != 0
