# ----------------------------------------------------------------------------
# sweep_tests.py  -  band-check sweeps against the model's band tables
# ----------------------------------------------------------------------------
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches.counter.bands import with_gap, with_swap
from benches.counter.harness import Bench, band_table

CORNERS = ["tt", "ss_cold", "ff_cold"]


# ----------------------------------------------------------------------------
# Healthy and faulty banks
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def good_bank(dut, corner):
    frequencies = band_table(corner)
    bench = Bench(dut, frequencies)
    await bench.power_up()
    record = await bench.sweep()
    bench.check_sequence(record)
    bench.check_counts(record, frequencies)
    await bench.check_held(missing=False, order=False, fail_code=0)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, code=[1, 14])
async def gap(dut, corner, code):
    frequencies = with_gap(band_table(corner), code)
    bench = Bench(dut, frequencies)
    await bench.power_up()
    record = await bench.sweep()
    bench.check_sequence(record)
    bench.check_counts(record, frequencies)
    await bench.check_held(missing=True, order=False, fail_code=code)


@cocotb.test()
async def reversed_pair(dut):
    # Code 7 then counts two steps below code 6 and fails the ratio, so the
    # pair is flagged first as missing and then, at code 8, out of order.
    frequencies = with_swap(band_table("tt"), 7)
    bench = Bench(dut, frequencies)
    await bench.power_up()
    record = await bench.sweep()
    bench.check_sequence(record)
    bench.check_counts(record, frequencies)
    await bench.check_held(missing=True, order=True, fail_code=7)


# ----------------------------------------------------------------------------
# Missing div16
# ----------------------------------------------------------------------------
@cocotb.test()
async def dead_vco(dut):
    bench = Bench(dut, frequencies=None)
    await bench.power_up()
    record = await bench.sweep()
    bench.check_sequence(record)
    assert record.counts == [0] * 16, f"counts of a still div16 were {record.counts}"
    await bench.check_held(missing=True, order=True, fail_code=0)


@cocotb.test()
async def div16_stops(dut):
    # Stopped halfway through code 5's window: code 5 reads half a count,
    # code 6 none and code 7 none again, which does not fall.
    frequencies = band_table("tt")
    bench = Bench(dut, frequencies)
    await bench.power_up()
    stop_at = 5 * (bench.settle + bench.window + 1) + bench.settle + bench.window // 2

    def stop(cycle, code):
        if cycle == stop_at:
            bench.still.set()

    record = await bench.sweep(each_cycle=stop)
    bench.check_sequence(record)
    assert record.counts[6:] == [0] * 10, f"counts after div16 stopped were {record.counts}"
    await bench.check_held(missing=True, order=True, fail_code=5)


# ----------------------------------------------------------------------------
# Start while busy
# ----------------------------------------------------------------------------
@cocotb.test()
async def start_while_busy(dut):
    frequencies = band_table("tt")
    bench = Bench(dut, frequencies)
    await bench.power_up()
    per_code = bench.settle + bench.window + 1
    pulse_at = 3 * per_code + 100
    hold_from = 14 * per_code

    def press(cycle, code):
        if cycle == pulse_at:
            dut.start.value = 1
        elif cycle == pulse_at + 1:
            dut.start.value = 0
        elif cycle == hold_from:
            dut.start.value = 1

    record = await bench.sweep(each_cycle=press)
    bench.check_sequence(record)
    await bench.check_held(missing=False, order=False, fail_code=0, cycles=64)

    # start still high from inside the sweep starts nothing; a new rise does
    await FallingEdge(dut.ref_clk)
    dut.start.value = 0
    await FallingEdge(dut.ref_clk)
    dut.start.value = 1
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    assert int(dut.busy.value) == 1, "a new rise of start after the sweep did not start one"
    assert int(dut.done.value) == 0, "done did not clear at the new start"


# ----------------------------------------------------------------------------
# Code hand-over
# ----------------------------------------------------------------------------
async def check_passes(dut, values):
    for value in values:
        await FallingEdge(dut.ref_clk)
        dut.code_in.value = value
        await Timer(1, "ns")
        await ReadOnly()
        assert int(dut.code_out.value) == value, \
            f"code_out {int(dut.code_out.value)} with code_in {value} and busy low"


@cocotb.test()
async def code_handover(dut):
    frequencies = band_table("tt")
    bench = Bench(dut, frequencies)
    await bench.power_up(code_in=9)
    await check_passes(dut, [9, 3, 15, 0, 12, 6])

    # the PLL's code keeps moving while busy, and code_out is read at every
    # edge of the sweep
    pll_codes = [11, 2, 14, 7, 0, 5]

    def change(cycle, code):
        if cycle % 997 == 0:
            dut.code_in.value = pll_codes[(cycle // 997) % len(pll_codes)]

    record = await bench.sweep(each_cycle=change)
    bench.check_sequence(record)
    await bench.check_held(missing=False, order=False, fail_code=0)
    await check_passes(dut, [4, 13, 1, 8])
