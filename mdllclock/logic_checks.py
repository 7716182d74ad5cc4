import math
from dataclasses import dataclass, field

OUTPUTS = ("band", "trim", "swap", "inject", "pump_on", "boost_on", "cal_on", "preset_mid", "preset_fast",
           "isolate", "line_on", "divider_on", "lock", "fail")
STATES = ("idle", "band_search", "close", "settle", "trim_search", "acquire", "locked", "failed")
SEARCHES = ("band_search", "trim_search")

# STATUS BITS
LOCK_BIT, FAIL_BIT, AWAKE_BIT, VALID_BIT, N8_BIT = 0, 1, 5, 6, 7

# Cycles by which isolate must fall before pump_on or a preset rises (30 ns at 100 MHz).
ISOLATE_LEAD = 3
LOCK_SAMPLES = 16
LOCK_TOLERANCE_S = 5e-12
SHOWN = 3


@dataclass
class Cycle:
    """What the bench saw at one rising edge of the logic clock and in the four reference periods after it."""
    outputs: dict
    status: int
    injected: bool = False
    missed: bool = False
    period_errors_s: tuple = ()
    unknown: tuple = ()
    pins: dict = field(default_factory=dict)
    status_read: bool = True
    inwin_in: object = None  # the INWIN that the logic took at this edge, None for X

    def __getitem__(self, name):
        return self.outputs[name]

    @property
    def state(self):
        return STATES[(self.status >> 2) & 7]

    @property
    def awake(self):
        return bool(self.status >> AWAKE_BIT & 1)

    @property
    def valid(self):
        return bool(self.status >> VALID_BIT & 1)


def in_reset(cycle):
    return cycle.pins.get("rst_n", 1) == 0


def rises(trace, name):
    """Cycles at which an output rose. A signal high in the first cycle has no history and counts as risen."""
    return [index for index, cycle in enumerate(trace)
            if cycle[name] and (index == 0 or not trace[index - 1][name])]


def falls(trace, name):
    return [index for index in range(1, len(trace)) if trace[index - 1][name] and not trace[index][name]]


def first(trace, test, start=0):
    """The first cycle from start on at which test holds, or None."""
    return next((index for index in range(start, len(trace)) if test(trace[index])), None)


def _limited(found, rule):
    shown = [f"{rule} at cycle {index}" for index in found[:SHOWN]]
    if len(found) > SHOWN:
        shown.append(f"{rule}: {len(found) - SHOWN} more cycles")
    return shown


# SEQUENCE RULES

def sequence_violations(trace):
    """Every breach of the enable order, the wake release, the presets and calibration over a trace."""
    found = []
    found += _limited([index for index, cycle in enumerate(trace) if cycle.unknown], "an output is X or Z")
    found += _limited([index for index, cycle in enumerate(trace)
                       if (cycle["line_on"] or cycle["pump_on"]) and not cycle["divider_on"]],
                      "line_on or pump_on high with divider_on low")
    found += _limited([index for index, cycle in enumerate(trace)
                       if cycle["isolate"] and (cycle["pump_on"] or cycle["preset_mid"] or cycle["preset_fast"])],
                      "pump_on or a preset high while isolated")
    found += _limited([index for index, cycle in enumerate(trace) if cycle["preset_mid"] and cycle["preset_fast"]],
                      "both presets high")

    # Isolate falls at least ISOLATE_LEAD cycles before the pump or a preset rises.
    late = set()
    for name in ("pump_on", "preset_mid", "preset_fast"):
        for index in rises(trace, name):
            if index < ISOLATE_LEAD or any(trace[earlier]["isolate"] for earlier in range(index - ISOLATE_LEAD, index)):
                late.add(index)
    found += _limited(sorted(late), f"pump_on or a preset rose less than {ISOLATE_LEAD} cycles after isolate fell")

    # The pump stays off until an injected edge has passed since the divider's release.
    early_pump = []
    for index in rises(trace, "pump_on"):
        released = index
        while released > 0 and trace[released - 1]["inject"]:
            released -= 1
        if not trace[index]["inject"] or not any(trace[earlier].injected for earlier in range(released, index)):
            early_pump.append(index)
    found += _limited(early_pump, "pump_on rose before an injected edge had passed")

    found += _limited([index for index in rises(trace, "line_on") if index == 0 or not trace[index - 1]["divider_on"]],
                      "line_on rose without divider_on high the cycle before")
    found += _limited([index for index in rises(trace, "inject") if index == 0 or not trace[index - 1]["line_on"]],
                      "inject rose without line_on high the cycle before")
    # An asynchronous reset drops every enable at once, because the same reset stops the logic clock.
    found += _limited([index for index in falls(trace, "line_on") if not in_reset(trace[index])
                       and (trace[index - 1]["pump_on"] or not trace[index - 1]["isolate"])],
                      "line_on fell before the pump was off and the filter isolated")
    found += _limited([index for index in falls(trace, "divider_on")
                       if not in_reset(trace[index]) and trace[index - 1]["line_on"]],
                      "divider_on fell before line_on")

    # Calibration and lock
    found += _limited([index for index, cycle in enumerate(trace)
                       if cycle.state in SEARCHES and cycle.awake and not cycle["cal_on"]],
                      "cal_on low during a search")
    found += _limited([index for index, cycle in enumerate(trace)
                       if cycle["lock"] and (cycle["cal_on"] or cycle["boost_on"])],
                      "cal_on or boost_on high in lock")
    found += _limited([index for index in rises(trace, "lock") if not lock_earned(trace, index)],
                      f"lock rose without {LOCK_SAMPLES} samples in a row with INWIN high while acquiring")
    found += _limited([index for index, cycle in enumerate(trace) if cycle["lock"] and cycle["fail"]],
                      "lock and fail both high")
    found += _limited([index for index, cycle in enumerate(trace) if cycle.status_read
                       and cycle["lock"] != bool(cycle.status >> LOCK_BIT & 1)
                       or cycle["fail"] != bool(cycle.status >> FAIL_BIT & 1)],
                      "STATUS disagrees with the lock or fail pin")
    return found


def lock_earned(trace, index):
    """Whether the lock rise at index follows LOCK_SAMPLES samples in a row with INWIN high, each taken at an
    edge with the sequencer acquiring and awake before it."""
    if index < LOCK_SAMPLES:
        return False
    samples = range(index - LOCK_SAMPLES + 1, index + 1)
    return all(trace[edge].inwin_in is True and trace[edge - 1].state == "acquire" and trace[edge - 1].awake
               for edge in samples)


# OUTCOMES

def settled_lock(trace, start, hold=20):
    """The first cycle from start on at which lock is high with every period error after it within 5 ps
    for hold cycles, or None. A period with no injected edge counts as outside."""
    for index in range(start, len(trace) - hold + 1):
        if not trace[index]["lock"]:
            continue
        errors = [error for cycle in trace[index:index + hold] for error in cycle.period_errors_s]
        if errors and all(math.isfinite(error) and abs(error) <= LOCK_TOLERANCE_S for error in errors):
            return index
    return None


def mean_error(trace, cycles=10):
    """Mean period error over the last cycles of the trace, in s."""
    errors = [error for cycle in trace[-cycles:] for error in cycle.period_errors_s]
    if not errors or not all(math.isfinite(error) for error in errors):
        raise ValueError("the last cycles hold a period with no injected edge")
    return sum(errors) / len(errors)


def states_visited(trace, start=0, stop=None):
    """The states in the order the trace entered them, repeats folded."""
    visited = []
    for cycle in trace[start:stop]:
        if not visited or visited[-1] != cycle.state:
            visited.append(cycle.state)
    return visited
