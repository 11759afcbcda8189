import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from runab import MeasurementError, model, spectrum
from runab.loopgain import loop_gain, margins
from runab.measure import LOOP_VECTORS
from runab.rawfile import RawFileError, read

from conftest import CASES, simulate

ROOT = Path(__file__).resolve().parents[1]

# parameters of model_follower.cir
DC_GAIN = 500e-6 * 10e6
POLE1 = 1 / (2 * np.pi * 10e6 * 2e-12)
POLE2 = 100e6
SLEW = 20e-6 / 2e-12
VMIN, VMAX = 0.05, 3.2


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on the PATH"
    result = subprocess.run([openvaf, str(ROOT / "model" / "runab_follower.va"), "-o",
                             str(folder / "runab_follower.osdi")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def follower(compiled):
    # pre_osdi takes its path from the deck's folder, so the deck runs beside the library
    shutil.copyfile(CASES / "model_follower.cir", compiled / "model_follower.cir")
    return simulate(compiled / "model_follower.cir", compiled)


@pytest.fixture(scope="module")
def tail(compiled):
    shutil.copyfile(CASES / "model_tail.cir", compiled / "model_tail.cir")
    return simulate(compiled / "model_tail.cir", compiled)


# sfdr on known tones

def uneven_tone(spurs, f0=5e6, stop=15e-6, largest_step=0.5e-9):
    generator = np.random.default_rng(11)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.05, 1.0, 60000) * largest_step)])
    time = time[time <= stop]
    signal = 0.9 + 0.5 * np.sin(2 * np.pi * f0 * time)
    for frequency, level in spurs:
        signal += 0.5 * 10 ** (level / 20) * np.cos(2 * np.pi * frequency * time + 0.3)
    return time, signal


def test_sfdr_known_spur():
    bin_hz = 5e6 / 64
    time, signal = uneven_tone([(100 * bin_hz, -70.0), (10e6, -80.0)])
    figures = spectrum.sfdr(time, signal)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert figures["spur_hz"] == pytest.approx(100 * bin_hz)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-4)


