import csv
import math
import os
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
SWEEP_WIDTH_UM = 5.0
VGS_STEP_V = 0.01
LOW_VDS_V = 0.3

DEVICE_COLUMNS = (
    "l_um", "vds_v", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gds_id_per_v",
    "gm_gds", "cgg_ff_per_um", "ft_ghz", "vth_v", "vdsat_v",
)

DELAY_WIDTHS_UM = (0.42, 0.65, 1.0, 2.0, 4.0)
DELAY_RATIOS = (1.5, 2.0, 3.0)
DELAY_CELLS = ("inv", "nand2_a", "nand2_b")
DELAY_NUMBERS = (
    "wn_um", "ratio", "wp_um", "tphl_ps", "tplh_ps",
    "in_rise_ps", "in_fall_ps", "out_rise_ps", "out_fall_ps",
)
DELAY_COLUMNS = ("cell",) + DELAY_NUMBERS


class TableError(ValueError):
    pass


def device_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.csv"


def delay_path(folder, corner):
    return Path(folder) / f"delay_{corner}.csv"


def derive(vgs, vds, l_um, width_um, ids, gm, gds, cgg, vth, vdsat):
    """Table columns from the simulator's raw values of one device (SI units, signs as printed)."""
    ids = np.abs(np.asarray(ids, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    gds = np.abs(np.asarray(gds, dtype=float))
    cgg = np.abs(np.asarray(cgg, dtype=float))
    if np.any(ids <= 0) or np.any(cgg <= 0):
        raise TableError("drain current and gate capacitance must be nonzero at every point")
    vgs = np.abs(np.asarray(vgs, dtype=float))
    return {
        "l_um": np.full_like(vgs, l_um),
        "vds_v": np.full_like(vgs, abs(vds)),
        "vgs_v": vgs,
        "id_ua_per_um": ids / width_um * 1e6,
        "gm_id_per_v": gm / ids,
        "gds_id_per_v": gds / ids,
        "gm_gds": gm / gds,
        "cgg_ff_per_um": cgg / width_um * 1e15,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
        "vth_v": np.abs(np.asarray(vth, dtype=float)),
        "vdsat_v": np.abs(np.asarray(vdsat, dtype=float)),
    }


def write_table(path, columns, rows):
    """Write through a temporary file, so that a reader never sees half a table."""
    path = Path(path)
    partial = path.with_suffix(".tmp")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    os.replace(partial, path)


def _read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != tuple(columns):
        raise TableError(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 2:
        raise TableError(f"{path}: no data rows")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise TableError(f"{path} line {number}: {len(row)} fields, expected {len(columns)}")
    return rows[1:]


def _to_float(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path} line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path} line {number}: '{text}' is not finite")
    return value


def read_device_table(path):
    rows = _read_rows(path, DEVICE_COLUMNS)
    data = np.array([[_to_float(path, number, text) for text in row]
                     for number, row in enumerate(rows, start=2)])
    return {name: data[:, i] for i, name in enumerate(DEVICE_COLUMNS)}


def read_delay_table(path):
    table = []
    for number, row in enumerate(_read_rows(path, DELAY_COLUMNS), start=2):
        entry = {"cell": row[0]}
        entry.update({name: _to_float(path, number, text) for name, text in zip(DELAY_NUMBERS, row[1:])})
        table.append(entry)
    return table


def _pick(values, wanted, what, tolerance=1e-6):
    choices = np.unique(values)
    match = choices[np.abs(choices - wanted) <= tolerance]
    if match.size == 0:
        listed = ", ".join(f"{c:g}" for c in choices)
        raise LookupError(f"{what} {wanted:g} is not in the table (has {listed})")
    return match[0]


def curve(table, l_um, vds_v):
    """One Vgs sweep of a device table, sorted by Vgs."""
    l_um = _pick(table["l_um"], l_um, "L")
    vds_v = _pick(table["vds_v"], vds_v, "Vds", tolerance=1e-3)
    keep = (table["l_um"] == l_um) & (table["vds_v"] == vds_v)
    order = np.argsort(table["vgs_v"][keep])
    return {name: column[keep][order] for name, column in table.items()}


def at_gm_id(table, l_um, vds_v, gm_id):
    """Every column where gm/ID equals the target, taking the crossing at the highest Vgs.

    Short pfets at ss have a second hump in weak inversion, so the curve is searched from the top.
    """
    sweep = curve(table, l_um, vds_v)
    ratio = sweep["gm_id_per_v"]
    if ratio.size < 2:
        raise TableError(f"the L {l_um:g} sweep has fewer than two points")
    if not ratio.min() <= gm_id <= ratio.max():
        raise LookupError(f"gm/ID {gm_id:g} is outside {ratio.min():.3g} to {ratio.max():.3g} /V")

    spans = np.flatnonzero((ratio[:-1] - gm_id) * (ratio[1:] - gm_id) <= 0)
    i = spans[-1]
    step = ratio[i + 1] - ratio[i]
    fraction = 0.0 if step == 0 else (gm_id - ratio[i]) / step
    return {name: float(column[i] + fraction * (column[i + 1] - column[i])) for name, column in sweep.items()}


def delay_rows(table, wn_um, ratio, cell=None):
    wn_um = _pick(np.array([row["wn_um"] for row in table]), wn_um, "Wn")
    ratio = _pick(np.array([row["ratio"] for row in table]), ratio, "Wp/Wn")
    rows = [row for row in table if row["wn_um"] == wn_um and row["ratio"] == ratio]
    if cell is not None:
        rows = [row for row in rows if row["cell"] == cell]
        if not rows:
            raise LookupError(f"no cell {cell} in the delay table")
    return rows


def crossing(time, voltage, level, rising, after=0.0):
    """First time after `after` where the waveform passes `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size != voltage.size or time.size < 2:
        raise TableError("waveform needs matching time and voltage of at least two points")
    above = voltage >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    for i in edges:
        t0, t1, v0, v1 = time[i], time[i + 1], voltage[i], voltage[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if t >= after:
            return float(t)
    raise TableError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")


def edge(time, voltage, vdd, rising, after=0.0):
    """Mid-rail time and 20 to 80 % transition time of one edge."""
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    start = crossing(time, voltage, first * vdd, rising, after)
    middle = crossing(time, voltage, 0.5 * vdd, rising, start)
    end = crossing(time, voltage, second * vdd, rising, middle)
    return middle, end - start


def cell_delays(time, wave_in, wave_out, vdd, window=50e-12):
    """Delays and transition times of an inverting cell over one rising and one falling input edge.

    An output edge may start a little before the input reaches mid-rail, so each output edge is
    searched from `window` ahead of its input edge.
    """
    rise_in, in_rise = edge(time, wave_in, vdd, rising=True)
    fall_out, out_fall = edge(time, wave_out, vdd, rising=False, after=rise_in - window)
    fall_in, in_fall = edge(time, wave_in, vdd, rising=False, after=rise_in)
    rise_out, out_rise = edge(time, wave_out, vdd, rising=True, after=fall_in - window)
    seconds = {
        "tphl_ps": fall_out - rise_in,
        "tplh_ps": rise_out - fall_in,
        "in_rise_ps": in_rise,
        "in_fall_ps": in_fall,
        "out_rise_ps": out_rise,
        "out_fall_ps": out_fall,
    }
    if min(seconds.values()) <= 0:
        raise TableError("a delay or transition time came out zero or negative")
    return {name: value * 1e12 for name, value in seconds.items()}
