import math
import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

from model import loop

from .logic_checks import (OUTPUTS, Cycle, first, mean_error, rises, sequence_violations, settled_lock,
                           states_visited)

PARAMS_ENV = {8: "MDLL_LOGIC_PARAMS", 6: "MDLL_LOGIC_PARAMS_N6"}
TRACE_ENV = "MDLL_LOGIC_TRACES"
NOTES = "notes.txt"
CLOCK_NS = 10
PERIODS_PER_CYCLE = 4
RESET_CYCLES = 4

# REGISTERS
CONTROL, STATUS, BAND8, TRIM8, BAND6, TRIM6, LOCK_COUNT = range(7)
ENABLE_BIT, STANDBY_BIT, OVERRIDE_BAND_BIT, OVERRIDE_TRIM_BIT = 0x01, 0x02, 0x08, 0x10

# SEQUENCE FIGURES
BAND_SEARCH_CYCLES = 5 * (2 + 8)
TRIM_SEARCH_CYCLES = 2 * 5 * (5 + 8)
SETTLE_CYCLES = 8
PRESET_FAST_CYCLES = 2
COLD_LOCK_CYCLES = 300  # 3 us
LOCK_SAMPLES = 16
LOCK_LIMIT_CYCLES = 256
SYNC_CYCLES = 2
WAKE_CYCLES = SYNC_CYCLES + 7 + LOCK_SAMPLES + 2
RELOCK_PERIODS = 20
TRIM_ZERO = 32


# PLANT

def parameter_sets(vary=None):
    """The model's parameters for N = 8 and N = 6, each changed by vary if given."""
    sets = {n: loop.Params.from_json(Path(os.environ[name])) for n, name in PARAMS_ENV.items()}
    if vary:
        sets = {n: vary(params) for n, params in sets.items()}
    return sets


def scaled_line(params, factor):
    """The same parameters with every band's frequency times factor."""
    line = {band: [(v, period / factor) for v, period in points] for band, points in params.line.items()}
    return replace(params, line=line)


class Plant:
    """The loop model under the logic's outputs, powered off with VCTRL at mid range to begin with. The
    divider takes the n8 pin directly, so the pin picks the parameter set of each period."""

    def __init__(self, sets):
        self.sets = sets
        self.loop = loop.Loop(sets[8], 16, loop.TRIM_ZERO, sets[8].vmid_v)
        self.loop.stop()

    def vary(self, change):
        self.sets = {n: change(params) for n, params in self.sets.items()}

    def step(self, outputs, n8):
        self.loop.params = self.sets[8 if n8 else 6]
        controls = loop.Controls(band=outputs["band"], trim=outputs["trim"], swap=bool(outputs["swap"]),
                                 cal_on=bool(outputs["cal_on"]), pump_on=bool(outputs["pump_on"]),
                                 boost_on=bool(outputs["boost_on"]), preset_mid=bool(outputs["preset_mid"]),
                                 preset_fast=bool(outputs["preset_fast"]) and not outputs["preset_mid"],
                                 isolate=bool(outputs["isolate"]), line_on=bool(outputs["line_on"]),
                                 divider_on=bool(outputs["divider_on"]), inject=bool(outputs["inject"]))
        return self.loop.step(controls)


# BENCH

