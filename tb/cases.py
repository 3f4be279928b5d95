import cocotb
from cocotb.triggers import ReadOnly, Timer

from model.params import load
from model.predict import search_band

from .bench import (
    ACQUIRE, AUTO_RECAL, BAND, BAND_OVERRIDE, BIAS, CAL_DONE_BIT, CAL_FAIL_BIT, CHECK, CTRL, ENABLE, ERROR_BIT, FAIL,
    FF_COLD_PARAMS, LOCKED, LOCKED_BIT, LOL_BIT, OFF, OUTPUTS, PRESET, RATIO, REF_PERIOD_PS, REGULATE, REGULATED_BIT,
    SEARCH, STATE_NAMES, STATE_PINS, STATUS, TT_PARAMS, Bench, make_plant, result_folder, unknown_bits,
)

LOCK_LIMIT = 1500              # cycles from enable to LOCKED
REFERENCE_HZ = 25e6
SEARCH_TO_CHECK = 50 + 3 * 40  # entry wait and three trial counts


# RESET
@cocotb.test()
async def reset_outputs(dut):
    """Every output known while reset is held, after its release and after a reset asserted between clock edges"""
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

    async def clock(cycles, release_at=None):
        for cycle in range(cycles):
            await Timer(REF_PERIOD_PS // 2, unit="ps")
            dut.ref_clk.value = 1
            await Timer(REF_PERIOD_PS // 8, unit="ps")
            if cycle == release_at:
                dut.rst_n.value = 1
            await Timer(REF_PERIOD_PS // 4, unit="ps")
            await count(f"cycle {cycle}")
            await Timer(REF_PERIOD_PS // 8, unit="ps")
            dut.ref_clk.value = 0

    # Asserted before any clock edge
    await Timer(1, unit="ns")
    await count("reset, no clock")
    await clock(6, release_at=3)
    for address in range(4):
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        await count(f"address {address}")
        await Timer(1, unit="ns")

    # Reset asserted in BIAS, half a cycle from any clock edge
    dut.reg_addr.value = CTRL
    dut.reg_wdata.value = ENABLE
    dut.reg_we.value = 1
    await clock(1)
    dut.reg_we.value = 0
    await clock(4)
    in_bias = str(dut.en.value) == "1" and str(dut.preset.value) == "1"
    await Timer(REF_PERIOD_PS // 4, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await count("reset asserted in BIAS")
    cleared = str(dut.en.value) == "0" and str(dut.preset.value) == "0"

    (result_folder() / "unknown_outputs").write_text(f"{unknown}\n")
    assert unknown == 0, f"{unknown} unknown output bits after reset"
    assert in_bias, "BIAS not reached"
    assert cleared, "en or preset still high with reset asserted"


# HELPERS
async def started(dut, plant=None):
    bench = Bench(dut, plant or make_plant())
    await bench.start()
    return bench


async def lock_from_cold(dut, ratio, params=None, control=ENABLE, plant=None):
    bench = await started(dut, plant or (make_plant(params) if params else None))
    await bench.write(RATIO, ratio)
    await bench.write(CTRL, control)
    locked_at = await bench.until_state(LOCKED, LOCK_LIMIT)
    dut._log.info(f"ratio {ratio}: {bench.visits()}")
    dut._log.info(f"locked {bench.microseconds_since_reset(locked_at):.2f} us after reset")
    return bench, locked_at


async def hold_lock(bench, windows):
    start = len(bench.history)
    await bench.cycles(windows * 32)
    states = {cycle.state for cycle in bench.history[start:]}
    assert states == {LOCKED}, f"lock not held for {windows} windows: {bench.visits(start)}"


def visited(bench, start=0):
    return [name for name, _, _ in bench.visits(start)]


def assert_short_acquire(bench, start=0):
    """The last ACQUIRE before LOCKED took the four windows of the shortest lock."""
    acquire = [length for name, _, length in bench.visits(start) if name == "ACQUIRE"]
    assert acquire and acquire[-1] == 4 * 32, f"ACQUIRE took {acquire} cycles"


def centre_frequency(params, band, ratio_code=7, cycles=150):
    """Divided-clock rate times N with preset on, over the last 100 cycles of a fresh model."""
    plant = make_plant(params) if params else make_plant()
    edges = 0
    for cycle in range(cycles):
        count = len(plant.cycle(True, band, ratio_code, True, False))
        if cycle >= cycles - 100:
            edges += count
    return edges * (ratio_code + 1) / (100 * REF_PERIOD_PS * 1e-12)


class SteadyEdges:
    """Div edges at a fixed fractional offset from the reference rate (negative is slow), with nothing pulling back."""

    def __init__(self, after_ps, offset):
        self.period_ps = REF_PERIOD_PS / (1 + offset)
        self.next_ps = after_ps + self.period_ps

    def __call__(self, now_ps):
        edges = []
        while self.next_ps < now_ps + REF_PERIOD_PS:
            if self.next_ps >= now_ps:
                edges.append(round(self.next_ps))
            self.next_ps += self.period_ps
        return edges


def name_case(function, name, doc):
    function.__name__ = function.__qualname__ = name
    function.__doc__ = doc
    return cocotb.test()(function)


# COLD START
def lock_case(ratio):
    async def case(dut):
        bench, locked_at = await lock_from_cold(dut, ratio)
        await hold_lock(bench, 20)
        assert visited(bench) == ["OFF", "BIAS", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], bench.visits()
        assert_short_acquire(bench)
        predicted = search_band(load(TT_PARAMS), ratio * REFERENCE_HZ)
        assert bench.history[-1].band == predicted, f"code {bench.history[-1].band}, model predicts {predicted}"
        status = await bench.read(STATUS)
        assert status & CAL_DONE_BIT and not status & LOL_BIT, f"STATUS {status:#x}"
        bench.assert_clean()
    return name_case(case, f"lock_ratio_{ratio}", f"Cold start to LOCKED at ratio {ratio}, typical parameters")


for _ratio in range(4, 9):
    globals()[f"lock_ratio_{_ratio}"] = lock_case(_ratio)


# TARGET OUTSIDE EVERY BAND
async def unreachable(dut, ratio, band, factor):
    """The model scaled so that N times 25 MHz is factor times the centre of band."""
    centre = centre_frequency(None, band)
    scale = ratio * REFERENCE_HZ / (factor * centre)
    dut._log.info(f"band {band} centre {centre / 1e6:.1f} MHz, model scaled by {scale:.3f}")
    bench = await started(dut, make_plant(scale=scale))
    await bench.write(RATIO, ratio)
    await bench.write(CTRL, ENABLE)
    failed_at = await bench.until_state(FAIL, LOCK_LIMIT)
    await bench.cycles(100)
    dut._log.info(f"{bench.visits()}")
    assert visited(bench) == ["OFF", "BIAS", "SEARCH", "CHECK", "FAIL"], bench.visits()
    assert bench.history[-1].band == band, f"ended at code {bench.history[-1].band}"
    status = await bench.read(STATUS)
    assert status & CAL_FAIL_BIT and not status & CAL_DONE_BIT, f"STATUS {status:#x}"
    bench.assert_clean()


@cocotb.test()
async def target_above_bands(dut):
    """200 MHz is 1.35 times the centre of band 0: the search ends at code 0 and CHECK fails"""
    await unreachable(dut, 8, 0, 1.35)


@cocotb.test()
async def target_below_bands(dut):
    """100 MHz is the centre of band 7 over 1.35: the search ends at code 7 and CHECK fails"""
    await unreachable(dut, 4, 7, 1 / 1.35)


# LOSS OF LOCK
@cocotb.test()
async def lol_frequency_low(dut):
    """Div 2 % low in LOCKED: no window is off by 2, the accumulated difference sets lol"""
    bench, locked_at = await lock_from_cold(dut, 8)
    await hold_lock(bench, 4)
    band = bench.history[-1].band

    start = len(bench.history)
    bench.edge_source = SteadyEdges(bench.last_edge_ps, -0.02)
    lost_at = await bench.until(lambda cycle: cycle.status & LOL_BIT, 6 * 32, "STATUS.lol")
    assert bench.history[lost_at].state == PRESET, bench.visits(start)
    dut._log.info(f"lol {lost_at - start} cycles after the oscillator fell 2 % low")

    bench.edge_source = None
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["LOCKED", "PRESET", "ACQUIRE", "LOCKED"], bench.visits(start)
    assert bench.history[-1].band == band
    assert bench.history[-1].status & LOL_BIT, "lol is not sticky"
    await bench.write(STATUS, LOL_BIT)
    assert not await bench.read(STATUS) & LOL_BIT, "lol not cleared by writing 1"
    bench.assert_clean()


@cocotb.test()
async def recal_search(dut):
    """With auto_recal a loss of lock re-enters SEARCH, which waits 50 cycles with preset on first"""
    bench, locked_at = await lock_from_cold(dut, 6, control=ENABLE | AUTO_RECAL)
    await hold_lock(bench, 4)
    band = bench.history[-1].band

    start = len(bench.history)
    bench.edge_source = SteadyEdges(bench.last_edge_ps, -0.02)
    search_at = await bench.until_state(SEARCH, 6 * 32)
    bench.edge_source = None
    assert bench.history[-1].status & LOL_BIT
    check_at = await bench.until_state(CHECK, SEARCH_TO_CHECK + 10)
    assert check_at - search_at == SEARCH_TO_CHECK, f"SEARCH took {check_at - search_at} cycles"

    # The first trial code stays on the pins through the wait and its own count.
    first = bench.history[search_at:search_at + 50 + 40]
    assert all(cycle.band == 4 and cycle.preset for cycle in first), "band or preset moved during the wait"

    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["LOCKED", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], bench.visits(start)

    # Near a band edge the two CHECK counts can tie at one search and not at the other.
    assert abs(bench.history[-1].band - band) <= 1, f"code {bench.history[-1].band} after recalibration, {band} before"
    bench.assert_clean()


# REGISTER WRITES
@cocotb.test()
async def writes_before_search(dut):
    """RATIO before enable, RATIO and BAND in BIAS and BAND in SEARCH only update; a new RATIO in ACQUIRE restarts SEARCH"""
    bench = await started(dut)
    await bench.write(RATIO, 5)
    assert bench.history[-1].state == OFF and bench.history[-1].ratio == 4
    assert await bench.read(RATIO) == 5

    await bench.write(CTRL, ENABLE)
    bias_at = await bench.until_state(BIAS, 5)
    await bench.cycles(10)
    await bench.write(RATIO, 6)
    await bench.write(BAND, 3)
    search_at = await bench.until_state(SEARCH, 60)
    assert search_at - bias_at == 50, f"BIAS took {search_at - bias_at} cycles"
    assert await bench.read(BAND) == 3

    # With the override clear a BAND write in the second trial leaves the search alone.
    await bench.cycles(100)
    await bench.write(BAND, 2)
    check_at = await bench.until_state(CHECK, SEARCH_TO_CHECK)
    assert check_at - search_at == SEARCH_TO_CHECK, f"CHECK {check_at - search_at} cycles after SEARCH began"
    assert await bench.read(BAND) == 2

    # A new RATIO in ACQUIRE restarts.
    await bench.until_state(ACQUIRE, 100)
    await bench.cycles(5)
    start = len(bench.history)
    await bench.write(RATIO, 7)
    assert bench.history[-1].state == SEARCH, bench.visits(start)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["ACQUIRE", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], bench.visits(start)
    assert await bench.read(RATIO) == 7 and bench.history[-1].ratio == 6
    bench.assert_clean()


@cocotb.test()
async def enable_cleared(dut):
    """Clearing CTRL.enable in every state returns to OFF with en, preset and pump off"""
    bench = await started(dut)
    await bench.write(RATIO, 8)
    targets = [BIAS, SEARCH, CHECK, ACQUIRE, LOCKED]
    band = None
    for target in targets + [PRESET, FAIL]:
        control = ENABLE
        if target == PRESET:
            await bench.write(BAND, band)
            control = ENABLE | BAND_OVERRIDE
        if target == FAIL:
            bench.plant = make_plant(scale=0.6)
        await bench.write(CTRL, control)
        await bench.until_state(target, LOCK_LIMIT)
        await bench.cycles(3)
        if target == LOCKED:
            band = bench.history[-1].band
        await bench.write(CTRL, 0)
        assert bench.history[-1].state == OFF, f"{STATE_NAMES[target]}: {bench.visits(len(bench.history) - 5)}"
        await bench.cycles(10)
        assert bench.history[-1].state == OFF
        assert sum(cycle.edges for cycle in bench.history[-10:]) == 0, "div edges with en low"
        dut._log.info(f"{STATE_NAMES[target]} to OFF at cycle {bench.history[-1].index}")
    bench.assert_clean()


# BAND OVERRIDE
@cocotb.test()
async def band_override(dut):
    """Override skips the search; an unreachable code ends in FAIL, and a good one written next locks"""
    bench, locked_at = await lock_from_cold(dut, 8)
    band = bench.history[-1].band
    await bench.write(CTRL, 0)
    await bench.write(BAND, band)

    start = len(bench.history)
    await bench.write(CTRL, ENABLE | BAND_OVERRIDE)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start)
    assert [name for name, _, _ in runs] == ["OFF", "BIAS", "PRESET", "ACQUIRE", "LOCKED"], runs
    assert runs[2][2] == 50, f"preset step of {runs[2][2]} cycles"
    assert all(cycle.band == band for cycle in bench.history[runs[2][1]:])

    # Code 7 cannot reach 200 MHz.
    start = len(bench.history)
    await bench.write(BAND, 7)
    await bench.until_state(FAIL, 16 * 32 + 16 * 50 + 50)
    dut._log.info(f"code 7: {bench.visits(start)}")
    assert bench.history[-1].band == 7
    acquire = sum(length for name, _, length in bench.visits(start) if name == "ACQUIRE")
    assert acquire == 16 * 32, f"{acquire} cycles in ACQUIRE before FAIL"

    start = len(bench.history)
    await bench.write(BAND, band)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start - 1)
    dut._log.info(f"code {band} after FAIL: {runs}")
    assert [name for name, _, _ in runs] == ["FAIL", "PRESET", "ACQUIRE", "LOCKED"], runs
    assert runs[1][2] == 50, f"preset step of {runs[1][2]} cycles"
    bench.assert_clean()


# REFUSED RATIO
@cocotb.test()
async def ratio_refused(dut):
    """RATIO outside 4 to 8 is refused and sets STATUS.error, in OFF and in SEARCH without a restart"""
    bench = await started(dut)
    for value in (3, 9, 0, 255):
        await bench.write(RATIO, value)
        assert await bench.read(RATIO) == 8, f"RATIO took {value}"
        assert await bench.read(STATUS) & ERROR_BIT, f"no error after {value}"
        await bench.write(STATUS, ERROR_BIT)
        assert not await bench.read(STATUS) & ERROR_BIT, "error not cleared by writing 1"
    assert bench.history[-1].ratio == 7

    await bench.write(CTRL, ENABLE)
    search_at = await bench.until_state(SEARCH, 60)
    await bench.cycles(70)
    await bench.write(RATIO, 12)
    assert await bench.read(STATUS) & ERROR_BIT, "no error after 12"
    check_at = await bench.until_state(CHECK, SEARCH_TO_CHECK)
    assert check_at - search_at == SEARCH_TO_CHECK, "the refused write restarted SEARCH"

    await bench.until_state(ACQUIRE, 100)
    await bench.write(RATIO, 5)
    assert bench.history[-1].state == SEARCH, "a good RATIO write in ACQUIRE did not restart SEARCH"
    assert await bench.read(STATUS) & ERROR_BIT, "error is not sticky"
    await bench.until_state(LOCKED, LOCK_LIMIT)
    assert bench.history[-1].ratio == 4
    bench.assert_clean()


# ACQUISITION RULE
@cocotb.test()
async def acquire_one_fast(dut):
    """Div one count fast in every window from ACQUIRE on: each window is within 1, the run sum is not, and ACQUIRE fails"""
    bench = await started(dut)
    await bench.write(CTRL, ENABLE)
    acquire_at = await bench.until_state(ACQUIRE, LOCK_LIMIT)
    bench.edge_source = SteadyEdges(bench.last_edge_ps, 1 / 32)
    await bench.until_state(FAIL, 16 * 32 + 10)
    await bench.cycles(40)

    runs = bench.visits(acquire_at)
    dut._log.info(f"{runs}")
    assert [name for name, _, _ in runs] == ["ACQUIRE", "FAIL"], runs
    assert runs[0][2] == 16 * 32, f"{runs[0][2]} cycles in ACQUIRE before FAIL"

    # The first window still holds the model's edges of the synchroniser's lag.
    counts = [sum(cycle.edges for cycle in bench.history[start:start + 32])
              for start in range(acquire_at + 32, acquire_at + 16 * 32, 32)]
    assert set(counts) == {33}, f"window counts {counts}"
    status = await bench.read(STATUS)
    assert status & CAL_FAIL_BIT and not status & LOL_BIT, f"STATUS {status:#x}"
    bench.assert_clean()


# MODE CHANGES IN LOCKED
def neighbour(band):
    return band + 1 if band < 7 else band - 1


@cocotb.test()
async def override_in_locked(dut):
    """BAND with the override clear changes no pin; setting the override or a new override code restarts at PRESET,
    the same code does not, and clearing the override restarts SEARCH"""
    bench, locked_at = await lock_from_cold(dut, 8)
    band = bench.history[-1].band

    start = len(bench.history)
    await bench.write(BAND, neighbour(band))
    await hold_lock(bench, 4)
    assert all(cycle.band == band for cycle in bench.history[start:]), "band pins moved"
    assert await bench.read(BAND) == neighbour(band)
    await bench.write(BAND, band)
    await hold_lock(bench, 1)

    # Override set
    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE | BAND_OVERRIDE)
    assert bench.history[-1].state == PRESET, bench.visits(start)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start)
    assert [name for name, _, _ in runs] == ["LOCKED", "PRESET", "ACQUIRE", "LOCKED"], runs
    assert runs[1][2] == 50, f"preset step of {runs[1][2]} cycles"
    assert all(cycle.band == band for cycle in bench.history[start:])

    await bench.write(BAND, band)
    await hold_lock(bench, 4)

    # New override code, and the locked code written back in the preset step
    start = bench.history[-1].index
    await bench.write(BAND, neighbour(band))
    assert bench.history[-1].state == PRESET and bench.history[-1].band == neighbour(band), bench.visits(start)
    await bench.cycles(20)
    await bench.write(BAND, band)
    back_at = bench.history[-1].index
    assert bench.history[back_at].band == band
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["LOCKED", "PRESET", "ACQUIRE", "LOCKED"], bench.visits(start)
    preset = [cycle for cycle in bench.history[back_at:] if cycle.state == PRESET]
    assert len(preset) == 50, f"preset step of {len(preset)} cycles after the second code"

    # Override cleared
    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE)
    assert bench.history[-1].state == SEARCH, bench.visits(start)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start)
    dut._log.info(f"override cleared: {runs}, code {bench.history[-1].band}, {band} before")
    assert [name for name, _, _ in runs] == ["LOCKED", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], runs
    assert runs[1][2] == SEARCH_TO_CHECK, f"SEARCH took {runs[1][2]} cycles"
    assert abs(bench.history[-1].band - band) <= 1, f"code {bench.history[-1].band} after the search, {band} before"

    # A restart asked for by a write is no loss of lock.
    assert not await bench.read(STATUS) & LOL_BIT, "lol set by a write"
    bench.assert_clean()


