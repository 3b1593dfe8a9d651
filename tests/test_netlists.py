import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from drupa4 import kit

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__\w+", re.IGNORECASE)
MULTIPLIER = re.compile(r"(?<![\w.])(m|mult)\s*=\s*(\{[^}]*\}|[^\s$;]+)", re.IGNORECASE)


def joined_lines(text):
    """Netlist lines with their + continuations joined and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def unmatched_multipliers(text):
    """Kit device lines whose m differs from mult, or that carry m > 1 without mult."""
    faults = []
    for line in joined_lines(text):
        if not KIT_DEVICE.match(line):
            continue
        values = {name.lower(): value for name, value in MULTIPLIER.findall(line)}
        m = values.get("m")
        if m is None:
            if "mult" in values:
                faults.append(line)
            continue
        if m.strip() in ("1", "1.0"):
            continue
        if values.get("mult") != m:
            faults.append(line)
    return faults


def test_every_multiplied_kit_device_carries_mult():
    faults = []
    for path in sorted((ROOT / "spice").glob("*.spice")):
        faults += [f"{path.name}: {line}" for line in unmatched_multipliers(path.read_text())]
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("line", [
    "xunit d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 $ units",
    "xtail d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 m={mtail} mult=4",
    "xcap a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=3",
])
def test_missing_or_unequal_mult_is_found(line):
    assert len(unmatched_multipliers(line)) == 1


def test_continued_line_and_equal_mult_pass():
    text = "xunit d g s b sky130_fd_pr__nfet_01v8 w=1 l=4\n+ m=16 mult=16 ad=0.29 $ m=3\n"
    assert unmatched_multipliers(text) == []
    assert unmatched_multipliers("xunit d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 $ one") == []


def unit_currents(folder, copies=64, seed=7):
    """Drain currents of one unit, of 16 units with mult = 16, and of 16 units with m alone, in mismatch."""
    header = kit.header("tt").replace(".param mc_mm_switch=0", ".param mc_mm_switch=1")
    kinds = {"one": "m=1 mult=1", "sixteen": "m=16 mult=16", "bare": "m=16"}
    lines = ["tdac unit current sources in mismatch", f".option seed={seed}", header,
             "vgate gate 0 0.67", "vdrain drain 0 0.6"]
    for kind, multiplier in kinds.items():
        for k in range(copies):
            lines += [f"vsense_{kind}{k} drain d_{kind}{k} 0",
                      f"x{kind}{k} d_{kind}{k} gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 {multiplier}"]
    lines += [".control", "op"]
    lines += [f"print i(vsense_{kind}{k})" for kind in kinds for k in range(copies)]
    lines += [".endc", ".end", ""]
    deck = folder / "units.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice")))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"i\((vsense_\w+)\)\s*=\s*(\S+)", result.stdout))
    currents = {}
    for kind in kinds:
        values = np.array([float(printed[f"vsense_{kind}{k}"]) for k in range(copies)])
        currents[kind] = values / (1 if kind == "one" else 16)
    return currents


def test_sixteen_units_with_mult_have_a_quarter_of_the_sigma(tmp_path):
    currents = unit_currents(tmp_path)
    spread = {kind: values.std() / values.mean() for kind, values in currents.items()}
    assert 0.02 < spread["one"] < 0.045
    assert 0.17 < spread["sixteen"] / spread["one"] < 0.35
    assert spread["bare"] / spread["one"] > 0.7
