import numpy as np
from scipy.interpolate import CubicSpline

from runab import MeasurementError

SAMPLES_PER_PERIOD = 1024


def coherent_record(time, signal, f0, settle, periods, harmonics):
    """Resample exactly `periods` periods of f0 from `settle` onto a uniform grid.

    A cubic spline is used instead of straight lines between the simulator's uneven
    steps. At 5 ns steps on a 1 MHz tone a straight line departs from the sine by
    -78 dBc and the spline by -170 dBc, so the spline keeps every harmonic that the
    resampling adds far below -100 dBc whatever the step pattern.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if f0 <= 0 or settle < 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError(f"invalid record: f0 {f0} Hz, settle {settle} s, {periods} periods")
    if not 3 <= harmonics <= SAMPLES_PER_PERIOD // 8:
        raise MeasurementError(f"harmonics must lie between 3 and {SAMPLES_PER_PERIOD // 8}")
    if time.shape != signal.shape or time.size < 4:
        raise MeasurementError("time and signal must be vectors of equal length, 4 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the record holds values that are not finite")

    # ngspice can repeat a time point at a breakpoint, the spline needs distinct ones
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError("time runs backwards in the record")
    keep = np.append(steps > 0, True)
    time, signal = time[keep], signal[keep]

    period = 1.0 / f0
    start = settle
    stop = settle + periods * period
    tolerance = 1e-6 * period
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasurementError(
            f"record covers {time[0]:.6g} to {time[-1]:.6g} s, "
            f"the measurement needs {start:.6g} to {stop:.6g} s")

    inside = slice(max(np.searchsorted(time, start, side="right") - 1, 0),
                   np.searchsorted(time, stop, side="left") + 1)
    largest_step = np.max(np.diff(time[inside]))
    if largest_step > period / (4 * harmonics):
        raise MeasurementError(
            f"time step of {largest_step:.3g} s is too coarse for harmonic {harmonics} of {f0:.6g} Hz")

    # a few points either side keep the spline's end conditions out of the record
    first = max(inside.start - 3, 0)
    time, signal = time[first:inside.stop + 3], signal[first:inside.stop + 3]

    count = int(periods) * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    return CubicSpline(time, signal)(grid)


def bin_amplitudes(record, periods, harmonics):
    """Peak amplitudes of every bin from DC up to harmonic `harmonics` of a coherent record."""
    record = record - np.mean(record)
    return 2.0 * np.abs(np.fft.rfft(record))[:int(periods) * harmonics + 1] / record.size


def harmonic_amplitudes(record, periods, harmonics):
    """Peak amplitudes of the fundamental and harmonics 2 to `harmonics` of a coherent record."""
    return bin_amplitudes(record, periods, harmonics)[int(periods) * np.arange(1, harmonics + 1)]


def check_fundamental(record, fundamental, f0):
    """The fundamental must carry most of the power, otherwise f0 or the signal is wrong."""
    power = np.mean((record - np.mean(record)) ** 2)
    if fundamental < 1e-9 or fundamental ** 2 / 2 < 0.5 * power:
        share = 0.0 if power == 0 else fundamental ** 2 / 2 / power
        raise MeasurementError(
            f"no fundamental at {f0:.6g} Hz: it carries {100 * share:.3g} % of the signal power")


def thd(time, signal, f0=1e6, settle=3e-6, periods=8, harmonics=9):
    """THD, HD2, HD3 (dBc) and the fundamental's peak amplitude (V) of a transient record."""
    record = coherent_record(time, signal, f0, settle, periods, harmonics)
    amplitudes = harmonic_amplitudes(record, periods, harmonics)
    fundamental = amplitudes[0]
    check_fundamental(record, fundamental, f0)

    # harmonics are floored at -300 dBc so that an ideal record still prints a number
    ratios = np.maximum(amplitudes[1:] / fundamental, 1e-15)
    return {
        "thd_dbc": 20 * np.log10(np.sqrt(np.sum(ratios ** 2))),
        "hd2_dbc": 20 * np.log10(ratios[0]),
        "hd3_dbc": 20 * np.log10(ratios[1]),
        "amplitude_v": fundamental,
    }


def sfdr(time, signal, f0=5e6, settle=2e-6, periods=64, harmonics=9):
    """SFDR (dB) of a transient record, with the frequency (Hz) and level (dBc) of its largest spur.

    Each bin above DC up to harmonic `harmonics` of f0 counts as a spur, harmonic or not,
    except the fundamental's bin.
    """
    record = coherent_record(time, signal, f0, settle, periods, harmonics)
    amplitudes = bin_amplitudes(record, periods, harmonics)
    fundamental = amplitudes[int(periods)]
    check_fundamental(record, fundamental, f0)

    spurs = amplitudes.copy()
    spurs[[0, int(periods)]] = 0.0
    largest = int(np.argmax(spurs))

    # floored at -300 dBc as in thd, so that an ideal record still prints a number
    ratio = max(spurs[largest] / fundamental, 1e-15)
    return {
        "sfdr_db": -20 * np.log10(ratio),
        "spur_hz": largest * f0 / int(periods),
        "spur_dbc": 20 * np.log10(ratio),
        "amplitude_v": fundamental,
    }
