from dataclasses import dataclass

import numpy as np

from charge_pump import packet


@dataclass(frozen=True)
class LoopTiming:
    period: float
    sample_time: float  # after the clk rising edge
    landing_delay: float  # packet after its clk edge
    periods: int
    settle: int


def event_order(timing):
    """Events of one clk period in time order: packet A, packet B and the sample."""
    half = 0.5 * timing.period
    if not half <= timing.sample_time < timing.period:
        raise ValueError("the comparator must sample while clk is low")
    if not 0.0 <= timing.landing_delay < half:
        raise ValueError("a packet must land within its half period")
    if not 0 <= timing.settle < timing.periods:
        raise ValueError("the run must record at least one period")
    events = [(timing.landing_delay, "A"), (half + timing.landing_delay, "B"),
              (timing.sample_time, "sample")]

    # A sample at the instant a packet lands is taken before it
    return sorted(events, key=lambda event: (event[0], event[1] != "sample"))


def skip_mode_run(stages, c_stage, c_out, vin, drain, threshold, start, timing):
    """Cycle-by-cycle skip-mode loop with an ideal comparator, one value per run.

    An enabled clk period lands branch A's packet after the rising edge and
    branch B's after the falling edge. The sample in clk low sets the enable of
    the next period. drain is the constant current taken from vout and start
    the first vout. Returns each run's peak-to-peak and mean output after the
    settling periods.
    """
    c_stage, c_out, vin, drain, vout = np.broadcast_arrays(
        *(np.asarray(value, dtype=float) for value in (c_stage, c_out, vin, drain, start)))
    vout = vout.copy()
    enabled = vout < threshold
    decision = enabled
    slope = drain / c_out
    events = event_order(timing) + [(timing.period, "end")]

    high = np.full(vout.shape, -np.inf)
    low = np.full(vout.shape, np.inf)
    area = np.zeros(vout.shape)

    for count in range(timing.periods):
        recording = count >= timing.settle
        now = 0.0
        for time, name in events:
            before = vout
            vout = vout - slope * (time - now)
            if recording:
                area += 0.5 * (before + vout) * (time - now)
                high = np.maximum(high, before)
                low = np.minimum(low, vout)
            now = time

            if name in ("A", "B"):
                vout = np.where(enabled, vout + packet(stages, c_stage, c_out, vin, vout), vout)
                if recording:
                    high = np.maximum(high, vout)
            elif name == "sample":
                decision = vout < threshold

        enabled = decision

    mean = area / ((timing.periods - timing.settle) * timing.period)
    return high - low, mean


def ripple_and_mean(stages, c_stage, c_out, vin, drain, threshold, timing, spread, families, starts):
    """Largest ripple and average mean of each condition over a family of runs.

    One run locks into one orbit, which can miss the worst phase between the
    packets and the sample. Each condition is therefore run at families drain
    currents spread over the given fraction below its own, each from starts
    first voltages spread over one packet below the threshold.
    """
    c_stage, c_out, vin, drain = (np.asarray(value, dtype=float)[:, None, None]
                                  for value in np.broadcast_arrays(c_stage, c_out, vin, drain))
    scale = 1.0 - spread * np.linspace(0.0, 1.0, families)[None, :, None]
    fraction = (np.arange(starts)[None, None, :] + 0.5) / starts
    start = threshold - fraction * packet(stages, c_stage, c_out, vin, threshold)

    ripple, mean = skip_mode_run(stages, c_stage, c_out, vin, drain * scale, threshold, start, timing)
    return ripple.max(axis=(1, 2)), mean.mean(axis=(1, 2))
