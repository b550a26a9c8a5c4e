# ------------------------------------------------------------------------------
# test_supply_cells.py : every kit cell of the logic gets its extracted layout
# ------------------------------------------------------------------------------

import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
GATES = ROOT / "build" / "ctrl" / "sporit_ctrl_gates.spice"


def test_every_logic_cell_is_simulated_with_its_layout():
    assert GATES.exists(), f"{GATES} is missing: run make all first"
    used = set(re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", GATES.read_text(), re.MULTILINE))
    assert used, "the gate-level netlist holds no kit cell"
    config = tomllib.loads((ROOT / "signoff" / "sporit.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    assert used - extracted == set(), "kit cells simulated without their layout"
    assert {name for name in extracted if name.startswith("sky130_fd_sc_hd__")} - used == set(), \
        "cells listed that the logic no longer uses"