@cocotb.test()
async def override_recal(dut):
    """With the override and auto_recal set, a loss of lock keeps the override code and goes through PRESET"""
    bench, locked_at = await lock_from_cold(dut, 8)
    band = bench.history[-1].band
    await bench.write(BAND, band)
    await bench.write(CTRL, ENABLE | AUTO_RECAL | BAND_OVERRIDE)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)

    start = len(bench.history)
    bench.edge_source = SteadyEdges(bench.last_edge_ps, -0.02)
    lost_at = await bench.until(lambda cycle: cycle.status & LOL_BIT, 6 * 32, "STATUS.lol")
    assert bench.history[lost_at].state == PRESET, bench.visits(start)
    bench.edge_source = None
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["LOCKED", "PRESET", "ACQUIRE", "LOCKED"], bench.visits(start)
    assert all(cycle.band == band for cycle in bench.history[start:]), "the override code was not kept"
    bench.assert_clean()


@cocotb.test()
async def ratio_write_locked(dut):
    """In LOCKED a RATIO write of the ratio in use changes nothing, and a new ratio restarts the search"""
    bench, locked_at = await lock_from_cold(dut, 8)
    await bench.write(RATIO, 8)
    await hold_lock(bench, 4)

    start = bench.history[-1].index
    await bench.write(RATIO, 5)
    assert bench.history[-1].state == SEARCH, bench.visits(start)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["LOCKED", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], bench.visits(start)
    assert bench.history[-1].ratio == 4
    predicted = search_band(load(TT_PARAMS), 5 * REFERENCE_HZ)
    dut._log.info(f"ratio 5: {bench.visits(start)}, code {bench.history[-1].band}, model predicts {predicted}")
    assert abs(bench.history[-1].band - predicted) <= 1, f"code {bench.history[-1].band}, model predicts {predicted}"
    assert not await bench.read(STATUS) & LOL_BIT, "lol set by a write"
    bench.assert_clean()


