from dataclasses import dataclass

import numpy as np

PERIOD = 1e-6
REFERENCE = 0.6  # vref, the level of the reference port
STAGES = 3
STEPS = 200  # time points a clock period


class ModelError(Exception):
    pass


# BLOCK FIGURES

@dataclass(frozen=True)
class Pump:
    """The pump clocked without skipping at one input voltage, and its first
    period after a rest."""
    vin: float
    levels: tuple  # held output voltages, V
    currents: tuple  # net current into the held output at each level, A
    landing: tuple  # (delay after the clock edge in s, fraction of the packet landed)
    rested: tuple = (1.0, 1.0)  # first packets after a rest over the steady ones, branch A and B

    def __post_init__(self):
        (v_low, v_high), (i_low, i_high) = self.levels, self.currents
        if not v_high > v_low:
            raise ModelError(f"pump at {self.vin} V: levels {self.levels} do not rise")
        if not (i_low > 0 and i_high > 0):
            raise ModelError(f"pump at {self.vin} V: currents {self.currents} are not both delivered")
        if not i_high < i_low:
            raise ModelError(f"pump at {self.vin} V: the current does not fall with the output")
        delays = [delay for delay, _ in self.landing]
        if len(delays) < 2 or np.any(np.diff(delays) <= 0) or delays[0] != 0:
            raise ModelError(f"pump at {self.vin} V: the landing delays must rise from zero")
        if abs(self.landing[-1][1] - 1) > 1e-6 or abs(self.landing[0][1]) > 1e-6:
            raise ModelError(f"pump at {self.vin} V: a packet must land from 0 to 1")
        if not all(0.5 < ratio < 2 for ratio in self.rested):
            raise ModelError(f"pump at {self.vin} V: rested packets {self.rested} are not near the steady ones")

    @property
    def output_resistance(self):
        return (self.levels[1] - self.levels[0]) / (self.currents[0] - self.currents[1])

    @property
    def open_circuit_voltage(self):
        return self.levels[0] + self.currents[0] * self.output_resistance

    def current(self, vout, vin=None):
        """Current into vout, at this pump's vin or at another by the charge-pump law.

        A pump of N stages whose transfers complete has an open-circuit voltage
        in proportion to (N + 1) vin and an output resistance that vin does not
        change, so the line through the two levels is scaled in its
        open-circuit voltage alone.
        """
        scale = 1.0 if vin is None else np.asarray(vin, dtype=float) / self.vin
        return (self.open_circuit_voltage * scale - vout) / self.output_resistance


@dataclass(frozen=True)
class Rail:
    capacitance: float  # F, everything on vout with the pump at rest
    rest_current: float  # A, divider, drivers and pump at rest
    divider_current: float  # A, the divider alone, which the pump's figures leave out

    def __post_init__(self):
        if not 0 <= self.divider_current <= self.rest_current:
            raise ModelError(f"the divider's {self.divider_current:g} A is not part of the rest "
                             f"current {self.rest_current:g} A")


@dataclass(frozen=True)
class Comparator:
    offset: float  # V at its input, positive when it needs a higher vdiv to report 'above'
    strobe_delay: float  # s after the falling clock edge
    supply_current: float  # A from vout
    noise: float  # V rms at its input, an estimate from .noise


@dataclass(frozen=True)
class Tap:
    """The divider's tap: its DC ratio, the share that a fast step of vout
    reaches at once, and the time in which the difference decays."""
    ratio: float
    step_ratio: float
    time_constant: float  # s

    def __post_init__(self):
        if not (0 < self.ratio < 1 and 0 < self.step_ratio < 1):
            raise ModelError(f"tap ratios {self.ratio}, {self.step_ratio} are not between 0 and 1")
        if not self.time_constant > 0:
            raise ModelError(f"tap time constant {self.time_constant} is not positive")

    @property
    def lag(self):
        return self.step_ratio - self.ratio


@dataclass(frozen=True)
class Loop:
    pump: Pump
    rail: Rail
    comparator: Comparator
    tap: Tap
    period: float = PERIOD
    reference: float = REFERENCE

    def __post_init__(self):
        if not 0 < self.comparator.strobe_delay < 0.5 * self.period:
            raise ModelError("the strobe must fire while clk is low")

    @property
    def ratio(self):
        return self.tap.ratio

    @property
    def threshold(self):
        """vout at which the comparator reports 'above', without noise and with a settled tap."""
        return (self.reference + self.comparator.offset) / self.ratio

    def landing(self, delays):
        """Fraction of a packet landed after each delay."""
        return np.interp(delays, *zip(*self.pump.landing), left=0.0, right=1.0)


