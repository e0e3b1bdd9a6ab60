#!/usr/bin/env python3
"""Total harmonic distortion of a periodic waveform, from the last whole periods of a transient."""

import argparse
import sys

import numpy as np


class BadInput(Exception):
    pass


def read_waveform(path):
    """Columns time and value, sorted by time, from a wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise BadInput(f"{path}: can't read ({error.strerror})") from None
    except ValueError as error:
        raise BadInput(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise BadInput(f"{path}: needs time and value columns with at least 16 rows")
    if not np.all(np.isfinite(data[:, :2])):
        raise BadInput(f"{path}: a value is not finite")
    order = np.argsort(data[:, 0])
    return data[order, 0], data[order, 1]


def thd_percent(time, value, frequency, periods, harmonics=9, points_per_period=256):
    """Resamples the last periods evenly, so a transient's uneven time steps do not matter."""
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise BadInput(f"the waveform lasts {time[-1] - time[0]:.4g} s, shorter than {periods} periods")
    grid = time[-1] - span + np.arange(periods * points_per_period) * span / (periods * points_per_period)
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    bins = [k * periods for k in range(1, harmonics + 1) if k * periods < len(spectrum)]
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise BadInput("no fundamental")
    return 100 * np.sqrt(np.sum(spectrum[bins[1:]] ** 2)) / fundamental, fundamental


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="rows of time and value")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--periods", type=int, default=4, help="whole periods analysed, at the end")
    args = parser.parse_args(argv)
    try:
        thd, amplitude = thd_percent(*read_waveform(args.waveform), args.frequency, args.periods)
    except BadInput as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {thd:.6g}")
    print(f"fundamental_mv = {1e3 * amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
