import numpy as np

from analysis import AnalysisError


class WaveformError(AnalysisError):
    pass


def clip_window(time, start, stop):
    if not stop > start:
        raise WaveformError(f"window [{start:g}, {stop:g}] s is empty")

    # wrdata prints nine significant digits, so a window that ends on the last
    # printed time point may overshoot it by rounding. We accept an overshoot of
    # a millionth of the window and clip it.
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(
            f"window [{start:g}, {stop:g}] s is not inside the table ({time[0]:g} to {time[-1]:g} s)"
        )
    return max(start, time[0]), min(stop, time[-1])


def window_points(time, signal, start, stop):
    start, stop = clip_window(time, start, stop)
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    points = np.concatenate(([start], time[first:last], [stop]))
    values = np.concatenate(
        ([np.interp(start, time, signal)], signal[first:last], [np.interp(stop, time, signal)])
    )
    return points, values


def window_average(time, signal, start, stop):
    points, values = window_points(time, signal, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (points[-1] - points[0]))