class Bench:
    def __init__(self, dut, sets=None, n8=True):
        self.dut = dut
        self.plant = Plant(sets or parameter_sets())
        self.trace = []
        self.pins = {"rst_n": 0, "enable": 0, "standby": 0, "n8": int(n8)}
        self.last = None
        self.inwin = 0
        self.forced_inwin = []
        self.notes = []

    def note(self, text):
        """A figure worth printing with the case's outcome."""
        self.notes.append(text)
        self.dut._log.info(text)

    async def start(self):
        cocotb.start_soon(Clock(self.dut.clk, CLOCK_NS, unit="ns").start())
        self.dut.reg_write.value = 0
        self.dut.reg_wdata.value = 0
        self.dut.reg_addr.value = STATUS
        self.dut.early.value = 0
        self.dut.inwin.value = 0
        self._drive_pins()
        await self.run(RESET_CYCLES)
        self.set(rst_n=1)

    def set(self, **pins):
        """Drives pins at once, in the low half of the clock."""
        self.pins.update(pins)
        self._drive_pins()

    def _drive_pins(self):
        for name, value in self.pins.items():
            getattr(self.dut, name).value = value

    async def cycle(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        await ReadOnly()
        outputs, unknown = {}, []
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if value.is_resolvable:
                outputs[name] = int(value)
            else:
                unknown.append(name)
                outputs[name] = 0
        # While a write holds the bus STATUS can't be read, and the cycle keeps the one before.
        status = dut.reg_rdata.value
        status_read = int(dut.reg_addr.value) == STATUS
        if not status.is_resolvable:
            unknown.append("reg_rdata")
        if not status_read:
            status = self.trace[-1].status if self.trace else 0
        else:
            status = int(status) if status.is_resolvable else 0
        samples = [self.plant.step(outputs, self.pins["n8"]) for _ in range(PERIODS_PER_CYCLE)]
        cycle = Cycle(outputs, status, injected=any(math.isfinite(sample.period_error_s) for sample in samples),
                      missed=any(sample.missed for sample in samples),
                      period_errors_s=tuple(sample.period_error_s for sample in samples),
                      unknown=tuple(unknown), pins=dict(self.pins), status_read=status_read,
                      inwin_in=None if self.inwin is None else bool(self.inwin))
        self.trace.append(cycle)
        self.last = samples[-1]

        # The converter holds both bits low while isolated, and an EARLY without cal_on is no decision.
        await FallingEdge(dut.clk)
        if outputs["isolate"]:
            early, inwin = 0, 0
        else:
            early = None if self.last.early is None else int(self.last.early)
            inwin = None if self.last.inwin is None else int(self.last.inwin)
        if self.forced_inwin:
            inwin = self.forced_inwin.pop(0)
        dut.early.value = Logic("X") if early is None else early
        dut.inwin.value = Logic("X") if inwin is None else inwin
        self.inwin = inwin
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        self._drive_pins()
        return cycle

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, test, cycles):
        """Runs until test holds for the last cycle, at most cycles; the index of that cycle or None."""
        for _ in range(cycles):
            cycle = await self.cycle()
            if test(cycle):
                return len(self.trace) - 1
        return None

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        await self.cycle()

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, unit="ns")
        value = self.dut.reg_rdata.value
        self.dut.reg_addr.value = STATUS
        await Timer(1, unit="ns")
        if not value.is_resolvable:
            return None
        return int(value)

    def save(self, path):
        names = list(OUTPUTS)
        lines = ["cycle," + ",".join(names) + ",state,enable,standby,n8,injected,missed,period_error_ps"]
        for index, cycle in enumerate(self.trace):
            errors = [error for error in cycle.period_errors_s if math.isfinite(error)]
            error = f"{1e12 * errors[-1]:.3f}" if errors else "nan"
            lines.append(f"{index}," + ",".join(str(cycle[name]) for name in names)
                         + f",{cycle.state},{cycle.pins.get('enable')},{cycle.pins.get('standby')},"
                           f"{cycle.pins.get('n8')},{int(cycle.injected)},{int(cycle.missed)},{error}")
        Path(path).write_text("\n".join(lines) + "\n")


# CASE PARTS

def expect(failures, condition, text):
    if not condition:
        failures.append(text)


def span(trace, state, start=0):
    """First and last cycle (inclusive) of the first run of state from start on, awake, or None."""
    begin = first(trace, lambda cycle: cycle.state == state and cycle.awake, start)
    if begin is None:
        return None
    end = begin
    while end + 1 < len(trace) and trace[end + 1].state == state:
        end += 1
    return begin, end


