# ----------------------------------------------------------------------------
# reset_tests.py  -  known outputs after reset and through a sweep
# ----------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches.counter.bands import REF_PERIOD_NS
from benches.counter.harness import (MAX_STEP, MIN_COUNT, OUTPUTS, RATIO, Bench,
                                     band_table, known)


def unknown_outputs(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS
            if not known(getattr(dut, name).value)}


@cocotb.test()
async def reset(dut):
    # Inputs are driven but every flop starts unknown. Reset alone, with no
    # clock edge yet, must set every output.
    dut.rst_n.value = 1
    dut.start.value = 0
    dut.div16.value = 0
    dut.code_in.value = 6
    dut.max_step.value = MAX_STEP
    dut.min_count.value = MIN_COUNT
    dut.ratio.value = RATIO
    await Timer(5, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    await ReadOnly()
    assert not unknown_outputs(dut), f"unknown after reset: {unknown_outputs(dut)}"

    # clocks run in reset, then a whole sweep
    bench = Bench(dut, band_table("tt"))
    await Timer(1, "ns")
    Clock(dut.ref_clk, int(REF_PERIOD_NS), "ns", impl="gpi").start(start_high=False)
    cocotb.start_soon(bench.follow_code())
    for _ in range(8):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert not unknown_outputs(dut), f"unknown in reset: {unknown_outputs(dut)}"
    # start is taken from the third edge after reset, once the reset
    # synchroniser has let go
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert not unknown_outputs(dut), f"unknown leaving reset: {unknown_outputs(dut)}"

    unknown = []

    def watch(cycle, code):
        if not unknown and unknown_outputs(dut):
            unknown.append((cycle, unknown_outputs(dut)))

    record = await bench.sweep(each_cycle=watch)
    assert not unknown, f"unknown during the sweep: {unknown}"
    bench.check_sequence(record)
    bench.check_result(missing=False, order=False, fail_code=0)

    # reset in the middle of a second sweep clears it at once
    await FallingEdge(dut.ref_clk)
    dut.start.value = 1
    await FallingEdge(dut.ref_clk)
    dut.start.value = 0
    for _ in range(3 * (bench.settle + bench.window + 1)):
        await RisingEdge(dut.ref_clk)
    await Timer(7, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    await ReadOnly()
    assert not unknown_outputs(dut), f"unknown after reset: {unknown_outputs(dut)}"
    seen = {name: int(getattr(dut, name).value) for name in OUTPUTS}
    wanted = {"code_out": 6, "busy": 0, "done": 0, "fail_missing": 0, "fail_order": 0,
              "fail_code": 0}
    assert seen == wanted, f"outputs in reset {seen}, expected {wanted}"
