import numpy as np
import pytest

from hadtsense import post
from waveforms import relaxation as oscillator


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
    for name, frequency in (("1p62", 0.999e6), ("1p80", 1.0e6), ("1p98", 1.002e6), ("37c", 1.077e6)):
        time, ramp, pulse = oscillator(frequency, 18e-6)
        write(tmp_path / f"supply_{name}.txt", ["time", "v(fout)", "v(xdut.iosc)", "v(vref)", "v(xdut.xosc.dis)"],
              [time, pulse, ramp, np.full_like(time, 0.6), pulse])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["error_c"]) == pytest.approx(2e3 / 7.7e3, rel=2e-3)
    assert float(figures["pulse_errors"]) == 0


def test_supply_counts_a_runt(tmp_path, monkeypatch, capsys):
    for name, frequency in (("1p62", 0.999e6), ("1p80", 1.0e6), ("1p98", 1.002e6), ("37c", 1.077e6)):
        time, ramp, pulse = oscillator(frequency, 18e-6)
        dis = pulse.copy()
        if name == "37c":
            dis[(time > 9.3e-6) & (time < 9.302e-6)] = 1.0
        write(tmp_path / f"supply_{name}.txt", ["time", "v(fout)", "v(xdut.iosc)", "v(vref)", "v(xdut.xosc.dis)"],
              [time, pulse, ramp, np.full_like(time, 0.6), dis])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["pulse_errors"]) == 1
    assert lines[-1].startswith("error: supply: 1 charges")


@pytest.mark.parametrize("timer_end, recovery", [(2e-9, 4e-9), (4e-9, 1.5e-9)])
def test_oscillation_figures(tmp_path, monkeypatch, capsys, timer_end, recovery):
    vdd = 1.8
    time, ramp, pulse = oscillator(1.0e6, 14e-6, step=1e-10)
    # the comparator output falls 1 ns before the switch turns on, and the later of the timer's end
    # and the comparator's recovery comes a little before the switch turns off
    phase = time % 1e-6
    fire_n = np.where((phase >= 1e-6 - 11e-9) & (phase < 1e-6 - recovery), 0.0, vdd)
    timed_n = np.where((phase >= 1e-6 - timer_end) | (phase < 5e-9), 0.0, vdd)
    set_n = fire_n.copy()
    ota = np.where(fire_n < vdd / 2, 0.9, 0.1)
    write(tmp_path / "oscillation.txt", ["time", "v(fout)", "v(vdd)", "i(vsupply)", "ramp", "vref", "ota", "tail", "fire_n",
                                         "dis", "timed_n", "set_n"],
          [time, pulse, np.full_like(time, vdd), np.full_like(time, -25e-6), ramp, np.full_like(time, 0.6), ota,
           np.full_like(time, 1.2), fire_n, pulse, timed_n, set_n])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["oscillation"]) == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-4)
    assert figures["t_f_ns"] == pytest.approx(1.0 + min(timer_end, recovery) * 1e9, abs=0.1)
    assert figures["pulse_errors"] == 0


def test_oscillation_refuses_a_second_pulse(tmp_path, monkeypatch, capsys):
    vdd = 1.8
    time, ramp, pulse = oscillator(1.0e6, 14e-6, step=1e-10)
    phase = time % 1e-6
    fire_n = np.where((phase >= 1e-6 - 11e-9) & (phase < 1e-6 - 4e-9), 0.0, vdd)
    timed_n = np.where((phase >= 1e-6 - 2e-9) | (phase < 5e-9), 0.0, vdd)
    # a second discharge pulse 15 ns after the one that ends at 7 us, too short to reach the output,
    # ended by the timer as a real one is
    dis = pulse.copy()
    dis[(time > 7.015e-6) & (time < 7.017e-6)] = vdd
    timed_n[(time > 7.0165e-6) & (time < 7.0175e-6)] = 0.0
    write(tmp_path / "oscillation.txt", ["time", "v(fout)", "v(vdd)", "ramp", "vref", "ota", "tail", "fire_n",
                                         "dis", "timed_n", "set_n"],
          [time, pulse, np.full_like(time, vdd), ramp, np.full_like(time, 0.6), np.where(fire_n < vdd / 2, 0.9, 0.1),
           np.full_like(time, 1.2), fire_n, dis, timed_n, fire_n])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["oscillation"]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert float(dict(line.split(" = ") for line in lines if " = " in line)["pulse_errors"]) == 1
    assert lines[-1].startswith("error: oscillation: 1 charges")


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_waveform_fails(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_unknown_bench_fails():
    assert post.main(["nobench"]) == 2
