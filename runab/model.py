import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from runab import MeasurementError, loopgain, rawfile, spectrum
from runab.measure import read_loop

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
REFERENCE = ROOT / "benches" / "include" / "reference.spice"
SOURCE = ROOT / "model" / "runab_follower.va"
OSDI = ROOT / "build" / "model" / "runab_follower.osdi"
KIT = "ihp-sg13g2"

# c1 stays at the op amp's Cc; it only scales gm1, r1 and imax, which the fit sets from it
COMPENSATION = 1.95e-12

# the tone of the thd row, whose two ends also give the loop runs' input levels
CENTRE = 0.9
AMPLITUDE = 0.5

# the clamp's knee is kept sharp on purpose: a soft knee would scale the loop gain at all
# frequencies inside the range, where the transistors lose only DC gain near the rails
KNEE = 25e-3

# loop fit up to twice the op amp's unity-gain frequency, residual in nepers and radians
LOOP_BAND = 2.0
LOOP_RMS_LIMIT = 0.05
LOOP_EVALUATIONS = 200

# swing: open-loop DC sweep of the input difference
SWING_SPAN = 10e-3
SWING_INCREMENT = 20e-6
SWING_RMS_LIMIT = 0.1
SWING_EVALUATIONS = 200

# slew: the same step on the transistors and on the model, slope between 30 % and 70 %
STEP = {"low": 0.3, "high": 1.5, "rise": 100e-9, "width": 500e-9, "stop": 1.2e-6, "step": 0.5e-9}
SLEW_WINDOW = (0.3, 0.7)
SLEW_TOLERANCE = 0.01
SLEW_ITERATIONS = 6

# 1 MHz tone of the harmonic fit, timed as the thd bench
TONE = {"frequency": 1e6, "settle": 2e-6, "periods": 4, "step": 2e-9}

# second tone at the long record's 5 MHz, so that the fit holds where the record is read and HD3
# stays clear of the null near 2 MHz between its two sources. The follower settles within 0.5 us,
# so 16 periods after 2 us give the same figures as the thd bench's 40 after 3 us.
UPPER_TONE = {"frequency": 5e6, "settle": 2e-6, "periods": 16, "step": 1e-9}
TONES = (TONE, UPPER_TONE)

TONE_HARMONICS = 9
HARMONIC_TOLERANCE_DB = 0.5
HARMONIC_EVALUATIONS = 100

# the tail node's capacitance at the start of the harmonic fit, where the fits have landed
CTAIL_START = 0.1e-12

# a3 at 1/3 takes the cubic term out of the pair's limit, and at -1/3 doubles the tanh's
SHAPE_LIMIT = 1 / 3

# long 5 MHz record of the model for its SFDR
RECORD = {"frequency": 5e6, "settle": 2e-6, "periods": 64, "step": 0.5e-9}
SFDR_HARMONICS = 9

FAILED_RUN = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted",
                        re.IGNORECASE | re.MULTILINE)


class FitError(MeasurementError):
    """A fit that did not converge or stays outside its residual bound."""


