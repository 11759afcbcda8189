import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from runab import MeasurementError
from runab.loopgain import loop_gain, margins
from runab.measure import LOOP_VECTORS, measure_iq_loop
from runab.rawfile import RawFileError, read

from conftest import run, simulate

ROOT = Path(__file__).resolve().parents[1]

# element values of loop_two_pole.cir
GM1, R1, C1 = 1e-3, 1e6, 159.1549e-12
GM2, R2, C2 = 1e-3, 1e3, 159.1549e-12
ROUT, RIN = 1e3, 2e3


def two_pole(dc_gain, p1, p2):
    """Expected DC gain (at 1 Hz), UGF and phase margin of dc_gain/((1 + s/p1)(1 + s/p2))."""
    quadratic = [1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc_gain ** 2]
    ugf = np.sqrt(max(np.roots(quadratic).real))
    margin = 180 - np.degrees(np.arctan(ugf / p1) + np.arctan(ugf / p2))
    at_1hz = dc_gain / abs((1 + 1j / p1) * (1 + 1j / p2))
    return 20 * np.log10(at_1hz), ugf, margin


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    return simulate("loop_two_pole.cir", tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="module")
def poles():
    return 1 / (2 * np.pi * R1 * C1), 1 / (2 * np.pi * R2 * C2)


# two-pole loop simulated with the injection contract

@pytest.mark.parametrize("prefix, divider", [
    ("loop", 1.0),
    ("loaded", RIN / (RIN + ROUT)),
])
def test_two_pole_loop(loops, poles, monkeypatch, capsys, prefix, divider):
    dc_gain, ugf, margin = two_pole(GM1 * R1 * GM2 * R2 * divider, *poles)
    status, figures, output = run(["loop", f"{prefix}_v.raw", f"{prefix}_i.raw"], loops, monkeypatch, capsys)
    assert status == 0
    assert list(figures) == ["dc_gain_db", "ugf_hz", "phase_margin_deg"]
    assert "# no gain margin" in output
    assert figures["dc_gain_db"] == pytest.approx(dc_gain, abs=0.02)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_ideal_loop_margin(poles):
    assert two_pole(1000, *poles)[2] == pytest.approx(52, abs=0.2)


