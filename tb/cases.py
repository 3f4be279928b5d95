import cocotb
from cocotb.triggers import ReadOnly, Timer

from .bench import (
    ACQUIRE, AUTO_RECAL, BAND, BAND_OVERRIDE, BIAS, CAL_DONE_BIT, CHECK, CTRL, ENABLE, ERROR_BIT, FAIL,
    FF_COLD_PARAMS, LOCKED, LOL_BIT, OFF, OUTPUTS, PRESET, RATIO, REF_PERIOD_PS, SEARCH, STATE_NAMES, STATUS,
    Bench, make_plant, result_folder, unknown_bits,
)

LOCK_LIMIT = 1500              # cycles from enable to LOCKED
SEARCH_TO_CHECK = 50 + 3 * 40  # entry wait and three trial counts


# RESET
@cocotb.test()
async def reset_outputs(dut):
    """Every output known while reset is held and after its release, with div_clk idle."""
    unknown = 0
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0

    async def count(where):
        nonlocal unknown
        await ReadOnly()
        for name in OUTPUTS:
            bits = unknown_bits(getattr(dut, name).value)
            if bits:
                dut._log.error(f"{where}: {name} = {getattr(dut, name).value}")
            unknown += bits

    # Asserted before any clock edge
    await Timer(1, unit="ns")
    await count("reset, no clock")

    for cycle in range(6):
        await Timer(REF_PERIOD_PS // 2, unit="ps")
        dut.ref_clk.value = 1
        if cycle == 3:
            await Timer(REF_PERIOD_PS // 8, unit="ps")
            dut.rst_n.value = 1
        await Timer(REF_PERIOD_PS // 4, unit="ps")
        await count(f"cycle {cycle}")
        await Timer(REF_PERIOD_PS // 8, unit="ps")
        dut.ref_clk.value = 0

    for address in range(4):
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        await count(f"address {address}")
        await Timer(1, unit="ns")

    (result_folder() / "unknown_outputs").write_text(f"{unknown}\n")
    assert unknown == 0, f"{unknown} unknown output bits after reset"


# COLD START
async def lock_from_cold(dut, ratio, params=None):
    plant = make_plant(params) if params else make_plant()
    bench = Bench(dut, plant)
    await bench.start()
    await bench.write(RATIO, ratio)
    await bench.write(CTRL, ENABLE)
    locked_at = await bench.until_state(LOCKED, LOCK_LIMIT)
    dut._log.info(f"ratio {ratio}: {bench.visits()}")
    dut._log.info(f"locked {bench.microseconds_since_reset(locked_at):.2f} us after reset")
    return bench, locked_at


def lock_case(ratio):
    async def case(dut):
        bench, locked_at = await lock_from_cold(dut, ratio)
        await bench.cycles(20 * 32)
        names = [name for name, _, _ in bench.visits()]
        assert names == ["OFF", "BIAS", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], names
        assert bench.history[-1].state == LOCKED, "lock not held for 20 windows"
        status = await bench.read(STATUS)
        assert status & CAL_DONE_BIT and not status & LOL_BIT, f"STATUS {status:#x}"
        bench.assert_clean()
    case.__name__ = case.__qualname__ = f"lock_ratio_{ratio}"
    case.__doc__ = f"Cold start to LOCKED at ratio {ratio}, typical parameters"
    return cocotb.test()(case)


for _ratio in range(4, 9):
    globals()[f"lock_ratio_{_ratio}"] = lock_case(_ratio)