# WRITES IN FAIL
@cocotb.test()
async def fail_writes(dut):
    """In FAIL the ratio in use written again retries, a BAND write with the override clear leaves FAIL as it is,
    and a CTRL write that keeps enable set starts the search again"""
    bench = await started(dut, make_plant(scale=0.6))
    await bench.write(CTRL, ENABLE)
    await bench.until_state(FAIL, LOCK_LIMIT)
    await bench.cycles(10)

    start = bench.history[-1].index
    await bench.write(RATIO, 8)
    assert bench.history[-1].state == SEARCH, bench.visits(start)
    await bench.until_state(FAIL, LOCK_LIMIT)
    assert visited(bench, start) == ["FAIL", "SEARCH", "CHECK", "FAIL"], bench.visits(start)

    start = len(bench.history)
    await bench.write(BAND, 3)
    await bench.cycles(64)
    assert visited(bench, start) == ["FAIL"], bench.visits(start)

    bench.plant = make_plant()
    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE)
    assert bench.history[-1].state == SEARCH, bench.visits(start)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["FAIL", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], bench.visits(start)
    predicted = search_band(load(TT_PARAMS), 8 * REFERENCE_HZ)
    assert bench.history[-1].band == predicted, f"code {bench.history[-1].band}, model predicts {predicted}"
    status = await bench.read(STATUS)
    assert status & CAL_DONE_BIT and not status & CAL_FAIL_BIT, f"STATUS {status:#x}"
    bench.assert_clean()