# LOOP
# Each clock period starts at a rising clk edge. An enabled period lands
# branch A's packet after the rising edge and branch B's after the falling
# edge, each the pump's current at the vout it meets times half a period, and
# the first enabled period after a skipped one lands the rested packets. The
# pump's figures are net of the drivers' and the pump's own draw, so an
# enabled period drains the load, the divider and the comparator, and a
# skipped one the load, the comparator and the whole rest current. The tap
# follows vout with its step ratio and relaxes to its DC ratio; the
# comparator samples it at its strobe, and its decision enables or skips the
# next period.

def tap_error(error, change, duration, tap):
    """The tap's departure from its DC share after a period of this duration in
    which vout moved by change, taken as a step in the period's middle."""
    return (error * np.exp(-duration / tap.time_constant)
            + tap.lag * change * np.exp(-0.5 * duration / tap.time_constant))


@dataclass(frozen=True)
class Trace:
    mean: np.ndarray  # each period's mean vout, conditions by periods
    high: np.ndarray  # each period's highest vout
    low: np.ndarray  # each period's lowest vout
    enabled: np.ndarray  # whether the pump ran in each period


def simulate(loop, vin, load, start, periods, seed=0):
    """Cycle-by-cycle run of each condition; load may change period by period.

    vin and start have one value a condition, load one a condition or one a
    condition and period. The tap starts settled.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    start = np.broadcast_to(np.asarray(start, dtype=float), vin.shape).copy()
    load = np.asarray(load, dtype=float)
    if load.ndim <= 1:
        load = np.broadcast_to(load.reshape(-1, 1) if load.ndim else load, (vin.size, periods))
    if load.shape != (vin.size, periods):
        raise ModelError(f"load has shape {load.shape}, not {(vin.size, periods)}")

    half = 0.5 * loop.period
    times = np.arange(STEPS) * loop.period / STEPS
    landing_a = loop.landing(times)
    landing_b = loop.landing(times - half)
    strobe = half + loop.comparator.strobe_delay
    landed_at_strobe = loop.landing(loop.comparator.strobe_delay)
    capacitance = loop.rail.capacitance
    running_drain = loop.rail.divider_current + loop.comparator.supply_current
    resting_drain = loop.rail.rest_current + loop.comparator.supply_current
    rested_a, rested_b = loop.pump.rested
    tap = loop.tap
    decay_strobe = np.exp(-strobe / tap.time_constant)
    noise = np.random.default_rng(seed).normal(0.0, loop.comparator.noise, (periods, vin.size))

    trace = Trace(*(np.empty((vin.size, periods)) for _ in range(3)),
                  enabled=np.empty((vin.size, periods), dtype=bool))
    vout = start
    error = np.zeros_like(vout)  # tap less its DC share of vout
    enabled = vout < loop.threshold
    rested = np.ones_like(enabled)
    for period in range(periods):
        drain = load[:, period] + np.where(enabled, running_drain, resting_drain)
        scale_a = np.where(rested, rested_a, 1.0)
        scale_b = np.where(rested, rested_b, 1.0)
        packet_a = np.where(enabled, scale_a * loop.pump.current(vout, vin) * half, 0.0)
        vout_half = vout + (packet_a - drain * half) / capacitance
        packet_b = np.where(enabled, scale_b * loop.pump.current(vout_half, vin) * half, 0.0)

        waveform = vout[:, None] + (packet_a[:, None] * landing_a + packet_b[:, None] * landing_b
                                    - drain[:, None] * times[None, :]) / capacitance
        sampled = vout + (packet_a + packet_b * landed_at_strobe - drain * strobe) / capacitance
        tap_at_strobe = (tap.ratio * sampled + error * decay_strobe
                         + tap.lag * (sampled - vout))
        above = tap_at_strobe + noise[period] > loop.reference + loop.comparator.offset

        trace.mean[:, period] = waveform.mean(axis=1)
        trace.high[:, period] = waveform.max(axis=1)
        trace.low[:, period] = waveform.min(axis=1)
        trace.enabled[:, period] = enabled
        following = vout + (packet_a + packet_b - drain * loop.period) / capacitance
        error = tap_error(error, following - vout, loop.period, tap)
        vout = following
        rested = ~enabled
        enabled = ~above
    return trace


# FIGURES

@dataclass(frozen=True)
class Operating:
    mean: np.ndarray  # V, one a condition
    ripple: np.ndarray  # V peak to peak
    peak: np.ndarray  # V


def operating_points(loop, vin, load, periods=2000, settle=300, starts=4, seed=0):
    """Mean, ripple and peak of each condition in steady skip mode.

    One run can lock into one orbit, so each condition starts from several
    levels spread over one packet below the threshold; the mean is their
    average and the ripple and peak their largest.
    """
    vin, load = (np.ravel(value) for value in np.broadcast_arrays(np.asarray(vin, dtype=float),
                                                                  np.asarray(load, dtype=float)))
    packet = loop.pump.current(loop.threshold, vin) * loop.period / loop.rail.capacitance
    fraction = (np.arange(starts) + 0.5) / starts
    start = loop.threshold - np.outer(packet, fraction)
    trace = simulate(loop, np.repeat(vin, starts), np.repeat(load, starts), start.ravel(),
                     periods + settle, seed)
    keep = slice(settle, None)
    mean = trace.mean[:, keep].mean(axis=1).reshape(-1, starts)
    ripple = (trace.high[:, keep].max(axis=1) - trace.low[:, keep].min(axis=1)).reshape(-1, starts)
    peak = trace.high[:, keep].max(axis=1).reshape(-1, starts)
    return Operating(mean.mean(axis=1), ripple.max(axis=1), peak.max(axis=1))


def window_ripple(loop, vin, load, length, windows=40, settle=300, seed=0):
    """Median peak-to-peak of vout over windows of length periods, as one
    transistor run of that length sees it."""
    packet = loop.pump.current(loop.threshold, vin) * loop.period / loop.rail.capacitance
    trace = simulate(loop, [vin], [load], [loop.threshold - 0.5 * packet], settle + windows * length, seed)
    high = trace.high[0, settle:].reshape(windows, length).max(axis=1)
    low = trace.low[0, settle:].reshape(windows, length).min(axis=1)
    return float(np.median(high - low))


# LOAD STEPS
# The steady band of a level is the range of vout over the last millisecond
# of its hold. A step's excursion is how far vout leaves the new level's band
# after the step, and its recovery the time from the step to the start of the
# first period from which every later period stays inside that band widened
# by BAND_MARGIN. The comparator's noise moves single periods just past the
# band's edges, and without the margin those set the recovery.
BAND_MARGIN = 1e-3

@dataclass(frozen=True)
class Step:
    mean: float  # V, over the last millisecond of the level
    band: tuple  # V, lowest and highest vout over that millisecond
    excursion: float  # V beyond the band after the step, undershoot or overshoot
    recovery: float  # s from the step into the band for good


@dataclass(frozen=True)
class Steps:
    base: Step  # the light level before the first step
    heavy: Step  # after the step to the heavy load, excursion below its band
    light: Step  # after the step back, excursion above its band

    @property
    def lowest(self):
        return self.heavy.band[0] - self.heavy.excursion

    @property
    def highest(self):
        return self.light.band[1] + self.light.excursion


def settled_step(trace, first, periods, tail, downward):
    """The step into the level held from period first for periods."""
    low = trace.low[0, first:first + periods]
    high = trace.high[0, first:first + periods]
    band = (float(low[-tail:].min()), float(high[-tail:].max()))
    excursion = band[0] - low.min() if downward else high.max() - band[1]
    outside = (low < band[0] - BAND_MARGIN) | (high > band[1] + BAND_MARGIN)
    last = np.flatnonzero(outside[:-tail])
    recovery = 0 if last.size == 0 else last[-1] + 1
    return Step(mean=float(trace.mean[0, first + periods - tail:first + periods].mean()),
                band=band, excursion=max(0.0, float(excursion)), recovery=float(recovery))


def load_steps(loop, vin, light, heavy, hold, seed=0):
    """Light load, heavy load and light again, each for hold seconds."""
    periods = int(round(hold / loop.period))
    tail = min(periods // 2, int(round(1e-3 / loop.period)))
    schedule = np.concatenate([np.full(periods, light), np.full(periods, heavy),
                               np.full(periods, light)])
    packet = loop.pump.current(loop.threshold, vin) * loop.period / loop.rail.capacitance
    start = loop.threshold - 0.5 * packet
    trace = simulate(loop, [vin], schedule[None, :], [start], schedule.size, seed)
    steps = [settled_step(trace, k * periods, periods, tail, downward=(k == 1)) for k in range(3)]
    steps = [Step(step.mean, step.band, step.excursion, step.recovery * loop.period) for step in steps]
    return Steps(*steps)
