import argparse
import sys

import numpy as np

from runab import MeasurementError, loopgain, rawfile, spectrum

LOOP_VECTORS = ["v(fb_drv)", "v(fb_in)", "i(Vinj)"]
IQ_LOOP_VECTORS = ["loop_drive", "loop_input", "loop_branch"]


def measure_thd(arguments):
    record = rawfile.read(arguments.raw, [arguments.signal], "Transient Analysis")
    figures = spectrum.thd(record.axis, record.vectors[arguments.signal], f0=arguments.f0,
                           settle=arguments.settle, periods=arguments.periods,
                           harmonics=arguments.harmonics)
    return figures, []


def read_loop(raw_v, raw_i, names=LOOP_VECTORS):
    """Frequency and loop gain T from the voltage and current injection runs.

    names are the drive, input and branch vectors of the break, in that order.
    """
    voltage_run = rawfile.read(raw_v, names, "AC Analysis")
    current_run = rawfile.read(raw_i, names, "AC Analysis")
    if (voltage_run.axis.shape != current_run.axis.shape
            or not np.allclose(voltage_run.axis, current_run.axis, rtol=1e-9, atol=0)):
        raise MeasurementError(f"frequencies differ between {voltage_run.path} and {current_run.path}")

    gain = loopgain.loop_gain(*(voltage_run.vectors[name] for name in names),
                              *(current_run.vectors[name] for name in names))
    return voltage_run.axis, gain


def loop_margins(frequency, gain):
    """Margins of T, and a note in place of the gain margin where the phase stays above -180 deg."""
    figures = loopgain.margins(frequency, gain)
    note = None
    if figures["gain_margin_db"] is None:
        del figures["gain_margin_db"]
        note = f"no gain margin: the phase of T stays above -180 deg up to {frequency[-1]:.4g} Hz"
    return figures, note


def measure_loop(arguments):
    figures, note = loop_margins(*read_loop(arguments.raw_v, arguments.raw_i))
    return figures, [f"# {note}"] if note else []


def measure_iq_loop(arguments):
    figures = {}
    notes = []
    for loop in ("a", "b", "dm", "cm"):
        frequency, gain = read_loop(f"{arguments.folder}/{loop}_v.raw", f"{arguments.folder}/{loop}_i.raw",
                                    IQ_LOOP_VECTORS)
        margins, note = loop_margins(frequency, gain)
        prefix = {"a": "follower_a", "b": "follower_b"}.get(loop, loop)
        figures.update({f"{prefix}_{name}": value for name, value in margins.items()})
        if note:
            notes.append(f"# {prefix}: {note}")

    # the followers' rows take the worse of the two
    for name in ("dc_gain_db", "phase_margin_deg"):
        figures[f"follower_{name}"] = min(figures[f"follower_a_{name}"], figures[f"follower_b_{name}"])

    # open-loop gain of the loaded amplifier: the differential loop gain over the network's
    # feedback factor, which the voltage run gives as the summing nodes over the outputs
    record = rawfile.read(f"{arguments.folder}/dm_v.raw", ["loop_input", "loop_sum"], "AC Analysis")
    output, summing = record.vectors["loop_input"][0], record.vectors["loop_sum"][0]
    if output == 0 or summing == 0:
        raise MeasurementError("the fda's feedback factor is zero or unbounded at the lowest frequency")
    figures["fda_feedback_db"] = 20 * np.log10(abs(summing / output))
    figures["fda_dc_gain_db"] = figures["dm_dc_gain_db"] - figures["fda_feedback_db"]
    return figures, notes


def parser():
    main = argparse.ArgumentParser(prog="python3 -m runab.measure",
                                   description="Figures from ngspice raw files of the RUNAB testbenches.")
    commands = main.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="harmonic distortion of a transient record")
    thd.add_argument("raw")
    thd.add_argument("--signal", default="v(pad)")
    thd.add_argument("--f0", type=float, default=1e6, help="tone frequency (Hz)")
    thd.add_argument("--settle", type=float, default=3e-6, help="start of the record (s)")
    thd.add_argument("--periods", type=int, default=8)
    thd.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    thd.set_defaults(measure=measure_thd)

    loop = commands.add_parser("loop", help="loop gain from the voltage and current injection runs")
    loop.add_argument("raw_v")
    loop.add_argument("raw_i")
    loop.set_defaults(measure=measure_loop)

    iq_loop = commands.add_parser("iq_loop", help="the pair's four loops from their injection runs")
    iq_loop.add_argument("folder", nargs="?", default=".",
                         help="folder of a_, b_, dm_ and cm_ v.raw and i.raw")
    iq_loop.set_defaults(measure=measure_iq_loop)
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures, notes = arguments.measure(arguments)
    except MeasurementError as error:
        print(f"runab.measure {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