# RESET IN A RUN
@cocotb.test()
async def reset_in_search(dut):
    """Reset in SEARCH with div running on: en and preset fall at once, registers return to their reset values, OFF
    holds while div runs, and a new start locks"""
    bench = await started(dut)
    await bench.write(RATIO, 6)
    await bench.write(CTRL, ENABLE)
    await bench.until_state(SEARCH, 60)
    await bench.cycles(70)

    # Div edges go on whatever en does, as from a core that is slow to stop.
    bench.edge_source = SteadyEdges(bench.last_edge_ps, 0.05)
    await bench.cycles(5)
    await bench.assert_reset()
    await Timer(1, unit="ns")
    await ReadOnly()
    pins = [str(getattr(dut, name).value) for name in ("en", "preset", "cp_en")]
    state = str(dut.state.value)
    await Timer(1, unit="ns")
    assert pins == ["0", "0", "0"], f"en, preset, cp_en = {pins} with reset asserted"
    assert int(state, 2) == OFF, f"state {state} with reset asserted"

    await bench.cycles(10)
    await bench.release_reset()
    released = len(bench.history)
    await bench.cycles(20)
    assert visited(bench, released) == ["OFF"], bench.visits(released)
    assert sum(cycle.edges for cycle in bench.history[released:]) > 0, "div stopped"
    registers = [await bench.read(address) for address in (CTRL, RATIO, BAND, STATUS)]
    assert registers == [0, 8, 0, 0], f"CTRL, RATIO, BAND, STATUS = {registers} after reset"

    bench.edge_source = None
    start = len(bench.history)
    await bench.write(RATIO, 6)
    await bench.write(CTRL, ENABLE)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["OFF", "BIAS", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], bench.visits(start)
    assert_short_acquire(bench, start)
    predicted = search_band(load(TT_PARAMS), 6 * REFERENCE_HZ)
    assert bench.history[-1].band == predicted, f"code {bench.history[-1].band}, model predicts {predicted}"
    bench.assert_clean()


