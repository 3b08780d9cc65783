# =============================================================================
# test_generated.py  typed-out sheets equal their generators' output
# =============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", ["capbank", "chopper_tg", "clkgen"])
def test_sheet_matches_its_generator(cell, tmp_path):
    output = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "tools" / f"{cell}_sch.py"),
                    "--output", str(output)], check=True, cwd=ROOT)
    committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert output.read_text() == committed
