import os
import shutil
import subprocess
from pathlib import Path

from runab import measure

CASES = Path(__file__).parent / "cases"


def simulate(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder,
                            env=dict(os.environ, HOME=str(folder)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run(arguments, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main(arguments)
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, output
