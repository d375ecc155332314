# ============================================================================
# test_drawn_arrays.py  typed-out arrays of the drawn cells
# ============================================================================
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPTS = [("cal_dac_ladder.py", "cal_dac.sch"), ("sc_int1_caps.py", "sc_int1.sch")]


@pytest.mark.parametrize("script, schematic", SCRIPTS)
def test_committed_array_is_the_script_output(tmp_path, script, schematic):
    copy = tmp_path / schematic
    shutil.copy(ROOT / "xschem" / schematic, copy)
    subprocess.run([sys.executable, str(ROOT / "xschem" / script), str(copy)], check=True, capture_output=True)
    assert copy.read_text() == (ROOT / "xschem" / schematic).read_text()


@pytest.mark.parametrize("script, schematic", SCRIPTS)
def test_schematic_without_markers_fails(tmp_path, script, schematic):
    copy = tmp_path / schematic
    copy.write_text("".join(line for line in (ROOT / "xschem" / schematic).read_text().splitlines(keepends=True)
                            if not line.startswith("T {") or "begin}" not in line))
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / script), str(copy)], capture_output=True)
    assert result.returncode != 0
