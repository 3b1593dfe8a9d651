"""Drives rx_ctrl with the model's seeded front end: one load of eight UIs each clk250 period."""

import os
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from drupa4 import logic
from drupa4.model import frontend, latch

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = ROOT / "rtl" / "rx_ctrl_pkg.sv"
CHANNELS = ("hi_e", "mid_e", "lo_e", "err_e", "hi_o", "mid_o", "lo_o", "err_o")
LINE_PORTS = tuple(f"{kind}_{channel}_o" for channel in CHANNELS for kind in ("seg", "bin"))
UIS_PER_LOAD = 8
CUBIC_UNIT = 2.0 ** -30
CUBIC_BITS = 13


def package_constants(path=PACKAGE):
    """Register addresses, CTRL bits and state codes as rx_ctrl_pkg declares them."""
    text = Path(path).read_text()
    constants = {}
    for name, width, base, digits in re.findall(r"localparam\s+logic\s+\[\d+:0\]\s+(\w+)\s*=\s*(\d+)'([hd])(\w+);", text):
        constants[name] = int(digits, 16 if base == "h" else 10)
    for name, value in re.findall(r"localparam\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+);", text):
        constants[name] = int(value)
    for name, value in re.findall(r"\b(St\w+)\s*=\s*3'd(\d+)", text):
        constants[name] = int(value)
    needed = ("AddrCtrl", "AddrStatus", "AddrTrim0", "AddrCode0", "AddrPrbsErr", "StReset", "StAdapt", "StFail")
    missing = [name for name in needed if name not in constants]
    if missing:
        raise ValueError(f"{path} declares no {', '.join(missing)}")
    return constants


PKG = package_constants()


def parameter_set():
    path = os.environ.get("RX_CTRL_PARAMETERS")
    if not path:
        raise RuntimeError("RX_CTRL_PARAMETERS names no parameter set")
    return frontend.read(path)


def route_parameters(corner, route, folder=logic.CASES):
    """The parameter set of one corner and route in tests/cases."""
    found = [parameters for parameters in map(frontend.read, logic.parameter_sets(folder))
             if (parameters.corner, parameters.route) == (corner, route)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} parameter sets of {corner} {route} in {folder}, not one")
    return found[0]


def corner_parameters(corner, folder=logic.CASES):
    """A parameter set of the corner, for its DAC, which both routes must share."""
    long, short = (route_parameters(corner, route, folder) for route in ("long", "short"))
    if (long.lsb, long.zero, long.cubic) != (short.lsb, short.zero, short.cubic):
        raise ValueError(f"the parameter sets of corner {corner} differ in their DAC")
    return long


def cubic_register(cubic):
    """Signed CUBIC register value of a cubic term in 1/code^2."""
    value = int(round(cubic / CUBIC_UNIT))
    if not -(1 << CUBIC_BITS - 1) <= value < 1 << CUBIC_BITS - 1:
        raise ValueError(f"a cubic term of {cubic:g} does not fit the CUBIC register")
    return value


def expected_trim(offset, parameters):
    """Smallest code whose threshold lies at or above the offset: the trim search's answer."""
    codes = np.arange(latch.CODE_RANGE[0], latch.CODE_RANGE[1] + 1)
    above = codes[latch.threshold(codes, parameters.lsb, parameters.zero, parameters.cubic) >= offset]
    if above.size == 0:
        raise ValueError(f"no code reaches an offset of {offset:g} V")
    return int(above[0])


def bits(handle):
    """A signal's value as a string of 0 and 1; an unknown or high-impedance bit fails.

    The bench reads the 16 line registers every 4 ns, and a LogicArray costs about ten times
    the simulator's own string, so the string is read from the simulator object.
    """
    text = handle._handle.get_signal_val_binstr()
    if not text or text.strip("01"):
        raise AssertionError(f"{handle._name} is {text}")
    return text


def signed_value(handle):
    text = bits(handle)
    value = int(text, 2)
    return value - (1 << len(text)) if text[0] == "1" else value


def unsigned_value(handle):
    return int(bits(handle), 2)


