import numpy as np
import pytest

from hadtsense import post


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_core_linearity_of_a_straight_current(tmp_path, monkeypatch, capsys):
    temperature = np.arange(-40, 126, 5.0)
    write(tmp_path / "core_linearity.txt", ["temp-sweep", "i(vmeas)"], [temperature, -(3e-6 + 2e-8 * temperature)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["core_linearity"]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("nonlinearity_c = ") and float(line.split("=")[1]) < 1e-6


def test_supply_in_degrees(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 18e-6, 1e-9)
    for name, frequency in (("1p62", 0.999e6), ("1p80", 1.0e6), ("1p98", 1.002e6), ("37c", 1.077e6)):
        write(tmp_path / f"supply_{name}.txt", ["time", "v(fout)"], [time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["error_c"]) == pytest.approx(2e3 / 7.7e3, rel=2e-3)


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_waveform_fails(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_unknown_bench_fails():
    assert post.main(["nobench"]) == 2