class Bench:
    """Fills the deck templates and runs ngspice in the run folder, one run at a time."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.paths = {"header": header, "netlist": netlist, "reference": REFERENCE, "osdi": OSDI}
        self.runs = 0

        # the kit's start-up file finds its OSDI devices (PSP, r3_cmc) through $PDK
        kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit_init.is_file():
            raise MeasurementError(f"{kit_init}: the kit's .spiceinit is missing")
        shutil.copyfile(kit_init, folder / ".spiceinit")
        self.environment = dict(os.environ, PDK=KIT, HOME=str(folder))

    def run(self, template, values, raw_files):
        text = (DECKS / f"{template}.sp").read_text()
        for name, value in {**self.paths, **values}.items():
            token = f"@{name}@"
            if token not in text and name not in self.paths:
                raise MeasurementError(f"deck {template} takes no value {name}")
            text = text.replace(token, str(value) if isinstance(value, (str, Path)) else f"{value:.10g}")
        unfilled = sorted(set(re.findall(r"@\w+@", text)))
        if unfilled:
            raise MeasurementError(f"deck {template} has no value for {', '.join(unfilled)}")

        deck = self.folder / f"{template}.sp"
        deck.write_text(text)
        for raw in raw_files:
            (self.folder / raw).unlink(missing_ok=True)

        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.environment,
                                capture_output=True, text=True)
        self.runs += 1
        log = result.stdout + result.stderr
        (self.folder / f"{template}.log").write_text(log)
        failure = FAILED_RUN.search(log)
        if result.returncode != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
            raise MeasurementError(f"ngspice run {template} failed ({reason}), see {template}.log")
        return [self.folder / raw for raw in raw_files]


# measurements

def loop_response(bench, template, values):
    return read_loop(*bench.run(template, values, [f"{template}_v.raw", f"{template}_i.raw"]))


def slew_rates(time, output):
    """Rising and falling slope (V/s) between 30 % and 70 % of each edge of the STEP record."""
    fall = STEP["rise"] + STEP["width"]
    edges = [(STEP["rise"], fall), (fall, STEP["stop"])]
    before = [time < STEP["rise"], (time > fall - 50e-9) & (time < fall), time > STEP["stop"] - 50e-9]
    if not all(np.count_nonzero(window) >= 3 for window in before):
        raise MeasurementError("step record does not cover the settled levels around its edges")
    levels = [np.mean(output[window]) for window in before]

    rates = []
    for (start, stop), first, last in zip(edges, levels, levels[1:]):
        inside = (time >= start) & (time <= stop)
        t, v = time[inside], (output[inside] - first) / (last - first)
        if abs(last - first) < 0.5 * (STEP["high"] - STEP["low"]):
            raise MeasurementError(f"step of {last - first:.3g} V at {start:.3g} s, the output does not follow")
        crossings = []
        for share in SLEW_WINDOW:
            above = np.flatnonzero(v >= share)
            if above.size == 0 or above[0] == 0:
                raise MeasurementError(f"output never crosses {share:.0%} of the edge at {start:.3g} s")
            k = above[0]
            crossings.append(t[k - 1] + (share - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))
        rates.append((SLEW_WINDOW[1] - SLEW_WINDOW[0]) * abs(last - first) / (crossings[1] - crossings[0]))
    return rates


def harmonics(time, signal, tone=TONE):
    """HD2 and HD3 (dBc) and the coherent record of a tone."""
    figures = spectrum.thd(time, signal, f0=tone["frequency"], settle=tone["settle"],
                           periods=tone["periods"], harmonics=TONE_HARMONICS)
    record = spectrum.coherent_record(time, signal, tone["frequency"], tone["settle"], tone["periods"],
                                      TONE_HARMONICS)
    return figures, record


def tone_harmonics(bench, template, values, tone):
    """Harmonics of the pad voltage of one tone run."""
    (raw,) = bench.run(template, {**values, **tone_timing(tone)}, [f"{template}.raw"])
    record = rawfile.read(raw, ["v(pad)"], "Transient Analysis")
    return harmonics(record.axis, record.vectors["v(pad)"], tone)


# model of the clamp and the loop, as in runab_follower.va

def clamp(level, vmin, vmax, knee=KNEE):
    return (level - knee * np.logaddexp(0, (level - vmax) / knee)
            + knee * np.logaddexp(0, (vmin - level) / knee))


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * np.asarray(frequency, dtype=float)
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def fit_loop(frequency, gain, ugf):
    """DC gain and the two poles (Hz) from the loop gain T up to LOOP_BAND times its UGF."""
    inside = frequency <= LOOP_BAND * ugf
    if np.count_nonzero(inside) < 10:
        raise FitError(f"only {np.count_nonzero(inside)} loop points below {LOOP_BAND * ugf:.4g} Hz")
    frequency, logarithm = frequency[inside], np.log(gain[inside])

    def residual(x):
        difference = np.log(two_pole(frequency, *np.exp(x))) - logarithm
        return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    dc_gain = abs(gain[0])
    start = np.log([dc_gain, ugf / dc_gain, 2 * ugf])
    result = least_squares(residual, start, method="lm", max_nfev=LOOP_EVALUATIONS)
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > LOOP_RMS_LIMIT:
        raise FitError(f"loop fit: {result.message}, rms residual {rms:.3g} against {LOOP_RMS_LIMIT}")
    dc_gain, pole1, pole2 = np.exp(result.x)
    if not pole1 < pole2:
        raise FitError(f"loop fit puts the first pole ({pole1:.4g} Hz) above the second ({pole2:.4g} Hz)")
    return {"dc_gain": dc_gain, "pole1": pole1, "pole2": pole2, "loop_rms": rms}


def fit_swing(difference, output, dc_gain):
    """vmin and vmax of the clamp, on a ramp of the loop's DC gain with a free offset."""
    def residual(x):
        offset, vmin, vmax = x
        return clamp(dc_gain * (difference - offset * 1e-3), vmin, vmax) - output

    start = [0.0, np.min(output), np.max(output)]
    result = least_squares(residual, start, max_nfev=SWING_EVALUATIONS)
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > SWING_RMS_LIMIT:
        raise FitError(f"swing fit: {result.message}, rms residual {rms:.3g} V against {SWING_RMS_LIMIT} V")
    offset, vmin, vmax = result.x
    if not np.min(output) - 0.1 < vmin < vmax < np.max(output) + 0.1:
        raise FitError(f"swing fit gives vmin {vmin:.3g} V and vmax {vmax:.3g} V outside the swept output")
    return {"vmin": vmin, "vmax": vmax, "offset": offset * 1e-3, "swing_rms": rms}


