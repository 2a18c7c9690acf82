import pytest

from hadtsense import agreement_bench
from hadtsense.trim_bench import BenchError


def test_error_is_the_model_against_the_circuit_in_percent():
    assert agreement_bench.error_pct(1.01e6, 1.0e6) == pytest.approx(1.0)
    assert agreement_bench.error_pct(0.99e6, 1.0e6) == pytest.approx(1.0)
    assert agreement_bench.error_pct(1.0e6, 1.01e6) == pytest.approx(100 * (1 - 1 / 1.01))
    for model, circuit in ((0.0, 1e6), (1e6, 0.0), (1e6, -1e6)):
        with pytest.raises(BenchError):
            agreement_bench.error_pct(model, circuit)


def test_circuit_deck_is_the_macro_at_mid_codes():
    text = agreement_bench.circuit_deck("/run/header.spice", "/run/cells.spice", 1.98, 27.0, 4.4e-6)
    assert text.startswith("whole circuit at mid codes\n")
    assert ".include /run/header.spice" in text and ".include benches/macro.sp" in text
    assert ".param ofs=128 gain=2048" in text and "vsupply vdd 0 {vdd}" in text
    assert ".ic v(xdut.iosc)=0.3 v(xdut.xosc.done_n)=1.98" in text and "option temp=27\n" in text and "tran 6.25e-10 4.4e-06" in text
    assert "wrdata circuit.txt v(fout)" in text
    cold = agreement_bench.circuit_deck("/run/header.spice", "/run/cells.spice", 1.62, -40.0, 6e-6, step=0.15625e-9)
    assert "option temp=-40\n" in cold and "tran 1.5625e-10 6e-06" in cold
