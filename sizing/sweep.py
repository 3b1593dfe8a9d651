import argparse
import os
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from drupa4 import cores, kit
from sizing import tables

DIFFUSION_UM = 0.29
DEVICE_QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat")
CHECK_FREQUENCY = 1e8
CHECK_TOLERANCE = 0.05
DELAY_LENGTH_UM = 0.15
DELAY_PERIOD_NS = 2.0
DELAY_EDGE_PS = 50


def junctions(width):
    """Junction area and perimeter for a single finger with minimum contacted diffusion."""
    area = f"{width * DIFFUSION_UM:.4g}"
    perimeter = f"{2 * (width + DIFFUSION_UM):.4g}"
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def instance_vector(name, device, quantity):
    return f"@m.{name}.msky130_fd_pr__{device}[{quantity}]"


def check_points(vdd):
    return round(vdd / 2, 2), round(vdd, 2)


def device_deck(device, corner, vds):
    """A Vgs sweep of every length side by side on one gate and drain, then AC reads of the gate capacitance."""
    vdd = kit.CORNERS[corner].vdd
    sign = -1 if device.startswith("pfet") else 1
    lines = [f"{device} {corner} gm/ID sweep at |Vds| {vds:g} V", kit.header(corner)]
    lines += ["vgate g 0 dc 0 ac 1", f"vdrain d 0 {sign * vds:g}"]
    for i, length in enumerate(tables.LENGTHS_UM):
        lines.append(f"xl{i} d g 0 0 sky130_fd_pr__{device} w={tables.SWEEP_WIDTH_UM:g} l={length:g} "
                     + junctions(tables.SWEEP_WIDTH_UM))
    vectors = [instance_vector(f"xl{i}", device, quantity)
               for i in range(len(tables.LENGTHS_UM)) for quantity in DEVICE_QUANTITIES]
    lines += [
        ".control",
        "save vgate#branch " + " ".join(vectors),
        f"dc vgate 0 {sign * vdd:g} {sign * tables.VGS_STEP_V:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(vectors),
    ]
    for vgs in check_points(vdd):
        lines += [
            f"alter vgate dc = {sign * vgs:g}",
            f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
            f"let gate = abs(imag(vgate#branch)) / (2 * pi * {CHECK_FREQUENCY:g})",
            f"echo gate_capacitance {vgs:g} $&gate",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RuntimeError(f"{path}: {error}") from None
    if len(header) != len(names) + 1 or data.shape[1] != len(header):
        raise RuntimeError(f"{path}: {len(header)} columns, expected {len(names) + 1}")
    for name, column in zip(names, header[1:]):
        if column.lower() != name.lower():
            raise RuntimeError(f"{path}: column {column} where {name} was saved")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = cores.ngspice(folder, "deck.sp")
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "no such vector" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}: " + "; ".join(failed[:3] or [f"exit {result.returncode}"]))
    return result.stdout


def sweep_device(device, corner, vds, folder):
    printed = run_ngspice(device_deck(device, corner, vds), folder)
    names = [f"l{i}_{quantity}" for i in range(len(tables.LENGTHS_UM)) for quantity in DEVICE_QUANTITIES]
    vectors = [instance_vector(f"xl{i}", device, quantity)
               for i in range(len(tables.LENGTHS_UM)) for quantity in DEVICE_QUANTITIES]
    vgs, raw = read_wrdata(folder / "sweep.txt", vectors)
    raw = dict(zip(names, raw.values()))
    points = int(round(kit.CORNERS[corner].vdd / tables.VGS_STEP_V)) + 1
    if vgs.size != points:
        raise RuntimeError(f"{folder}: {vgs.size} sweep points, expected {points}")

    columns = []
    shortfall = 0.0
    for i, length in enumerate(tables.LENGTHS_UM):
        value = {quantity: raw[f"l{i}_{quantity}"] for quantity in DEVICE_QUANTITIES}
        cgg = np.abs(value["cgg"]) + np.abs(value["cgso"]) + np.abs(value["cgdo"]) + np.abs(value["cgbo"])
        derived = tables.derive(vgs, vds, length, tables.SWEEP_WIDTH_UM, value["id"], value["gm"],
                                value["gds"], cgg, value["vth"], value["vdsat"])
        shortfall = max(shortfall, check_slope(derived, f"{device} {corner} L {length:g} Vds {vds:g}"))
        columns.append(np.column_stack([derived[name] for name in tables.DEVICE_COLUMNS]))
    table = np.vstack(columns)
    error = check_gate_capacitance(table, printed, kit.CORNERS[corner].vdd, f"{device} {corner} Vds {vds:g}")
    return table, shortfall, error


