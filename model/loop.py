import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from mdllclock import measure
from mdllclock.bench import T_REF

BANDS = 32
TRIM_CODES = 64
TRIM_ZERO = 32
LOCK_TOLERANCE_S = 5e-12
# VCTRL cannot leave the rails of the filter's hv gates.
V_RAILS = (0.0, 2.5)
# The inject bench measures r within 30 ps of lock; the residual of a larger error is held at that of 30 ps.
RESIDUAL_SPAN_S = 30e-12
# The detector's small-signal gain is its table's slope over the lock tolerance either side of zero.
GAIN_SPAN_S = LOCK_TOLERANCE_S


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"{what} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} hold non-finite values")
    return values


def _number(value, what, low=-math.inf, high=math.inf):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} = {value!r} is not a number") from None
    if not (math.isfinite(value) and low <= value <= high):
        raise ValueError(f"{what} = {value!r} lies outside [{low}, {high}]")
    return value


# LINE

def pchip_slopes(x, y):
    """Slopes of the shape-preserving piecewise cubic through (x, y) (Fritsch and Carlson)."""
    h = np.diff(x)
    delta = np.diff(y) / h
    if len(x) == 2:
        return np.array([delta[0], delta[0]])
    slopes = np.zeros(len(x))
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    def end(h0, h1, d0, d1):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            return 0.0
        if np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
            return 3 * d0
        return slope

    slopes[0] = end(h[0], h[1], delta[0], delta[1])
    slopes[-1] = end(h[-1], h[-2], delta[-1], delta[-2])
    return slopes


class LineCurve:
    """The ring's period over VCTRL in one band, through the line sweep's points of that band.

    Between points the period follows a shape-preserving cubic through all of them; beyond the outer
    points it goes on along the tangent at the outer point.
    """

    def __init__(self, points):
        points = np.asarray(points, dtype=float)
        if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
            raise ValueError("a band needs at least two (VCTRL, period) points")
        if not np.all(np.isfinite(points)):
            raise ValueError("line points hold non-finite values")
        vctrl, periods = points[:, 0], points[:, 1]
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("a band's points must be sorted by VCTRL, one point at each VCTRL")
        if np.any(periods <= 0):
            raise ValueError("line periods must be positive")
        if np.any(np.diff(periods) >= 0):
            raise ValueError(f"the ring gets no faster with VCTRL between {vctrl[0]} and {vctrl[-1]} V")
        self.vctrl, self.periods = vctrl, periods
        self.slopes = pchip_slopes(vctrl, periods)

    def _interval(self, v):
        x = self.vctrl
        k = int(np.searchsorted(x, v, side="right")) - 1
        h = x[k + 1] - x[k]
        return k, h, (v - x[k]) / h

    def period(self, v):
        """Ring period in s at VCTRL v."""
        x, y, d = self.vctrl, self.periods, self.slopes
        if v <= x[0]:
            value = y[0] + d[0] * (v - x[0])
        elif v >= x[-1]:
            value = y[-1] + d[-1] * (v - x[-1])
        else:
            k, h, t = self._interval(v)
            value = ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h * d[k]
                     + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h * d[k + 1])
        if not value > 0:
            raise ValueError(f"the line's tangent gives no positive period at VCTRL {v:.3f} V")
        return float(value)

    def slope(self, v):
        """dT/dV in s/V at VCTRL v."""
        x, y, d = self.vctrl, self.periods, self.slopes
        if v <= x[0]:
            return float(d[0])
        if v >= x[-1]:
            return float(d[-1])
        k, h, t = self._interval(v)
        return float(((6 * t**2 - 6 * t) * y[k] + (3 * t**2 - 4 * t + 1) * h * d[k]
                      + (-6 * t**2 + 6 * t) * y[k + 1] + (3 * t**2 - 2 * t) * h * d[k + 1]) / h)

    def vctrl_for(self, period):
        """The VCTRL at which the ring runs at ``period``, within 1 V beyond the outer points and the rails."""
        low, high = max(self.vctrl[0] - 1.0, V_RAILS[0]), min(self.vctrl[-1] + 1.0, V_RAILS[1])

        def excess(v):
            return self.period(v) - period

        if excess(low) < 0 or excess(high) > 0:
            raise ValueError(f"the band cannot reach a period of {period * 1e12:.2f} ps between {low} and {high} V")
        for _ in range(100):
            middle = (low + high) / 2
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# PARAMETERS