def parameters(loop, swing, slew):
    """Model parameters before the tones set e2 and the fits refine imax, k2, k3, ctail and a3."""
    gm1 = 2 * np.pi * loop["dc_gain"] * loop["pole1"] * COMPENSATION
    return {"gm1": gm1, "imax": slew * COMPENSATION, "r1": loop["dc_gain"] / gm1, "c1": COMPENSATION,
            "f2": loop["pole2"], "vmin": swing["vmin"], "vmax": swing["vmax"], "vsoft": KNEE,
            "vcm0": CENTRE, "k2": 0.0, "k3": 0.0, "ctail": 0.0, "a3": 0.0, "e2": 0.0}


def fit_slew(bench, values, target):
    """imax that gives the model the op amp's mean slope over the same edges."""
    values = dict(values)
    for _ in range(SLEW_ITERATIONS):
        (raw,) = bench.run("follower_step", {**values, **STEP}, ["follower_step.raw"])
        record = rawfile.read(raw, ["v(out)"], "Transient Analysis")
        slope = np.mean(slew_rates(record.axis, record.vectors["v(out)"]))
        if abs(slope / target - 1) <= SLEW_TOLERANCE:
            return values["imax"], slope
        values["imax"] *= target / slope
    raise FitError(f"slew fit: model slope {slope:.4g} V/s against {target:.4g} V/s "
                   f"after {SLEW_ITERATIONS} runs")


def common_mode_terms(frequency, gains):
    """k2 and k3 of gm1 against the common mode, from |T| at the tone frequency.

    gains holds the loop gain with the input at the tone's low end, centre and high end.
    Above the first pole |T| is gm1/(2π·f·Cc), so its ratio to the centre's is gm1's.
    """
    low, centre, high = (np.interp(np.log(TONE["frequency"]), np.log(frequency), np.abs(gain))
                         for gain in gains)
    k2 = (high - low) / (2 * AMPLITUDE * centre)
    k3 = (high + low - 2 * centre) / (2 * AMPLITUDE ** 2 * centre)
    return k2, k3


def tail_capacitance(rise, fall, compensation=COMPENSATION):
    """ctail (F) that gives the model the op amp's rising and falling slew rates.

    While the output slews the common mode moves at half the slew rate, so the tail node takes
    ctail·SR/2 from imax on the way up and gives it back on the way down.
    """
    return 2 * compensation * (fall - rise) / (fall + rise)


def flat_term(targets):
    """e2 (1/V) that gives the flat share of the op amp's HD2 at the two TONES.

    The common-mode terms give HD2 in proportion to frequency, in quadrature with e2's, so the
    two levels split into the rising share and the flat one. A rise of a whole ratio or more
    leaves no flat share.
    """
    low, high = (10 ** (target[0]["hd2_dbc"] / 20) for target in targets)
    ratio = UPPER_TONE["frequency"] / TONE["frequency"]
    rising = np.sqrt(max(high ** 2 - low ** 2, 0.0) / (ratio ** 2 - 1))
    return 2 * np.sqrt(max(low ** 2 - rising ** 2, 0.0)) / AMPLITUDE


