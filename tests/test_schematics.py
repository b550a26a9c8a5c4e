# ------------------------------------------------------------------------------
# test_schematics.py : generated switch schematics match their generator
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_generated_schematics_are_current(tmp_path):
    copy = tmp_path / "cells"
    copy.mkdir()
    shutil.copy(ROOT / "cells" / "switch_cells.py", copy)
    subprocess.run([sys.executable, copy / "switch_cells.py"], check=True)
    for name in ("refnet_drivers", "refnet_core", "sampler"):
        assert (copy / f"{name}.sch").read_text() == (ROOT / "cells" / f"{name}.sch").read_text(), name


def test_comparator_schematic_is_current(tmp_path):
    copy = tmp_path / "cells"
    copy.mkdir()
    for name in ("switch_cells.py", "comparator_sch.py"):
        shutil.copy(ROOT / "cells" / name, copy)
    subprocess.run([sys.executable, copy / "comparator_sch.py"], check=True)
    assert (copy / "comparator.sch").read_text() == (ROOT / "cells" / "comparator.sch").read_text()


def test_opamp_schematic_is_current(tmp_path):
    copy = tmp_path / "cells"
    copy.mkdir()
    for name in ("switch_cells.py", "opamp_fd_sch.py"):
        shutil.copy(ROOT / "cells" / name, copy)
    subprocess.run([sys.executable, copy / "opamp_fd_sch.py"], check=True)
    assert (copy / "opamp_fd.sch").read_text() == (ROOT / "cells" / "opamp_fd.sch").read_text()
