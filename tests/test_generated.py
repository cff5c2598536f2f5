import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", ["caparray"])
def test_committed_schematic_is_its_generators_output(cell):
    typed = subprocess.run(
        [sys.executable, str(ROOT / "xschem/gen/ampcells.py"), cell],
        cwd=ROOT, capture_output=True, text=True, check=True,
    ).stdout
    assert typed == (ROOT / f"xschem/{cell}.sch").read_text()
