import os
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

from model.params import load
from model.plant import Plant

ROOT = Path(__file__).resolve().parent.parent
TT_PARAMS = ROOT / "tests/cases/model_tt.toml"
FF_COLD_PARAMS = ROOT / "tests/cases/model_ff_cold.toml"

REF_PERIOD_PS = 40_000
DIV_HIGH_PS = 2_000
RESET_CYCLES = 4

# REGISTERS
CTRL, RATIO, BAND, STATUS = range(4)
ENABLE, AUTO_RECAL, BAND_OVERRIDE, REGULATE = 1, 2, 4, 8
LOCKED_BIT, CAL_DONE_BIT, CAL_FAIL_BIT, LOL_BIT, ERROR_BIT, REGULATED_BIT = 1, 2, 4, 8, 16, 256

# STATES (encoding of pll_ctrl)
STATE_NAMES = ["OFF", "BIAS", "SEARCH", "CHECK", "PRESET", "ACQUIRE", "LOCKED", "FAIL"]
OFF, BIAS, SEARCH, CHECK, PRESET, ACQUIRE, LOCKED, FAIL = range(8)

# Pin levels that every state must give: en, preset, cp_en.
STATE_PINS = {
    OFF: (0, 0, 0),
    BIAS: (1, 1, 0),
    SEARCH: (1, 1, 0),
    CHECK: (1, 1, 0),
    PRESET: (1, 1, 0),
    ACQUIRE: (1, 0, 1),
    LOCKED: (1, 0, 1),
    FAIL: (1, 0, 0),
}

OUTPUTS = ["en", "band", "ratio", "preset", "cp_en", "regulate", "status", "reg_rdata"]


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


@dataclass
class Cycle:
    index: int
    time_ps: int                  # rising reference edge
    state: int
    en: int
    band: int
    ratio: int
    preset: int
    cp_en: int
    status: int
    edges: int
    regulate: int = 0

    @property
    def name(self):
        return STATE_NAMES[self.state]