# FAST COLD CORNER
@cocotb.test()
async def ff_cold_ratio_4(dut):
    """Ratio 4 with the ff_cold parameters: the search ends at code 7, CHECK stops there and the loop locks"""
    bench, locked_at = await lock_from_cold(dut, 4, params=FF_COLD_PARAMS)
    await hold_lock(bench, 20)
    assert bench.history[-1].band == 7, f"code {bench.history[-1].band}"
    assert search_band(load(FF_COLD_PARAMS), 4 * REFERENCE_HZ) == 7, "the model predicts another code"
    check = [cycle for cycle in bench.history if cycle.state == CHECK]
    assert len(check) == 40, f"CHECK took {len(check)} cycles at code 7"
    assert_short_acquire(bench)
    bench.assert_clean()


# DIV EDGES STOPPING
async def stall(bench, cycles):
    bench.stalled = True
    await bench.cycles(cycles)
    bench.stalled = False


@cocotb.test()
async def div_stops_acquire(dut):
    """The core stops for 60 cycles in ACQUIRE, auto_recal clear and then set: preset step, ACQUIRE, LOCKED"""
    bench = await started(dut)
    for control in (ENABLE, ENABLE | AUTO_RECAL):
        await bench.write(CTRL, control)
        if control & AUTO_RECAL:
            await bench.write(RATIO, 7)
        acquire_at = await bench.until_state(ACQUIRE, LOCK_LIMIT)
        await bench.cycles(5)
        await stall(bench, 60)
        await bench.until_state(LOCKED, LOCK_LIMIT)
        await hold_lock(bench, 4)
        runs = bench.visits(acquire_at)
        dut._log.info(f"CTRL {control}: {runs}")
        assert [name for name, _, _ in runs] == ["ACQUIRE", "PRESET", "ACQUIRE", "LOCKED"], runs
        assert runs[0][2] == 64 and runs[1][2] == 50, runs
        assert not bench.history[-1].status & LOL_BIT, "lol set outside LOCKED"
    bench.assert_clean()


