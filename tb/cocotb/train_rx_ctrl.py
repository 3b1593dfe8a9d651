"""Bring-up and adaptation of rx_ctrl on one parameter set, sampled once a word clock from the start bit."""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge

from rx_ctrl_bench import PKG, Bench, parameter_set, unsigned_value


@cocotb.test()
async def train(dut):
    words = int(os.environ["RX_CTRL_WORDS"])
    parameters = parameter_set()
    bench = Bench(dut, parameters, seed=int(os.environ.get("RX_CTRL_SEED", "1")))
    await bench.start()

    # the write returns on the falling edge after the start bit was taken, which is sample 0
    await bench.write(PKG["AddrCtrl"], 1 << PKG["CtrlStart"])
    level = dut.u_seq.u_level
    trace = {"corner": parameters.corner, "route": parameters.route,
             "state": [], "ctle": [], "codes": [], "top": [], "bottom": []}
    for word in range(words):
        if word:
            await FallingEdge(dut.clk125_o)
        trace["state"].append(bench.state())
        trace["ctle"].append(unsigned_value(dut.ctle_code_o))
        trace["codes"].append(bench.codes().tolist())
        trace["top"].append(unsigned_value(level.top_o) / 16)
        trace["bottom"].append(unsigned_value(level.bottom_o) / 16)

    with open(os.environ["RX_CTRL_TRACE"], "w") as file:
        json.dump(trace, file)
