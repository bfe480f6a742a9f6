import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from regulation import FigureError, figures, read_waveforms, run  # noqa: E402

REGULATION_LEVEL = 1.155
SETTLING = 10e-6
LIMIT = 200e-6


def crossing_time(time, value, level):
    """First time the waveform rises through the level, interpolated."""
    above = value >= level
    if not above.any():
        raise FigureError(f"the output never reaches {level} V")
    index = int(np.argmax(above))
    if index == 0:
        raise FigureError(f"the output starts at or above {level} V")
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def startup_figures(waves):
    time = waves["time"]
    vout = waves["v(vout)"]

    # A run that never reaches the level reports its own length, which must
    # lie past the limit, so the start-up row reads as missed and not as
    # unmeasured.
    if not (vout >= REGULATION_LEVEL).any():
        if time[-1] < LIMIT:
            raise FigureError(f"the run ends at {1e6 * time[-1]:.2f} us, before the "
                              f"{1e6 * LIMIT:.0f} us limit, and never reaches {REGULATION_LEVEL} V")
        return {"t_reg_us": 1e6 * time[-1], "vout_max_v": float(vout.max())}

    reached = crossing_time(time, vout, REGULATION_LEVEL)
    settled = time >= reached + SETTLING
    if settled.sum() < 2:
        raise FigureError("no data after the output settles")
    regulated = figures({name: values[settled] for name, values in waves.items()})
    return {"t_reg_us": 1e6 * reached, "vout_max_v": float(vout.max()),
            "vout_mean_v": regulated["vout_mean_v"], "ripple_mv": regulated["ripple_mv"]}


FORMATS = {"t_reg_us": ".2f", "vout_max_v": ".4f", "vout_mean_v": ".5f", "ripple_mv": ".2f"}


def main(argv=None):
    return run(argv, "startup", startup_figures, FORMATS)


if __name__ == "__main__":
    sys.exit(main())