@cocotb.test()
async def div_stops_locked(dut):
    """The core stops for 60 cycles in LOCKED with auto_recal clear: lol, preset step, LOCKED again"""
    bench, locked_at = await lock_from_cold(dut, 8)
    await hold_lock(bench, 2)
    start = len(bench.history)
    await stall(bench, 60)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start)
    dut._log.info(f"{runs}")
    assert [name for name, _, _ in runs] == ["LOCKED", "PRESET", "ACQUIRE", "LOCKED"], runs
    assert runs[1][2] == 50, runs
    assert bench.history[-1].status & LOL_BIT
    bench.assert_clean()


@cocotb.test()
async def div_stops_for_good(dut):
    """The core never restarts: preset steps do not reset the window count, so ACQUIRE ends in FAIL"""
    bench = await started(dut)
    await bench.write(CTRL, ENABLE)
    acquire_at = await bench.until_state(ACQUIRE, LOCK_LIMIT)
    bench.stalled = True
    await bench.until_state(FAIL, 16 * 32 + 16 * 50)
    runs = bench.visits(acquire_at)
    dut._log.info(f"{runs}")
    acquire = sum(length for name, _, length in runs if name == "ACQUIRE")
    assert acquire == 16 * 32, f"{acquire} cycles in ACQUIRE before FAIL"
    bench.assert_clean()


# REGULATED MODE
# Core frequency in regulated mode over bypass at the same band and alpha, extracted core at tt, clean-clone CI run of
# commit fda1eb3: the supply bench's regulated runs gave 214.19 MHz at code 0 and 174.75 MHz at code 1 with alpha 0.5,
# where the osc bench's bypass runs gave 222.92 and 180.79 MHz, 3.9 and 3.3 % slower.
REGULATED_SCALE = 0.965
LOCK_TIME_CYCLES = 750         # 30 us of reference


def regulated_plant(scale=1.0):
    return make_plant(scale=scale, regulated_scale=REGULATED_SCALE)


def regulated_band(ratio):
    return search_band(load(TT_PARAMS), ratio * REFERENCE_HZ / REGULATED_SCALE)


async def assert_mode(bench, state, regulate):
    """The last cycle's state and pins, and STATUS.regulated read on the bus next."""
    cycle = bench.history[-1]
    assert cycle.state == state, f"{cycle.name} for {STATE_NAMES[state]}: {bench.visits(max(0, cycle.index - 4))}"
    pins = (cycle.en, cycle.preset, cycle.cp_en, cycle.regulate)
    assert pins == STATE_PINS[state] + (regulate,), f"en, preset, cp_en, regulate = {pins} in {cycle.name}"
    status = await bench.read(STATUS)
    assert bool(status & REGULATED_BIT) == bool(regulate), f"STATUS {status:#x} with regulate {regulate}"


async def relocks(bench, start, path, band, regulate):
    """LOCKED within the lock limit through the given states from start, held for four windows, at band and in the
    given mode."""
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == path, bench.visits(start)
    assert bench.history[-1].band == band, f"code {bench.history[-1].band}, model {band}"
    await assert_mode(bench, LOCKED, regulate)


@cocotb.test()
async def regulate_reset(dut):
    """regulate and STATUS.regulated are 0 after reset, and reset in regulated mode clears them at once"""
    bench = await started(dut)
    await assert_mode(bench, OFF, 0)
    assert await bench.read(CTRL) == 0

    await bench.write(CTRL, ENABLE | REGULATE)
    await bench.until_state(SEARCH, 60)
    await assert_mode(bench, SEARCH, 1)
    assert await bench.read(CTRL) == ENABLE | REGULATE

    await bench.assert_reset()
    await Timer(1, unit="ns")
    await ReadOnly()
    pin, status = int(dut.regulate.value), int(dut.status.value)
    await Timer(1, unit="ns")
    assert pin == 0 and not status & REGULATED_BIT, f"regulate {pin}, STATUS {status:#x} with reset asserted"

    await bench.cycles(5)
    await bench.release_reset()
    await assert_mode(bench, OFF, 0)
    registers = [await bench.read(address) for address in (CTRL, STATUS)]
    assert registers == [0, 0], f"CTRL, STATUS = {registers} after reset"
    bench.assert_clean()


@cocotb.test()
async def regulate_in_off(dut):
    """regulate written in OFF moves only its pin and STATUS.regulated, and enable then locks in regulated mode"""
    bench = await started(dut, regulated_plant())
    await bench.write(CTRL, REGULATE)
    await assert_mode(bench, OFF, 1)
    await bench.write(CTRL, 0)
    await assert_mode(bench, OFF, 0)
    await bench.write(CTRL, REGULATE)
    await bench.cycles(10)
    await assert_mode(bench, OFF, 1)
    assert sum(cycle.edges for cycle in bench.history[-10:]) == 0, "div edges with en low"

    start = len(bench.history)
    await bench.write(CTRL, ENABLE | REGULATE)
    await relocks(bench, start, ["OFF", "BIAS", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], regulated_band(8), 1)
    assert_short_acquire(bench, start)

    await bench.write(CTRL, REGULATE)
    await assert_mode(bench, OFF, 1)
    bench.assert_clean()


