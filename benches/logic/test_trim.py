import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from daltwin import calibration as cal

MOST_NEGATIVE = -(1 << cal.COUNT_BITS)


@cocotb.test()
async def trim_every_count(dut):
    """The divider's trim against trim_from_count for every count difference the counter holds."""
    Clock(dut.clk, 20, unit="ns").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.difference.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1

    differences = list(range(MOST_NEGATIVE, MOST_NEGATIVE + 4)) + list(range(-4, cal.COUNT_LAST + 1))
    wrong = []
    for difference in differences:
        await FallingEdge(dut.clk)
        dut.difference.value = difference
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        for _ in range(12):
            if int(dut.done.value):
                break
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
        else:
            wrong.append((difference, "no done"))
            continue
        expected = cal.trim_from_count(difference)
        got = None if int(dut.fail.value) else int(dut.trim.value)
        if got != expected:
            wrong.append((difference, got, expected))

    assert not wrong, f"{len(wrong)} of {len(differences)} counts wrong, first {wrong[:8]}"
