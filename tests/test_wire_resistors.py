# Wire resistors against the kit's Rparasitic

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RESISTOR = re.compile(r"^R\S*\s+\S+\s+\S+\s+r=\{([0-9.eE+-]+)\*res_rpara\}\s+tc1=(\S+)\s*$", re.IGNORECASE)
SCALE = {"m": 1e-3, "u": 1e-6}


def kit_rparasitic():
    """Return the kit's Rparasitic body: its resistor line and TC1."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib"
    text = library.read_text()
    body = re.search(r"\.subckt Rparasitic 1 2\n(.*?)\.ends", text, re.DOTALL | re.IGNORECASE)
    if not body:
        raise RuntimeError(f"no Rparasitic in {library}")
    tc1 = re.search(r"TC1=([0-9.eE+-]+)", body.group(1))
    line = re.search(r"^R\S*\s+1\s+2\s+(.*)$", body.group(1), re.MULTILINE)
    if not tc1 or not line:
        raise RuntimeError(f"Rparasitic in {library} has an unexpected form")
    return line.group(1).strip(), float(tc1.group(1))


def number(text):
    text = text.strip().lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def wire_problems(text, tc1):
    """List the resistor lines of a wire file that differ from Rparasitic's definition."""
    problems = []
    resistors = [line for line in text.splitlines() if line[:1].upper() == "R"]
    if not resistors:
        problems.append("no resistor")
    for line in resistors:
        match = RESISTOR.match(line)
        if not match:
            problems.append(f"not r={{value*res_rpara}} tc1=...: {line}")
        elif abs(number(match.group(2)) - tc1) > 1e-9:
            problems.append(f"tc1 {match.group(2)} is not the kit's {tc1}: {line}")
    return problems


# Check the stand-in form itself
def test_kit_rparasitic_scales_by_res_rpara():
    line, tc1 = kit_rparasitic()
    assert re.match(r"R=r\*res_rpara\s+TC1=TC1\s+TC2=TC2$", line)
    assert tc1 == pytest.approx(3.53e-3)


def test_good_line_passes():
    assert wire_problems("RGATE A B r={0.2*res_rpara} tc1=3.53m\n", 3.53e-3) == []


@pytest.mark.parametrize("line", [
    "RGATE A B r=0.2 tc1=3.53m",
    "RGATE A B r={0.2*res_rpara}",
    "RGATE A B r={0.2*res_rpara} tc1=7.06m",
    "RGATE A B r={0.2*res_rpara} tc1=3.53",
    "XRGATE A B Rparasitic r=0.2",
])
def test_bad_line_fails(line):
    assert wire_problems(line + "\n", 3.53e-3)


# Check every estimated wire of the design
@pytest.mark.parametrize("path", sorted((ROOT / "circuits").glob("wire_*.sp")), ids=lambda p: p.name)
def test_wire_file_matches_kit(path):
    _, tc1 = kit_rparasitic()
    assert wire_problems(path.read_text(), tc1) == []
