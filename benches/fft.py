# =============================================================================
# fft.py  THD of the distortion bench's output current
# =============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

WAVEFORM = "distortion.txt"


class WaveformError(ValueError):
    pass


def read(path):
    """(times, values) of a two-column wrdata file, names line optional."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read the waveform ({error})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or (number == 1 and not rows and not _numeric(words[0])):
            continue
        if len(words) != 2 or not all(_numeric(word) for word in words):
            raise WaveformError(f"{path} line {number}: expected a time and a value, found {line.strip()!r}")
        rows.append((float(words[0]), float(words[1])))
    if not rows:
        raise WaveformError(f"{path} holds no samples")

    data = np.array(rows)
    return data[:, 0], data[:, 1]


def thd_db(times, values, frequency=1e3, periods=2, harmonics=range(2, 10)):
    """THD in dB over the last whole periods, harmonic amplitudes summed in power."""
    harmonics = list(harmonics)
    if not harmonics or min(harmonics) < 2:
        raise WaveformError(f"harmonics must be 2 or above, got {harmonics}")
    amplitudes = spectrum(times, values, frequency, periods, max(harmonics))
    fundamental = amplitudes[1]
    if fundamental == 0:
        raise WaveformError(f"the waveform holds no {frequency:g} Hz component")
    power = sum(amplitudes[harmonic] ** 2 for harmonic in harmonics)
    if power == 0:
        return -math.inf
    return 20 * math.log10(math.sqrt(power) / fundamental)


def spectrum(times, values, frequency=1e3, periods=2, highest=9):
    """Amplitudes of the fundamental and its harmonics up to `highest`, over the last whole periods.

    Entry k of the returned array is the amplitude at k times the frequency,
    entry 0 the mean.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise WaveformError("times and values must be two vectors of one length, at least two samples")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        bad = np.flatnonzero(~(np.isfinite(times) & np.isfinite(values)))[0]
        raise WaveformError(f"sample {bad} is not a number (time {times[bad]:g}, value {values[bad]:g})")
    if np.any(np.diff(times) <= 0):
        bad = np.flatnonzero(np.diff(times) <= 0)[0] + 1
        raise WaveformError(f"time does not rise at sample {bad} ({times[bad]:g} s)")

    # Window of whole periods
    span = periods / frequency
    end = times[-1]
    start = end - span
    if times[0] > start + 1e-9 * span:
        raise WaveformError(f"the waveform covers {(end - times[0]) * 1e3:g} ms, "
                            f"short of {periods} periods of {frequency:g} Hz ({span * 1e3:g} ms)")

    # Uniform grid at the median step
    inside = times >= start - 1e-9 * span
    step = float(np.median(np.diff(times[inside]))) if np.count_nonzero(inside) > 1 else span
    count = max(int(round(span / step)), 4 * periods * highest)
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, times, values)

    # Rectangular window, fundamental at bin periods
    bins = np.abs(np.fft.rfft(samples)) * 2 / count
    bins[0] /= 2
    return bins[: periods * highest + 1 : periods]


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fft.py: SIGNOFF_DIR is not set; it names the distortion run's folder", file=sys.stderr)
        return 1
    try:
        figure = thd_db(*read(Path(folder) / WAVEFORM))
    except WaveformError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