@dataclass(frozen=True, eq=False)
class Params:
    """Every figure the loop needs at one corner and one N.

    line maps each band to its sweep points (vctrl_V, period_s), sorted by VCTRL. The pd tables give the
    detector and pump's net charge into VCTRL in one reference period at each error, boost_on low and
    high. sampler_offset_s is the offset seen with SWAP = 0, so that EARLY flips at -sampler_offset_s, and
    sampler_offset_swap_s the one with SWAP = 1, where EARLY as the logic reads it flips at
    +sampler_offset_swap_s; without it SWAP = 1 mirrors SWAP = 0. inwin_edges_s holds the errors between
    which INWIN is high, (low, high) at SWAP = 0 and at SWAP = 1; without it INWIN is high within
    inwin_half_s of each flip. wake lists (t_s, period_offset_s), the ring's period less its settled period
    over the time since line_on rose.
    """
    corner: str
    n: int
    line: dict
    r: float
    pd_error_s: tuple
    pd_charge_c: tuple
    pd_charge_boost_c: tuple
    missed_limit_s: float
    trim_current_a: tuple
    leak_a: float
    standby_leak_a: float
    c1_f: float
    c2_f: float
    r1_ohm: float
    pole_s: float
    kick_share: float
    sampler_offset_s: float
    vmid_v: float
    vfast_v: float
    wake: tuple
    t_ref: float = T_REF
    inwin_half_s: float = 20e-12
    sampler_offset_swap_s: float = None
    inwin_edges_s: tuple = None

    def __post_init__(self):
        def store(name, value):
            object.__setattr__(self, name, value)

        if not (isinstance(self.corner, str) and self.corner):
            raise ValueError("the corner needs a name")
        if self.n not in (6, 8):
            raise ValueError(f"N is 6 or 8, not {self.n!r}")
        if not math.isclose(_number(self.t_ref, "t_ref"), T_REF, rel_tol=1e-9):
            raise ValueError(f"the reference period is {T_REF} s, not {self.t_ref}")

        # Line
        if not isinstance(self.line, dict) or not self.line:
            raise ValueError("the line needs at least one band")
        line, curves = {}, {}
        for band, points in self.line.items():
            if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
                raise ValueError(f"line band {band!r} is not one of 0 to {BANDS - 1}")
            try:
                curves[int(band)] = LineCurve(points)
            except ValueError as failure:
                raise ValueError(f"band {band}: {failure}") from None
            line[int(band)] = [(float(v), float(period)) for v, period in points]
        store("line", line)
        store("_curves", curves)

        # Detector and pump
        error = _finite(self.pd_error_s, "detector errors")
        if np.any(np.diff(error) <= 0):
            raise ValueError("detector errors must increase")
        store("pd_error_s", tuple(error))
        for name in ("pd_charge_c", "pd_charge_boost_c"):
            values = _finite(getattr(self, name), name)
            if values.shape != error.shape:
                raise ValueError(f"{name} must hold one value per detector error")
            store(name, tuple(values))
        _number(self.missed_limit_s, "missed_limit_s", 1e-15, error[-1])
        trim = _finite(self.trim_current_a, "trim currents")
        if trim.shape != (TRIM_CODES,):
            raise ValueError(f"trim currents must hold {TRIM_CODES} codes")
        store("trim_current_a", tuple(trim))

        # Wake
        wake = np.asarray(self.wake, dtype=float)
        if wake.ndim != 2 or wake.shape[1] != 2 or len(wake) == 0 or not np.all(np.isfinite(wake)):
            raise ValueError("wake must list finite (t_s, period_offset_s) pairs")
        if wake[0, 0] < 0 or np.any(np.diff(wake[:, 0]) <= 0):
            raise ValueError("wake times must start at or after 0 and increase")
        store("wake", tuple((float(t), float(offset)) for t, offset in wake))

        # Scalars
        _number(self.r, "r", -2, 2)
        for name in ("c1_f", "c2_f", "pole_s", "inwin_half_s"):
            _number(getattr(self, name), name, 1e-300)
        _number(self.r1_ohm, "r1_ohm", 0)
        _number(self.kick_share, "kick_share", 0, 1)
        for name in ("leak_a", "standby_leak_a", "sampler_offset_s"):
            _number(getattr(self, name), name)

        # Samplers
        # The defaults stay None rather than being filled in, so that a copy with a new sampler_offset_s
        # (dataclasses.replace) mirrors it at SWAP = 1 and moves INWIN with it.
        if self.sampler_offset_swap_s is not None:
            _number(self.sampler_offset_swap_s, "sampler_offset_swap_s")
        if self.inwin_edges_s is not None:
            edges = np.asarray(self.inwin_edges_s, dtype=float)
            if edges.shape != (2, 2) or not np.all(np.isfinite(edges)) or np.any(edges[:, 0] >= edges[:, 1]):
                raise ValueError("inwin_edges_s must hold (low, high) at SWAP = 0 and 1, low under high")
            store("inwin_edges_s", tuple((float(low), float(high)) for low, high in edges))
        _number(self.vmid_v, "vmid_v", *V_RAILS)
        _number(self.vfast_v, "vfast_v", *V_RAILS)

    def sampler_offset(self, swap):
        """o_s at a SWAP."""
        if swap and self.sampler_offset_swap_s is not None:
            return self.sampler_offset_swap_s
        return self.sampler_offset_s

    def inwin_edges(self, swap):
        """The errors (low, high) between which INWIN is high at a SWAP."""
        if self.inwin_edges_s is not None:
            return self.inwin_edges_s[1 if swap else 0]
        flip = self.sampler_offset(swap) * (1 if swap else -1)
        return flip - self.inwin_half_s, flip + self.inwin_half_s

    @property
    def c_total(self):
        return self.c1_f + self.c2_f

    @property
    def pole_factor(self):
        """a = 1 - exp(-Tref/tau_p)."""
        return 1 - math.exp(-self.t_ref / self.pole_s)

    def curve(self, band):
        if band not in self._curves:
            raise ValueError(f"the line sweep holds no points for band {band}")
        return self._curves[band]

    def ring_period(self, band, v):
        return self.curve(band).period(v)

    def detector_charge(self, error_s, boost):
        """Q_pd(e): the table's charge, linear between its errors and held at its ends."""
        table = self.pd_charge_boost_c if boost else self.pd_charge_c
        return float(np.interp(error_s, self.pd_error_s, table))

    def trim_current(self, code):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < TRIM_CODES):
            raise ValueError(f"TRIM code {code!r} is not one of 0 to {TRIM_CODES - 1}")
        return self.trim_current_a[code]

    def wake_offset(self, since_s):
        """The ring's period offset since_s after line_on rose; the last offset holds after the table."""
        times, offsets = zip(*self.wake)
        return float(np.interp(since_s, times, offsets))

    def to_dict(self):
        data = {item.name: getattr(self, item.name) for item in fields(self)}
        data["line"] = {str(band): [list(point) for point in points] for band, points in sorted(self.line.items())}
        for name in ("pd_error_s", "pd_charge_c", "pd_charge_boost_c", "trim_current_a"):
            data[name] = list(data[name])
        data["wake"] = [list(point) for point in self.wake]
        if self.inwin_edges_s is not None:
            data["inwin_edges_s"] = [list(edges) for edges in self.inwin_edges_s]
        return data

    @classmethod
    def from_dict(cls, data):
        names = [item.name for item in fields(cls)]
        if not isinstance(data, dict):
            raise ValueError("parameters must be a JSON object")
        optional = ("t_ref", "inwin_half_s", "sampler_offset_swap_s", "inwin_edges_s")
        missing = [name for name in names if name not in data and name not in optional]
        unknown = sorted(set(data) - set(names) - {"generated"})
        if missing or unknown:
            raise ValueError(f"parameters lack {missing} or hold unknown entries {unknown}")
        values = {name: data[name] for name in names if name in data}
        try:
            values["line"] = {int(band): points for band, points in data["line"].items()}
        except (AttributeError, ValueError):
            raise ValueError("line must map band codes to their points") from None
        return cls(**values)

    def to_json(self, path, generated=None):
        """Write the parameters as JSON, "generated" first when given, each table row on one line."""
        data = self.to_dict()
        parts = [] if generated is None else [f'"generated": {json.dumps(generated, indent=1)}']
        for name, value in data.items():
            if name == "line":
                rows = ",\n".join(f"{json.dumps(band)}: {json.dumps(points)}" for band, points in value.items())
                parts.append(f'"line": {{\n{rows}\n}}')
            elif name == "wake":
                parts.append(f'"wake": [\n' + ",\n".join(json.dumps(point) for point in value) + "\n]")
            else:
                parts.append(f"{json.dumps(name)}: {json.dumps(value)}")
        Path(path).write_text("{\n" + ",\n".join(parts) + "\n}\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as failure:
            raise ValueError(f"{path}: {failure}") from None
        try:
            return cls.from_dict(data)
        except (TypeError, ValueError) as failure:
            raise ValueError(f"{path}: {failure}") from None


# ONE REFERENCE PERIOD

@dataclass(frozen=True)
class Controls:
    """The logic's outputs during one reference period; the defaults are those of the closed loop in lock.
    inject low keeps the reference out of the ring."""
    band: int
    trim: int = TRIM_ZERO
    swap: bool = False
    cal_on: bool = False
    pump_on: bool = True
    boost_on: bool = False
    preset_mid: bool = False
    preset_fast: bool = False
    isolate: bool = False
    line_on: bool = True
    divider_on: bool = True
    inject: bool = True

    def __post_init__(self):
        if not (isinstance(self.band, (int, np.integer)) and 0 <= self.band < BANDS):
            raise ValueError(f"BAND code {self.band!r} is not one of 0 to {BANDS - 1}")
        if not (isinstance(self.trim, (int, np.integer)) and 0 <= self.trim < TRIM_CODES):
            raise ValueError(f"TRIM code {self.trim!r} is not one of 0 to {TRIM_CODES - 1}")
        if self.preset_mid and self.preset_fast:
            raise ValueError("preset_mid and preset_fast are both set")


@dataclass(frozen=True)
class Sample:
    """One reference period: the sampler bits as the PDC puts them out (the logic inverts EARLY while
    SWAP = 1), and the analog quantities, VCTRL after the period and v_ring during it."""
    early: object
    inwin: bool
    error_s: float
    period_error_s: float
    missed: bool
    period_s: float
    charge_c: float
    vctrl: float
    v_ring: float


def residual(params, error_s):
    """The error that an injection leaves behind: r·e, with e held within the span over which r is
    measured, so that a large error leaves at most |r|·30 ps."""
    return params.r * min(max(error_s, -RESIDUAL_SPAN_S), RESIDUAL_SPAN_S)


def capture_limits(params):
    """The detector errors between which the ring's N-th edge is compared with this period's CLKIN edge.

    An edge later than the upper limit, Tref/2 plus half an output period, finds CLKIN low again when SEL
    rises, so the ring waits for the next CLKIN edge and is compared with that one instead.
    """
    upper = params.t_ref / 2 + params.t_ref / (2 * params.n)
    return upper - params.t_ref, upper


class Loop:
    """The loop under the logic's controls, one reference period a step, from VCTRL and the pole node at
    vctrl with the detector error error_s left by the period before.

    From missed_limit_s on the injection is missed. The ring is then not retimed, so its error carries
    on whole into the next period, and EARLY reads slow because its sampler sees SEL low. In the next
    period MISSED forces EARLY slow again and holds UP on, so that period's detector charge is at least
    the table's charge at the missed limit. An edge later than the upper capture limit is compared with
    the next CLKIN edge, Tref earlier in error, and injected there. Errors earlier than the lower capture
    limit, a ring about twice too fast, are held at that limit, because the architecture does not define
    the detector there.

    With inject low the ring is never retimed and its error runs on, taken modulo Tref into the capture
    limits. With divider_on low SEL is held high and CLKOUT follows CLKIN, so there is no window, no
    detector charge and no sampler decision. With line_on low the ring stops. On the first period with
    line_on high it restarts in phase from CLKIN, and its period carries the line's wake offset.
    pump_on low lets no charge reach VCTRL, TRIM and leakage included. isolate takes VCTRL off the pump,
    and VCTRL then moves by standby_leak·Tref/(C1 + C2) a period. The pole node follows VCTRL in every
    mode. R1's kick comes from the detector's pulses only, since TRIM and leakage are DC.
    """

    def __init__(self, params, band, trim, vctrl, error_s=0.0):
        self.params = params
        self.band, self.trim = Controls(band, trim).band, trim
        self.e = _number(error_s, "error_s")
        self.v = _number(vctrl, "vctrl", *V_RAILS)
        self.v_ring = self.v
        self.injected = True
        self.missed = False
        self.running = True
        self.line_on = True
        self.wake_s = math.inf

    def copy(self):
        other = object.__new__(Loop)
        other.__dict__.update(self.__dict__)
        return other

    def stop(self):
        """Take the loop as if the line had been off, so that the next period with line_on wakes it."""
        self.e, self.injected, self.missed, self.running, self.line_on = 0.0, False, False, False, False

    def step(self, controls, reference_shift_s=0.0):
        """One reference period. reference_shift_s delays the CLKIN edge that closes the period, a phase step
        of the reference from this edge on."""
        p, c = self.params, controls
        t_ref, n = p.t_ref, p.n
        lower, upper = capture_limits(p)
        if c.line_on and not self.line_on:
            self.wake_s = 0.0
        ring_runs = c.line_on and c.divider_on
        if ring_runs and not self.running:
            self.e, self.injected, self.missed = 0.0, False, False

        early, inwin = None, False
        error, period_error, period, charge_pd, missed, injected = 0.0, math.inf, math.nan, 0.0, False, False
        if ring_runs:
            period = p.ring_period(c.band, self.v_ring) + p.wake_offset(self.wake_s)
            drift = n * period - t_ref
            if self.missed and self.e >= upper:
                error = self.e - t_ref
            elif self.missed or not self.injected:
                error = self.e + drift
            else:
                error = residual(p, self.e) + drift
            error -= reference_shift_s
            if not c.inject:
                error = lower + (error - lower) % t_ref
            error = max(error, lower)
            missed = c.inject and error >= p.missed_limit_s
            injected = c.inject and not missed

            # Samplers
            sign = -1 if c.swap else 1
            if c.cal_on:
                early = bool(c.swap) if (missed or self.missed) else bool(sign * error < -p.sampler_offset(c.swap))
            low, high = p.inwin_edges(c.swap)
            inwin = bool(not missed and low < error < high)

            # Detector
            charge_pd = p.detector_charge(error, c.boost_on)
            if self.missed:
                charge_pd = max(charge_pd, p.detector_charge(p.missed_limit_s, c.boost_on))

            # The ring's own N-th period is T[k], so the cycle ending on the injected edge is short by e[k], and
            # the other N - 1 share the residual that the last injection left in the first periods.
            if injected:
                left = residual(p, self.e) if self.injected else 0.0
                period_error = -error - left / (n - 1)

        # Pump and filter
        pumping = c.pump_on and not c.isolate
        charge = charge_pd + (p.trim_current(c.trim) + p.leak_a) * t_ref if pumping else 0.0
        if c.preset_mid:
            vctrl = p.vmid_v
        elif c.preset_fast:
            vctrl = p.vfast_v
        elif c.isolate:
            vctrl = self.v + p.standby_leak_a * t_ref / p.c_total
        else:
            vctrl = self.v + charge / p.c_total
        vctrl = min(max(vctrl, V_RAILS[0]), V_RAILS[1])
        kick = p.r1_ohm * p.kick_share * charge_pd / t_ref if pumping else 0.0
        v_ring = self.v_ring
        self.v_ring += p.pole_factor * (vctrl + kick - self.v_ring)
        self.v = vctrl

        self.e, self.injected, self.missed = error, injected, missed
        self.running, self.line_on = ring_runs, c.line_on
        self.band, self.trim = c.band, c.trim
        self.wake_s = self.wake_s + t_ref if c.line_on else 0.0
        return Sample(early, inwin, error, period_error, missed, period, charge, vctrl, v_ring)


# LOOP RUNS

@dataclass(frozen=True)
class Run:
    """Per reference period the detector error, the output period error (inf where the period ends on no
    injected edge) and VCTRL after the period, with the loop as it stands at the end."""
    errors_s: np.ndarray
    period_errors_s: np.ndarray
    vctrl_v: np.ndarray
    loop: Loop


def run_controls(loop, controls, shift_at=None, shift_s=0.0):
    """Run a copy of ``loop`` under each of ``controls`` in turn; the reference steps by shift_s at period
    shift_at."""
    loop = loop.copy()
    samples = [loop.step(control, shift_s if index == shift_at else 0.0) for index, control in enumerate(controls)]
    if not samples:
        raise ValueError("no controls to run")
    return Run(np.array([sample.error_s for sample in samples]),
               np.array([sample.period_error_s for sample in samples]),
               np.array([sample.vctrl for sample in samples]), loop)


def _periods(periods):
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive whole number")
    return int(periods)


def run_lock(params, band, trim, vctrl, error_s, periods, boost_periods=16):
    """The closed loop from preset codes as the loop bench runs it: VCTRL and the pole node start at vctrl,
    the period before the run left the detector error error_s, and boost_on is set for the first
    boost_periods periods."""
    loop = Loop(params, band, trim, vctrl, error_s)
    return run_controls(loop, [Controls(band, trim, boost_on=index < boost_periods)
                               for index in range(_periods(periods))])


def step_response(params, state, step_s, periods=30):
    """Output period errors over ``periods`` reference periods after the reference's phase steps by step_s
    (positive: CLKIN later) at the first of them, from ``state`` (a Loop, or a Run's end) with the loop
    closed as in lock at the state's band and TRIM."""
    loop = state.loop if isinstance(state, Run) else state
    if loop.params is not params:
        loop = loop.copy()
        loop.params = params
    controls = [Controls(loop.band, loop.trim) for _ in range(_periods(periods))]
    return run_controls(loop, controls, shift_at=0, shift_s=_number(step_s, "step_s")).period_errors_s


def agreement(model_errors, transistor_errors, step_s):
    """The larger of two shares of the largest model-to-transistor difference in the period-error response
    after a reference phase step: of the step itself, and of the model's peak response."""
    model_errors = measure._errors(model_errors)
    transistor_errors = measure._errors(transistor_errors)
    if model_errors.shape != transistor_errors.shape:
        raise ValueError("the model's and the transistors' responses cover different numbers of periods")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("a period of the response ends on no injected edge")
    step_s = _number(step_s, "step_s")
    if step_s == 0:
        raise ValueError("the step is zero")
    difference = float(np.abs(model_errors - transistor_errors).max())
    peak = float(np.abs(model_errors).max())
    if peak == 0:
        raise ValueError("the model does not respond to the step")
    return max(difference / abs(step_s), difference / peak)


def lock_point(params, band, trim):
    """The loop in lock at band and TRIM: the error at which the pump's net charge per period is zero
    (boost off), with the VCTRL and pole node that hold the ring there."""
    bleed = (params.trim_current(trim) + params.leak_a) * params.t_ref
    lower = max(capture_limits(params)[0], params.pd_error_s[0])
    upper = params.missed_limit_s

    def net(error):
        return params.detector_charge(error, False) + bleed

    if net(lower) > 0 or net(upper) < 0:
        raise ValueError(f"the pump's net charge does not cross zero between {lower * 1e12:.1f} and "
                         f"{upper * 1e12:.1f} ps at TRIM {trim}")
    for _ in range(100):
        middle = (lower + upper) / 2
        if net(middle) > 0:
            upper = middle
        else:
            lower = middle
    error = (lower + upper) / 2
    v_ring = params.curve(band).vctrl_for((params.t_ref + error - residual(params, error)) / params.n)
    kick = params.r1_ohm * params.kick_share * params.detector_charge(error, False) / params.t_ref
    loop = Loop(params, band, trim, min(max(v_ring - kick, V_RAILS[0]), V_RAILS[1]), error)
    loop.v_ring = v_ring
    return loop


def relock_cycles(params, band, trim, vctrl_locked, standby_s=10e-6, periods=200):
    """Reference periods from the release of standby until the period error stays within 5 ps.

    VCTRL and the pole node droop by standby_leak·standby_s/(C1 + C2). The ring restarts in phase with
    the line's wake offset, and the loop runs closed with boost off.
    """
    standby_s = _number(standby_s, "standby_s", 0)
    vctrl = _number(vctrl_locked, "vctrl_locked", *V_RAILS) + params.standby_leak_a * standby_s / params.c_total
    loop = Loop(params, band, trim, min(max(vctrl, V_RAILS[0]), V_RAILS[1]))
    loop.stop()
    errors = run_controls(loop, [Controls(band, trim) for _ in range(_periods(periods))]).period_errors_s
    cycles = measure.lock_cycles(errors, tolerance=LOCK_TOLERANCE_S)
    if cycles is None:
        raise ValueError(f"the period error is outside 5 ps after {periods} periods from wake")
    return cycles


# LINEARISED LOOP

def loop_gains(params, band, vctrl):
    """(Ki, Kp, a) near lock at vctrl: Ki = N·|dT/dV|·g/(C1 + C2) and Kp = N·|dT/dV|·R1·kick_share·g/Tref,
    with g the detector's charge per second of error around zero, boost off."""
    slope = params.curve(band).slope(_number(vctrl, "vctrl", *V_RAILS))
    if slope >= 0:
        raise ValueError(f"the ring gets no faster with VCTRL at {vctrl} V in band {band}")
    gain = (params.detector_charge(GAIN_SPAN_S, False) - params.detector_charge(-GAIN_SPAN_S, False)) / (
        2 * GAIN_SPAN_S)
    line_gain = params.n * abs(slope)
    return (line_gain * gain / params.c_total, line_gain * params.r1_ohm * params.kick_share * gain / params.t_ref,
            params.pole_factor)


def second_order_roots(ki, kp, r):
    """Roots of z² + (Ki + Kp - r - 1)·z - (Kp - r), the loop without the pole."""
    return np.roots([1.0, ki + kp - r - 1, -(kp - r)])


def characteristic(ki, kp, r, a):
    """Coefficients in z of the closed loop's characteristic polynomial with the pole,
    (z - r)(z - 1 + a)(z - 1) + a·(Ki + Kp)·z² - a·Kp·z."""
    cubic = np.polymul(np.polymul([1.0, -r], [1.0, -(1 - a)]), [1.0, -1.0])
    return np.polyadd(cubic, [0.0, a * (ki + kp), -a * kp, 0.0])


def closed_loop(ki, kp, r, a, z):
    """H(z) from the reference's phase to the ring's own phase (its accumulated N·T), G/(1 - r/z + G)
    with G = a/(1 - (1 - a)/z) · (Ki/(z - 1) + Kp/z)."""
    x = 1 / z
    forward = a * x * (ki + kp - kp * x)
    return forward / ((1 - r * x) * (1 - (1 - a) * x) * (1 - x) + forward)


def bandwidth_hz(params, band, vctrl, points=4000):
    """The -3 dB frequency of the closed loop from the reference's phase to the ring's own phase, near
    lock at vctrl, on the unit circle up to fref/2.

    The injected edge follows the reference at once, so the output phase meant here is the ring's own,
    which the loop moves through its frequency.
    """
    ki, kp, a = loop_gains(params, band, vctrl)
    roots = np.roots(characteristic(ki, kp, params.r, a))
    if np.any(np.abs(roots) >= 1):
        raise ValueError(f"the closed loop is unstable at {vctrl} V in band {band}: roots {roots}")
    f_ref = 1 / params.t_ref
    frequencies = np.linspace(f_ref / 2 / points, f_ref / 2, points)

    def gain(f):
        return np.abs(closed_loop(ki, kp, params.r, a, np.exp(2j * np.pi * f / f_ref)))

    level = 1 / math.sqrt(2)
    below = np.flatnonzero(gain(frequencies) < level)
    if len(below) == 0:
        raise ValueError("the closed loop stays above -3 dB up to fref/2")
    if below[0] == 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if gain(middle) < level:
            high = middle
        else:
            low = middle
    return float((low + high) / 2)
