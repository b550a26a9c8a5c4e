# ------------------------------------------------------------------------------
# test_loop_margin.py : opamp_loop's crossing and margin on known loops
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import shutil
import subprocess

import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parents[1]


def crossing_block():
    """The bench's own lines from its unity crossing to the folded margins."""
    text = (ROOT / "benches" / "opamp_loop_analyses.sp").read_text()
    start = text.index("  * unity crossing")
    end = text.index("  let dc_gain_db")
    return text[start:end]


def run_loop(tmp_path, gain, pole1, pole2):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    deck = f"""loop margin test
vin in 0 dc 0 ac 1
e1 a 0 in 0 {gain}
r1 a b 1k
c1 b 0 {1 / (2 * math.pi * 1e3 * pole1)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1 / (2 * math.pi * 1e3 * pole2)}
.control
ac dec 40 0.1 1g
let tdm = v(d)
let tcm = v(d)
{crossing_block()}
echo "phase_margin_deg = $&pm"
echo "unity_gain_hz = $&fu"
echo "cm_phase_margin_deg = $&pmcm"
.endc
.end
"""
    (tmp_path / "loop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}


def expected(gain, pole1, pole2):
    magnitude = lambda f: gain / math.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))
    unity = brentq(lambda f: magnitude(f) - 1, pole1, 1e10)
    return unity, 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 2e6), (1000, 1e3, 0.4e6), (3e4, 30, 3e6)])
def test_margin_of_a_two_pole_loop(tmp_path, gain, pole1, pole2):
    unity, margin = expected(gain, pole1, pole2)
    printed = run_loop(tmp_path, gain, pole1, pole2)
    assert printed["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert printed["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert printed["cm_phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_that_never_crosses_prints_no_margin(tmp_path):
    # ngspice can print a zero vector as a denormal, so zero is read loosely
    printed = run_loop(tmp_path, 0.5, 1e3, 2e6)
    assert abs(printed["unity_gain_hz"]) < 1e-6
    assert abs(printed["phase_margin_deg"]) < 1e-6