def test_sfdr_harmonic_count():
    time, signal = uneven_tone([(15e6, -66.0), (55e6, -60.0)])
    assert spectrum.sfdr(time, signal, harmonics=9)["sfdr_db"] == pytest.approx(66.0, abs=0.05)
    wider = spectrum.sfdr(time, signal, harmonics=11)
    assert wider["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert wider["spur_hz"] == pytest.approx(55e6)


def test_sfdr_without_fundamental():
    time, signal = uneven_tone([])
    with pytest.raises(MeasurementError, match="no fundamental"):
        spectrum.sfdr(time, 0.9 + 0.5 * np.sin(2 * np.pi * 7e6 * time))
    with pytest.raises(MeasurementError, match="record covers"):
        spectrum.sfdr(time[time < 10e-6], signal[time < 10e-6])


# fits on known responses

def test_loop_fit_recovers_poles():
    frequency = np.logspace(0, 9, 181)
    fitted = model.fit_loop(frequency, model.two_pole(frequency, 4000.0, 6e3, 90e6), 2.5e7)
    assert fitted["dc_gain"] == pytest.approx(4000.0, rel=1e-6)
    assert fitted["pole1"] == pytest.approx(6e3, rel=1e-6)
    assert fitted["pole2"] == pytest.approx(90e6, rel=1e-6)


def test_loop_fit_rejects_a_notch():
    frequency = np.logspace(0, 9, 181)
    ratio = frequency / 3e6
    notch = (1 - ratio ** 2 + 0.05j * ratio) / (1 - ratio ** 2 + 0.5j * ratio)
    gain = model.two_pole(frequency, 4000.0, 6e3, 90e6) * notch
    with pytest.raises(model.FitError, match="rms residual"):
        model.fit_loop(frequency, gain, margins(frequency, gain)["ugf_hz"])


def test_model_loop_fit(follower):
    voltage_run = read(follower / "model_loop_v.raw", LOOP_VECTORS, "AC Analysis")
    current_run = read(follower / "model_loop_i.raw", LOOP_VECTORS, "AC Analysis")
    gain = loop_gain(*(voltage_run.vectors[name] for name in LOOP_VECTORS),
                     *(current_run.vectors[name] for name in LOOP_VECTORS))
    fitted = model.fit_loop(voltage_run.axis, gain, margins(voltage_run.axis, gain)["ugf_hz"])
    assert fitted["dc_gain"] == pytest.approx(DC_GAIN, rel=1e-3)
    assert fitted["pole1"] == pytest.approx(POLE1, rel=1e-3)
    assert fitted["pole2"] == pytest.approx(POLE2, rel=1e-3)


def test_model_slew(follower):
    record = read(follower / "model_step.raw", ["v(step_out)"], "Transient Analysis")
    rise, fall = model.slew_rates(record.axis, record.vectors["v(step_out)"])

    # r1 takes V/r1 from imax on the way up and adds it on the way down, 0.45 % at 0.9 V
    assert np.mean([rise, fall]) == pytest.approx(SLEW, rel=1e-3)
    assert rise < SLEW < fall


def test_model_swing(follower):
    record = read(follower / "model_swing.raw", ["v(sweep_out)"], "DC transfer characteristic")
    output = record.vectors["v(sweep_out)"]
    assert model.clamp(DC_GAIN * record.axis, VMIN, VMAX) == pytest.approx(output, abs=2e-3)
    fitted = model.fit_swing(record.axis, output, DC_GAIN)
    assert fitted["vmin"] == pytest.approx(VMIN, abs=1e-4)
    assert fitted["vmax"] == pytest.approx(VMAX, abs=1e-4)


def test_common_mode_terms():
    # |T| above the first pole follows gm1, here gm1·(1 + 0.03·x - 0.02·x²) with x = level - 0.9 V
    frequency = np.logspace(0, 9, 181)
    gains = [model.two_pole(frequency, 4000.0 * (1 + 0.03 * x - 0.02 * x * x), 6e3, 90e6)
             for x in (-0.5, 0.0, 0.5)]
    k2, k3 = model.common_mode_terms(frequency, gains)
    assert k2 == pytest.approx(0.03, rel=1e-3)
    assert k3 == pytest.approx(-0.02, rel=1e-3)


def test_tail_capacitance_from_slew(tail):
    record = read(tail / "model_tail_step.raw", ["v(plain_out)", "v(tail_out)"], "Transient Analysis")
    plain, loaded = (model.tail_capacitance(*model.slew_rates(record.axis, record.vectors[name]), 2e-12)
                     for name in ("v(plain_out)", "v(tail_out)"))

    # r1 alone gives the plain follower 18 fF
    assert loaded - plain == pytest.approx(0.2e-12, rel=1e-2)


def test_transconductor_at_dc(tail):
    record = read(tail / "model_tail_pair.raw", ["v(pair_out)"], "DC transfer characteristic")
    difference = record.axis
    drive = 500e-6 * difference / 20e-6
    common = difference / 2
    expected = 10e3 * 20e-6 * (1 + 0.03 * common - 0.02 * common ** 2) * np.tanh(drive + 0.15 * drive ** 3)
    assert record.vectors["v(pair_out)"] == pytest.approx(expected, abs=1e-5)


# harmonics of the second tone

def test_upper_tone_harmonics():
    time, signal = uneven_tone([])
    signal += 0.5 * 10 ** (-53 / 20) * np.cos(2 * np.pi * 10e6 * time + 0.4)
    signal += 0.5 * 10 ** (-60 / 20) * np.sin(2 * np.pi * 15e6 * time - 1.1)
    figures, record = model.harmonics(time, signal, model.UPPER_TONE)
    assert figures["hd2_dbc"] == pytest.approx(-53.0, abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.02)
    assert record.size == model.UPPER_TONE["periods"] * spectrum.SAMPLES_PER_PERIOD
    with pytest.raises(MeasurementError, match="record covers"):
        model.harmonics(time[time < 5e-6], signal[time < 5e-6], model.UPPER_TONE)


def fake_harmonics(bench, template, values, tone):
    # HD2 from the common mode in quadrature with the tail's and the flat shares, HD3 from k3 and the limit
    f = tone["frequency"] / 1e6
    hd2 = abs(1j * values["k2"] * 5e-3 * f + values["ctail"] * 1e12 * 1.5e-3 * f ** 2
              + values.get("e2", 0.0) * model.AMPLITUDE / 2)
    hd3 = abs(values["k3"] * 1.5e-3 * f - (1 / 3 - values["a3"]) * 1.5e-5 * f ** 3)
    return {"hd2_dbc": 20 * np.log10(hd2), "hd3_dbc": 20 * np.log10(hd3)}, None


def fake_targets(**wanted):
    return [fake_harmonics(None, "opamp_tone", wanted, tone) for tone in model.TONES]


def test_harmonic_fit_recovers_terms(monkeypatch):
    monkeypatch.setattr(model, "tone_harmonics", fake_harmonics)
    targets = fake_targets(k2=0.025, k3=-0.022, ctail=0.14e-12, a3=0.15)
    start = {"k2": 0.02, "k3": -0.03, "ctail": 0.3e-12, "a3": 0.0}
    fitted, figures, runs = model.fit_harmonics(None, {}, targets, start)
    assert fitted["k2"] == pytest.approx(0.025, rel=1e-2)
    assert fitted["k3"] == pytest.approx(-0.022, rel=1e-2)
    assert fitted["ctail"] == pytest.approx(0.14e-12, rel=1e-2)
    assert fitted["a3"] == pytest.approx(0.15, rel=1e-2)
    assert figures[1][0]["hd2_dbc"] == pytest.approx(targets[1][0]["hd2_dbc"], abs=0.01)
    assert runs <= len(model.TONES) * model.HARMONIC_EVALUATIONS


def test_flat_term():
    targets = fake_targets(k2=0.025, k3=-0.022, ctail=0.0, a3=0.15, e2=6e-4)
    assert model.flat_term(targets) == pytest.approx(6e-4, rel=1e-6)
    targets = fake_targets(k2=0.025, k3=-0.022, ctail=0.14e-12, a3=0.15)
    assert model.flat_term(targets) == 0.0


def test_harmonic_fit_with_a_flat_share(monkeypatch):
    # HD2 rises less than the tones' ratio, which k2 and ctail alone cannot give
    monkeypatch.setattr(model, "tone_harmonics", fake_harmonics)
    # with no tail share the fit walks ctail down to its bound of zero, which takes about 120 evaluations
    monkeypatch.setattr(model, "HARMONIC_EVALUATIONS", 200)
    targets = fake_targets(k2=0.025, k3=-0.022, ctail=0.0, a3=0.15, e2=6e-4)
    start = {"k2": 0.02, "k3": -0.03, "ctail": 0.3e-12, "a3": 0.0}
    with pytest.raises(model.FitError):
        model.fit_harmonics(None, {}, targets, start)
    fitted, figures, runs = model.fit_harmonics(None, {"e2": model.flat_term(targets)}, targets, start)
    assert fitted["k3"] == pytest.approx(-0.022, rel=1e-2)
    assert fitted["a3"] == pytest.approx(0.15, rel=1e-2)
    for figure, target in zip(figures, targets):
        assert figure[0]["hd2_dbc"] == pytest.approx(target[0]["hd2_dbc"], abs=0.05)
        assert figure[0]["hd3_dbc"] == pytest.approx(target[0]["hd3_dbc"], abs=0.05)


def test_harmonic_fit_out_of_reach(monkeypatch):
    # HD3 that stays level from 1 to 5 MHz needs a limit that expands
    monkeypatch.setattr(model, "tone_harmonics", fake_harmonics)
    targets = fake_targets(k2=0.025, k3=-0.022, ctail=0.14e-12, a3=0.15)
    for target in targets:
        target[0]["hd3_dbc"] = -80.0
    start = {"k2": 0.02, "k3": -0.03, "ctail": 0.3e-12, "a3": 0.0}
    with pytest.raises(model.FitError, match="residual"):
        model.fit_harmonics(None, {}, targets, start)


def test_harmonic_fit_run_limit(monkeypatch):
    monkeypatch.setattr(model, "tone_harmonics", fake_harmonics)
    monkeypatch.setattr(model, "HARMONIC_EVALUATIONS", 3)
    targets = fake_targets(k2=0.025, k3=-0.022, ctail=0.14e-12, a3=0.15)
    start = {"k2": 0.02, "k3": -0.03, "ctail": 0.3e-12, "a3": 0.0}
    with pytest.raises(model.FitError, match="within 3 evaluations"):
        model.fit_harmonics(None, {}, targets, start)


# inputs that give no figure

def run_main(monkeypatch, capsys, **settings):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    status = model.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def run_in_folder(folder, monkeypatch, capsys):
    status, output, error = run_main(monkeypatch, capsys, SIGNOFF_DIR=folder,
                                     SIGNOFF_HEADER=folder / "header.spice",
                                     SIGNOFF_NETLIST=folder / "cells.spice")
    assert status != 0 and " = " not in output
    return error


def test_outside_signoff(monkeypatch, capsys):
    status, output, error = run_main(monkeypatch, capsys)
    assert status != 0 and " = " not in output
    assert "SIGNOFF_DIR is not set" in error


def test_missing_netlist(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* corner\n")
    assert "cells.spice: no such file" in run_in_folder(tmp_path, monkeypatch, capsys)


def test_wrong_kit_stops_the_first_run(compiled, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "OSDI", compiled / "runab_follower.osdi")
    (tmp_path / "header.spice").write_text(".lib /opt/pdk/nokit/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n"
                                           ".param vdd=3.3\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    assert "ngspice run opamp_loop failed" in run_in_folder(tmp_path, monkeypatch, capsys)
    assert not (tmp_path / "model.json").exists()


def test_deck_without_a_value(tmp_path):
    bench = model.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(MeasurementError, match="no value for @high@, @low@"):
        bench.run("opamp_step", {"rise": 1e-7, "width": 5e-7, "stop": 1.2e-6, "step": 1e-9}, ["opamp_step.raw"])
    with pytest.raises(MeasurementError, match="takes no value"):
        bench.run("opamp_loop", {"level": 0.9, "gain": 1.0}, [])


def test_stale_raw_file_is_not_read(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "DECKS", CASES)
    (tmp_path / "model_quiet.raw").write_bytes((CASES / "model_quiet.sp").read_bytes())
    bench = model.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    (raw,) = bench.run("model_quiet", {}, ["model_quiet.raw"])
    with pytest.raises(RawFileError, match="no such raw file"):
        read(raw, ["v(out)"], "Transient Analysis")
