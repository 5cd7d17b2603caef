import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extract_own.py"
GDS = ROOT / "build" / "gds" / "if_buffer.gds"
SCHEMATIC = ROOT / "build" / "netlist" / "if_buffer.spice"


def extract(tmp_path, schematic=SCHEMATIC):
    """The own extraction of the drawn IF buffer against a schematic; (exit code, stderr, netlist)."""
    if not GDS.exists() or not SCHEMATIC.exists():
        pytest.fail("build the IF buffer first (make netlist layout)")
    output = tmp_path / "if_buffer.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "if_buffer", "--gds", str(GDS), "--schematic",
                             str(schematic), "--output", str(output)], capture_output=True, text=True, timeout=600)
    return result.returncode, result.stderr, output.read_text() if output.exists() else ""


def edited(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "schematic.spice"
    path.write_text(text.replace(old, new))
    return path


def test_drawn_buffer_matches_and_keeps_both_isolboxes(tmp_path):
    code, errors, netlist = extract(tmp_path)
    assert code == 0, errors
    lines = netlist.splitlines()
    assert lines[1].split() == [".subckt", "if_buffer", "in_p", "in_n", "if_p", "if_n", "nbias", "vdd", "vss"]
    boxes = sorted(line.split()[:5] for line in lines if line.startswith("X") and " isolbox " in line)
    assert boxes == [["XD31", "if_p", "vdd", "vss", "isolbox"], ["XD32", "if_n", "vdd", "vss", "isolbox"]]
    assert sum(line.startswith("Cw") for line in lines) > 0


EDITS = {
    "isolbox of another size": ("XD32 if_n vdd vss isolbox l=75.2u", "XD32 if_n vdd vss isolbox l=80u",
                                "XD32: l is 80 um in the schematic and 75.2 um drawn"),
    "isolbox on other nets": ("XD31 if_p vdd vss", "XD31 if_p vss vss",
                              "XD31 (if_p vss vss) has 0 drawn isolboxes on the same nets"),
    "transistor of another width": ("XM33 if_p nbias vss vss sg13_lv_nmos w=24u",
                                    "XM33 if_p nbias vss vss sg13_lv_nmos w=30u",
                                    "XM33: w=24u ng=8 drawn, w=30u ng=8 in the schematic"),
}


@pytest.mark.parametrize("case", EDITS)
def test_schematic_that_differs_from_the_drawing_fails(tmp_path, case):
    old, new, message = EDITS[case]
    code, errors, _ = extract(tmp_path, edited(tmp_path, old, new))
    assert code == 1
    assert message in errors


def test_isolbox_missing_from_the_schematic_fails(tmp_path):
    text = SCHEMATIC.read_text()
    path = tmp_path / "schematic.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XD32 ")) + "\n")
    code, errors, _ = extract(tmp_path, path)
    assert code == 1
    assert "2 isolboxes drawn, 1 in the schematic" in errors
