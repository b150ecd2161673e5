# ----------------------------------------------------------------------------
# harness.py  -  clocks, VCO stand-in and sweep record for the testbench
# ----------------------------------------------------------------------------
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import (Event, FallingEdge, First, ReadOnly, RisingEdge,
                             Timer, ValueChange)

from benches.counter.bands import (REF_PERIOD_NS, div16_period_fs, expected_count,
                                   read_bands)

OUTPUTS = ("code_out", "busy", "done", "fail_missing", "fail_order", "fail_code")

# ----------------------------------------------------------------------------
# Thresholds from the band plan
# ----------------------------------------------------------------------------
# max_step   between the largest healthy first fall (251, ss_cold) and
#            twice the smallest (394, ff_cold)
# min_count  2.52 GHz at code 0
MAX_STEP  = 320
MIN_COUNT = 12900
RATIO     = 10


def band_table(corner):
    folder = Path(os.environ.get("BANDCHECK_BANDS", "tests/cases"))
    return read_bands(folder / f"bands_{corner}.csv")


def known(value):
    return set(str(value)) <= {"0", "1"}


@dataclass
class Sweep:
    busy_cycles: int = 0
    codes: list = field(default_factory=list)
    cycles_per_code: list = field(default_factory=list)
    counts: list = field(default_factory=list)


class Bench:
    def __init__(self, dut, frequencies=None):
        self.dut = dut
        self.frequencies = frequencies
        self.still = Event()
        self.window = int(dut.WINDOW.value)
        self.settle = int(dut.SETTLE.value)

    @property
    def sweep_cycles(self):
        return 16 * (self.settle + self.window + 1)

    # ------------------------------------------------------------------------
    # Clocks and reset
    # ------------------------------------------------------------------------
    async def power_up(self, code_in=0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.div16.value = 0
        dut.code_in.value = code_in
        dut.max_step.value = MAX_STEP
        dut.min_count.value = MIN_COUNT
        dut.ratio.value = RATIO
        await Timer(1, "ns")
        Clock(dut.ref_clk, int(REF_PERIOD_NS), "ns", impl="gpi").start(start_high=False)
        if self.frequencies is not None:
            cocotb.start_soon(self.follow_code())

        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        for _ in range(4):
            await FallingEdge(dut.ref_clk)

    async def follow_code(self):
        """div16 at f/16 of the band that code_out selects, until stopped."""
        dut = self.dut
        while not self.still.is_set():
            code = int(dut.code_out.value)
            clock = Clock(dut.div16, div16_period_fs(self.frequencies[code]), "fs",
                          impl="gpi")
            clock.start(start_high=False)
            await First(ValueChange(dut.code_out), self.still.wait())
            clock.stop()
        await Timer(1, "ps")
        dut.div16.value = 0

    # ------------------------------------------------------------------------
    # One sweep, cycle by cycle
    # ------------------------------------------------------------------------
    async def sweep(self, each_cycle=None):
        """Start a sweep and follow it, one rising edge of ref_clk at a time,
        until busy falls. each_cycle(cycle, code) runs at every falling edge
        while busy, and may drive the inputs."""
        dut = self.dut
        record = Sweep()
        await FallingEdge(dut.ref_clk)
        dut.start.value = 1
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert int(dut.busy.value) == 1, "busy did not rise at the edge that sampled start"
        assert int(dut.done.value) == 0, "done did not clear at start"

        while int(dut.busy.value) == 1:
            code = int(dut.code_out.value)
            if not record.codes or record.codes[-1] != code:
                if record.codes:
                    record.counts.append(int(dut.count.value))
                record.codes.append(code)
                record.cycles_per_code.append(0)
            record.cycles_per_code[-1] += 1
            record.busy_cycles += 1

            await FallingEdge(dut.ref_clk)
            if record.busy_cycles == 1:
                dut.start.value = 0
            if each_cycle is not None:
                each_cycle(record.busy_cycles, code)
            await RisingEdge(dut.ref_clk)
            await ReadOnly()

        record.counts.append(int(dut.count.value))
        return record

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------
    def check_sequence(self, record):
        per_code = self.settle + self.window + 1
        assert record.codes == list(range(16)), f"codes on code_out were {record.codes}"
        assert record.cycles_per_code == [per_code] * 16, \
            f"cycles per code were {record.cycles_per_code}, expected {per_code}"
        assert record.busy_cycles == self.sweep_cycles, \
            f"busy for {record.busy_cycles} cycles, expected {self.sweep_cycles}"

    def check_counts(self, record, frequencies):
        self.dut._log.info("counts %s", record.counts)
        assert len(record.counts) == len(frequencies), f"{len(record.counts)} counts"
        for code, (count, f_ghz) in enumerate(zip(record.counts, frequencies)):
            expected = expected_count(f_ghz, self.window)
            assert abs(count - expected) < 1, \
                f"code {code}: count {count}, expected {expected:.1f}"

    def check_result(self, missing, order, fail_code):
        dut = self.dut
        seen = {name: int(getattr(dut, name).value)
                for name in ("busy", "done", "fail_missing", "fail_order", "fail_code")}
        wanted = {"busy": 0, "done": 1, "fail_missing": int(missing),
                  "fail_order": int(order), "fail_code": fail_code}
        assert seen == wanted, f"outputs {seen}, expected {wanted}"

    async def check_held(self, missing, order, fail_code, cycles=32):
        """The result stays on the outputs after the sweep."""
        self.check_result(missing, order, fail_code)
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            self.check_result(missing, order, fail_code)