@cocotb.test()
async def regulate_in_bias(dut):
    """regulate set, cleared and set again in BIAS changes its pin at once and leaves the 50 cycles of BIAS alone"""
    bench = await started(dut, regulated_plant())
    await bench.write(CTRL, ENABLE)
    bias_at = await bench.until_state(BIAS, 5)
    await bench.cycles(10)
    for control, regulate in ((ENABLE | REGULATE, 1), (ENABLE, 0), (ENABLE | REGULATE, 1)):
        await bench.write(CTRL, control)
        await assert_mode(bench, BIAS, regulate)
    search_at = await bench.until_state(SEARCH, 60)
    assert search_at - bias_at == 50, f"BIAS took {search_at - bias_at} cycles"

    await relocks(bench, 0, ["OFF", "BIAS", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], regulated_band(8), 1)
    bench.assert_clean()


@cocotb.test()
async def regulate_in_search(dut):
    """regulate set in the second search trial restarts SEARCH at code 4 with its wait, and the loop locks regulated"""
    bench = await started(dut, regulated_plant())
    await bench.write(RATIO, 6)
    await bench.write(CTRL, ENABLE)
    await bench.until_state(SEARCH, 60)
    await bench.cycles(100)

    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE | REGULATE)
    restart_at = bench.history[-1].index
    assert bench.history[-1].band == 4, f"code {bench.history[-1].band} at the restart"
    await assert_mode(bench, SEARCH, 1)
    check_at = await bench.until_state(CHECK, SEARCH_TO_CHECK + 10)
    assert check_at - restart_at == SEARCH_TO_CHECK, f"CHECK {check_at - restart_at} cycles after the restart"

    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench, start) == ["SEARCH", "CHECK", "ACQUIRE", "LOCKED"], bench.visits(start)
    assert bench.history[-1].band == regulated_band(6), f"code {bench.history[-1].band}, model {regulated_band(6)}"
    await assert_mode(bench, LOCKED, 1)
    assert not await bench.read(STATUS) & LOL_BIT, "lol set by a write"
    bench.assert_clean()


@cocotb.test()
async def regulate_in_check(dut):
    """regulate cleared in CHECK restarts SEARCH, and the loop locks in bypass at the model's code"""
    bench = await started(dut, regulated_plant())
    await bench.write(CTRL, ENABLE | REGULATE)
    await bench.until_state(CHECK, LOCK_LIMIT)
    await bench.cycles(10)

    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE)
    restart_at = bench.history[-1].index
    await assert_mode(bench, SEARCH, 0)
    check_at = await bench.until_state(CHECK, SEARCH_TO_CHECK + 10)
    assert check_at - restart_at == SEARCH_TO_CHECK, f"CHECK {check_at - restart_at} cycles after the restart"

    predicted = search_band(load(TT_PARAMS), 8 * REFERENCE_HZ)
    await relocks(bench, start, ["CHECK", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], predicted, 0)
    bench.assert_clean()


@cocotb.test()
async def regulate_in_acquire(dut):
    """regulate set in ACQUIRE takes the 50-cycle preset step at the same code, then ACQUIRE and LOCKED"""
    bench = await started(dut, regulated_plant())
    await bench.write(CTRL, ENABLE)
    acquire_at = await bench.until_state(ACQUIRE, LOCK_LIMIT)
    band = bench.history[-1].band
    await bench.cycles(40)

    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE | REGULATE)
    await assert_mode(bench, PRESET, 1)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start)
    dut._log.info(f"{runs}")
    assert [name for name, _, _ in runs] == ["ACQUIRE", "PRESET", "ACQUIRE", "LOCKED"], runs
    assert runs[1][2] == 50, f"preset step of {runs[1][2]} cycles"
    assert all(cycle.band == band for cycle in bench.history[acquire_at:]), "band pins moved"
    await assert_mode(bench, LOCKED, 1)
    status = await bench.read(STATUS)
    assert status & CAL_DONE_BIT and not status & LOL_BIT, f"STATUS {status:#x}"
    bench.assert_clean()


@cocotb.test()
async def regulate_in_locked(dut):
    """regulate set and then cleared in LOCKED, the model's core 3.5 % slower while it is high: each change takes the
    preset step at the same code and locks again within the lock time of the write"""
    bench, locked_at = await lock_from_cold(dut, 8, plant=regulated_plant())
    await hold_lock(bench, 4)
    band = bench.history[-1].band

    for control, regulate in ((ENABLE | REGULATE, 1), (ENABLE, 0)):
        start = bench.history[-1].index
        await bench.write(CTRL, control)
        write_at = bench.history[-1].index
        await assert_mode(bench, PRESET, regulate)
        locked_at = await bench.until_state(LOCKED, LOCK_LIMIT)
        await hold_lock(bench, 20)
        runs = bench.visits(start)
        microseconds = (bench.history[locked_at].time_ps - bench.history[write_at].time_ps) / 1e6
        dut._log.info(f"regulate {regulate}: {runs}, LOCKED {microseconds:.2f} us after the write")
        assert [name for name, _, _ in runs] == ["LOCKED", "PRESET", "ACQUIRE", "LOCKED"], runs
        assert runs[1][2] == 50, f"preset step of {runs[1][2]} cycles"
        assert locked_at - write_at <= LOCK_TIME_CYCLES, f"LOCKED {microseconds:.2f} us after the write"
        assert all(cycle.band == band for cycle in bench.history[start:]), "band pins moved"
        await assert_mode(bench, LOCKED, regulate)
        assert not await bench.read(STATUS) & LOL_BIT, "lol set by a write"
    bench.assert_clean()


