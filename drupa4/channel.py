"""ngspice runs of the board channels: ac insertion and the transient of one symbol."""

import contextlib
import re
import tempfile
from pathlib import Path

import numpy as np

from drupa4 import cores

ROOT = Path(__file__).resolve().parents[1]
ROUTES = ("short", "long")
END_OHMS = 50.0


def netlist(route):
    if route not in ROUTES:
        raise ValueError(f"unknown channel route {route!r}")
    path = ROOT / "channel" / f"{route}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make channel")
    return path


def run_ngspice(deck, folder, name="run"):
    """Run one deck in batch mode in folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = cores.ngspice(folder, f"{name}.sp")
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "failed" in line]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or output[-2000:]
        raise RuntimeError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}):\n{detail}")
    return output


def read_columns(path, columns):
    """Numbers written by wrdata, checked for shape."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {path}")
    if path.stat().st_size == 0:
        raise ValueError(f"{path} is empty")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {columns} finite columns, found shape {table.shape}")
    return table


def read_complex(path):
    table = read_columns(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def ends(route):
    """The route with 50 ohm at each of its four ends, sources left to the caller."""
    return "\n".join([
        f".include {netlist(route)}",
        f"xchannel txp txn outp outn channel_{route}",
        f"rsourcep srcp txp {END_OHMS:g}",
        f"rsourcen srcn txn {END_OHMS:g}",
        f"rloadp outp 0 {END_OHMS:g}",
        f"rloadn outn 0 {END_OHMS:g}",
    ])


def ac_response(route, start, stop, points, sweep="lin", folder=None):
    """Differential insertion (Sdd21) of a route, 50 ohm at each of the four ends.

    The two sources give 2 V of differential EMF, so the differential output
    voltage is Sdd21 itself.
    """
    deck = "\n".join([
        f"channel_{route} ac",
        ends(route),
        "vsourcep srcp 0 dc 0 ac 1",
        "vsourcen srcn 0 dc 0 ac -1",
        ".control",
        f"ac {sweep} {points} {start:g} {stop:g}",
        "let insertion = v(outp) - v(outn)",
        "wrdata insertion.txt insertion",
        ".endc",
        ".end",
        "",
    ])
    with _workspace(folder) as work:
        (Path(work) / "insertion.txt").unlink(missing_ok=True)
        run_ngspice(deck, work, f"{route}_ac")
        return read_complex(Path(work) / "insertion.txt")


def pulse_transient(route, width=500e-12, edge=60e-12, stop=12e-9, step=0.5e-12, folder=None):
    """Differential output for one trapezoidal symbol of unit height launched at t = 0."""
    shape = f"pwl(0 0 {edge:g} 1 {width:g} 1 {width + edge:g} 0)"
    negative = f"pwl(0 0 {edge:g} -1 {width:g} -1 {width + edge:g} 0)"
    deck = "\n".join([
        f"channel_{route} pulse",
        ends(route),
        f"vsourcep srcp 0 {shape}",
        f"vsourcen srcn 0 {negative}",
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "linearize v(outp) v(outn)",
        "let output = v(outp) - v(outn)",
        "wrdata pulse.txt output",
        ".endc",
        ".end",
        "",
    ])
    with _workspace(folder) as work:
        (Path(work) / "pulse.txt").unlink(missing_ok=True)
        run_ngspice(deck, work, f"{route}_pulse")
        table = read_columns(Path(work) / "pulse.txt", 2)
        return table[:, 0], table[:, 1]


def _workspace(folder):
    if folder is None:
        return tempfile.TemporaryDirectory(prefix="drupa4-channel-")
    return contextlib.nullcontext(str(folder))