async def lock_from_enable(bench, failures, n8=True, limit=COLD_LOCK_CYCLES + 40, report=False):
    """Raises enable and runs to a settled lock; checks the cold lock's sequence. The lock cycle or None."""
    start = len(bench.trace)
    bench.set(n8=int(n8))
    bench.set(enable=1)
    await bench.run(limit)
    trace = bench.trace
    locked = settled_lock(trace, start)
    expect(failures, locked is not None, f"no lock with the period error within 5 ps in {limit} cycles")
    if locked is None:
        return None
    cold_lock_us = (locked - start) * CLOCK_NS / 1000
    text = f"cold lock at N = {8 if n8 else 6}: {cold_lock_us:.2f} us"
    if report:
        bench.note(text)
    else:
        bench.dut._log.info(text)
    expect(failures, locked - start <= COLD_LOCK_CYCLES, f"cold lock took {cold_lock_us:.2f} us")
    check_calibration(trace, failures, start, locked)
    return locked


def check_calibration(trace, failures, start, locked):
    """The band search, the close, the settling and the trim search between start and the lock."""
    visited = states_visited(trace, start, locked + 1)
    expected = ["band_search", "close", "settle", "trim_search", "acquire", "locked"]
    expect(failures, [state for state in visited if state != "idle"] == expected,
           f"states {visited}, not {expected}")
    band = span(trace, "band_search", start)
    trim = span(trace, "trim_search", start)
    if band is None or trim is None:
        failures.append("no band or trim search")
        return
    expect(failures, band[1] - band[0] + 1 == BAND_SEARCH_CYCLES,
           f"band search took {band[1] - band[0] + 1} cycles, not {BAND_SEARCH_CYCLES}")
    expect(failures, trim[1] - trim[0] + 1 == TRIM_SEARCH_CYCLES,
           f"trim search took {trim[1] - trim[0] + 1} cycles, not {TRIM_SEARCH_CYCLES}")
    expect(failures, all(trace[index]["cal_on"] for index in range(band[0], trim[1] + 1)),
           "cal_on fell between the start of the band search and the end of trim")
    expect(failures, trace[band[0]]["band"] == 16, f"the band search began at {trace[band[0]]['band']}, not 16")
    expect(failures, all(trace[index]["preset_mid"] and not trace[index]["pump_on"]
                         for index in range(band[0], band[1] + 1)),
           "VCTRL not held at mid range with the pump off during the band search")
    expect(failures, 0 < trace[locked]["band"] < 31, f"band {trace[locked]['band']} on a rail")

    fast = [index for index in range(band[1], trim[0]) if trace[index]["preset_fast"]]
    pump = rises(trace, "pump_on")
    closed = next((index for index in pump if band[1] < index <= trim[0]), None)
    expect(failures, len(fast) == PRESET_FAST_CYCLES and closed is not None and fast[-1] == closed - 1,
           f"preset_fast for {len(fast)} cycles ending at {fast[-1] if fast else None}, pump_on rose at {closed}")
    if closed is not None:
        expect(failures, trim[0] - closed == SETTLE_CYCLES,
               f"{trim[0] - closed} cycles from closing the loop to trim, not {SETTLE_CYCLES}")
        expect(failures, all(trace[index]["boost_on"] for index in range(closed, trim[1] + 1)),
               "boost_on not high from the loop closing to the end of trim")
    swapped = [index for index in range(trim[0], trim[1] + 1) if trace[index]["swap"]]
    expect(failures, len(swapped) == TRIM_SEARCH_CYCLES // 2 and bool(swapped) and swapped[-1] == trim[1],
           f"swap high for {len(swapped)} cycles of the trim search, not its second half")
    expect(failures, not trace[locked]["swap"], "swap high in lock")


async def locked_bench(dut, sets=None, n8=True, report=False):
    """A bench brought to a settled lock, and the failures on the way."""
    bench = Bench(dut, sets, n8)
    await bench.start()
    failures = []
    locked = await lock_from_enable(bench, failures, n8, report=report)
    return bench, failures, locked


def off_during(trace, start, stop, failures, what):
    off = all(not cycle["pump_on"] and not cycle["lock"] and not cycle["cal_on"] for cycle in trace[start:stop])
    expect(failures, off, f"pump_on, lock or cal_on high {what}")


# CASES

