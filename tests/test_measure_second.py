# ------------------------------------------------------------------
# test_measure_second.py   known-answer tests of the second bench
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure import figures
from measure.waves import MeasureError, load
from test_measure import US, cli, cli_fails, pwl, wrdata_lines, write

# The first pass releases where the gate, falling from 2 V to 0 over
# 2.29 to 2.30 us, meets half the held 2 V rail: 2.295 us, 1.29499 us
# after its pulse starts 10 ps into the ramp at 1 us.
RELEASE_US = 2.295
RELEASE_AFTER_PULSE_US = 1.29499
OFFSETS_NS = {"a": -200.0, "b": 0.0, "c": 50.0}
FIRST_END_US = 4.5
SECOND_END_US = RELEASE_US + 0.5


def time_base(end_us, knots_us):
    coarse = np.linspace(0, end_us, int(end_us * 1000) + 1)
    fine = [np.linspace(knot - 0.02, knot + 0.02, 401) for knot in knots_us if 0.02 <= knot <= end_us - 0.02]
    return np.union1d(coarse, np.concatenate(fine + [np.array(knots_us)])) * US


def first_pass(release_us=2.3, end_us=FIRST_END_US):
    """One clamp copy with the first discharge alone; the gate falls from 2 V over the 10 ns before release_us."""
    knots = [1.0, 1.01, release_us - 0.01, release_us, release_us + 0.01]
    time = time_base(end_us, knots)
    src = [(0, 0), (1.0, 0), (1.01, 1500), (end_us, 1500)]
    rail = [(0, 3.3), (1.0, 3.3), (1.004, 5.5), (1.01, 2.0), (release_us, 2.0), (release_us + 0.01, 3.3),
            (end_us, 3.3)]
    gate = [(0, 0), (1.001, 0), (1.003, 3.0), (release_us - 0.01, 2.0), (release_us, 0), (end_us, 0)]
    columns = {"rail": pwl(time, rail, US), "gate": pwl(time, gate, US), "src": pwl(time, src, US)}
    return time, columns


def second_pass(peaks, first_peak=5.5, end_us=SECOND_END_US):
    """Three copies, each with a second pulse OFFSETS_NS from the release and its rail peaking 5 ns into it.

    Every copy's rail also peaks at first_peak on the first discharge, and
    copy a's rail jumps to 30 V 420 ns after its second pulse, past the
    window.
    """
    starts = {copy: RELEASE_US + offset * 1e-3 - 1e-5 for copy, offset in OFFSETS_NS.items()}
    knots = [1.0, 1.004, 1.01]
    for start in starts.values():
        knots += [start, start + 0.005, start + 0.01, start + 0.05]
    knots += [starts["a"] + 0.415, starts["a"] + 0.42, starts["a"] + 0.425]
    time = time_base(end_us, sorted(set(knots)))
    columns = {}
    for copy, start in starts.items():
        rail = [(0, 3.3), (1.0, 3.3), (1.004, first_peak), (1.01, 2.0), (start, 2.0), (start + 0.005, peaks[copy]),
                (start + 0.05, 2.0)]
        if copy == "a":
            rail += [(start + 0.415, 2.0), (start + 0.42, 30.0), (start + 0.425, 2.0)]
        rail += [(end_us, 2.0)]
        src = [(0, 0), (start, 0), (start + 0.01, 1500), (end_us, 1500)]
        columns[f"rail_{copy}"] = pwl(time, rail, US)
        columns[f"gate_{copy}"] = pwl(time, [(0, 0), (1.001, 0), (1.003, 3.0), (end_us, 1.5)], US)
        columns[f"src_{copy}"] = pwl(time, src, US)
    return time, columns


