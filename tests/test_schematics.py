# ------------------------------------------------------------------------------
# test_schematics.py : generated switch schematics match their generator
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_generated_schematics_are_current(tmp_path):
    copy = tmp_path / "cells"
    copy.mkdir()
    shutil.copy(ROOT / "cells" / "switch_cells.py", copy)
    subprocess.run([sys.executable, copy / "switch_cells.py"], check=True)
    for name in ("refnet_drivers", "refnet_core", "sampler"):
        assert (copy / f"{name}.sch").read_text() == (ROOT / "cells" / f"{name}.sch").read_text(), name


@pytest.mark.parametrize("script, cell", [("comparator_sch.py", "comparator"), ("opamp_fd_sch.py", "opamp_fd")])
def test_typed_schematic_is_current(tmp_path, script, cell):
    copy = tmp_path / "cells"
    copy.mkdir()
    for name in ("switch_cells.py", script):
        shutil.copy(ROOT / "cells" / name, copy)
    subprocess.run([sys.executable, copy / script], check=True)
    assert (copy / f"{cell}.sch").read_text() == (ROOT / "cells" / f"{cell}.sch").read_text()
