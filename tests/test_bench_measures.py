# ------------------------------------------------------------------------------
# test_bench_measures.py : worst-value measures of the benches, known answers
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def measure_line(bench, name):
    """The bench's own .meas line for NAME, continuation lines joined."""
    text = (ROOT / "benches" / bench).read_text().replace("\n+", " ")
    found = re.findall(rf"^\.meas\s+tran\s+{name}\s+param\s*=.*$", text, re.MULTILINE)
    assert len(found) == 1, f"{bench} holds {len(found)} measures named {name}"
    return found[0]


def evaluate(tmp_path, line, values, params=None):
    """Runs LINE in ngspice with each of VALUES as a measure of its own and
    returns what it printed for every measure, as text, and under "errors" the
    names that it found undefined. signoff voids a run on either kind of
    failure."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    deck = ["measure test", "v1 a 0 1", "r1 a 0 1k", ".print tran v(a)", ".tran 1n 10n"]
    deck += [f".param {name} = {value}" for name, value in (params or {}).items()]
    deck += [f".meas tran {name} param = '{value}'" for name, value in values.items()]
    deck += [line, ".end"]
    (tmp_path / "measure.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE))
    printed["errors"] = re.findall(r"Undefined parameter \[(\w+)\]", done.stdout + done.stderr)
    return printed


# ------------------------------------------------------------------------------
# refnet_zero: largest residual of the nine references
# ------------------------------------------------------------------------------

def residuals(worst_at, worst):
    values = {f"ref{k}_v": f"{(-1) ** k * 2e-6 * k / 9:.3e}" for k in range(1, 10)}
    values[f"ref{worst_at}_v"] = f"{worst:.3e}"
    return values


@pytest.mark.parametrize("worst_at, worst", [(1, 37e-6), (9, 37e-6), (5, -41e-6), (2, -3e-6)])
def test_worst_residual_in_either_place_and_sign(tmp_path, worst_at, worst):
    printed = evaluate(tmp_path, measure_line("refnet_zero.sp", "worst_residual_uv"),
                       residuals(worst_at, worst))
    assert float(printed["worst_residual_uv"]) == pytest.approx(abs(worst) * 1e6, rel=1e-3)


def test_worst_residual_missing_reference_fails(tmp_path):
    values = residuals(1, 37e-6)
    del values["ref6_v"]
    printed = evaluate(tmp_path, measure_line("refnet_zero.sp", "worst_residual_uv"), values)
    assert printed["errors"] == ["ref6_v"] or printed["worst_residual_uv"] == "failed"


def test_worst_residual_failed_reference_fails(tmp_path):
    values = residuals(1, 37e-6)
    values["ref6_v"] = "1 / 0"
    printed = evaluate(tmp_path, measure_line("refnet_zero.sp", "worst_residual_uv"), values)
    assert printed["ref6_v"] == "failed"


# ------------------------------------------------------------------------------
# converter: least distance of an op-amp output from either rail
# ------------------------------------------------------------------------------

RAIL_INPUTS = ["int_outp_max", "int_outp_min", "int_outn_max", "int_outn_min",
               "refp_max", "refp_min", "refn_max", "refn_min"]


def outputs(**changed):
    values = {name: ("1.2" if name.endswith("max") else "0.4") for name in RAIL_INPUTS}
    values.update({name: str(value) for name, value in changed.items()})
    return values


@pytest.mark.parametrize("changed, margin", [
    ({}, 0.4),
    ({"int_outp_max": 1.7}, 0.1),
    ({"refn_max": 1.7}, 0.1),
    ({"int_outp_min": 0.05}, 0.05),
    ({"refn_min": 0.05}, 0.05),
    ({"refn_min": -0.03, "int_outp_max": 1.75}, -0.03),
    ({"refn_min": 0.08, "int_outp_max": 1.75}, 0.05),
])
def test_rail_margin_takes_the_nearest_rail(tmp_path, changed, margin):
    printed = evaluate(tmp_path, measure_line("converter_rig.sp", "rail_margin_v"),
                       outputs(**changed), params={"vdd": 1.8})
    assert float(printed["rail_margin_v"]) == pytest.approx(margin, abs=1e-9)


def test_rail_margin_missing_output_fails(tmp_path):
    values = outputs()
    del values["refp_min"]
    printed = evaluate(tmp_path, measure_line("converter_rig.sp", "rail_margin_v"),
                       values, params={"vdd": 1.8})
    assert printed["errors"] == ["refp_min"] or printed["rail_margin_v"] == "failed"


# ------------------------------------------------------------------------------
# comparator_az: search for the flip point
# ------------------------------------------------------------------------------

def search(tmp_path, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    title, body = (ROOT / "benches" / "comparator_az.sp").read_text().split("\n", 1)
    ideal = ROOT / "tests" / "cases" / "comparator_az_ideal.sp"
    settings = "\n".join(f".param {name} = {value}" for name, value in params.items())
    (tmp_path / "search.sp").write_text(f"{title}\n.param vdd = 1.8\n.include {ideal}\n{settings}\n{body}")
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^offset_mv\s+=\s+(\S+)", done.stdout, re.MULTILINE)
    return (float(found[0]) if found else None), done.stdout


@pytest.mark.parametrize("vos, vos_int, offset_mv", [
    (0.37e-3, 0, 0.37),
    (-0.61e-3, 0, -0.61),
    (0, 0.25e-3, -0.25),
    (1.6e-3, -0.5e-3, 2.1),
    (-1.1e-3, 0.9e-3, -2.0),
])
def test_search_finds_a_known_flip_point(tmp_path, vos, vos_int, offset_mv):
    found, log = search(tmp_path, vos=vos, vos_int=vos_int)
    assert found is not None, log
    assert found == pytest.approx(offset_mv, abs=0.04)


@pytest.mark.parametrize("vos", [2.7e-3, -2.7e-3])
def test_search_prints_nothing_beyond_its_range(tmp_path, vos):
    found, log = search(tmp_path, vos=vos)
    assert found is None
    assert "outside the searched range" in log


def test_search_prints_nothing_for_a_comparator_that_never_decides(tmp_path):
    found, log = search(tmp_path, vos=0.37e-3, decides=0)
    assert found is None
    assert "no figure" in log
