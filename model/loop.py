from dataclasses import dataclass

import numpy as np

PERIOD = 1e-6
REFERENCE = 0.6  # vref, the level of the reference port
STEPS = 200  # time points a clock period


class ModelError(Exception):
    pass


# BLOCK FIGURES

@dataclass(frozen=True)
class Pump:
    """The pump clocked without skipping, at one input voltage."""
    vin: float
    levels: tuple  # held output voltages, V
    currents: tuple  # net current into the held output at each level, A
    landing: tuple  # (delay after the clock edge in s, fraction of the packet landed)

    def __post_init__(self):
        (v_low, v_high), (i_low, i_high) = self.levels, self.currents
        if not v_high > v_low:
            raise ModelError(f"pump at {self.vin} V: levels {self.levels} do not rise")
        if not (i_low > 0 and i_high > 0):
            raise ModelError(f"pump at {self.vin} V: currents {self.currents} are not both delivered")
        delays = [delay for delay, _ in self.landing]
        if len(delays) < 2 or np.any(np.diff(delays) <= 0) or delays[0] != 0:
            raise ModelError(f"pump at {self.vin} V: the landing delays must rise from zero")
        if abs(self.landing[-1][1] - 1) > 1e-6 or abs(self.landing[0][1]) > 1e-6:
            raise ModelError(f"pump at {self.vin} V: a packet must land from 0 to 1")

    def current(self, vout):
        """Current into vout on the line through the two held levels."""
        (v_low, v_high), (i_low, i_high) = self.levels, self.currents
        return i_low + (i_high - i_low) * (vout - v_low) / (v_high - v_low)

    @property
    def output_resistance(self):
        return (self.levels[1] - self.levels[0]) / (self.currents[0] - self.currents[1])

    @property
    def open_circuit_voltage(self):
        return self.levels[0] + self.currents[0] * self.output_resistance


@dataclass(frozen=True)
class Rail:
    capacitance: float  # F, everything on vout with the pump at rest
    rest_current: float  # A, divider, drivers and pump at rest


@dataclass(frozen=True)
class Comparator:
    offset: float  # V at its input, positive when it needs a higher vdiv to report 'above'
    strobe_delay: float  # s after the falling clock edge
    supply_current: float  # A from vout
    noise: float  # V rms at its input, an estimate from .noise


@dataclass(frozen=True)
class Loop:
    pumps: tuple  # Pump at two or more input voltages
    rail: Rail
    comparator: Comparator
    ratio: float  # divider, vdiv over vout
    period: float = PERIOD
    reference: float = REFERENCE

    def __post_init__(self):
        if len(self.pumps) < 2:
            raise ModelError("the pump is needed at two input voltages at least")
        if not 0 < self.ratio < 1:
            raise ModelError(f"divider ratio {self.ratio} is not between 0 and 1")
        if not 0 < self.comparator.strobe_delay < 0.5 * self.period:
            raise ModelError("the strobe must fire while clk is low")

    @property
    def threshold(self):
        """vout at which the comparator reports 'above', without noise."""
        return (self.reference + self.comparator.offset) / self.ratio

    def pump_lines(self, vin):
        """Current into vout at two levels, interpolated linearly in vin."""
        pumps = sorted(self.pumps, key=lambda pump: pump.vin)
        grid = np.array([pump.vin for pump in pumps])
        vin = np.asarray(vin, dtype=float)
        if np.any(vin < grid[0] - 1e-9) or np.any(vin > grid[-1] + 1e-9):
            raise ModelError(f"vin outside the pump's figures, {grid[0]} to {grid[-1]} V")
        levels = pumps[0].levels
        low = np.interp(vin, grid, [pump.current(levels[0]) for pump in pumps])
        high = np.interp(vin, grid, [pump.current(levels[1]) for pump in pumps])
        return levels, low, high

    def landing(self, vin, delays):
        """Fraction of a packet landed after each delay, from the nearest pump figures."""
        pumps = sorted(self.pumps, key=lambda pump: pump.vin)
        nearest = [min(pumps, key=lambda pump: abs(pump.vin - value)) for value in np.ravel(vin)]
        rows = [np.interp(delays, *zip(*pump.landing), left=0.0, right=1.0) for pump in nearest]
        return np.array(rows)


