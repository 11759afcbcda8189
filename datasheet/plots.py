import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from runab import MeasurementError, loopgain, rawfile
from runab.measure import IQ_LOOP_VECTORS, LOOP_VECTORS, read_loop
from runab.model import RECORD, TONE, UPPER_TONE

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "figures"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "#303030", "ss_cold": "#3060d0", "ss_hot": "#d03030", "ff_cold": "#2e9d3c"}


def draw_loop(magnitude_axis, phase_axis, bench_runs, loop, vectors, digits):
    """|T| and its phase at every corner, from the loop's two injection runs in each corner's folder."""
    for corner in CORNERS:
        folder = bench_runs / corner
        frequency, gain = read_loop(folder / f"{loop}_v.raw", folder / f"{loop}_i.raw", vectors)
        figures = loopgain.margins(frequency, gain)
        label = (f"{corner}: {figures['ugf_hz'] / 1e6:.{digits}f} MHz, "
                 f"{figures['phase_margin_deg']:.{digits}f} deg")
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=label)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])


def loop_plot(runs):
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    draw_loop(magnitude_axis, phase_axis, runs / "loop", "loop", LOOP_VECTORS, 1)

    magnitude_axis.axhline(0, color="#909090", linewidth=0.8)
    phase_axis.axhline(-180 + 55, color="#909090", linewidth=0.8, linestyle="--")
    magnitude_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-200, 10)
    magnitude_axis.legend(fontsize=8)
    magnitude_axis.set_title("follower loop gain on the pad load, extracted core", fontsize=10)
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    return save(figure, "runab_loop_gain.png")


def thd_plot(runs):
    values = {}
    with open(runs / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] not in ("thd", "thd_range"):
                continue
            where = row["where"].split()
            centre = 0.9
            for item in where[1:]:
                name, _, value = item.partition("=")
                if name == "centre":
                    centre = float(value)
            values[(where[0], centre)] = float(row["value"])

    figure, axis = plt.subplots(figsize=(6, 3.6))
    centres = [0.8, 0.9, 1.0]
    for corner in CORNERS:
        missing = [centre for centre in centres if (corner, centre) not in values]
        if missing:
            raise MeasurementError(f"{runs / 'values.csv'} has no thd figure of {corner} at {missing} V")
        axis.plot(centres, [values[(corner, centre)] for centre in centres], "o-",
                  color=COLOURS[corner], label=corner)
    axis.axhline(-60, color="#909090", linewidth=0.8, linestyle="--")
    axis.axhline(-70, color="#909090", linewidth=0.8, linestyle=":")
    axis.set_xlabel("tone centre (V), 1 Vpp at 1 MHz")
    axis.set_ylabel("THD at the pad (dBc)")
    axis.set_xticks(centres)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.set_title("whole port, extracted core", fontsize=10)
    return save(figure, "runab_thd.png")


def harmonic_bars(axis, spectra, periods, title):
    harmonics = np.arange(2, 10)
    width = 0.38
    for (levels, colour, label), offset in zip(spectra, (-width / 2, width / 2)):
        axis.bar(harmonics + offset, levels[periods * harmonics] + 160, width, bottom=-160,
                 color=colour, label=label)
    axis.set_xticks(harmonics)
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-160, -40)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=10)


