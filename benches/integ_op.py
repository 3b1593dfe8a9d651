"""Saturation margin of the integrator devices at the end of the window, at its two hardest settings."""

import argparse
import sys

import slicer_deck as bench

DEVICES = {
    "inp": ("xcinteg.xinp", "nfet_01v8_lvt"),
    "inn": ("xcinteg.xinn", "nfet_01v8_lvt"),
    "tailp": ("xcinteg.xtailp", "nfet_01v8"),
    "tailn": ("xcinteg.xtailn", "nfet_01v8"),
    "cascodep": ("xcinteg.xcasp", "nfet_01v8"),
    "cascoden": ("xcinteg.xcasn", "nfet_01v8"),
    "unit8": ("xctdac.xunit8", "nfet_01v8"),
    "unit0": ("xctdac.xunit0", "nfet_01v8"),
}
TOP_LEVEL = 0.4


def parameter(device, model, name):
    path, _ = DEVICES[device]
    return f"@m.{path}.msky130_fd_pr__{model}[{name}]"


def settings(vdd):
    """Top DAC code with the input at its threshold, and the top outer level with a code just below it."""
    top_level_code = round(TOP_LEVEL / (0.3 * vdd / 255.5) - 0.5)
    return {"topcode": (255, bench.guess(255, vdd)), "toplevel": (top_level_code, TOP_LEVEL)}


def margins(corner, folder, name, code, level):
    vdd = bench.vdd_of(corner)
    cycles = 14
    probe = bench.window_end(cycles - 1) - bench.EDGE / 2 - 5e-12
    saves, measures = [], []
    for device, (_, model) in DEVICES.items():
        for quantity in ("vds", "vdsat"):
            vector = parameter(device, model, quantity)
            saves.append(vector)
            measures.append(f"meas tran {device}_{quantity} find {vector} at={probe:.6g}")
    end = bench.window_end(cycles - 1)
    measures += [f"meas tran node_p find v(cintp) at={end:.6g}", f"meas tran node_n find v(cintn) at={end:.6g}"]
    body = "\n".join([
        bench.bias_lines(corner, folder),
        bench.unit_lines({0}),
        bench.clock_lines(vdd, cycles),
        bench.input_lines(corner, [level]),
        bench.code_lines(corner, "c", [code]),
        bench.channel_lines("c", 0),
        bench.partner_lines(corner),
    ])
    control = "\n".join([
        "save " + " ".join(saves) + " v(cintp) v(cintn)",
        f"tran 2p {bench.window_end(cycles - 1) + 0.1e-9:.6g}",
        *measures,
    ])
    names = [f"{device}_{quantity}" for device in DEVICES for quantity in ("vds", "vdsat")] + ["node_p", "node_n"]
    values = bench.figures(bench.run(bench.deck(corner, f"integrator operating point, {name}", body, control),
                                     folder, name), names)
    result = {device: values[f"{device}_vds"] - values[f"{device}_vdsat"] for device in DEVICES}
    droop = vdd - 0.5 * (values["node_p"] + values["node_n"])
    return result, droop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=bench.CORNERS, default="tt")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    folder = bench.scratch(f"integ_op_{corner}")
    worst = None
    for name, (code, level) in settings(bench.vdd_of(corner)).items():
        result, droop = margins(corner, folder, name, code, level)
        print(f"{name}_code = {code}")
        print(f"{name}_input_mv = {level * 1e3:.1f}")
        for device, margin in result.items():
            print(f"{name}_margin_{device}_mv = {margin * 1e3:.1f}")
        print(f"{name}_droop_mv = {droop * 1e3:.1f}")
        lowest = min(result, key=result.get)
        if worst is None or result[lowest] < worst[1]:
            worst = (f"{name}_{lowest}", result[lowest])
    print(f"margin_min_mv = {worst[1] * 1e3:.1f}")
    print(f"worst margin: {worst[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