class Bench:
    """The logic closed around the loop model, one model call every reference cycle."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.history = []
        self.violations = []
        self.expected_ratio_code = 7
        self.expected_regulate = 0
        self.waiters = []
        self.pending = []             # div pin changes not yet driven (time in ps, level)
        self.last_edge_ps = None

        # Stimulus hooks: stall the core (model sees en low) or replace the div edges.
        self.stalled = False
        self.edge_source = None

    # START
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.div_clk.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=True)
        await Timer(RESET_CYCLES * REF_PERIOD_PS + REF_PERIOD_PS // 4, unit="ps")
        dut.rst_n.value = 1
        self.reset_release_ps = get_sim_time("ps")
        cocotb.start_soon(self.drive())

        # Writes are lost until the reset synchroniser has released the registers.
        await Timer(3 * REF_PERIOD_PS, unit="ps")

    # RESET IN A RUN
    async def assert_reset(self):
        """rst_n low a quarter cycle before a rising edge, so that only its asynchronous path can act at once."""
        await FallingEdge(self.dut.ref_clk)
        await Timer(REF_PERIOD_PS // 4, unit="ps")
        self.dut.rst_n.value = 0
        self.expected_ratio_code = 7
        self.expected_regulate = 0

    async def release_reset(self):
        await RisingEdge(self.dut.ref_clk)
        await Timer(REF_PERIOD_PS // 4, unit="ps")
        self.dut.rst_n.value = 1
        self.reset_release_ps = get_sim_time("ps")
        await Timer(3 * REF_PERIOD_PS, unit="ps")

    # LOOP MODEL DRIVE
    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = round(get_sim_time("ps"))
            cycle = self.observe(now)

            # A stalled core gives no edges and its model restarts from off afterwards.
            edges_s = self.plant.cycle(
                bool(cycle.en) and not self.stalled, cycle.band, cycle.ratio, bool(cycle.preset), bool(cycle.cp_en),
                bool(cycle.regulate),
            )
            if self.edge_source is not None:
                edges_ps = self.edge_source(now)
            else:
                edges_ps = [now + max(1, round(t * 1e12)) for t in edges_s]
            cycle.edges = len(edges_ps)
            self.schedule(edges_ps)
            self.check(cycle)
            for waiter in list(self.waiters):
                if waiter[0](cycle):
                    waiter[1].set()
                    self.waiters.remove(waiter)

            end = now + REF_PERIOD_PS
            while self.pending and self.pending[0][0] < end:
                at, level = self.pending.pop(0)
                await Timer(max(1, at - round(get_sim_time("ps"))), unit="ps")
                dut.div_clk.value = level

    def schedule(self, edges_ps):
        for at in edges_ps:
            last = self.last_edge_ps
            if last is not None and at <= last:
                self.violations.append(f"div edge at {at} ps out of order")
                continue

            # Shorten the previous pulse when the next edge comes before its fall.
            if self.pending and self.pending[-1] == (last + DIV_HIGH_PS, 0) and last + DIV_HIGH_PS >= at:
                self.pending[-1] = (last + (at - last) // 2, 0)

            self.pending.append((at, 1))
            self.pending.append((at + DIV_HIGH_PS, 0))
            self.last_edge_ps = at

    def observe(self, now):
        dut = self.dut
        values = {name: getattr(dut, name).value for name in OUTPUTS}
        state = dut.state.value
        unknown = sum(unknown_bits(value) for value in values.values()) + unknown_bits(state)
        if unknown:
            self.violations.append(f"cycle {len(self.history)}: {unknown} unknown output bits")
            return self.record(now, OFF, 0, 0, 0, 0, 0, 0)
        return self.record(
            now, int(state), int(values["en"]), int(values["band"]), int(values["ratio"]),
            int(values["preset"]), int(values["cp_en"]), int(values["status"]), regulate=int(values["regulate"]),
        )

    def record(self, *fields, regulate=0):
        cycle = Cycle(len(self.history), *fields, edges=0, regulate=regulate)
        self.history.append(cycle)
        return cycle

    # RULES FOR EVERY CYCLE
    def check(self, cycle):
        def fail(text):
            self.violations.append(f"cycle {cycle.index} in {cycle.name}: {text}")

        if (cycle.en, cycle.preset, cycle.cp_en) != STATE_PINS[cycle.state]:
            fail(f"en, preset, cp_en = {cycle.en}, {cycle.preset}, {cycle.cp_en}")
        if bool(cycle.status & LOCKED_BIT) != (cycle.state == LOCKED):
            fail("STATUS.locked does not match the state")
        if bool(cycle.status & CAL_FAIL_BIT) != (cycle.state == FAIL):
            fail("STATUS.cal_fail does not match the state")
        if cycle.status >> 5 & 7 != cycle.band:
            fail("STATUS.band does not match the band pins")
        if cycle.ratio != self.expected_ratio_code:
            fail(f"ratio pins {cycle.ratio}, expected {self.expected_ratio_code}")
        if cycle.regulate != self.expected_regulate:
            fail(f"regulate pin {cycle.regulate}, expected {self.expected_regulate}")
        if bool(cycle.status & REGULATED_BIT) != bool(cycle.regulate):
            fail("STATUS.regulated does not match the regulate pin")
        if len(self.history) > 1:
            previous = self.history[-2]
            if previous.state == CHECK and cycle.state == CHECK and previous.band == 7 and cycle.band == 0:
                fail("CHECK wrapped from code 7 to code 0")

    # REGISTER BUS
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await RisingEdge(dut.ref_clk)
        if address == RATIO and 4 <= data <= 8:
            self.expected_ratio_code = data - 1
        if address == CTRL:
            self.expected_regulate = data >> 3 & 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await ReadOnly()
        value = dut.reg_rdata.value
        if unknown_bits(value):
            self.violations.append(f"register {address} reads {value}")
            return -1
        return int(value)

    # WAITS
    async def cycles(self, count):
        await Timer(count * REF_PERIOD_PS, unit="ps")

    async def until(self, predicate, limit, what):
        """Cycle at which predicate first holds, or a failed assertion after limit cycles."""
        if self.history and predicate(self.history[-1]):
            return self.history[-1].index
        event = Event()
        self.waiters.append((predicate, event))
        await First(event.wait(), Timer(limit * REF_PERIOD_PS, unit="ps"))
        if not event.is_set():
            self.waiters.remove((predicate, event))
            raise AssertionError(f"{what}: not within {limit} cycles, state {self.history[-1].name}")
        return self.history[-1].index

    async def until_state(self, state, limit):
        return await self.until(lambda cycle: cycle.state == state, limit, f"state {STATE_NAMES[state]}")

    # RECORD
    def visits(self, start=0):
        """States in the order visited from the cycle start, each with its first cycle and length."""
        runs = []
        for cycle in self.history[start:]:
            if runs and runs[-1][0] == cycle.state:
                runs[-1][2] += 1
            else:
                runs.append([cycle.state, cycle.index, 1])
        return [(STATE_NAMES[state], first, length) for state, first, length in runs]

    def microseconds_since_reset(self, cycle_index):
        """Time of a cycle's rising reference edge after the release of reset."""
        return (self.history[cycle_index].time_ps - self.reset_release_ps) / 1e6

    def assert_clean(self):
        if self.violations:
            shown = "\n".join(self.violations[:10])
            raise AssertionError(f"{len(self.violations)} rule violations, first ones:\n{shown}")


def make_plant(path=TT_PARAMS, scale=1.0, regulated_scale=1.0):
    return Plant(load(path), scale, regulated_scale)


def result_folder():
    return Path(os.environ.get("LOGIC_RESULT_DIR", "."))
