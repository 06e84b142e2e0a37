import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from hoist_pump.measure import MeasureError, main, read_wrdata, regulate

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
EXPECTED = json.loads((CASES / "expected.json").read_text())["cases"]
FIGURES = ["vout_mean_v", "ripple_mv", "efficiency_pct", "pulses"]


def read_misses():
    misses = {}
    for line in (CASES / "misses.txt").read_text().splitlines():
        if line.strip():
            name, _, reason = line.strip().partition(" ")
            misses[name] = reason.strip() or "listed miss"
    return misses


MISSES = read_misses()


def listed(names):
    params = []
    for name in names:
        marks = [pytest.mark.xfail(reason=MISSES[name], strict=False)] if name in MISSES else []
        params.append(pytest.param(name, marks=marks, id=name))
    return params


def parse_output(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    assert list(figures) == FIGURES
    return figures


# Synthetic cases with known answers

GOOD = sorted(name for name, case in EXPECTED.items() if "figures" in case)
BAD = sorted(name for name, case in EXPECTED.items() if "error" in case)


@pytest.mark.parametrize("name", listed(GOOD))
def test_known_answer(name, capsys):
    case = EXPECTED[name]
    want = case["figures"]

    got = regulate(read_wrdata(CASES / case["file"]), case["settle_us"] * 1e-6)
    assert got["pulses"] == want["pulses"]
    assert got["vout_mean_v"] == pytest.approx(want["vout_mean_v"], rel=1e-6)
    assert got["ripple_mv"] == pytest.approx(want["ripple_mv"], abs=1e-4)
    assert got["efficiency_pct"] == pytest.approx(want["efficiency_pct"], rel=1e-6)

    status = main(["regulate", str(CASES / case["file"]), "--settle-us", str(case["settle_us"])])
    out, err = capsys.readouterr()
    assert status == 0, err
    printed = parse_output(out)
    for figure in FIGURES:
        assert printed[figure] == pytest.approx(want[figure], rel=1e-5, abs=1e-4)


@pytest.mark.parametrize("name", listed(BAD))
def test_bad_record_fails(name, capsys):
    case = EXPECTED[name]
    status = main(["regulate", str(CASES / case["file"]), "--settle-us", str(case["settle_us"])])
    out, err = capsys.readouterr()
    assert status != 0
    assert out == ""
    assert case["error"] in err


def test_misses_name_real_cases():
    unknown = set(MISSES) - set(EXPECTED)
    assert not unknown, f"misses.txt lists unknown cases: {sorted(unknown)}"


def test_cases_are_reproducible(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    made = sorted(path.name for path in tmp_path.iterdir())
    kept = sorted(path.name for path in CASES.iterdir() if path.suffix in (".dat", ".json"))
    assert made == kept
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# Pulse detection on its own

def test_start_count_and_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0])
    pulse = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    record = {"time": time, "pulse": pulse, "vout": time * 0 + 1.0, "vin": time * 0 + 3.0,
              "i_vin": time * 0 + 1.0, "vctl": time * 0, "i_vctl": time * 0, "i_load": time * 0 + 1.0}
    figures = regulate(record, 0.0)
    assert figures["pulses"] == 2
    assert figures["efficiency_pct"] == pytest.approx(100 / 3)


def test_gate_that_never_switched_has_no_starts():
    # 20 mV of ringing on a gate that should swing 3.3 V
    time = np.linspace(0.0, 10e-6, 2001)
    pulse = 0.01 * (1 + np.sin(2 * np.pi * time / 50e-9))
    record = {"time": time, "pulse": pulse, "vout": time * 0 + 1.2, "vin": time * 0 + 3.3,
              "i_vin": time * 0 + 1e-5, "vctl": time * 0, "i_vctl": time * 0, "i_load": time * 0 + 1e-5}
    with pytest.raises(MeasureError, match="pulse start"):
        regulate(record, 2e-6)


# Command line and the real wrdata format

def test_command_line(tmp_path):
    case = EXPECTED["ripple_max_first"]
    command = [sys.executable, "-m", "hoist_pump.measure", "regulate"]
    good = subprocess.run(command + [str(CASES / case["file"]), "--settle-us", "2.5"],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert list(parse_output(good.stdout)) == FIGURES

    bad = subprocess.run(command + [str(tmp_path / "absent.dat"), "--settle-us", "2.5"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "cannot read" in bad.stderr


def test_reads_ngspice_wrdata(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "wrdata_probe.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "wrdata_probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    record = read_wrdata(tmp_path / "probe.dat")
    assert record["time"][0] == 0.0
    assert record["time"][-1] == pytest.approx(300e-9)
    assert np.allclose(record["vctl"], 1.8)
    assert np.allclose(record["i_load"], 10e-6)
    assert record["pulse"].max() == pytest.approx(3.3)

    # Starts at 60.5, 110.5, 160.5, 210.5 and 260.5 ns after a 50 ns settle
    assert regulate(record, 50e-9)["pulses"] == 4