async def cold_lock_n8(dut):
    bench, failures, locked = await locked_bench(dut, n8=True, report=True)
    if locked is not None:
        trace = bench.trace
        expect(failures, await bench.read(BAND8) == trace[-1]["band"], "BAND8 does not read the band in use")
        expect(failures, await bench.read(TRIM8) == trace[-1]["trim"], "TRIM8 does not read the trim in use")
        expect(failures, await bench.read(LOCK_COUNT) == LOCK_SAMPLES, "LOCK_COUNT does not read 16 in lock")
        expect(failures, not any(cycle["fail"] for cycle in trace), "fail rose")
    return bench, failures


async def cold_lock_n6(dut):
    bench, failures, locked = await locked_bench(dut, n8=False, report=True)
    if locked is not None:
        expect(failures, await bench.read(BAND6) == bench.trace[-1]["band"], "BAND6 does not read the band in use")
        expect(failures, await bench.read(BAND8) == 16, "BAND8 changed while N = 6 calibrated")
    return bench, failures


async def band_search_from_16(dut):
    # The typical line puts band 16 near 3.44 GHz at vmid. Slowed to 2.9 GHz there, as in DR-6, the ring
    # runs past the slow capture limit at N = 8 and misses its injections.
    bench, failures, locked = await locked_bench(dut, parameter_sets(lambda params: scaled_line(params, 0.843)))
    trace = bench.trace
    band = span(trace, "band_search")
    if band is None:
        failures.append("no band search")
        return bench, failures
    step = range(band[0], band[0] + 10)
    expect(failures, any(trace[index].missed for index in step),
           "no missed injection in the first step at band 16, so the case does not test DR-6")
    expect(failures, trace[band[0] + 10]["band"] == 24,
           f"after the first step the band is {trace[band[0] + 10]['band']}, not 24 (16 read as slow)")
    return bench, failures


async def band_rail(dut):
    bench = Bench(dut, parameter_sets(lambda params: scaled_line(params, 0.5)))
    await bench.start()
    failures = []
    start = len(bench.trace)
    bench.set(enable=1)
    await bench.run(150)
    trace = bench.trace
    failed = first(trace, lambda cycle: cycle["fail"], start)
    expect(failures, failed is not None, "fail never rose")
    if failed is not None:
        expect(failures, all(cycle["fail"] and not cycle["lock"] for cycle in trace[failed:]),
               "fail fell or lock rose after the failed band search")
        expect(failures, trace[-1]["band"] == 31, f"band {trace[-1]['band']} kept, not 31")
        expect(failures, await bench.read(BAND8) == 31, "BAND8 does not read 31")
        expect(failures, all(not cycle["pump_on"] and not cycle["cal_on"] for cycle in trace[failed:]),
               "pump_on or cal_on high after the failure")
    bench.set(enable=0)
    await bench.run(12)
    expect(failures, not trace[-1]["fail"] and trace[-1]["isolate"] and not trace[-1]["divider_on"],
           "fail not cleared or power not down after enable fell")
    return bench, failures


async def trim_rail(dut):
    bench = Bench(dut, parameter_sets(lambda params: replace(params, leak_a=10e-6)))
    await bench.start()
    failures = []
    start = len(bench.trace)
    bench.set(enable=1)
    await bench.run(260)
    trace = bench.trace
    failed = first(trace, lambda cycle: cycle["fail"], start)
    expect(failures, failed is not None, "fail never rose")
    if failed is not None:
        expect(failures, trace[failed - 1].state == "trim_search", f"failed from {trace[failed - 1].state}")
        expect(failures, all(cycle["fail"] and not cycle["lock"] for cycle in trace[failed:]),
               "fail fell or lock rose after the failed trim search")
        expect(failures, trace[-1]["trim"] == 0, f"trim {trace[-1]['trim']} kept, not 0")
        expect(failures, 0 < trace[-1]["band"] < 31, f"band {trace[-1]['band']} not kept from the search")
        expect(failures, await bench.read(TRIM8) == 0, "TRIM8 does not read 0")
    return bench, failures