def write_both(folder, first, second):
    write(folder / "second_first.dat", wrdata_lines(*first))
    write(folder / "second.dat", wrdata_lines(*second))


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------
@pytest.mark.parametrize("peaks, worst", [({"a": 11.0, "b": 8.0, "c": 9.5}, 11.0),
                                          ({"a": 7.0, "b": 12.0, "c": 7.5}, 12.0),
                                          ({"a": 7.0, "b": 7.5, "c": 10.5}, 10.5)],
                         ids=["early worst", "middle worst", "late worst"])
def test_second_takes_the_worst_copy(tmp_path, capsys, peaks, worst):
    write_both(tmp_path, first_pass(), second_pass(peaks))
    code, found = cli(["second", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["second_peak_v"] == pytest.approx(worst)
    for copy, peak in peaks.items():
        assert found[f"peak_v_{copy}"] == pytest.approx(peak)
        assert found[f"offset_ns_{copy}"] == pytest.approx(OFFSETS_NS[copy], abs=0.02)
    assert found["release_us"] == pytest.approx(RELEASE_AFTER_PULSE_US, abs=1e-4)


def test_second_ignores_the_first_discharge(tmp_path, capsys):
    write_both(tmp_path, first_pass(), second_pass({"a": 7.0, "b": 8.0, "c": 7.5}, first_peak=13.0))
    code, found = cli(["second", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert found["second_peak_v"] == pytest.approx(8.0)


def test_second_offsets_follow_the_first_release():
    first_time, first = first_pass(release_us=2.4)
    second_time, second = second_pass({"a": 7.0, "b": 8.0, "c": 7.5})
    found = figures.second({"time": first_time, **first}, {"time": second_time, **second})
    assert found["release_us"] == pytest.approx(RELEASE_AFTER_PULSE_US + 0.1, abs=1e-4)
    for copy, offset in OFFSETS_NS.items():
        assert found[f"offset_ns_{copy}"] == pytest.approx(offset - 100.0, abs=0.02)


# ------------------------------------------------------------------
# faults
# ------------------------------------------------------------------
SECOND_FAULTS = ["missing first pass", "missing second pass", "missing src_b", "garbled value",
                 "garbled first pass", "run too short", "never lets go", "never fires", "no second pulse"]


@pytest.mark.parametrize("case", SECOND_FAULTS)
def test_second_fault_fails_cli(tmp_path, capsys, case):
    first_time, first = first_pass()
    second_time, second = second_pass({"a": 11.0, "b": 8.0, "c": 9.5},
                                      end_us=SECOND_END_US - 0.2 if case == "run too short" else SECOND_END_US)
    if case == "missing src_b":
        del second["src_b"]
    elif case == "never lets go":
        first["gate"] = pwl(first_time, [(0, 0), (1.001, 0), (1.003, 3.0), (FIRST_END_US, 3.0)], US)
    elif case == "never fires":
        first["gate"] = np.zeros_like(first_time)
    elif case == "no second pulse":
        second["src_c"] = np.zeros_like(second_time)
    first_lines = wrdata_lines(first_time, first)
    second_lines = wrdata_lines(second_time, second)
    if case == "garbled value":
        second_lines[200] = second_lines[200].replace("e", "x", 1)
    elif case == "garbled first pass":
        first_lines[200] = first_lines[200].replace("e", "x", 1)
    if case != "missing first pass":
        write(tmp_path / "second_first.dat", first_lines)
    if case != "missing second pass":
        write(tmp_path / "second.dat", second_lines)
    cli_fails(["second", "--dir", str(tmp_path)], capsys)


def test_second_reads_its_columns(tmp_path):
    write_both(tmp_path, first_pass(), second_pass({"a": 7.0, "b": 8.0, "c": 7.5}))
    waves = load(tmp_path / "second.dat", figures.SECOND_COLUMNS)
    assert set(waves) == {"time", *figures.SECOND_COLUMNS}
    with pytest.raises(MeasureError):
        load(tmp_path / "second_first.dat", figures.SECOND_FIRST_COLUMNS + ["absent"])
