import shutil
from pathlib import Path

import pytest

from dufringsizer import cli
from dufringsizer.model import load_loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_model_defaults_print_sndr(capsys):
    assert cli.main(["model"]) == 0
    out = capsys.readouterr().out
    assert "OSR 16" in out and "-4.32 dBFS" in out
    assert "NTF           1 - 3 z^-1 + 3 z^-2 - z^-3, that is (1 - z^-1)^3" in out
    sndr = float(out.split("SNDR")[1].split()[0])
    assert 89.0 < sndr < 93.0


def test_model_options_and_plot(tmp_path, capsys):
    png = tmp_path / "spectrum.png"
    assert cli.main(["model", "--osr", "32", "--amplitude", "-10", "--fin", "200e3", "--no-dwa",
                     "--mismatch", "0.01", "--seed", "4", "--samples", "16384", "--plot", str(png)]) == 0
    out = capsys.readouterr().out
    assert "OSR 32" in out and "DWA off" in out and "of 16384" in out and "seed 4" in out
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_variant(capsys):
    assert cli.main(["model", "--variant", "second_order_4bit", "--samples", "16384"]) == 0
    assert "4-bit, order 2" in capsys.readouterr().out


def test_unknown_variant():
    with pytest.raises(SystemExit, match="no loop variant nokit"):
        cli.main(["model", "--variant", "nokit"])


@pytest.mark.parametrize("case, message", [
    ("loop_garbled.toml", "not valid TOML"),
    ("loop_missing.toml", "no \\[loop\\] section"),
    ("loop_no_k5.toml", "no k5"),
    ("nothing.toml", "not found"),
])
def test_bad_configuration_fails(capsys, case, message):
    assert cli.main(["model", "--config", str(CASES / case)]) == 2
    assert "dufringsizer:" in capsys.readouterr().err
    with pytest.raises(Exception, match=message):
        load_loop(CASES / case)


def test_bad_option_fails(capsys):
    assert cli.main(["model", "--amplitude", "0.5"]) == 2
    assert "at most 0 dBFS" in capsys.readouterr().err


def test_coefficients_write(tmp_path, capsys):
    path = tmp_path / "integrator1.toml"
    shutil.copy(ROOT / "design" / "integrator1.toml", path)
    text = path.read_text()
    png = tmp_path / "step.png"
    assert cli.main(["coefficients", "--config", str(path), "--write", "--plot", str(png)]) == 0
    assert "*" in capsys.readouterr().out
    assert path.read_text() == text
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
