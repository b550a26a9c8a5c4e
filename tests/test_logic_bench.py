# ------------------------------------------------------------------------------
# test_logic_bench.py : logic bench and reset test against known slips
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sporit_ctrl.sv"

# every sweep thinned to a few conversions
QUICK = "+stride=32"


def figures(log):
    found = dict(re.findall(r"^([a-z_]+) = (\d+)$", log, re.MULTILINE))
    return {name: int(value) for name, value in found.items()}


def simulate(tmp_path, bench, rtl, *models, plusargs=()):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary, ROOT / bench,
                    *[ROOT / model for model in models], rtl], check=True)
    done = subprocess.run(["vvp", "-n", binary, *plusargs], check=True,
                          capture_output=True, text=True)
    return done.stdout


def mutated(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"the RTL no longer holds {old!r}"
    path = tmp_path / "sporit_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def run_logic_bench(tmp_path, rtl):
    log = simulate(tmp_path, "tests/cases/logic_bench.sv", rtl, "logic/converter_model.sv",
                   plusargs=[QUICK])
    return figures(log), log


# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("always_ff @(negedge clk or negedge rst_n) begin\n        if (!rst_n) eoc",
     "always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n) eoc",
     "FAIL EOC rises at F20"),
    ("assign ph2 = ~clk;", "assign ph2 = clk;", "FAIL PH2 is the complement of CLK"),
    ("switches[2]  = ref_step && !decision;\n        switches[3]  = ref_step && decision;",
     "switches[2]  = ref_step && decision;\n        switches[3]  = ref_step && !decision;",
     "FAIL Ca precharged on -s.REF, crossed for s = +1"),
    ("switches[9]  = track || h == 0 || (divide && h % 4 == 2);",
     "switches[9]  = track || h == 0 || (divide && h % 4 == 2) || (h >= 4 && h % 4 == 1);",
     "FAIL reference: C2 to C4 off the summing node while reset"),
    ("end else if (start && !start_seen) begin", "end else if (start) begin",
     "FAIL tracking state outside a conversion"),
])
def test_bench_catches_a_slip(tmp_path, old, new, message):
    found, log = run_logic_bench(tmp_path, mutated(tmp_path, old, new))
    assert found["failures"] > 0
    assert message in log


def test_bench_figures_are_last_and_complete(tmp_path):
    found, log = run_logic_bench(tmp_path, RTL)
    assert set(found) == {"checks", "failures", "codes_checked"}
    assert log.rstrip().splitlines()[-2] == f"codes_checked = {found['codes_checked']}"


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_counts_a_register_left_out_of_reset(tmp_path):
    rtl = mutated(tmp_path, "            code       <= '0;\n", "")
    log = simulate(tmp_path, "tests/cases/logic_reset.sv", rtl)
    assert figures(log) == {"unknown_outputs": 10}
    assert "unknown after reset: code[9]" in log


def test_reset_counts_an_undriven_output(tmp_path):
    rtl = mutated(tmp_path, "assign ph2 = ~clk;", "assign ph2 = 1'bz;")
    log = simulate(tmp_path, "tests/cases/logic_reset.sv", rtl)
    assert figures(log) == {"unknown_outputs": 1}
    assert "unknown after reset: ph2" in log
