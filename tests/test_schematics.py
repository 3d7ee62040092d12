import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["fujel_clkgen", "fujel_comp", "fujel_div", "fujel_dis", "fujel_pump"]


@pytest.mark.parametrize("block", BLOCKS)
def test_schematic_matches_its_script(block, tmp_path):
    """Each schematic is typed out by a script; the committed file must be that script's output."""
    script = ROOT / "xschem" / "scripts" / f"{block}.py"
    assert script.is_file(), f"no script types out {block}"
    output = tmp_path / f"{block}.sch"
    done = subprocess.run([sys.executable, str(script), str(output)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert output.read_text() == (ROOT / "xschem" / f"{block}.sch").read_text()