async def sampler_offset(dut):
    offset = 6e-12
    sets = parameter_sets(lambda params: replace(params, sampler_offset_s=offset))
    bench, failures, locked = await locked_bench(dut, sets)
    if locked is not None:
        await bench.run(40)
        error = mean_error(bench.trace)
        bench.note(f"period error in lock with a {offset * 1e12:.0f} ps sampler offset: {error * 1e12:.2f} ps")
        expect(failures, abs(error) <= offset / 4,
               f"period error {error * 1e12:.2f} ps in lock with a {offset * 1e12:.0f} ps sampler offset")
    return bench, failures


async def pump_offset(dut):
    # 1 uA into VCTRL besides TRIM, which eight TRIM steps of 125 nA take up.
    leak = 1e-6
    bench, failures, locked = await locked_bench(dut, parameter_sets(lambda params: replace(params, leak_a=leak)))
    if locked is not None:
        await bench.run(40)
        trim = bench.trace[-1]["trim"]
        error = mean_error(bench.trace)
        bench.note(f"TRIM {trim} and period error {error * 1e12:.2f} ps in lock with {leak * 1e6:.0f} uA of leak")
        expect(failures, abs(trim - 24) <= 1, f"TRIM {trim} in lock, not 24 to take up {leak * 1e6:.0f} uA")
        expect(failures, abs(error) <= 1e-12, f"period error {error * 1e12:.2f} ps in lock with {leak * 1e6:.0f} uA")
    return bench, failures


async def wake_release(dut):
    bench, failures, locked = await locked_bench(dut)
    if locked is None:
        return bench, failures
    trace = bench.trace
    band, trim = trace[-1]["band"], trace[-1]["trim"]
    bench.set(standby=1)
    entry = len(trace)
    await bench.run(200)
    dropped = first(trace, lambda cycle: not cycle["pump_on"], entry)
    expect(failures, dropped is not None and not trace[dropped]["lock"] and trace[dropped - 1]["lock"]
           and dropped == entry + SYNC_CYCLES, f"lock and pump_on did not fall together at cycle {entry + SYNC_CYCLES}")
    expect(failures, all(cycle["isolate"] and not cycle["line_on"] and not cycle["divider_on"]
                         for cycle in trace[entry + 12:]), "line, divider or filter not off in standby")
    expect(failures, all(cycle["band"] == band and cycle["trim"] == trim for cycle in trace[entry:]),
           "codes changed in standby")
    expect(failures, await bench.read(LOCK_COUNT) == 0, "LOCK_COUNT not restarted in standby")
    off_during(trace, dropped or entry, len(trace), failures, "in standby")

    bench.set(standby=0)
    wake = len(trace)
    relocked = await bench.run_until(lambda cycle: cycle["lock"], WAKE_CYCLES + 10)
    expect(failures, relocked is not None and relocked - wake <= WAKE_CYCLES,
           f"lock back {None if relocked is None else relocked - wake} cycles after wake, not within {WAKE_CYCLES}")
    expect(failures, not any(cycle["cal_on"] or cycle["preset_mid"] or cycle["preset_fast"] for cycle in trace[wake:]),
           "a calibration or preset ran on wake")
    released = first(trace, lambda cycle: cycle["inject"], wake)
    await bench.run(20)
    if released is not None:
        settled = next((index for index in range(released, len(trace) - 10)
                        if all(math.isfinite(error) and abs(error) <= 5e-12
                               for cycle in trace[index:] for error in cycle.period_errors_s)), None)
        if settled is None:
            failures.append("the period error did not settle within 5 ps after wake")
        else:
            pin = (settled - wake) * PERIODS_PER_CYCLE
            release = (settled - released) * PERIODS_PER_CYCLE
            bench.note(f"relock: within 5 ps {pin} reference periods after the standby pin fell, "
                       f"{release} after the divider's release")
            expect(failures, release <= RELOCK_PERIODS,
                   f"period error within 5 ps {release} reference periods after the divider's release")
    return bench, failures