def check_gate_capacitance(table, printed, vdd, label):
    """Compare the summed table Cgg of all lengths with the gate capacitance read from an AC run."""
    measured = {}
    for line in printed.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "gate_capacitance":
            measured[float(fields[1])] = float(fields[2])
    vgs_column = tables.DEVICE_COLUMNS.index("vgs_v")
    cgg_column = tables.DEVICE_COLUMNS.index("cgg_ff_per_um")
    worst = 0.0
    for vgs in check_points(vdd):
        if vgs not in measured:
            raise RuntimeError(f"{label}: no AC gate capacitance printed at Vgs {vgs:g}")
        rows = np.abs(table[:, vgs_column] - vgs) < 1e-6
        if rows.sum() != len(tables.LENGTHS_UM):
            raise RuntimeError(f"{label}: Vgs {vgs:g} is not a point of every sweep")
        expected = table[rows, cgg_column].sum() * tables.SWEEP_WIDTH_UM * 1e-15
        error = abs(measured[vgs] / expected - 1)
        if error > CHECK_TOLERANCE:
            raise RuntimeError(f"{label}: AC gate capacitance at Vgs {vgs:g} is {error:.1%} off the table")
        worst = max(worst, error)
    return worst


def check_slope(derived, label):
    """Worst shortfall of the terminal gm/ID, from the slope of log(Id), against the model's gm/ID.

    The kit's series resistances pull the terminal value down at high current, so only a gross
    mismatch such as a misread vector fails here.
    """
    vgs = derived["vgs_v"]
    current = derived["id_ua_per_um"]
    terminal = np.gradient(np.log(current), vgs)
    inside = (current > 0.1) & (vgs > vgs[1]) & (vgs < vgs[-2])
    if not inside.any():
        raise RuntimeError(f"{label}: the current never exceeds 0.1 uA/um")
    ratio = terminal[inside] / derived["gm_id_per_v"][inside]
    if ratio.max() > 1.05 or ratio.min() < 0.7:
        raise RuntimeError(f"{label}: terminal gm/ID is {ratio.min():.2f} to {ratio.max():.2f} of the model's")
    return 1 - ratio.min()


