import shutil
from pathlib import Path

import pytest

from taurx.curves import main

CASES = Path(__file__).parent / "cases"
CHANNEL = CASES / "channel" / "tt_ipk_10u"
NOISE = CASES / "noise" / "tt"
VALUES = CASES / "threshold" / "values.csv"
ROOT = Path(__file__).parent.parent


def drawn(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (width, height) == (600, 400)
    assert len(data) < 80_000
    return True


@pytest.mark.parametrize("kind", ["eye", "agc"])
def test_channel_curves(tmp_path, kind):
    output = tmp_path / f"{kind}.png"
    assert main([kind, str(CHANNEL / "channel.txt"), str(output)]) == 0
    assert drawn(output)


def test_noise_curve(tmp_path):
    output = tmp_path / "noise.png"
    assert main(["noise", str(NOISE / "noise_density.txt"), str(NOISE / "transimpedance.txt"), str(output)]) == 0
    assert drawn(output)


def test_missing_files_fail(tmp_path, capsys):
    output = tmp_path / "none.png"
    assert main(["eye", str(tmp_path / "channel.txt"), str(output)]) == 1
    assert main(["noise", str(NOISE / "noise_density.txt"), str(tmp_path / "transimpedance.txt"), str(output)]) == 1
    assert main(["threshold", str(tmp_path / "values.csv"), "signoff/taurx.toml", str(output)]) == 1
    assert not output.exists()
    assert "cannot read" in capsys.readouterr().err


def test_run_folder_must_name_its_corner(tmp_path):
    shutil.copy(CHANNEL / "channel.txt", tmp_path)
    assert main(["eye", str(tmp_path / "channel.txt"), str(tmp_path / "eye.png")]) == 1
    (tmp_path / "run.sp").write_text("* a deck of some other origin\n")
    assert main(["eye", str(tmp_path / "channel.txt"), str(tmp_path / "eye.png")]) == 1
    assert not (tmp_path / "eye.png").exists()


def test_unparsed_lines_fail(tmp_path):
    shutil.copy(CHANNEL / "run.sp", tmp_path)
    lines = (CHANNEL / "channel.txt").read_text().splitlines()
    (tmp_path / "channel.txt").write_text("\n".join(lines[:50] + ["Warning: step too small"] + lines[50:]) + "\n")
    assert main(["agc", str(tmp_path / "channel.txt"), str(tmp_path / "agc.png")]) == 1

    # A record that ends before the counted pattern does
    (tmp_path / "channel.txt").write_text("\n".join(lines[:300]) + "\n")
    assert main(["eye", str(tmp_path / "channel.txt"), str(tmp_path / "eye.png")]) == 1

    values = VALUES.read_text().replace("0.0585353", "n/a")
    (tmp_path / "values.csv").write_text(values)
    assert main(["threshold", str(tmp_path / "values.csv"), str(CASES / "threshold" / "config.toml"),
                 str(tmp_path / "threshold.png")]) == 1
    assert not any(tmp_path.glob("*.png"))


def test_threshold_draws_what_it_finds(tmp_path):
    output = tmp_path / "threshold.png"
    assert main(["threshold", str(VALUES), str(CASES / "threshold" / "config.toml"), str(output)]) == 0
    assert drawn(output)


def test_threshold_fails_on_an_absent_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "threshold.png"

    # A configuration with no row of yield.error_mv
    config = CASES / "threshold" / "config.toml"
    without = config.read_text().replace('name = "yield_error"\nfigure = "yield.error_mv"', 'name = "other"\nfigure = "other.value"')
    (tmp_path / "config.toml").write_text(without)
    assert main(["threshold", str(VALUES), str(tmp_path / "config.toml"), str(output)]) == 1
    assert "yield.error_mv" in capsys.readouterr().err
    assert not output.exists()

    # A row that exists but has no value in the run
    trimmed = "".join(line for line in VALUES.read_text().splitlines(True) if not line.startswith("yield_error"))
    (tmp_path / "values.csv").write_text(trimmed)
    assert main(["threshold", str(tmp_path / "values.csv"), str(CASES / "threshold" / "config.toml"),
                 str(output)]) == 1
    assert not output.exists()

    assert main(["threshold", str(VALUES), "signoff/taurx.toml", str(output), "--figure", "threshold.error_mv"]) == 0
    assert drawn(output)