async def reset_in_search(dut):
    bench = Bench(dut)
    await bench.start()
    failures = []
    bench.set(enable=1)
    await bench.run_until(lambda cycle: cycle.state == "band_search" and cycle.awake, 30)
    await bench.run(23)
    bench.set(rst_n=0)
    await bench.run(3)
    cycle = bench.trace[-1]
    reset_values = {name: 0 for name in cycle.outputs} | {"band": 16, "trim": TRIM_ZERO, "isolate": 1}
    expect(failures, cycle.outputs == reset_values, f"outputs in reset {cycle.outputs}")
    expect(failures, cycle.status == 0, f"STATUS {cycle.status:#04x} in reset")
    bench.set(rst_n=1)
    start = len(bench.trace)
    await bench.run(COLD_LOCK_CYCLES + 40)
    locked = settled_lock(bench.trace, start)
    expect(failures, locked is not None, "no lock after reset")
    if locked is not None:
        check_calibration(bench.trace, failures, start, locked)
    return bench, failures


async def standby_in_calibration(dut):
    bench = Bench(dut)
    await bench.start()
    failures = []
    trace = bench.trace
    bench.set(enable=1)
    for state, delay in (("band_search", 25), ("trim_search", 40)):
        found = await bench.run_until(lambda cycle, state=state: cycle.state == state and cycle.awake, 200)
        if found is None:
            failures.append(f"no {state}")
            return bench, failures
        await bench.run(delay)
        band = trace[-1]["band"]
        bench.set(standby=1)
        entry = len(trace)
        await bench.run(60)
        expect(failures, all(cycle.state == state for cycle in trace[entry:]), f"the sequencer left {state} in standby")
        expect(failures, all(cycle["band"] == band for cycle in trace[entry:]), "band changed in standby")
        off_during(trace, entry + SYNC_CYCLES, len(trace), failures, f"in standby during {state}")
        bench.set(standby=0)
    start = len(trace)
    await bench.run(250)
    locked = settled_lock(trace, start)
    expect(failures, locked is not None, "no lock after the calibration was resumed")
    visited = [state for state in states_visited(trace, start) if state != "idle"]
    expect(failures, visited[:3] == ["trim_search", "acquire", "locked"],
           f"states after the last wake {visited}, not the trim search resumed")
    expect(failures, states_visited(trace).count("band_search") == 1, "the band search ran more than once")
    return bench, failures


async def n_change_in_lock(dut):
    bench, failures, locked = await locked_bench(dut, n8=True)
    if locked is None:
        return bench, failures
    trace = bench.trace
    band8, trim8 = trace[-1]["band"], trace[-1]["trim"]
    bench.set(n8=0)
    change = len(trace)
    await bench.run(5)
    expect(failures, not trace[change + SYNC_CYCLES]["lock"], "lock not cleared when N changed")
    await bench.run(COLD_LOCK_CYCLES)
    locked6 = settled_lock(trace, change + SYNC_CYCLES)
    expect(failures, locked6 is not None, "no lock at N = 6")
    if locked6 is not None:
        check_calibration(trace, failures, change + SYNC_CYCLES, locked6)
    expect(failures, await bench.read(BAND8) == band8 and await bench.read(TRIM8) == trim8,
           "the N = 8 pair changed while N = 6 calibrated")

    bench.set(n8=1)
    back = len(trace)
    await bench.run(60)
    visited = [state for state in states_visited(trace, back + SYNC_CYCLES + 1) if state != "idle"]
    expect(failures, visited[:4] == ["close", "settle", "acquire", "locked"],
           f"states after the return to N = 8 {visited}, not a run from the stored pair")
    expect(failures, trace[-1]["band"] == band8 and trace[-1]["trim"] == trim8, "N = 8 did not run from its own pair")
    expect(failures, settled_lock(trace, back) is not None, "no lock back at N = 8")
    return bench, failures


async def n_change_in_standby(dut):
    bench, failures, locked = await locked_bench(dut, n8=True)
    if locked is None:
        return bench, failures
    trace = bench.trace
    band8 = trace[-1]["band"]
    bench.set(standby=1)
    await bench.run(30)
    bench.set(n8=0)
    await bench.run(30)
    bench.set(standby=0)
    wake = len(trace)
    await bench.run(COLD_LOCK_CYCLES)
    locked6 = settled_lock(trace, wake)
    expect(failures, locked6 is not None, "no lock at N = 6 after wake")
    if locked6 is not None:
        check_calibration(trace, failures, wake, locked6)
        expect(failures, not any(cycle["lock"] for cycle in trace[wake:locked6]), "lock rose before N = 6 calibrated")
    expect(failures, await bench.read(BAND8) == band8, "BAND8 changed")
    return bench, failures