class Bench:
    def __init__(self, dut, parameters, seed=1, symbols=None):
        self.dut = dut
        self.parameters = parameters
        self.frontend = frontend.FrontEnd(parameters, seed, symbols or frontend.prbs_symbols(7))
        self.flip_next = False
        self.state_words = {}
        self.top_inputs = None

        # handles are looked up once and lines decoded only when they change, because the drive
        # loop reads all 16 line registers every clk250 period
        self.line_handles = [(getattr(dut, f"seg_{name}_o"), getattr(dut, f"bin_{name}_o")) for name in CHANNELS]
        self.line_texts = [None] * len(CHANNELS)
        self.line_values = [None] * len(CHANNELS)
        self.line_codes = [None] * len(CHANNELS)
        self.inputs = (dut.data_e_i, dut.data_o_i, dut.err_e_i, dut.err_o_i)
        self.written = None

    async def start(self):
        dut = self.dut
        dut.rst_ni.value = 0
        for handle in self.inputs:
            handle.value = 0
        self.written = [0] * len(self.inputs)
        dut.reg_addr_i.value = 0
        dut.reg_write_i.value = 0
        dut.reg_wdata_i.value = 0
        Clock(dut.clk250_i, 4, unit="ns").start()
        cocotb.start_soon(self._drive())
        for _ in range(4):
            await RisingEdge(dut.clk250_i)
        await Timer(2, unit="ns")
        dut.rst_ni.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk125_o)

    def lines(self, channel):
        """Segment and binary lines of a channel as integers."""
        handles = self.line_handles[channel]
        texts = (handles[0]._handle.get_signal_val_binstr(), handles[1]._handle.get_signal_val_binstr())
        if texts != self.line_texts[channel]:
            values = (unsigned_value(handles[0]), unsigned_value(handles[1]))
            self.line_texts[channel], self.line_values[channel], self.line_codes[channel] = texts, values, None
        return self.line_values[channel]

    def code(self, channel):
        """The code that a channel's tdac applies from its lines."""
        lines = self.lines(channel)
        if self.line_codes[channel] is None:
            self.line_codes[channel] = logic.line_code(*lines)
        return self.line_codes[channel]

    def codes(self):
        return np.array([self.code(channel) for channel in range(len(CHANNELS))])

    async def _drive(self):
        dut = self.dut
        clock, ctle_code, short_en = dut.clk250_i, dut.ctle_code_o, dut.short_en_o
        while True:
            await RisingEdge(clock)
            await Timer(1, unit="ns")
            decisions = self.frontend.decide(self.codes(), unsigned_value(ctle_code),
                                             bool(unsigned_value(short_en)), UIS_PER_LOAD)

            msb, lsb = (bit.tolist() for bit in frontend.gray_bits(*decisions.decisions[:, :3].T))
            if self.flip_next:
                lsb[0] ^= 1
                self.flip_next = False
            bits = [(lsb[k] | msb[k] << 1) << (k // 2 * 2) for k in range(UIS_PER_LOAD)]
            values = (int(sum(bits[0::2])), int(sum(bits[1::2])),
                      int(decisions.decisions[UIS_PER_LOAD - 2, 3]), int(decisions.decisions[UIS_PER_LOAD - 1, 3]))

            # start and this loop are the inputs' only writers, so a value an input already holds is not written again
            for index, (handle, value) in enumerate(zip(self.inputs, values)):
                if value != self.written[index]:
                    handle.value = value
                    self.written[index] = value
            if self.top_inputs is not None and decisions.symbol[UIS_PER_LOAD - 2] == 3:
                self.top_inputs.append(float(decisions.slicer_input[UIS_PER_LOAD - 2]))

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk125_o)
        dut.reg_addr_i.value = address
        dut.reg_wdata_i.value = value & 0xFFFFFFFF
        dut.reg_write_i.value = 1
        await FallingEdge(dut.clk125_o)
        dut.reg_write_i.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk125_o)
        dut.reg_addr_i.value = address
        await Timer(1, unit="ns")
        return unsigned_value(dut.reg_rdata_o)

    async def read_signed(self, address):
        value = await self.read(address)
        return value - (1 << 32) if value >> 31 else value

    def state(self):
        return unsigned_value(self.dut.u_seq.state_q)

    async def run_until(self, states, limit):
        """Words until the sequencer is in one of states, at most limit."""
        for count in range(limit):
            state = self.state()
            if state in states:
                return count
            self.state_words[state] = self.state_words.get(state, 0) + 1
            await RisingEdge(self.dut.clk125_o)
        raise AssertionError(f"still in state {self.state()} after {limit} words")

    async def wait_words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk125_o)

    async def status(self):
        value = await self.read(PKG["AddrStatus"])
        return {"state": value & 7, "trained": value >> 3 & 1, "trim_flag": value >> 4 & 1,
                "timeout": value >> 5 & 1, "fail_state": value >> 8 & 7, "trim_error": value >> 16 & 0xFF}

    async def trims(self):
        return [await self.read_signed(PKG["AddrTrim0"] + 4 * channel) for channel in range(8)]
