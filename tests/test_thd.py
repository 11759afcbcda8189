import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from runab import MeasurementError, spectrum
from runab.rawfile import RawFileError, read

from conftest import run, simulate

ROOT = Path(__file__).resolve().parents[1]

HD2 = 10 ** (-62 / 20)
HD3 = 10 ** (-70 / 20)
THD = 20 * np.log10(np.hypot(HD2, HD3))


def cut_in_data(source, target):
    content = source.read_bytes()
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    target.write_bytes(content[:start + (len(content) - start) // 2 + 3])
    return target


@pytest.fixture(scope="module")
def tones(tmp_path_factory):
    return simulate("tone.cir", tmp_path_factory.mktemp("tone"))


# known tones from ngspice

@pytest.mark.parametrize("signal, amplitude, hd2, hd3", [
    ("v(pad_a)", 0.5, -62.0, -70.0),
    ("v(pad_b)", 0.25, -70.0, -62.0),
])
def test_known_harmonics(tones, monkeypatch, capsys, signal, amplitude, hd2, hd3):
    status, figures, _ = run(["thd", "tone.raw", "--signal", signal], tones, monkeypatch, capsys)
    assert status == 0
    assert list(figures) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "amplitude_v"]
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.02)
    assert figures["thd_dbc"] == pytest.approx(THD, abs=0.02)
    assert figures["amplitude_v"] == pytest.approx(amplitude, rel=1e-4)


def test_pure_tone_is_clean(tones):
    record = read(tones / "tone.raw", ["v(pure)"], "Transient Analysis")
    assert np.ptp(np.diff(record.axis)) > 1e-9
    figures = spectrum.thd(record.axis, record.vectors["v(pure)"])
    assert figures["thd_dbc"] < -100
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-6)


def test_options_select_another_tone(tones, monkeypatch, capsys):
    arguments = ["thd", "tone.raw", "--signal", "v(double)", "--f0", "2e6", "--settle", "1e-6",
                 "--periods", "16", "--harmonics", "5"]
    status, figures, _ = run(arguments, tones, monkeypatch, capsys)
    assert status == 0
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-6)
    assert figures["thd_dbc"] < -100


def test_current_folder_without_signoff_dir(tones, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tones)
    assert read("tone.raw", ["v(pad_a)"], "Transient Analysis").path == tones / "tone.raw"


def test_ascii_raw_file(tones):
    binary = read(tones / "tone.raw", ["v(pad_a)"], "Transient Analysis")
    ascii = read(tones / "tone_ascii.raw", ["v(pad_a)"], "Transient Analysis")
    assert np.allclose(ascii.vectors["v(pad_a)"], binary.vectors["v(pad_a)"], rtol=1e-12)


# records that give no figure

@pytest.mark.parametrize("signal", ["v(flat)", "v(double)"])
def test_missing_fundamental(tones, signal):
    record = read(tones / "tone.raw", [signal], "Transient Analysis")
    with pytest.raises(MeasurementError, match="no fundamental"):
        spectrum.thd(record.axis, record.vectors[signal])


def test_short_record(tones, monkeypatch, capsys):
    status, figures, _ = run(["thd", "short.raw", "--signal", "v(pad_a)"], tones, monkeypatch, capsys)
    assert status != 0 and not figures
    record = read(tones / "short.raw", ["v(pad_a)"], "Transient Analysis")
    with pytest.raises(MeasurementError, match="record covers"):
        spectrum.thd(record.axis, record.vectors["v(pad_a)"])


def test_missing_signal(tones, monkeypatch, capsys):
    with pytest.raises(RawFileError, match="no vector v\\(pad\\)"):
        read(tones / "tone.raw", ["v(pad)"], "Transient Analysis")
    status, figures, _ = run(["thd", "tone.raw"], tones, monkeypatch, capsys)
    assert status != 0 and not figures


def test_empty_raw_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw", ["v(pad_a)"], "Transient Analysis")
    status, figures, _ = run(["thd", "empty.raw"], tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures


def test_truncated_binary_raw_file(tones, tmp_path):
    cut_in_data(tones / "tone.raw", tmp_path / "cut.raw")
    with pytest.raises(RawFileError, match="truncated"):
        read(tmp_path / "cut.raw", ["v(pad_a)"], "Transient Analysis")

    # the command itself, as a bench calls it
    result = subprocess.run([sys.executable, "-m", "runab.measure", "thd", "cut.raw", "--signal", "v(pad_a)"],
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "truncated" in result.stderr


def test_truncated_ascii_raw_file(tones, tmp_path):
    content = (tones / "tone_ascii.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:len(content) // 2])
    with pytest.raises(RawFileError, match="end of file"):
        read(tmp_path / "cut.raw", ["v(pad_a)"], "Transient Analysis")


def test_header_cut_short(tones, tmp_path):
    (tmp_path / "cut.raw").write_bytes((tones / "tone.raw").read_bytes()[:150])
    with pytest.raises(RawFileError, match="header is incomplete"):
        read(tmp_path / "cut.raw", ["v(pad_a)"], "Transient Analysis")


def test_trailing_bytes(tones, tmp_path):
    (tmp_path / "long.raw").write_bytes((tones / "tone.raw").read_bytes() + bytes(24))
    with pytest.raises(RawFileError, match="beyond the announced data"):
        read(tmp_path / "long.raw", ["v(pad_a)"], "Transient Analysis")


def test_wrong_analysis(tones):
    with pytest.raises(RawFileError, match="expected 'AC Analysis'"):
        read(tones / "tone.raw", ["v(pad_a)"], "AC Analysis")


# record handling without a simulator

def uneven_tone(stop=11.5e-6, largest_step=5e-9):
    generator = np.random.default_rng(7)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.05, 1.0, 20000) * largest_step)])
    time = time[time <= stop]
    phase = 2 * np.pi * 1e6 * time
    signal = 0.9 + 0.5 * (np.sin(phase) + HD2 * np.sin(2 * phase + 1.0) + HD3 * np.cos(3 * phase))
    return time, signal


def test_uneven_grid_in_memory():
    time, signal = uneven_tone()
    figures = spectrum.thd(time, signal)
    assert figures["hd2_dbc"] == pytest.approx(-62.0, abs=0.01)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-5)


def test_repeated_time_points():
    time, signal = uneven_tone()
    time, signal = np.insert(time, 1000, time[1000]), np.insert(signal, 1000, signal[1000])
    assert spectrum.thd(time, signal)["hd2_dbc"] == pytest.approx(-62.0, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda time, signal: (time[::-1], signal), "backwards"),
    (lambda time, signal: (time[time > 3.5e-6], signal[time > 3.5e-6]), "record covers"),
    (lambda time, signal: (time[::12], signal[::12]), "too coarse"),
    (lambda time, signal: (time, np.where(time > 5e-6, np.nan, signal)), "not finite"),
])
def test_bad_records(change, message):
    with pytest.raises(MeasurementError, match=message):
        spectrum.thd(*change(*uneven_tone()))