@cocotb.test()
async def regulate_same_value(dut):
    """In LOCKED, CTRL written with the regulate in use, alone or with a new auto_recal, holds the lock in both modes"""
    bench, locked_at = await lock_from_cold(dut, 8, plant=regulated_plant())
    await hold_lock(bench, 2)
    for mode in (0, REGULATE):
        if mode:
            await bench.write(CTRL, ENABLE | REGULATE)
            await bench.until_state(LOCKED, LOCK_LIMIT)
            await hold_lock(bench, 2)
        for control in (ENABLE, ENABLE | AUTO_RECAL, ENABLE):
            start = len(bench.history)
            await bench.write(CTRL, control | mode)
            await hold_lock(bench, 2)
            held = bench.history[start:]
            assert all(cycle.state == LOCKED and cycle.status & LOCKED_BIT for cycle in held), bench.visits(start)
        await assert_mode(bench, LOCKED, 1 if mode else 0)
        assert await bench.read(STATUS) & LOCKED_BIT, "STATUS.locked low"
    bench.assert_clean()


@cocotb.test()
async def regulate_with_override(dut):
    """A CTRL write that changes band_override and regulate together follows the override's rule alone: setting both
    gives one preset step at the BAND code, clearing the override with regulate restarts SEARCH"""
    bench, locked_at = await lock_from_cold(dut, 8, plant=regulated_plant())
    band = bench.history[-1].band
    await bench.write(BAND, band)
    await hold_lock(bench, 2)

    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE | BAND_OVERRIDE | REGULATE)
    await assert_mode(bench, PRESET, 1)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start)
    assert [name for name, _, _ in runs] == ["LOCKED", "PRESET", "ACQUIRE", "LOCKED"], runs
    assert runs[1][2] == 50, f"preset step of {runs[1][2]} cycles"

    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE)
    await assert_mode(bench, SEARCH, 0)
    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    runs = bench.visits(start)
    assert [name for name, _, _ in runs] == ["LOCKED", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], runs
    assert runs[1][2] == SEARCH_TO_CHECK, f"SEARCH took {runs[1][2]} cycles"
    bench.assert_clean()


@cocotb.test()
async def regulate_in_preset(dut):
    """regulate cleared in the override's preset step starts the step again, 50 cycles from the write"""
    band = regulated_band(8)
    bench = await started(dut, regulated_plant())
    await bench.write(BAND, band)
    await bench.write(CTRL, ENABLE | BAND_OVERRIDE | REGULATE)
    await bench.until_state(PRESET, 60)
    await bench.cycles(20)

    await bench.write(CTRL, ENABLE | BAND_OVERRIDE)
    step_at = bench.history[-1].index
    await assert_mode(bench, PRESET, 0)
    acquire_at = await bench.until_state(ACQUIRE, 60)
    assert acquire_at - step_at == 50, f"ACQUIRE {acquire_at - step_at} cycles after the write"

    await bench.until_state(LOCKED, LOCK_LIMIT)
    await hold_lock(bench, 4)
    assert visited(bench) == ["OFF", "BIAS", "PRESET", "ACQUIRE", "LOCKED"], bench.visits()
    assert all(cycle.band == band for cycle in bench.history if cycle.state != OFF and cycle.state != BIAS)
    await assert_mode(bench, LOCKED, 0)
    bench.assert_clean()


@cocotb.test()
async def regulate_in_fail(dut):
    """In FAIL a CTRL write that sets regulate retries the search, as every CTRL write with enable set does there;
    regulate holds through the next FAIL, and the same CTRL written again retries and locks"""
    bench = await started(dut, regulated_plant(scale=0.6))
    await bench.write(CTRL, ENABLE)
    await bench.until_state(FAIL, LOCK_LIMIT)
    await bench.cycles(10)
    await assert_mode(bench, FAIL, 0)

    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE | REGULATE)
    await assert_mode(bench, SEARCH, 1)
    await bench.until_state(FAIL, LOCK_LIMIT)
    await bench.cycles(10)
    assert visited(bench, start) == ["FAIL", "SEARCH", "CHECK", "FAIL"], bench.visits(start)
    await assert_mode(bench, FAIL, 1)

    bench.plant = regulated_plant()
    start = bench.history[-1].index
    await bench.write(CTRL, ENABLE | REGULATE)
    await assert_mode(bench, SEARCH, 1)
    await relocks(bench, start, ["FAIL", "SEARCH", "CHECK", "ACQUIRE", "LOCKED"], regulated_band(8), 1)
    bench.assert_clean()


CASES = [f"lock_ratio_{ratio}" for ratio in range(4, 9)] + [
    "target_above_bands",
    "target_below_bands",
    "lol_frequency_low",
    "recal_search",
    "writes_before_search",
    "enable_cleared",
    "band_override",
    "ratio_refused",
    "ff_cold_ratio_4",
    "div_stops_acquire",
    "div_stops_locked",
    "div_stops_for_good",
    "acquire_one_fast",
    "override_in_locked",
    "override_recal",
    "ratio_write_locked",
    "fail_writes",
    "reset_in_search",
    "regulate_reset",
    "regulate_in_off",
    "regulate_in_bias",
    "regulate_in_search",
    "regulate_in_check",
    "regulate_in_acquire",
    "regulate_in_locked",
    "regulate_same_value",
    "regulate_with_override",
    "regulate_in_preset",
    "regulate_in_fail",
]
