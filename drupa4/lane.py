"""Lane deck pieces and the reader of its waveform file."""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from drupa4 import cores, tdac, transmitter

LEAVES = ["rx_term", "ctle", "bias", "integ", "tdac", "dacbias", "strongarm", "srlatch",
          "decoder", "tspc", "demux4", "clkbuf"]
PARENTS = ["slicer", "quad"]
SLICERS = ["hi", "mid", "lo", "roam"]
# Launch of a symbol to the centre of its window at the CK pin, the same at every corner.
# make phase puts it at 1665 ps on the slicer-referred eyes of the blocks measured at tt, ss
# and ff on the steered integrator, each CTLE code on its own time axis, where the worst corner
# keeps the most margin among the delays within 45 ps of every corner's own best (1655, 1680 and
# 1627 ps); margins 17.0, 9.1 and 19.0 mV.
CLOCK_DELAY_LONG = 1665e-12
CLOCK_PERIOD = 1e-9
CLOCK_EDGE = 50e-12


@dataclass
class Codes:
    ctle: int
    thresholds: dict
    source: str
    sample_time: float = float("nan")

    def code(self, slicer, phase):
        """A channel's own code where one is given, else its slicer's, the roaming slicer following mid."""
        for key in (f"{slicer}_{phase}", slicer, "mid" if slicer == "roam" else None):
            if key in self.thresholds:
                return self.thresholds[key]
        raise KeyError(f"no code for slicer {slicer} in phase {phase}")


@dataclass
class Plan:
    start: float = 3e-9
    preamble: int = 32
    compared: int = 127
    latency: float = 10e-9
    clock_delay: float = 1.5e-9
    # A charge tolerance of 5 fC lets the truncation error set the step, short at the clock
    # edges and up to 20 ps between them. On the tt lane this matched a fixed 5 ps step within
    # 1.5 mV of eye height and 0.1% of energy, at about 30% less CPU time.
    method: str = "gear"
    # KLU repeated the SPARSE run's figures at tt with 2.4 times less analysis time, because
    # factoring the lane's matrix took longer than evaluating its devices
    solver: str = "klu"
    tstep: float = 1e-12
    maxstep: float = 20e-12
    chgtol: float = 5e-15
    # reltol 2e-3 took a quarter of the iterations off a short tt lane and kept the integrating
    # nodes within 1.1 mV of the run at 1e-3, where a larger trtol or trap moved them by 2 to 3 mV
    reltol: float = 2e-3
    symbols: np.ndarray = field(default=None, repr=False)

    def __post_init__(self):
        if self.method not in ("gear", "trap"):
            raise ValueError(f"integration method {self.method!r} is neither gear nor trap")
        if self.solver not in ("klu", "sparse"):
            raise ValueError(f"matrix solver {self.solver!r} is neither klu nor sparse")
        if not 0 < self.tstep <= self.maxstep:
            raise ValueError(f"tstep {self.tstep:g} and maxstep {self.maxstep:g} are not 0 < tstep <= maxstep")
        if self.chgtol is not None and not self.chgtol > 0:
            raise ValueError(f"chgtol {self.chgtol:g} is not positive")
        if not 0 < self.reltol <= 1e-2:
            raise ValueError(f"reltol {self.reltol:g} is not in (0, 0.01]")
        count = int(np.ceil((self.stop - self.start) / transmitter.UNIT_INTERVAL)) + 1
        self.symbols = transmitter.symbols(count)

    @property
    def stop(self):
        return self.start + (self.preamble + self.compared) * transmitter.UNIT_INTERVAL \
            + self.clock_delay + self.latency

    @property
    def window(self):
        """Integrating windows of the compared symbols, referred to the clock pins."""
        first = self.start + self.preamble * transmitter.UNIT_INTERVAL + self.clock_delay \
            - transmitter.UNIT_INTERVAL / 2
        return first, first + self.compared * transmitter.UNIT_INTERVAL

    @property
    def clock_start(self):
        """PULSE delay that puts a CK pin rising edge half a symbol before a window centre."""
        rising = self.start + self.clock_delay - transmitter.UNIT_INTERVAL / 2 - CLOCK_EDGE / 2
        return rising % CLOCK_PERIOD


