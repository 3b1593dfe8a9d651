"""Saturation margin of the integrator devices at the end of the window, at its two hardest settings."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drupa4 import slicer_deck as bench  # noqa: E402

INTEG = bench.inner("c", "xinteg")
DEVICES = {
    "inp": (f"{INTEG}.xinp", "nfet_01v8_lvt"),
    "inn": (f"{INTEG}.xinn", "nfet_01v8_lvt"),
    "tailp": (f"{INTEG}.xtailp", "nfet_01v8"),
    "tailn": (f"{INTEG}.xtailn", "nfet_01v8"),
    "cascodep": (f"{INTEG}.xcasp", "nfet_01v8"),
    "cascoden": (f"{INTEG}.xcasn", "nfet_01v8"),
}
NODES = (bench.inner("c", "intp"), bench.inner("c", "intn"))
JUDGED = tuple(DEVICES)
TOP_LEVEL = 0.4
# The dac cascodes' margin at ff still moved by 0.54 mV from the fifth to the sixth window with the
# quad's channel and the wider tdac pass devices, so the bench reads the tenth, where every margin
# moves by less than 0.2 mV a window.
CYCLES = 10
SETTLE_LIMIT = 0.5e-3
CORNERS = bench.CORNERS + tuple(bench.kit.CROSSED)


def parameter(device, model, name):
    path, _ = DEVICES[device]
    return f"@m.{path}.msky130_fd_pr__{model}[{name}]"


def settings(vdd):
    """Top DAC code with the input at its threshold, and the top outer level with a code just below it."""
    top_level_code = round(TOP_LEVEL / bench.lsb(vdd) - 0.5)
    return {"topcode": (255, bench.guess(255, vdd)), "toplevel": (top_level_code, TOP_LEVEL)}


def signoff_corner(environment):
    """The corner signoff runs, as a crossed corner when its temperature is the other end of the range."""
    name = environment.get("SIGNOFF_CORNER", "tt")
    if name not in bench.CORNERS:
        raise bench.BenchError(f"no corner {name}")
    base = bench.kit.corner_named(name)
    temperature = float(environment.get("SIGNOFF_TEMP", base.temp))
    supply = float(environment.get("SIGNOFF_VDD", base.vdd))
    if (temperature, supply) == (base.temp, base.vdd):
        return name
    for crossed in CORNERS[len(bench.CORNERS):]:
        corner = bench.kit.corner_named(crossed)
        if (corner.process, corner.temp, corner.vdd, corner.res, corner.cap) == \
                (name, temperature, supply, base.res, base.cap):
            return crossed
    raise bench.BenchError(f"no crossed corner for {name} at {temperature} C and {supply} V")


def worst(margins):
    """Name and value of the smallest judged margin; a judged device with no margin is an error."""
    missing = [device for device in JUDGED if device not in margins]
    if missing:
        raise bench.BenchError(f"no margin for {', '.join(missing)}")
    name = min(JUDGED, key=lambda device: margins[device])
    return name, margins[name]


def drift(margins, earlier):
    """Device and size of the largest change of a margin from the window before; a missing device is an error."""
    missing = [device for device in DEVICES if device not in margins or device not in earlier]
    if missing:
        raise bench.BenchError(f"no margin for {', '.join(missing)}")
    name = max(DEVICES, key=lambda device: abs(margins[device] - earlier[device]))
    return name, abs(margins[name] - earlier[name])


def settled(margins, earlier, limit=SETTLE_LIMIT):
    """Largest change of a margin over the last window, which must stay within limit."""
    device, change = drift(margins, earlier)
    if change > limit:
        raise bench.BenchError(f"the margin of {device} still moves by {change * 1e3:.2f} mV from one window "
                               f"to the next after {CYCLES} windows")
    return device, change


def margins(corner, folder, name, code, level):
    vdd = bench.vdd_of(corner)
    windows = {"": CYCLES - 1, "_before": CYCLES - 2}
    saves, measures = [], []
    for device, (_, model) in DEVICES.items():
        for quantity in ("vds", "vdsat"):
            vector = parameter(device, model, quantity)
            saves.append(vector)
            for suffix, window in windows.items():
                probe = bench.window_end(window) - bench.EDGE / 2 - 5e-12
                measures.append(f"meas tran {device}_{quantity}{suffix} find {vector} at={probe:.6g}")
    end = bench.window_end(CYCLES - 1)
    measures += [f"meas tran node_{side} find v({node}) at={end:.6g}" for side, node in zip("pn", NODES)]
    body = "\n".join([
        bench.step_options(),
        bench.bias_lines(corner, folder),
        bench.unit_lines({0}),
        bench.clock_lines(vdd, CYCLES),
        bench.input_lines(corner, [level]),
        bench.code_lines(corner, "c", [code]),
        bench.quad_lines("c", 0),
        bench.partner_lines(corner),
    ])
    control = "\n".join([
        "save " + " ".join(saves) + f" v({NODES[0]}) v({NODES[1]})",
        bench.transient(end + 0.1e-9),
        *measures,
    ])
    names = [f"{device}_{quantity}{suffix}" for device in DEVICES for quantity in ("vds", "vdsat")
             for suffix in windows] + ["node_p", "node_n"]
    values = bench.figures(bench.run(bench.deck(corner, f"integrator operating point, {name}", body, control),
                                     folder, name), names)
    result, earlier = ({device: values[f"{device}_vds{suffix}"] - values[f"{device}_vdsat{suffix}"]
                        for device in DEVICES} for suffix in windows)
    _, change = settled(result, earlier)
    droop = vdd - 0.5 * (values["node_p"] + values["node_n"])
    return result, droop, change


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS)
    arguments = parser.parse_args(argv)
    corner = arguments.corner or signoff_corner(os.environ)
    folder = bench.scratch(f"integ_op_{corner}")
    lowest = None
    for name, (code, level) in settings(bench.vdd_of(corner)).items():
        result, droop, change = margins(corner, folder, name, code, level)
        print(f"{name}_code = {code}")
        print(f"{name}_input_mv = {level * 1e3:.1f}")
        for device in JUDGED:
            print(f"{name}_margin_{device}_mv = {result[device] * 1e3:.1f}")
        print(f"{name}_droop_mv = {droop * 1e3:.1f}")
        print(f"{name}_drift_mv = {change * 1e3:.3f}")
        device, margin = worst(result)
        if lowest is None or margin < lowest[1]:
            lowest = (f"{name}_{device}", margin)
    print(f"margin_min_mv = {lowest[1] * 1e3:.1f}")
    print(f"worst margin: {lowest[0]}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
