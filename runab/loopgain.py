import numpy as np

from runab import MeasurementError

# absolute, because the bench injects unit amplitudes (Vinj ac 1, then Iinj ac 1)
RUN_TOLERANCE = 1e-6
LOW_FREQUENCY_PHASE_LIMIT = 45.0


def loop_gain(drive_v, input_v, branch_v, drive_i, input_i, branch_i):
    """Loop gain T at the break from the voltage run (_v) and the current run (_i).

    The arguments are v(fb_drv), v(fb_in) and i(Vinj) of each run, with Vinj from
    fb_in (+) to fb_drv (-) and Iinj pushing its current into fb_in. i(Vinj) is the
    current that enters Vinj at fb_in and leaves it into fb_drv.

    Take the driving side as a source -A·v(fb_in) behind Zo and the driven side as
    Zi to ground. The true return ratio is then T = A·Zi/(Zi + Zo).

    Run 1 (Vinj = 1, Iinj = 0): i(Vinj) leaves fb_in and enters fb_drv, so
    -v(fb_in)/Zi = i(Vinj) = (v(fb_drv) + A·v(fb_in))/Zo, which gives
    Tv = -v(fb_drv)/v(fb_in) = A + Zo/Zi.

    Run 2 (Vinj = 0, Iinj = 1): v(fb_drv) = v(fb_in), i(Vinj) flows into the driving
    side and 1 - i(Vinj) into the driven side, so Ti = i(Vinj)/(1 - i(Vinj)) = (1 + A)·Zi/Zo.

    These satisfy 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), that is Middlebrook's
    T = (Tv·Ti - 1)/(Tv + Ti + 2). With G = 1 + Tv = (v(fb_in) - v(fb_drv))/v(fb_in)
    from run 1 and j = i(Vinj) from run 2 this becomes T = (G·j - 1)/(1 + G·(1 - j)),
    which stays finite when the driven side draws no current (j = 1, T = Tv).
    """
    drive_v, input_v, branch_v, drive_i, input_i, branch_i = (
        np.asarray(vector, dtype=complex)
        for vector in (drive_v, input_v, branch_v, drive_i, input_i, branch_i))

    if np.max(np.abs(input_v - drive_v - 1)) > RUN_TOLERANCE:
        raise MeasurementError("voltage run does not hold v(fb_in) - v(fb_drv) = 1: Vinj is not ac 1 there")
    if np.max(np.abs(input_i - drive_i)) > RUN_TOLERANCE:
        raise MeasurementError("current run does not hold v(fb_in) = v(fb_drv): Vinj is not ac 0 there")
    if np.any(input_v == 0):
        raise MeasurementError("v(fb_in) of the voltage run is zero, the loop gain is unbounded")

    return_gain = (input_v - drive_v) / input_v
    return (return_gain * branch_i - 1) / (1 + return_gain * (1 - branch_i))


def crossing(x, y, level):
    """First point where y falls through level, linear in x between samples, or None."""
    below = np.flatnonzero(y < level)
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    fraction = (y[k - 1] - level) / (y[k - 1] - y[k])
    return k, fraction, x[k - 1] + fraction * (x[k] - x[k - 1])


def margins(frequency, gain):
    """DC gain, unity-gain frequency, phase margin and gain margin of a loop gain T(f).

    T is positive at low frequency for negative feedback. Crossings are interpolated
    linearly in log frequency. The gain margin is None when the phase stays above
    -180 degrees up to the last frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be vectors of equal length, 2 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("frequency or loop gain holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rise")
    if np.any(gain == 0):
        raise MeasurementError("loop gain is zero at some frequency")

    log_frequency = np.log10(frequency)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    if abs(phase[0]) > LOW_FREQUENCY_PHASE_LIMIT:
        raise MeasurementError(
            f"phase of T is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not near 0: "
            "positive feedback or a mis-wired break")
    if magnitude[0] <= 0:
        raise MeasurementError(f"|T| is {magnitude[0]:.2f} dB at {frequency[0]:.4g} Hz, below 1 from the start")

    unity = crossing(log_frequency, magnitude, 0.0)
    if unity is None:
        raise MeasurementError(f"|T| never crosses 1 up to {frequency[-1]:.4g} Hz")
    k, fraction, log_ugf = unity
    phase_at_ugf = phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    figures = {
        "dc_gain_db": magnitude[0],
        "ugf_hz": 10 ** log_ugf,
        "phase_margin_deg": 180 + phase_at_ugf,
        "gain_margin_db": None,
    }

    inversion = crossing(log_frequency, phase, -180.0)
    if inversion is not None:
        k, fraction, _ = inversion
        figures["gain_margin_db"] = -(magnitude[k - 1] + fraction * (magnitude[k] - magnitude[k - 1]))
    return figures