def ctle_bits(value):
    if not 0 <= value < 16:
        raise ValueError(f"ctle code {value} does not fit 4 bits")
    return [(value >> i) & 1 for i in range(4)]


def afe_ports():
    ports = ["padp", "padn", "ck", "ckb", "iref", "short_en"] + [f"ctle{i}" for i in range(4)]
    for phase in "eo":
        for slicer in SLICERS:
            ports += tdac.port_names(f"{slicer}_{phase}_")
    ports += [f"data_e{i}" for i in range(8)] + [f"data_o{i}" for i in range(8)]
    return ports + ["err_e", "err_o", "clk250", "supply", "0"]


def pin_lines(clock_start):
    """Supply, reference current and the CK and CKB pins, each clock through 50 ohm from its first edge."""
    return ["", "* supply, reference and clock pins",
            "vvdd supply 0 {vdd}",
            "iiref 0 iref 20u",
            "riref iref 0 1meg",
            f"vck ck_drive 0 PULSE(0 {{vdd}} {clock_start:.6e} 50p 50p 450p 1n)",
            "rck ck_drive ck 50",
            f"vckb ckb_drive 0 PULSE(0 {{vdd}} {clock_start + CLOCK_PERIOD / 2:.6e} 50p 50p 450p 1n)",
            "rckb ckb_drive ckb 50"]


def afe_lines():
    ports = afe_ports()
    lines = ["", "* receiver", "xafe " + " ".join(ports[:10])]
    lines += ["+ " + " ".join(ports[i:i + 9]) for i in range(10, len(ports), 9)]
    return lines + ["+ rx_afe"]


def static_source(name, node, level):
    """A CMOS level from a bench source through 1 kohm."""
    value = "{vdd}" if level else "0"
    return [f"v{name} {node}_drive 0 {value}", f"r{name} {node}_drive {node} 1k"]


def pwl_lines(name, node, times, values):
    words = transmitter.pwl_text(times, values)[4:-1].split()
    pairs = [" ".join(words[i:i + 2]) for i in range(0, len(words), 2)]
    lines = [f"v{name} {node} 0 PWL("]
    for i in range(0, len(pairs), 6):
        lines.append("+ " + "  ".join(pairs[i:i + 6]))
    lines.append("+ )")
    return lines


