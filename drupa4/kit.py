"""Corners of the sign-off table and the model lines for decks run outside signoff."""

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss": Corner("ss", "ss", 1.71, 105, "high", "high"),
    "ff": Corner("ff", "ff", 1.89, -40, "low", "low"),
}

# crossings inside the specification's ranges that the sign-off corners miss
CROSSED = {
    "ss_cold": Corner("ss_cold", "ss", 1.71, -40, "high", "high"),
    "ff_hot": Corner("ff_hot", "ff", 1.71, 105, "low", "low"),
    "ss_rlow": Corner("ss_rlow", "ss", 1.71, 105, "low", "low"),
    "ff_rhigh": Corner("ff_rhigh", "ff", 1.89, -40, "high", "high"),
    # the ff sign-off corner at 105 C, as signoff's `at` runs it
    "ff_hot_1v89": Corner("ff_hot_1v89", "ff", 1.89, 105, "low", "low"),
}


def corner_named(name):
    """A sign-off corner or a crossed corner by name."""
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSED:
        return CROSSED[name]
    raise KeyError(f"no corner {name} (corners are {', '.join([*CORNERS, *CROSSED])})")


def combined_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")


def model_lines(corner):
    """Model cards of one corner, with the passive corner swapped in as signoff does."""
    folder = combined_library()
    rescap = "res_typical__cap_typical" if corner.res == "nom" else f"res_{corner.res}__cap_{corner.cap}"
    lines = [
        ".param mc_mm_switch=0",
        ".param mc_pr_switch=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{corner.process}.spice",
        f".include {folder}/continuous/parameters_res_{corner.res}.spice",
        f".include {folder}/continuous/parameters_cap_{corner.cap}.spice",
    ]
    lines += [f".include {folder}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {folder}/corners/{corner.process}.spice",
        f".include {folder}/corners/{corner.process}/specialized_cells.spice",
        f".include {folder}/rescap/{rescap}.spice",
        f".include {folder}/rescap/{rescap}__lin.spice",
    ]
    return lines


def header(corner):
    """What $SIGNOFF_HEADER holds for a corner: models, temperature and vdd."""
    if isinstance(corner, str):
        corner = corner_named(corner)
    return "\n".join(model_lines(corner) + [f".temp {corner.temp}", f".param vdd={corner.vdd}"]) + "\n"
