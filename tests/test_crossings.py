# ------------------------------------------------------------------------------
# test_crossings.py : figures read from the crossing runs' logs
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

STATES = {
    "a": ("xa.xmsp1", "0.2110"),
    "b": ("xb.xmsn2", "0.1426"),
    "i": ("xi.xmpt1", "0.3020"),
}


def report(order):
    lines = ["dc_gain_db = 94.1", "opamp_supply_ua = 12.5"]
    for state in order:
        device, margin = STATES[state]
        lines += [f"state {state}", f"  {device} {margin}", f"least_saturated {device}",
                  f"saturation_margin_v = {margin}"]
    return "\n".join(lines) + "\n"


def test_least_saturated_device_in_both_orders():
    for order in ("abi", "iba"):
        figures = crossings.parse(report(order))
        assert figures["least_saturated"] == ["xb.xmsn2"]
        assert sorted(figures["saturation_margin_v"]) == ["0.1426", "0.2110", "0.3020"]
        assert crossings.cell(figures, ["saturation_margin_v", "least_saturated"], "") == (
            "saturation_margin_v 0.1426 to 0.302; least_saturated xb.xmsn2")


def test_garbled_margin_is_not_a_figure():
    figures = crossings.parse("least_saturated xb.xmsn2\nsaturation_margin_v = nan\n")
    assert "least_saturated" not in figures
    assert crossings.cell(figures, ["saturation_margin_v"], "") == "saturation_margin_v missing"


def test_figures_missing_and_problem():
    assert crossings.cell({}, ["offset_mv"], "") == "offset_mv missing"
    assert crossings.cell({}, ["offset_mv"], "comparator_az ss_cold_high | error") == (
        "comparator_az ss_cold_high / error")