def spectrum_plot(model_run):
    path = model_run / "model.npz"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, run the model bench first")
    data = np.load(path)
    for name in ("tone_opamp_dbc", "tone_model_dbc", "upper_opamp_dbc", "record_dbc"):
        if name not in data.files:
            raise MeasurementError(f"{path}: no array {name}")
    corner = json.loads((model_run / "model.json").read_text())["corner"]

    # harmonic k of each tone sits in bin k times its number of periods
    figure, (low_axis, high_axis) = plt.subplots(2, 1, figsize=(6, 5.4))
    harmonic_bars(low_axis, [(data["tone_opamp_dbc"], "#303030", "transistors, extracted core"),
                             (data["tone_model_dbc"], "#d03030", "fitted model")], TONE["periods"],
                  f"follower at {corner}, 1 Vpp centred at 0.9 V, 1 MHz")
    low_axis.set_xlabel("harmonic of 1 MHz")

    record = data["record_dbc"]
    high_axis.axhline(-66, color="#909090", linewidth=0.8, linestyle="--")
    stride = RECORD["periods"] // UPPER_TONE["periods"]
    harmonic_bars(high_axis, [(data["upper_opamp_dbc"], "#303030",
                               f"transistors, {UPPER_TONE['periods']} periods"),
                              (np.asarray(record)[::stride], "#3060d0",
                               f"fitted model, {RECORD['periods']}-period record")], UPPER_TONE["periods"],
                  f"follower at {corner}, 5 MHz")
    high_axis.set_xlabel("harmonic of 5 MHz")
    return save(figure, "runab_model_spectrum.png")


def iq_loop_plot(runs):
    figure, axes = plt.subplots(2, 3, figsize=(9, 5), sharex=True)
    titles = {"a": "follower A", "dm": "fda, differential", "cm": "fda, common mode"}
    for column, loop in enumerate(titles):
        magnitude_axis, phase_axis = axes[0, column], axes[1, column]
        draw_loop(magnitude_axis, phase_axis, runs / "iq_loop", loop, IQ_LOOP_VECTORS, 0)
        magnitude_axis.axhline(0, color="#909090", linewidth=0.8)
        phase_axis.axhline(-180 + 55, color="#909090", linewidth=0.8, linestyle="--")
        phase_axis.set_ylim(-200, 10)
        magnitude_axis.set_title(titles[loop], fontsize=10)
        magnitude_axis.legend(fontsize=7)
        phase_axis.set_xlabel("frequency (Hz)")
        for axis in (magnitude_axis, phase_axis):
            axis.grid(True, which="both", linewidth=0.3)
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (deg)")
    return save(figure, "runab_iq_loop_gain.png")


def iq_enable_plot(runs):
    folder = runs / "iq_function" / "tt"
    record = rawfile.read(folder / "function.raw", ["v(padp)", "v(padn)"], "Transient Analysis")
    time = record.axis * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(time, record.vectors["v(padp)"], color="#d03030", label="padp")
    axis.plot(time, record.vectors["v(padn)"], color="#3060d0", label="padn")
    axis.plot(time, (record.vectors["v(padp)"] + record.vectors["v(padn)"]) / 2, color="#303030",
              linewidth=0.8, label="common mode")
    for start, text in ((1, "en, I"), (4, "Q"), (6, "off"), (8, "en, I"), (11, "Q"), (13, "off")):
        axis.axvline(start, color="#909090", linewidth=0.6, linestyle="--")
        axis.text(start + 0.05, 2.3, text, fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("pad (V)")
    axis.set_ylim(0.6, 2.45)
    axis.set_title("I = +1.2 V, Q = -1.2 V; vocm 1.4 V, then 1.6 V from 7 us; extracted leaves, tt", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, linewidth=0.3)
    return save(figure, "runab_iq_function.png")


def save(figure, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(FIGURES / name, dpi=100)
    plt.close(figure)
    return FIGURES / name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 datasheet/plots.py")
    parser.add_argument("--corners", type=Path, required=True, help="spec folder of the thd and loop runs")
    parser.add_argument("--model", type=Path, help="run folder of the model bench")
    parser.add_argument("--iq", type=Path, help="spec folder of the pair's loop and function runs")
    arguments = parser.parse_args(argv)
    try:
        made = [loop_plot(arguments.corners), thd_plot(arguments.corners)]
        if arguments.model:
            made.append(spectrum_plot(arguments.model))
        if arguments.iq:
            made += [iq_loop_plot(arguments.iq), iq_enable_plot(arguments.iq)]
    except MeasurementError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(path.relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