# LOOP
# Each clock period starts at a rising clk edge. An enabled period lands
# branch A's packet after the rising edge and branch B's after the falling
# edge, each the pump's current at the vout it meets times half a period. The
# rail drains the load, its rest current and the comparator's supply
# throughout. The comparator samples vdiv at its strobe, after branch B's
# packet has begun to land, and its decision enables or skips the next period.

@dataclass(frozen=True)
class Trace:
    mean: np.ndarray  # each period's mean vout, conditions by periods
    high: np.ndarray  # each period's highest vout
    low: np.ndarray  # each period's lowest vout
    enabled: np.ndarray  # whether the pump ran in each period


def simulate(loop, vin, load, start, periods, seed=0):
    """Cycle-by-cycle run of each condition; load may change period by period.

    vin and start have one value a condition, load one a condition or one a
    condition and period.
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
    (v_low, v_high), i_low, i_high = loop.pump_lines(vin)
    slope = (i_high - i_low) / (v_high - v_low)
    landing_a = loop.landing(vin, times)
    landing_b = loop.landing(vin, times - half)
    strobe = half + loop.comparator.strobe_delay
    landed_at_strobe = loop.landing(vin, [loop.comparator.strobe_delay])[:, 0]
    capacitance = loop.rail.capacitance
    quiescent = loop.rail.rest_current + loop.comparator.supply_current
    noise = np.random.default_rng(seed).normal(0.0, loop.comparator.noise, (periods, vin.size))

    trace = Trace(*(np.empty((vin.size, periods)) for _ in range(3)),
                  enabled=np.empty((vin.size, periods), dtype=bool))
    vout = start
    enabled = vout < loop.threshold
    for period in range(periods):
        drain = load[:, period] + quiescent
        packet_a = np.where(enabled, (i_low + slope * (vout - v_low)) * half, 0.0)
        vout_half = vout + (packet_a - drain * half) / capacitance
        packet_b = np.where(enabled, (i_low + slope * (vout_half - v_low)) * half, 0.0)

        waveform = vout[:, None] + (packet_a[:, None] * landing_a + packet_b[:, None] * landing_b
                                    - drain[:, None] * times[None, :]) / capacitance
        sampled = vout + (packet_a + packet_b * landed_at_strobe - drain * strobe) / capacitance
        above = loop.ratio * sampled + noise[period] > loop.reference + loop.comparator.offset

        trace.mean[:, period] = waveform.mean(axis=1)
        trace.high[:, period] = waveform.max(axis=1)
        trace.low[:, period] = waveform.min(axis=1)
        trace.enabled[:, period] = enabled
        vout = vout + (packet_a + packet_b - drain * loop.period) / capacitance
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
    (v_low, _), i_low, _ = loop.pump_lines(vin)
    packet = i_low * loop.period / loop.rail.capacitance
    fraction = (np.arange(starts) + 0.5) / starts
    start = loop.threshold - np.outer(packet, fraction)
    trace = simulate(loop, np.repeat(vin, starts), np.repeat(load, starts), start.ravel(),
                     periods + settle, seed)
    keep = slice(settle, None)
    mean = trace.mean[:, keep].mean(axis=1).reshape(-1, starts)
    ripple = (trace.high[:, keep].max(axis=1) - trace.low[:, keep].min(axis=1)).reshape(-1, starts)
    peak = trace.high[:, keep].max(axis=1).reshape(-1, starts)
    return Operating(mean.mean(axis=1), ripple.max(axis=1), peak.max(axis=1))


@dataclass(frozen=True)
class Steps:
    base: float  # V, mean before the first step
    lowest: float  # V, lowest vout after a step
    highest: float  # V, highest vout after a step
    settle_mean: float  # V, mean over the last millisecond of the heavy load


def load_steps(loop, vin, light, heavy, hold, seed=0):
    """Light load, heavy load and light again, each for hold seconds."""
    periods = int(round(hold / loop.period))
    schedule = np.concatenate([np.full(periods, light), np.full(periods, heavy),
                               np.full(periods, light)])
    start = loop.threshold - 0.5 * loop.pump_lines([vin])[1][0] * loop.period / loop.rail.capacitance
    trace = simulate(loop, [vin], schedule[None, :], [start], schedule.size, seed)
    tail = min(periods, int(round(1e-3 / loop.period)))
    return Steps(base=float(trace.mean[0, periods - tail:periods].mean()),
                 lowest=float(trace.low[0, periods:].min()),
                 highest=float(trace.high[0, periods:].max()),
                 settle_mean=float(trace.mean[0, 2 * periods - tail:2 * periods].mean()))