def fit_harmonics(bench, values, targets, start):
    """k2, k3, ctail and a3 that give the model the op amp's HD2 and HD3 at each of the TONES.

    A level fixes k2 and k3 only up to their sign, so each stays on the side of its start, which
    the loop runs at the tone's ends measure on gm1 of the op amp. ctail stays positive, and a3
    between -SHAPE_LIMIT and SHAPE_LIMIT. ctail is fitted in pF, on the scale of the other three.
    e2 stays as flat_term sets it from the same targets.
    """
    evaluations = {}

    def simulate(x):
        key = tuple(float(value) for value in x)
        if key not in evaluations:
            if len(evaluations) >= HARMONIC_EVALUATIONS:
                raise FitError(f"harmonic fit: no solution within {HARMONIC_EVALUATIONS} evaluations "
                               f"of {len(TONES)} model runs")
            k2, k3, ctail, a3 = key
            trial = {**values, "k2": k2, "k3": k3, "ctail": ctail * 1e-12, "a3": a3}
            evaluations[key] = [tone_harmonics(bench, "follower_tone", trial, tone) for tone in TONES]
        return evaluations[key]

    names = ("hd2_dbc", "hd3_dbc")
    wanted = np.array([target[0][name] for target in targets for name in names])

    def residual(x):
        return np.array([figures[0][name] for figures in simulate(x) for name in names]) - wanted

    sides = [1.0 if start[name] >= 0 else -1.0 for name in ("k2", "k3")]
    lower = [0.0 if side > 0 else -np.inf for side in sides] + [0.0, -SHAPE_LIMIT]
    upper = [np.inf if side > 0 else 0.0 for side in sides] + [np.inf, SHAPE_LIMIT]
    first = [side * max(abs(start[name]), 1e-4) for side, name in zip(sides, ("k2", "k3"))]
    first += [max(start["ctail"] * 1e12, 1e-3), min(max(start["a3"], 1e-4), SHAPE_LIMIT / 2)]
    result = least_squares(residual, first, bounds=(lower, upper), x_scale=[0.01, 0.01, 0.1, 0.1],
                           diff_step=1e-2, xtol=1e-4, ftol=1e-6, max_nfev=HARMONIC_EVALUATIONS)
    if not result.success or np.max(np.abs(result.fun)) > HARMONIC_TOLERANCE_DB:
        raise FitError(f"harmonic fit: {result.message}, residual {np.round(result.fun, 2).tolist()} dB "
                       f"against {HARMONIC_TOLERANCE_DB} dB")
    k2, k3, ctail, a3 = result.x
    fitted = {"k2": k2, "k3": k3, "ctail": ctail * 1e-12, "a3": a3}
    return fitted, simulate(result.x), len(TONES) * len(evaluations)


# the command

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: runab.model runs as a signoff command bench")
    return value


def tone_timing(tone):
    return {"centre": CENTRE, "amplitude": AMPLITUDE, "frequency": tone["frequency"], "step": tone["step"],
            "stop": tone["settle"] + tone["periods"] / tone["frequency"]}