async def enable_drop_in_search(dut):
    bench = Bench(dut)
    await bench.start()
    failures = []
    trace = bench.trace
    bench.set(enable=1)
    await bench.run_until(lambda cycle: cycle.state == "band_search" and cycle.awake, 30)
    await bench.run(25)
    bench.set(enable=0)
    drop = len(trace)
    await bench.run(30)
    expect(failures, all(cycle.state == "idle" for cycle in trace[drop + SYNC_CYCLES:]), "the sequencer did not stop")
    expect(failures, trace[-1]["isolate"] and not trace[-1]["divider_on"] and not trace[-1]["fail"],
           "the IP was not powered down cleanly")
    bench.set(enable=1)
    start = len(trace)
    await bench.run(COLD_LOCK_CYCLES + 40)
    locked = settled_lock(trace, start)
    expect(failures, locked is not None, "no lock after enable rose again")
    if locked is not None:
        check_calibration(trace, failures, start, locked)
    return bench, failures


async def register_access(dut):
    bench, failures, locked = await locked_bench(dut)
    if locked is None:
        return bench, failures
    trace = bench.trace
    band, trim = trace[-1]["band"], trace[-1]["trim"]
    for address in [STATUS, LOCK_COUNT, *range(7, 16)]:
        await bench.write(address, 0xff)
    await bench.write(BAND8, 3)
    await bench.write(TRIM6, 7)
    await bench.run(4)
    expect(failures, all(cycle["lock"] for cycle in trace[locked:]), "lock fell after writes that must be ignored")
    expect(failures, await bench.read(CONTROL) == 0x04, "CONTROL changed by writes elsewhere")
    expect(failures, await bench.read(BAND8) == band and await bench.read(TRIM6) == TRIM_ZERO,
           "a code register took a write without its override")
    for address in range(7, 16):
        expect(failures, await bench.read(address) == 0, f"address {address:#x} does not read 0")
    expect(failures, trace[-1]["band"] == band and trace[-1]["trim"] == trim, "codes in use changed")

    # The register's enable and standby act like the pins.
    await bench.write(CONTROL, ENABLE_BIT)
    bench.set(enable=0)
    await bench.run(10)
    expect(failures, trace[-1]["lock"], "lock fell with the register's enable still set")
    await bench.write(CONTROL, ENABLE_BIT | STANDBY_BIT)
    await bench.run(20)
    expect(failures, not trace[-1]["lock"] and trace[-1]["isolate"], "the register's standby did not act")
    await bench.write(CONTROL, ENABLE_BIT)
    relocked = await bench.run_until(lambda cycle: cycle["lock"], WAKE_CYCLES + 10)
    expect(failures, relocked is not None, "no lock after the register's standby was cleared")
    await bench.write(CONTROL, 0)
    await bench.run(12)
    expect(failures, trace[-1].state == "idle" and not trace[-1]["divider_on"],
           "clearing the register's enable did not stop the IP")
    return bench, failures


async def override_in_calibration(dut):
    bench = Bench(dut)
    await bench.start()
    failures = []
    trace = bench.trace
    bench.set(enable=1)
    await bench.run_until(lambda cycle: cycle.state == "band_search" and cycle.awake, 30)
    await bench.run(15)
    await bench.write(CONTROL, OVERRIDE_BAND_BIT | OVERRIDE_TRIM_BIT)
    await bench.write(BAND8, 3)
    await bench.write(TRIM8, 9)
    await bench.write(BAND6, 7)
    await bench.write(TRIM6, 20)
    expect(failures, trace[-1]["band"] != 3, "a write to the band under search was taken")
    expect(failures, await bench.read(BAND6) == 7 and await bench.read(TRIM6) == 20,
           "writes to the other N's codes were not taken")
    start = len(trace)
    await bench.run(COLD_LOCK_CYCLES)
    locked = settled_lock(trace, start)
    expect(failures, locked is not None, "no lock after the overridden writes")
    expect(failures, trace[-1]["band"] != 3 and trace[-1]["trim"] != 9, "the calibration took the dropped writes")

    # N = 6 now runs from the written codes, with no search.
    bench.set(n8=0)
    change = len(trace)
    await bench.run(40)
    visited = states_visited(trace, change + SYNC_CYCLES + 1)
    expect(failures, "band_search" not in visited and "trim_search" not in visited,
           f"a search ran with both overrides set: {visited}")
    expect(failures, trace[-1]["band"] == 7 and trace[-1]["trim"] == 20, "N = 6 did not run from the written codes")
    return bench, failures