def test_loaded_break_defeats_one_run(loops, poles):
    """The voltage run alone reads Tv = A + Rout/Rin, which is far off once the break is loaded."""
    voltage_run = read(loops / "loaded_v.raw", LOOP_VECTORS, "AC Analysis")
    current_run = read(loops / "loaded_i.raw", LOOP_VECTORS, "AC Analysis")
    margin = two_pole(GM1 * R1 * GM2 * R2 * RIN / (RIN + ROUT), *poles)[2]

    voltage_only = -voltage_run.vectors["v(fb_drv)"] / voltage_run.vectors["v(fb_in)"]
    assert abs(margins(voltage_run.axis, voltage_only)["phase_margin_deg"] - margin) > 10

    gain = loop_gain(*(voltage_run.vectors[name] for name in LOOP_VECTORS),
                     *(current_run.vectors[name] for name in LOOP_VECTORS))
    assert margins(voltage_run.axis, gain)["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_frequencies_differ(loops, monkeypatch, capsys):
    status, figures, _ = run(["loop", "loop_v.raw", "coarse_i.raw"], loops, monkeypatch, capsys)
    assert status != 0 and not figures


def test_runs_swapped(loops, monkeypatch, capsys):
    status, figures, _ = run(["loop", "loop_i.raw", "loop_v.raw"], loops, monkeypatch, capsys)
    assert status != 0 and not figures


def test_empty_raw_file(loops, tmp_path, monkeypatch, capsys):
    (tmp_path / "loop_v.raw").write_bytes(b"")
    shutil.copy(loops / "loop_i.raw", tmp_path)
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "loop_v.raw", LOOP_VECTORS, "AC Analysis")
    status, figures, _ = run(["loop", "loop_v.raw", "loop_i.raw"], tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_truncated_raw_file(loops, tmp_path):
    content = (loops / "loop_i.raw").read_bytes()
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    (tmp_path / "loop_i.raw").write_bytes(content[:start + (len(content) - start) // 2 + 5])
    shutil.copy(loops / "loop_v.raw", tmp_path)
    with pytest.raises(RawFileError, match="truncated"):
        read(tmp_path / "loop_i.raw", LOOP_VECTORS, "AC Analysis")

    # the command itself, as a bench calls it
    result = subprocess.run([sys.executable, "-m", "runab.measure", "loop", "loop_v.raw", "loop_i.raw"],
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "truncated" in result.stderr


def test_missing_vector(loops):
    with pytest.raises(RawFileError, match="no vector i\\(Vdrv\\)"):
        read(loops / "loop_v.raw", ["v(fb_in)", "i(Vdrv)"], "AC Analysis")


# the pair's four loops, as the iq_loop bench writes them

IQ_GAINS = {"a": 1000, "b": 2000, "dm": 4000, "cm": 3000}


@pytest.fixture(scope="module")
def iq_loops(tmp_path_factory):
    return simulate("iq_loops.cir", tmp_path_factory.mktemp("iq_loops"))


def test_iq_loops(iq_loops, poles, monkeypatch, capsys):
    status, figures, output = run(["iq_loop"], iq_loops, monkeypatch, capsys)
    assert status == 0
    expected = {loop: two_pole(gain / (2 if loop == "dm" else 1), *poles) for loop, gain in IQ_GAINS.items()}
    for loop, prefix in (("a", "follower_a"), ("b", "follower_b"), ("dm", "dm"), ("cm", "cm")):
        dc_gain, ugf, margin = expected[loop]
        assert figures[f"{prefix}_dc_gain_db"] == pytest.approx(dc_gain, abs=0.02)
        assert figures[f"{prefix}_ugf_hz"] == pytest.approx(ugf, rel=2e-3)
        assert figures[f"{prefix}_phase_margin_deg"] == pytest.approx(margin, abs=0.2)
        assert f"# {prefix}: no gain margin" in output

    # the followers' rows take the worse of the two, figure by figure
    assert figures["follower_dc_gain_db"] == figures["follower_a_dc_gain_db"]
    assert figures["follower_phase_margin_deg"] == figures["follower_b_phase_margin_deg"]

    # the fda's gain is its loop gain over the divider's 1/2
    assert figures["fda_feedback_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert figures["fda_dc_gain_db"] == pytest.approx(two_pole(IQ_GAINS["dm"], *poles)[0], abs=0.02)


def test_iq_loops_without_the_summing_node(tmp_path, monkeypatch, capsys):
    deck = (ROOT / "tests" / "cases" / "iq_loops.cir").read_text()
    written = "write {$loop}_v.raw loop_drive loop_input loop_branch loop_sum"
    assert written in deck
    (tmp_path / "iq_loops.cir").write_text(deck.replace(written, written.removesuffix(" loop_sum")))
    result = subprocess.run([shutil.which("ngspice"), "-b", "iq_loops.cir"], cwd=tmp_path,
                            env=dict(os.environ, HOME=str(tmp_path)), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(MeasurementError, match="no vector loop_sum"):
        measure_iq_loop(argparse.Namespace(folder=str(tmp_path)))
    status, figures, _ = run(["iq_loop"], tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_iq_loops_with_a_loop_missing(iq_loops, tmp_path, monkeypatch, capsys):
    for raw in iq_loops.glob("*.raw"):
        if not raw.name.startswith("cm_"):
            shutil.copy(raw, tmp_path)
    status, figures, _ = run(["iq_loop"], tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


# the formula on the break model

def test_formula_on_loaded_break():
    frequency = np.logspace(0, 9, 500)
    s = 2j * np.pi * frequency
    amplifier = 1000 / ((1 + s / 2e4) * (1 + s / 3e7))
    driving = 300 + 1 / (s * 1e-12)
    driven = 1 / (1 / 5e3 + s * 2e-12)

    # run 1: v(fb_in) - v(fb_drv) = 1, run 2: 1 A into fb_in
    admittance = 1 / driven + (1 + amplifier) / driving
    input_v = (1 / driving) / admittance
    input_i = 1 / admittance
    gain = loop_gain(input_v - 1, input_v, -input_v / driven,
                     input_i, input_i, (1 + amplifier) * input_i / driving)

    expected = amplifier * driven / (driven + driving)
    assert np.allclose(gain, expected, rtol=1e-9)

    voltage_only = -(input_v - 1) / input_v
    current_only = (1 + amplifier) * driven / driving
    middlebrook = (voltage_only * current_only - 1) / (voltage_only + current_only + 2)
    assert np.allclose(gain, middlebrook, rtol=1e-9)


# margins on analytic loop gains

def test_three_pole_gain_margin():
    frequency = np.logspace(0, 9, 901)
    p1, p2, p3 = 1e3, 1e6, 5e6

    def loop(f):
        return 1000 / ((1 + 1j * f / p1) * (1 + 1j * f / p2) * (1 + 1j * f / p3))

    ugf = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e8)
    inversion = brentq(lambda f: sum(np.arctan(f / p) for p in (p1, p2, p3)) - np.pi, 1e5, 1e8)
    margin = 180 - np.degrees(sum(np.arctan(ugf / p) for p in (p1, p2, p3)))

    figures = margins(frequency, loop(frequency))
    assert figures["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(abs(loop(inversion))), abs=0.05)


def sampled(magnitude_db, phase_deg):
    frequency = 10.0 ** np.arange(len(magnitude_db))
    gain = 10 ** (np.array(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))
    return frequency, gain


@pytest.mark.parametrize("phase, margin", [
    ([0, -60, -80, -100, -140, -170], 110),
    ([0, -120, -140, -60, -80, -170], 50),
])
def test_first_unity_crossing_is_taken(phase, margin):
    figures = margins(*sampled([40, 10, -10, 10, -10, -30], phase))
    assert figures["ugf_hz"] == pytest.approx(10 ** 1.5)
    assert figures["phase_margin_deg"] == pytest.approx(margin)


@pytest.mark.parametrize("magnitude, ugf", [
    ([40, 15, -5, -30], 10 ** 1.75),
    ([40, 5, -15, -30], 10 ** 1.25),
])
def test_unity_crossing_is_interpolated(magnitude, ugf):
    assert margins(*sampled(magnitude, [0, -90, -110, -130]))["ugf_hz"] == pytest.approx(ugf)


@pytest.mark.parametrize("magnitude, gain_margin", [
    ([40, 30, 10, -10, -20], -20),
    ([40, -10, -20, 10, 0], 15),
])
def test_first_phase_inversion_is_taken(magnitude, gain_margin):
    figures = margins(*sampled(magnitude, [0, -170, -190, -170, -190]))
    assert figures["gain_margin_db"] == pytest.approx(gain_margin)


@pytest.mark.parametrize("magnitude, phase, message", [
    ([40, 20, 10, 5], [0, -90, -120, -150], "never crosses"),
    ([-3, -10, -20, -30], [0, -90, -120, -150], "below 1"),
    ([40, 20, -10, -20], [180, 90, 60, 30], "not near 0"),
    ([40, 20, -10, -20], [-90, -100, -120, -150], "not near 0"),
])
def test_bad_loops(magnitude, phase, message):
    with pytest.raises(MeasurementError, match=message):
        margins(*sampled(magnitude, phase))


def test_positive_feedback():
    frequency = np.logspace(0, 8, 401)
    loop = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    assert margins(frequency, loop)["phase_margin_deg"] > 45
    with pytest.raises(MeasurementError, match="positive feedback"):
        margins(frequency, -loop)


def test_falling_frequencies():
    frequency, gain = sampled([40, 10, -10, -30], [0, -90, -110, -130])
    with pytest.raises(MeasurementError, match="rise"):
        margins(frequency[::-1], gain[::-1])