def delay_deck(corner, cell):
    vdd = kit.CORNERS[corner].vdd
    edge = DELAY_EDGE_PS * 1e-12
    half = DELAY_PERIOD_NS * 1e-9 / 2
    lines = [f"{cell} fan-out-of-4 delay {corner}", kit.header(corner)]
    lines += [
        ".subckt inv a y vdd vss wn=1 wp=2",
        fet_line("xn", "y a vss vss", "nfet_01v8", "wn"),
        fet_line("xp", "y a vdd vdd", "pfet_01v8", "wp"),
        ".ends",
        ".subckt nand2 a b y vdd vss wn=1 wp=2",
        fet_line("xpa", "y a vdd vdd", "pfet_01v8", "wp"),
        fet_line("xpb", "y b vdd vdd", "pfet_01v8", "wp"),
        fet_line("xna", "y a stack vss", "nfet_01v8", "wn"),
        fet_line("xnb", "stack b vss vss", "nfet_01v8", "wn"),
        ".ends",
        f"vsupply vdd 0 {vdd:g}",
        f"vin in 0 pwl(0 0 {half / 4:g} 0 {half / 4 + edge:g} {vdd:g} {half * 1.25:g} {vdd:g} "
        f"{half * 1.25 + edge:g} 0)",
    ]

    # two fan-out-of-4 stages shape the edge
    # every load drives four more, so that its gate sees the Miller charge of a loaded output
    # loads are widened rather than given m, which ngspice ignores on a subcircuit of kit subcircuits
    vectors = []
    for k, (wn, ratio) in enumerate(delay_cases()):
        size = partial(cell_size, wn, ratio)
        lines += [
            f"xshape{k} in first{k} vdd 0 inv {size(1)}",
            f"xshapeload{k} first{k} firstload{k} vdd 0 inv {size(3)}",
            f"xshapeend{k} firstload{k} firstend{k} vdd 0 inv {size(12)}",
            f"xdrive{k} first{k} input{k} vdd 0 inv {size(1)}",
            f"xdriveload{k} input{k} driveload{k} vdd 0 inv {size(3)}",
            f"xdriveend{k} driveload{k} driveend{k} vdd 0 inv {size(12)}",
        ]
        if cell == "inv":
            lines.append(f"xcell{k} input{k} output{k} vdd 0 inv {size(1)}")
        elif cell == "nand2_a":
            lines.append(f"xcell{k} input{k} vdd output{k} vdd 0 nand2 {size(1)}")
        else:
            lines.append(f"xcell{k} vdd input{k} output{k} vdd 0 nand2 {size(1)}")
        lines += [
            f"xload{k} output{k} next{k} vdd 0 inv {size(4)}",
            f"xnextload{k} next{k} last{k} vdd 0 inv {size(16)}",
            f"xlastload{k} last{k} end{k} vdd 0 inv {size(64)}",
        ]
        vectors += [f"v(input{k})", f"v(output{k})"]
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"tran 1p {DELAY_PERIOD_NS * 1e-9:g} 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata delay.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def fet_line(name, nodes, device, width):
    area = f"{{{width}*{DIFFUSION_UM}}}"
    perimeter = f"{{2*({width}+{DIFFUSION_UM})}}"
    return (f"{name} {nodes} sky130_fd_pr__{device} w={{{width}}} l={DELAY_LENGTH_UM} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def cell_size(wn, ratio, times):
    return f"wn={wn * times:g} wp={wn * ratio * times:g}"


def delay_cases():
    return [(wn, ratio) for wn in tables.DELAY_WIDTHS_UM for ratio in tables.DELAY_RATIOS]


def sweep_delay(corner, cell, folder):
    deck, vectors = delay_deck(corner, cell)
    run_ngspice(deck, folder)
    time_s, waves = read_wrdata(folder / "delay.txt", vectors)
    vdd = kit.CORNERS[corner].vdd
    rows = []
    for k, (wn, ratio) in enumerate(delay_cases()):
        timing = tables.cell_delays(time_s, waves[f"v(input{k})"], waves[f"v(output{k})"], vdd)
        rows.append([cell, wn, ratio, wn * ratio] + [timing[name] for name in tables.DELAY_NUMBERS[3:]])
    return rows


def readme(corners, devices, seconds, shortfalls, capacitance_error):
    corner_rows = "\n".join(
        f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.res} | {c.vdd / 2:g} and {tables.LOW_VDS_V:g} |"
        for c in (kit.CORNERS[name] for name in corners))
    lengths = ", ".join(f"{length:g}" for length in tables.LENGTHS_UM)
    widths = ", ".join(f"{width:g}" for width in tables.DELAY_WIDTHS_UM)
    ratios = ", ".join(f"{ratio:g}" for ratio in tables.DELAY_RATIOS)
    return f"""# Sizing tables

These tables hold gm/ID and gate delay data for {", ".join(devices)} at the corners {", ".join(corners)}. They are made by `make sizing` (`python3 -m sizing.sweep --out build/sizing`) from ngspice runs on the combined SKY130 models of each corner, and are read with `python3 -m sizing.lookup --help`. The last run took {seconds:.0f} s.

## Device tables

Each file `<device>_<corner>.csv` is one DC sweep of a single-finger device with W = {tables.SWEEP_WIDTH_UM:g} um, source and bulk at ground, for every L in {lengths} um. Vgs runs from 0 to the corner's VDD in {tables.VGS_STEP_V * 1000:g} mV steps, at Vds = VDD/2 and at Vds = {tables.LOW_VDS_V:g} V. For pfet_01v8, Vgs and Vds are negative and the table gives their magnitudes. Every device carries junction areas and perimeters for {DIFFUSION_UM:g} um of contacted diffusion.

| column | unit | meaning |
|---|---|---|
| l_um | um | drawn channel length |
| vds_v | V | drain-source voltage magnitude |
| vgs_v | V | gate-source voltage magnitude at the terminals |
| id_ua_per_um | uA/um | drain current per um of W |
| gm_id_per_v | 1/V | gm/ID |
| gds_id_per_v | 1/V | gds/ID |
| gm_gds | | intrinsic gain gm/gds |
| cgg_ff_per_um | fF/um | gate capacitance per um of W, overlaps and fringe included |
| ft_ghz | GHz | gm / (2 pi Cgg) |
| vth_v | V | threshold voltage magnitude from the model |
| vdsat_v | V | saturation voltage magnitude from the model |

The values gm, gds, Cgg, Vth and Vdsat are the model's own operating-point values. Cgg is the sum of the model's cgg, cgso, cgdo and cgbo, because the model's cgg alone leaves out the overlap and fringe capacitance (about a third of the total at L = 0.15 um). Each sweep is followed by AC runs at Vgs = VDD/2 and Vgs = VDD that read the gate capacitance of all six lengths together from the gate current at {CHECK_FREQUENCY / 1e6:g} MHz. A run fails when that differs from the table by more than {CHECK_TOLERANCE:.0%}, and the largest difference in the last run was {capacitance_error:.1%}. The kit's subcircuit adds source and drain resistances, which drop about 10 mV of Vgs at 170 uA/um in nfet_01v8. The gm seen at the terminals is therefore lower than the table's at high current. The terminal gm/ID, taken from the slope of log(Id), was at most {shortfalls[False]:.0%} below the table at Vds = VDD/2 and {shortfalls[True]:.0%} below it at Vds = {tables.LOW_VDS_V:g} V in the last run, over every point above 0.1 uA/um. A sweep fails when the two differ by more than 30%, which catches a misread vector. A device much narrower than {tables.SWEEP_WIDTH_UM:g} um has a different threshold (the narrow-width effect), so its current per um should be checked in the block's own bench.

## Delay tables

Each file `delay_<corner>.csv` holds the fan-out-of-4 delay of a static inverter and a NAND2 built from nfet_01v8 and pfet_01v8 at L = {DELAY_LENGTH_UM:g} um, for Wn in {widths} um and Wp/Wn in {ratios}. The NAND2 uses Wn for both series nfets and Wp for both pfets. One transient run per cell and corner holds every size. The bench drives a {DELAY_EDGE_PS} ps ramp into two inverter stages of the same size, each with a fan-out of 4, so the cell sees the input edge of a real fan-out-of-4 stage. The cell drives an inverter four times its own width, and every load in the bench drives one four times wider again, so each gate sees the Miller charge of a loaded output.

| column | unit | meaning |
|---|---|---|
| cell | | inv, nand2_a (input next to the output, other input high) or nand2_b (input next to ground) |
| wn_um | um | nfet width |
| ratio | | Wp/Wn |
| wp_um | um | pfet width |
| tphl_ps | ps | input rising at VDD/2 to output falling at VDD/2 |
| tplh_ps | ps | input falling at VDD/2 to output rising at VDD/2 |
| in_rise_ps, in_fall_ps | ps | 20 to 80% transition time at the cell input |
| out_rise_ps, out_fall_ps | ps | 20 to 80% transition time at the cell output |

## Lookup

`python3 -m sizing.lookup nfet_01v8_lvt tt --l 0.15 --gm-id 12` prints one device point and `python3 -m sizing.lookup delay tt --wn 1 --ratio 2` prints the delay rows of one size. L, Vds, Wn and Wp/Wn must be values of the table (Vds defaults to VDD/2 of the corner). Between sweep points every column is interpolated linearly in gm/ID. Where a gm/ID value occurs more than once on a sweep, the point at the highest Vgs is taken, because pfet_01v8 at short L has a second hump in weak inversion at ss. A device, corner, table, L or gm/ID outside the tables is refused with a message and exit status 1.

## Corners

| corner | process | VDD (V) | temperature (C) | resistor and capacitor corner | Vds of the sweeps (V) |
|---|---|---|---|---|---|
{corner_rows}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.sweep",
                                     description="Build the gm/ID and delay tables from ngspice sweeps.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
    parser.add_argument("--devices", nargs="+", default=list(tables.DEVICES), choices=list(tables.DEVICES))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="ngspice processes at a time (default: one a core)")
    parser.add_argument("--work", type=Path, help="run folder, kept afterwards (default: a temporary one)")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        sys.exit("sizing: ngspice is not on the PATH")

    start = time.monotonic()
    work = args.work or Path(tempfile.mkdtemp(prefix="drupa4-sizing-"))
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        build(args, work, start)
    except (RuntimeError, tables.TableError) as error:
        sys.exit(f"sizing: {error} (runs kept in {work})")
    if args.work is None:
        shutil.rmtree(work)


def build(args, work, start):
    jobs = {}
    shortfalls = {False: 0.0, True: 0.0}
    capacitance_error = 0.0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for corner in args.corners:
            vdd = kit.CORNERS[corner].vdd
            for device in args.devices:
                for vds in (vdd / 2, tables.LOW_VDS_V):
                    folder = work / f"{device}_{corner}_vds{vds * 1000:.0f}"
                    jobs[(device, corner, vds)] = pool.submit(sweep_device, device, corner, vds, folder)
            for cell in tables.DELAY_CELLS:
                jobs[("delay", corner, cell)] = pool.submit(sweep_delay, corner, cell, work / f"{cell}_{corner}")

        results = {}
        for corner in args.corners:
            for device in args.devices:
                parts = []
                for key in [key for key in jobs if key[:2] == (device, corner)]:
                    table, shortfall, error = jobs[key].result()
                    parts.append(table)
                    low = key[2] == tables.LOW_VDS_V
                    shortfalls[low] = max(shortfalls[low], shortfall)
                    capacitance_error = max(capacitance_error, error)
                results[tables.device_path(args.out, device, corner)] = (tables.DEVICE_COLUMNS,
                                                                         np.vstack(parts).tolist())
            rows = [row for cell in tables.DELAY_CELLS for row in jobs[("delay", corner, cell)].result()]
            results[tables.delay_path(args.out, corner)] = (tables.DELAY_COLUMNS, rows)

    # tables are written only once every run has passed, so a failed build leaves the last good set
    for path, (columns, rows) in results.items():
        tables.write_table(path, columns, rows)

    seconds = time.monotonic() - start
    readme_path = args.out / "README.md"
    text = readme(args.corners, args.devices, seconds, shortfalls, capacitance_error)
    readme_path.with_suffix(".tmp").write_text(text)
    os.replace(readme_path.with_suffix(".tmp"), readme_path)
    print(f"sizing: {len(jobs)} ngspice runs in {seconds:.1f} s, tables in {args.out}")


if __name__ == "__main__":
    main()