def measure(folder, header, netlist):
    for path in (header, netlist, REFERENCE, SOURCE):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasurementError(f"{OSDI} is missing or older than {SOURCE}: build it with make model")
    bench = Bench(folder, header, netlist)

    # op amp runs, the centre's loop last so that its deck stays in the folder
    ends = [loop_response(bench, "opamp_loop", {"level": level})
            for level in (CENTRE - AMPLITUDE, CENTRE + AMPLITUDE)]
    frequency, opamp_gain = loop_response(bench, "opamp_loop", {"level": CENTRE})
    opamp_loop = loopgain.margins(frequency, opamp_gain)
    for other, _ in ends:
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9, atol=0):
            raise MeasurementError("the loop runs at the tone's ends have other frequencies")
    k2_loop, k3_loop = common_mode_terms(frequency, [ends[0][1], opamp_gain, ends[1][1]])

    (raw,) = bench.run("opamp_step", STEP, ["opamp_step.raw"])
    record = rawfile.read(raw, ["v(out)"], "Transient Analysis")
    opamp_slew = slew_rates(record.axis, record.vectors["v(out)"])

    swing_values = {"centre": CENTRE, "span": SWING_SPAN, "increment": SWING_INCREMENT}
    (raw,) = bench.run("opamp_swing", swing_values, ["opamp_swing.raw"])
    sweep = rawfile.read(raw, ["v(out)"], "DC transfer characteristic")

    # the 1 MHz tone last, so that its deck stays in the folder
    opamp_upper = tone_harmonics(bench, "opamp_tone", {}, UPPER_TONE)
    opamp_tone = tone_harmonics(bench, "opamp_tone", {}, TONE)

    # fit
    loop = fit_loop(frequency, opamp_gain, opamp_loop["ugf_hz"])
    swing = fit_swing(sweep.axis, sweep.vectors["v(out)"], loop["dc_gain"])
    values = parameters(loop, swing, np.mean(opamp_slew))
    values["imax"], _ = fit_slew(bench, values, np.mean(opamp_slew))
    # the output stage sets the rising slew of the cascode-compensated core, so the slew rates no
    # longer measure the tail node
    ctail_slew = tail_capacitance(*opamp_slew)
    values["e2"] = flat_term((opamp_tone, opamp_upper))
    start = {"k2": k2_loop, "k3": k3_loop, "ctail": CTAIL_START, "a3": 0.0}
    try:
        fitted, (model_tone, model_upper), harmonic_runs = fit_harmonics(bench, values, (opamp_tone, opamp_upper),
                                                                         start)
        harmonic_miss = None
    except FitError as error:
        # the loop figures stand with the distortion terms at their start; the figures of the tones
        # and the record are left out, so their rows show as not measured at this corner
        fitted, harmonic_miss = start, str(error)
    values.update(fitted)

    # model runs
    model_frequency, model_gain = loop_response(bench, "follower_loop", {**values, "level": CENTRE})
    model_loop = loopgain.margins(model_frequency, model_gain)

    (raw,) = bench.run("follower_step", {**values, **STEP}, ["follower_step.raw"])
    record = rawfile.read(raw, ["v(out)"], "Transient Analysis")
    model_slew = slew_rates(record.axis, record.vectors["v(out)"])

    figures = {
        "ugf_error_pct": abs(model_loop["ugf_hz"] - opamp_loop["ugf_hz"]) / opamp_loop["ugf_hz"] * 100,
        "ugf_opamp_mhz": opamp_loop["ugf_hz"] / 1e6,
        "ugf_model_mhz": model_loop["ugf_hz"] / 1e6,
        "phase_margin_opamp_deg": opamp_loop["phase_margin_deg"],
        "phase_margin_model_deg": model_loop["phase_margin_deg"],
        "opamp_hd2_dbc": opamp_tone[0]["hd2_dbc"],
        "opamp_hd3_dbc": opamp_tone[0]["hd3_dbc"],
        "opamp_hd2_5mhz_dbc": opamp_upper[0]["hd2_dbc"],
        "opamp_hd3_5mhz_dbc": opamp_upper[0]["hd3_dbc"],
        "slew_v_per_us": np.mean(opamp_slew) / 1e6,
        "slew_rise_v_per_us": opamp_slew[0] / 1e6,
        "slew_fall_v_per_us": opamp_slew[1] / 1e6,
        "slew_model_v_per_us": np.mean(model_slew) / 1e6,
        "slew_model_rise_v_per_us": model_slew[0] / 1e6,
        "slew_model_fall_v_per_us": model_slew[1] / 1e6,
        "dc_gain_db": 20 * np.log10(loop["dc_gain"]),
        "pole1_khz": loop["pole1"] / 1e3,
        "pole2_mhz": loop["pole2"] / 1e6,
        "gm1_us": values["gm1"] * 1e6,
        "imax_ua": values["imax"] * 1e6,
        "vmin_v": values["vmin"],
        "vmax_v": values["vmax"],
        "k2_per_v": values["k2"],
        "k3_per_v2": values["k3"],
        "e2_per_v": values["e2"],
        "k2_loop_per_v": k2_loop,
        "k3_loop_per_v2": k3_loop,
        "ctail_pf": values["ctail"] * 1e12,
        "ctail_slew_pf": ctail_slew * 1e12,
        "a3": values["a3"],
        "loop_fit_rms": loop["loop_rms"],
        "swing_fit_rms_mv": swing["swing_rms"] * 1e3,
    }
    if harmonic_miss:
        figures["ngspice_runs"] = bench.runs
        print(f"runab.model: {harmonic_miss}; no figures of the model's tones or record", file=sys.stderr)
        write_summary(folder, values, figures, harmonic_miss)
        return figures

    (raw,) = bench.run("follower_tone", {**values, **tone_timing(RECORD)}, ["follower_tone.raw"])
    record = rawfile.read(raw, ["v(pad)"], "Transient Analysis")
    sfdr = spectrum.sfdr(record.axis, record.vectors["v(pad)"], f0=RECORD["frequency"],
                         settle=RECORD["settle"], periods=RECORD["periods"], harmonics=SFDR_HARMONICS)
    record_harmonics = spectrum.thd(record.axis, record.vectors["v(pad)"], f0=RECORD["frequency"],
                                    settle=RECORD["settle"], periods=RECORD["periods"], harmonics=SFDR_HARMONICS)
    long_record = spectrum.coherent_record(record.axis, record.vectors["v(pad)"], RECORD["frequency"],
                                           RECORD["settle"], RECORD["periods"], SFDR_HARMONICS)

    figures.update({
        "sfdr_db": sfdr["sfdr_db"],
        "sfdr_spur_mhz": sfdr["spur_hz"] / 1e6,
        "record_hd2_dbc": record_harmonics["hd2_dbc"],
        "record_hd3_dbc": record_harmonics["hd3_dbc"],
        "model_hd2_dbc": model_tone[0]["hd2_dbc"],
        "model_hd3_dbc": model_tone[0]["hd3_dbc"],
        "model_hd2_5mhz_dbc": model_upper[0]["hd2_dbc"],
        "model_hd3_5mhz_dbc": model_upper[0]["hd3_dbc"],
        "harmonic_fit_runs": harmonic_runs,
        "ngspice_runs": bench.runs,
    })

    # fitted values and curves for the plots
    write_summary(folder, values, figures)
    np.savez_compressed(
        folder / "model.npz",
        loop_frequency=frequency, loop_opamp=opamp_gain, loop_model=model_gain,
        swing_difference=sweep.axis, swing_opamp=sweep.vectors["v(out)"],
        swing_model=clamp(loop["dc_gain"] * (sweep.axis - swing["offset"]), values["vmin"], values["vmax"]),
        tone_opamp_dbc=levels(opamp_tone[1], TONE["periods"], TONE_HARMONICS),
        tone_model_dbc=levels(model_tone[1], TONE["periods"], TONE_HARMONICS),
        tone_opamp_period=opamp_tone[1][-spectrum.SAMPLES_PER_PERIOD:],
        tone_model_period=model_tone[1][-spectrum.SAMPLES_PER_PERIOD:],
        upper_opamp_dbc=levels(opamp_upper[1], UPPER_TONE["periods"], TONE_HARMONICS),
        upper_model_dbc=levels(model_upper[1], UPPER_TONE["periods"], TONE_HARMONICS),
        record_dbc=levels(long_record, RECORD["periods"], SFDR_HARMONICS),
        record_bin_hz=RECORD["frequency"] / RECORD["periods"])
    return figures


def write_summary(folder, values, figures, harmonic_miss=None):
    summary = {"corner": os.environ.get("SIGNOFF_CORNER"), "parameters": values}
    if harmonic_miss:
        summary["harmonic_miss"] = harmonic_miss
    summary["figures"] = {name: float(value) for name, value in figures.items()}
    (folder / "model.json").write_text(json.dumps(summary, indent=2) + "\n")


def levels(record, periods, highest):
    """Every bin up to harmonic `highest` in dB against the fundamental."""
    bins = spectrum.bin_amplitudes(record, periods, highest)
    return 20 * np.log10(np.maximum(bins / bins[periods], 1e-15))


def main():
    try:
        folder, header, netlist = (Path(setting(name)) for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        figures = measure(folder, header, netlist)
    except MeasurementError as error:
        print(f"runab.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