def deck(plan, codes, header, netlist, includes, output):
    times, open_p, open_n = transmitter.waveform(plan.symbols, plan.start)
    lines = ["drupa4 lane, long channel, PRBS7 PAM4 through the channel into rx_afe",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]

    # ngspice 45 replaces a node named like a .param on an instance line of more than
    # about 100 nodes, which left rx_afe unpowered, so the supply node is not called vdd.
    # Both clock pins stay low until the first CK edge: a phase that integrates in the
    # operating point holds its DAC unit drains at ground, and its first reset kicks the
    # unit gate line by 70 mV, which takes some 200 ns to recover.
    lines += pin_lines(plan.clock_start) + ["", "* transmitter, coupling and channel"]
    lines += pwl_lines("txp", "txp", times, open_p)
    lines += pwl_lines("txn", "txn", times, open_n)
    source = f"{transmitter.SOURCE_OHMS:g}"
    lines += [f"rtxp txp txop {source}", f"rtxn txn txon {source}",
              "ccouplep txop chp 100n", "ccouplen txon chn 100n",
              "xchannel chp chn choutp choutn channel_long",
              "vsensep choutp padp 0", "vsensen choutn padn 0",
              "", "* codes"]
    lines += static_source("short", "short_en", 0)
    for i, bit in enumerate(ctle_bits(codes.ctle)):
        lines += static_source(f"ctle{i}", f"ctle{i}", bit)
    for phase in "eo":
        for slicer in SLICERS:
            levels = tdac.line_levels(codes.code(slicer, phase))
            for node, level in zip(tdac.port_names(f"{slicer}_{phase}_"), levels):
                lines += static_source(node, node, level)

    lines += afe_lines()

    names = {"ck": "v(ck)", "ckb": "v(ckb)", "ck_e": "v(xafe.ck_e)", "ck_o": "v(xafe.ck_o)", "clk250": "v(clk250)",
             "vdd": "v(supply)",
             "ctlep": "v(xafe.ctlep)", "ctlen": "v(xafe.ctlen)", "padp": "v(padp)", "padn": "v(padn)",
             "ipadp": "i(vsensep)", "ipadn": "i(vsensen)", "idd": "-i(vvdd)",
             "err_e": "v(err_e)", "err_o": "v(err_o)", "sa_e": "v(xafe.sa_e)",
             "intp_mid_e": "v(xafe.xquad_e.intp_mid)", "intn_mid_e": "v(xafe.xquad_e.intn_mid)",
             "intp_hi_e": "v(xafe.xquad_e.intp_hi)", "intn_hi_e": "v(xafe.xquad_e.intn_hi)"}
    for phase in "eo":
        for i in range(8):
            names[f"data_{phase}{i}"] = f"v(data_{phase}{i})"
    lines += ["", step_options(plan)] + save_lines(names.values())
    lines += [f".tran {plan.tstep:.3e} {plan.stop:.6e} 0 {plan.maxstep:.3e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"let {name} = {expression}" for name, expression in names.items()]
    lines += [f"wrdata {output} " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_options(plan):
    words = [".options", f"method={plan.method}", plan.solver]
    if plan.chgtol is not None:
        words.append(f"chgtol={plan.chgtol:.3e}")
    words.append(f"reltol={plan.reltol:.3e}")
    return " ".join(words)


def save_lines(expressions):
    """A .save of the vectors the written expressions use.

    Keeping every node took the tt lane at 5 ps steps to 3.3 GB, against 2.0 GB for the
    expanded netlist and models alone, and the written waveforms do not change.
    """
    vectors = []
    for expression in expressions:
        for vector in re.findall(r"[vi]\([^()]+\)", expression):
            if vector not in vectors:
                vectors.append(vector)
    if not vectors:
        raise ValueError("no vector to save")
    lines = [".save " + " ".join(vectors[:8])]
    lines += ["+ " + " ".join(vectors[i:i + 8]) for i in range(8, len(vectors), 8)]
    return lines


def run(deck_path, log_path):
    """Run one ngspice deck; any error line or missing output is a failure."""
    deck_path = Path(deck_path)
    result = cores.ngspice(deck_path.parent, deck_path.name, merged=True, memory_slot=True,
                            rank=cores.chain())
    Path(log_path).write_text(result.stdout)
    faults = [line for line in result.stdout.splitlines()
              if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or faults:
        detail = faults[0] if faults else f"exit status {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path}: {detail}")


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform data")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise ValueError(f"{path}: header does not start with time or repeats a name")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as fault:
        raise ValueError(f"{path}: unparsed value ({fault})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: value not finite")
    if not np.all(np.diff(rows[:, 0]) >= 0):
        raise ValueError(f"{path}: time is not monotonic")
    return {name: rows[:, i] for i, name in enumerate(names)}


def write_record(path, **record):
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_record(path):
    record = json.loads(Path(path).read_text())
    missing = {"run", "corner", "clock_delay", "ctle_code", "standins"} - set(record)
    if missing:
        raise ValueError(f"{path}: run record lacks {', '.join(sorted(missing))}")
    return record


def ctle_load(vdd_node="vdd"):
    """Lines that load a CTLE's outp and outn as rx_afe does, for the first-cut ac deck.

    The eight integrator inputs sit as at the start of a window, tails on and
    integrating nodes held at the supply, and the short switch is open.
    """
    lines = ["* rx_afe load on the ctle: eight integrator inputs, short switch, wire",
             "vloadck loadck 0 {vdd}", "vloadrst loadrst 0 0"]
    for k in range(8):
        lines.append(f"xload{k} outp outn loadp{k} loadn{k} loadck loadrst loadp{k} loadn{k} integ_bias "
                     f"{vdd_node} 0 integ")
    lines += ["xloadshortn outp 0 outn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              f"xloadshortp outp {vdd_node} outn {vdd_node} sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 "
              "pd=40.58 ps=40.58",
              "cloadwirep outp 0 30f", "cloadwiren outn 0 30f"]
    return "\n".join(lines) + "\n"