async def lock_timeout(dut):
    bench, failures, locked = await locked_bench(dut)
    if locked is None:
        return bench, failures
    trace = bench.trace
    band = trace[-1]["band"]
    bench.set(standby=1)
    await bench.run(30)
    # The ring comes back 30 % faster, past what VCTRL can take up, so the stored band is stale.
    bench.plant.vary(lambda params: scaled_line(params, 1.3))
    bench.set(standby=0)
    wake = len(trace)
    await bench.run(LOCK_LIMIT_CYCLES + COLD_LOCK_CYCLES)
    closed = first(trace, lambda cycle: cycle["pump_on"], wake)
    search = first(trace, lambda cycle: cycle.state == "band_search", wake)
    expect(failures, closed is not None and search is not None, "no band search after the lock time-out")
    if closed is not None and search is not None:
        expect(failures, search - closed == LOCK_LIMIT_CYCLES,
               f"band search {search - closed} cycles after the loop closed, not {LOCK_LIMIT_CYCLES}")
        locked = settled_lock(trace, search)
        expect(failures, locked is not None, "no lock after the new band search")
        if locked is not None:
            expect(failures, trace[locked]["band"] < band, f"band {trace[locked]['band']} not below the stale {band}")
    return bench, failures


async def lock_loss(dut):
    bench, failures, locked = await locked_bench(dut)
    if locked is None:
        return bench, failures
    trace = bench.trace

    # Three samples outside the window keep lock, and a fourth loses it.
    bench.forced_inwin = [0, 0, 0]
    await bench.run(20)
    expect(failures, all(cycle["lock"] for cycle in trace[locked:]), "lock fell after three samples outside")
    bench.forced_inwin = [0, 0, 0, 0]
    start = len(trace)
    await bench.run(6)
    lost = first(trace, lambda cycle: not cycle["lock"], start)
    expect(failures, lost == start + 4, f"lock fell at cycle {lost}, not at the fourth sample outside ({start + 4})")
    if lost is None:
        return bench, failures
    expect(failures, trace[lost].state == "band_search" and trace[lost]["band"] == 16,
           f"{trace[lost].state} at band {trace[lost]['band']} after the loss, not a band search from 16")
    await bench.run(COLD_LOCK_CYCLES)
    relocked = settled_lock(trace, lost)
    expect(failures, relocked is not None, "no lock after the loss")
    if relocked is not None:
        check_calibration(trace, failures, lost, relocked)
    return bench, failures


CASES = {case.__name__: case for case in (
    cold_lock_n8, cold_lock_n6, band_rail, trim_rail, sampler_offset, pump_offset, band_search_from_16, wake_release,
    reset_in_search, standby_in_calibration, n_change_in_lock, n_change_in_standby, enable_drop_in_search,
    register_access, override_in_calibration, lock_loss, lock_timeout)}


def _register(name, body):
    async def case(dut):
        bench, failures = await body(dut)
        failures = sequence_violations(bench.trace) + failures
        folder = os.environ.get(TRACE_ENV)
        if folder:
            bench.save(Path(folder) / f"{name}.csv")
            with open(Path(folder) / NOTES, "a") as notes:
                notes.writelines(f"{name}: {text}\n" for text in bench.notes)
        if failures:
            raise AssertionError("; ".join(failures))

    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for _name, _body in CASES.items():
    globals()[f"case_{_name}"] = _register(_name, _body)
