from pathlib import Path

import numpy as np
import pytest

from hadtsense import trim_bench
from hadtsense.constants import F_27, GAIN_MID, OFFSET_MID, T_0N, T_FN
from hadtsense.trim_bench import BenchError

CHARGE = 3e-6 * 0.97e-6


def part(nominal_code=100.0, gain_scale=1.0, unit=1e-7):
    """A part whose intercept moves 0.2 C a code and which sits on the nominal line at one code."""
    def frequency(temperature, code):
        intercept = T_0N + 0.2 * (code - nominal_code)
        return F_27 * (temperature - intercept) / (27.0 - T_0N)

    def current(temperature, code):
        return CHARGE / (1 / frequency(temperature, code) - T_FN) / gain_scale

    by_code = {temperature: np.array([current(temperature, code) for code in range(256)])
               for temperature in trim_bench.TEMPERATURES}
    points = gain_points(current(110.0, OFFSET_MID), unit=unit)
    return by_code, points, 1 / (CHARGE / current(30.0, OFFSET_MID) + T_FN)


def binary_legs(unit=1e-7):
    return [unit * 2**index * 16 / 2048 for index in range(12)]


def gain_points(middle, legs=None, base=None, unit=1e-7, leak=1e-11, hot=2e-6):
    """Operating points of the mirror bench for a mirror of the given legs, scaled to carry middle at mid code."""
    legs = np.array(binary_legs(unit) if legs is None else legs, float)
    base = 30 * unit if base is None else base
    scale = middle / (base + sum(leg for index, leg in enumerate(legs) if GAIN_MID >> index & 1))
    legs, base = legs * scale, base * scale
    every, checks = trim_bench.gain_probes()
    points = {}
    for gain in [every, GAIN_MID, *checks]:
        points[("gain", 110.0, OFFSET_MID, gain)] = base + sum(leg for index, leg in enumerate(legs) if gain >> index & 1)
    for bit, leg in enumerate(legs):
        points[("leg", 110.0, every, bit)] = leg
        points[("leg", 125.0, 0, bit)] = leak
    points[("gain", 125.0, OFFSET_MID, 0)] = hot
    return points


def test_nominal_part_needs_its_own_codes():
    by_code, points, frequency = part()
    values = trim_bench.figures(by_code, points, frequency)
    assert values["offset_code"] == pytest.approx(100.0, abs=0.05)
    assert values["offset_margin_lsb"] == pytest.approx(100.0, abs=0.05)
    assert values["gain_ratio_needed"] == pytest.approx(1.0, abs=1e-3)
    assert abs(values["gain_code"] - GAIN_MID) <= 2


def test_offset_step_is_the_intercept_step():
    by_code, points, frequency = part()
    values = trim_bench.figures(by_code, points, frequency)
    # 0.2 C of intercept a code moves the reading by 0.2 C at the intercept's own slope, less at the top
    assert 0.1 < values["offset_step_c"] < 0.3


def test_slow_part_needs_more_gain():
    by_code, points, frequency = part(gain_scale=1.1)
    values = trim_bench.figures(by_code, points, frequency)
    assert values["gain_ratio_needed"] == pytest.approx(1.1, rel=2e-3)
    assert values["gain_code"] > GAIN_MID


def test_read_points_and_refuse_garbled_lines():
    text = "point gain 110 128:5\nhold = 1.234567890e-06\nother line\npoint gain 110 128:6\nhold = 2.5e-06\n"
    assert trim_bench.read_points(text) == {("gain", 110.0, 128, 5): 1.23456789e-6, ("gain", 110.0, 128, 6): 2.5e-6}
    for garbled in ("point gain 110 128:5\n", "point gain 110 128:5\nother line\n", "point gain 110 128\nhold = 1e-6\n",
                    "point gain 110 128:5\nhold = 1.2.3e-6\n"):
        with pytest.raises(BenchError):
            trim_bench.read_points(garbled)


SWEEP = np.linspace(0.38, 0.52, 7)


def test_read_sweep_points_into_a_table():
    text = "\n".join(f"point vtb -40 {vtb:.6f}\nhold = {1e-6 + vtb * 1e-6:.9e}" for vtb in SWEEP[::-1])
    text += "\npoint vtb 30 0.450000\nhold = 5e-06\n"
    table = trim_bench.sweep_table(trim_bench.read_points(text), -40.0)
    assert np.all(np.diff(table["v-sweep"]) > 0)
    assert table["i(vhold)"] == pytest.approx(1e-6 + SWEEP * 1e-6)
    with pytest.raises(BenchError):
        trim_bench.sweep_table(trim_bench.read_points(text), 125.0)
    with pytest.raises(BenchError):
        trim_bench.read_points("point vtb -40 0.4x\nhold = 1e-6\n")


def test_missing_point_fails():
    for key in [("leg", 110.0, 4095, 5), ("gain", 110.0, OFFSET_MID, 4095), ("gain", 125.0, OFFSET_MID, 0)]:
        by_code, points, frequency = part()
        del points[key]
        with pytest.raises(BenchError):
            trim_bench.figures(by_code, points, frequency)


def test_dead_core_fails():
    by_code, points, frequency = part()
    by_code[30.0][3] = 0.0
    with pytest.raises(BenchError):
        trim_bench.figures(by_code, points, frequency)


def test_legs_that_do_not_add_fail():
    by_code, points, frequency = part()
    points[("gain", 110.0, OFFSET_MID, 4095)] *= 1.01
    with pytest.raises(BenchError):
        trim_bench.figures(by_code, points, frequency)


def test_short_offset_table_fails():
    by_code, points, frequency = part()
    by_code[125.0] = by_code[125.0][:200]
    with pytest.raises(BenchError):
        trim_bench.figures(by_code, points, frequency)


def test_decks_read_the_header_and_netlist():
    sweeps = {temperature: SWEEP for temperature in trim_bench.TEMPERATURES}
    cores = {temperature: 3e-6 for temperature in trim_bench.TEMPERATURES}
    switches = {bit: f"xmout_{bit}" for bit in range(12)}
    feeds = {30.0: (3.6e-6, 0.598, 4.4e-6)}
    for text in (trim_bench.offset_deck("/run/header.spice", "/run/cells.spice", 8, 4),
                 trim_bench.core_deck("/run/header.spice", "/run/cells.spice", trim_bench.mid_code_mirror(MIRROR), sweeps),
                 trim_bench.mirror_deck("/run/header.spice", "/run/cells.spice", switches, cores),
                 trim_bench.oscillator_deck("/run/header.spice", "/run/cells.spice", trim_bench.mid_code_mirror(MIRROR),
                                            feeds, core_ahead=True)):
        assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text


def tap_listing(temperatures, shift=0.0, coarse_codes=16, drop=None):
    """DAC listing of a string of 0.5 mV steps from 0.38 V, with the fine tree offset by shift."""
    lines = []
    for temperature in temperatures:
        for coarse in range(coarse_codes):
            lines.append(f"temperature {temperature:g} coarse {coarse}")
            lines.append(f"v(vtb) = {0.38 + (coarse * 16) * 0.5e-3 + shift:.9e}")
            for fine, node in enumerate(trim_bench.fine_nodes(4)):
                if node != drop:
                    lines.append(f"v(xdac.{node}) = {0.38 + (coarse * 16 + fine) * 0.5e-3:.9e}")
    return "\n".join(lines)


def test_offset_voltages_carry_the_tree_offset():
    voltages = trim_bench.offset_voltages(tap_listing(trim_bench.TEMPERATURES, shift=-2e-4), 4)
    assert voltages[125.0][0] == pytest.approx(0.38 - 2e-4)
    assert voltages[30.0][255] == pytest.approx(0.38 + 255 * 0.5e-3 - 2e-4)
    assert voltages[30.0][129] - voltages[30.0][128] == pytest.approx(0.5e-3)


def test_offset_voltages_with_a_missing_tap_or_temperature_fail():
    with pytest.raises(BenchError):
        trim_bench.offset_voltages(tap_listing(trim_bench.TEMPERATURES, coarse_codes=15), 4)
    with pytest.raises(BenchError):
        trim_bench.offset_voltages(tap_listing(trim_bench.TEMPERATURES, drop="f7"), 4)
    with pytest.raises(BenchError):
        trim_bench.offset_voltages(tap_listing(trim_bench.TEMPERATURES[:3]), 4)


def test_offset_voltages_that_turn_back_fail():
    text = tap_listing(trim_bench.TEMPERATURES).replace(f"v(xdac.f3) = {0.38 + 3 * 0.5e-3:.9e}",
                                                        f"v(xdac.f3) = {0.38 + 1.5 * 0.5e-3:.9e}")
    with pytest.raises(BenchError):
        trim_bench.offset_voltages(text, 4)


def test_offset_voltages_read_as_many_fine_taps_as_the_dac_has():
    listing = tap_listing(trim_bench.TEMPERATURES)
    assert len(trim_bench.offset_voltages(listing, 4)[30.0]) == 256
    for fine_bits in (3, 5):
        with pytest.raises(BenchError):
            trim_bench.offset_voltages(listing, fine_bits)


def test_offset_deck_steps_the_coarse_bits_only():
    text = trim_bench.offset_deck("/run/header.spice", "/run/cells.spice", 8, 4)
    assert text.count("\nop\n") == 16 * len(trim_bench.TEMPERATURES)
    assert "alter vofs0" not in text and "alter vofs3" not in text and "alter vofs7 dc=1.8" in text
    assert "v(xdac.fbot)" in text and "v(xdac.f15)" in text and "v(xdac.f16)" not in text
    levels = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("vofs")}
    assert levels["vofs7"] == 0 and all(levels[f"vofs{bit}"] > 0 for bit in range(7))
    assert "vofs8" not in levels


def dac(bits=8, fine_bits=4, comment="* f99 is not a node", drop=None):
    """A DAC netlist in the form of tools/gen_dac.py: coarse units and a fine string with its taps."""
    pins = " ".join(f"OFS{bit}" for bit in range(bits))
    lines = ["* hadt_dac", f".subckt hadt_dac VDD VSS VREF {pins} VTB", comment,
             "XRC0 c1 c0 VSS sky130_fd_pr__res_high_po_1p41 l=7.48"]
    nodes = trim_bench.fine_nodes(fine_bits) + ["ftop"]
    lines += [f"XRF{tap} {nodes[tap + 1]} {nodes[tap]} VSS sky130_fd_pr__res_high_po_0p35 l=49.29 $ f{tap + 100}"
              for tap in range(len(nodes) - 1)]
    text = "\n".join(lines + [".ends hadt_dac", ".subckt hadt_other A f40", ".ends hadt_other", ""])
    return text if drop is None else text.replace(f" {drop} ", " gap ")


def test_dac_taps_come_from_the_netlist():
    assert trim_bench.dac_taps(dac()) == (8, 4)
    assert trim_bench.dac_taps(dac(fine_bits=3)) == (8, 3)
    assert trim_bench.dac_taps(Path("spice/hadt_dac.spice").read_text()) == (8, 4)


def test_dac_with_a_missing_tap_or_another_code_count_fails():
    for netlist in (dac(drop="f7"), dac(drop="fbot"), dac(bits=7), dac(bits=9),
                    dac().replace("OFS3 ", "OFS9 ", 1), "* no dac\n"):
        with pytest.raises(BenchError):
            trim_bench.dac_taps(netlist)


def sweep(current):
    source = trim_bench.sweep_voltages({30.0: np.array([0.3854, 0.5127])})[30.0]
    return {"v-sweep": source, "i(vhold)": current(source)}


def test_sweep_gives_a_smooth_current_between_its_points():
    def curve(vtb):
        return 2.9e-6 * (1 + 0.4 * (vtb - 0.45) + 3.0 * (vtb - 0.45) ** 2)
    voltages = np.array([0.3854, 0.41, 0.4493, 0.5127])
    assert trim_bench.sweep_currents(sweep(curve), voltages) == pytest.approx(curve(voltages), rel=1e-9)


def test_sweep_outside_the_dac_range_fails():
    table = sweep(lambda vtb: 1e-6 + 2e-5 * vtb)
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(table, np.array([0.30, 0.45]))


def test_sweep_that_the_fit_cannot_follow_fails():
    # a kink of 1 % at 0.45 V, as a branch that switches half-way would give
    table = sweep(lambda vtb: 3e-6 * (1 + 0.01 * (vtb > 0.45)))
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(table, np.array([0.45]))


def test_short_or_dead_sweep_fails():
    table = sweep(lambda vtb: 1e-6 + 2e-5 * vtb)
    short = {name: values[1:] for name, values in table.items()}
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(short, np.array([0.45]))
    dead = dict(table, **{"i(vhold)": table["i(vhold)"] - 1.0e-5})
    with pytest.raises(BenchError):
        trim_bench.sweep_currents(dead, np.array([0.45]))


def test_untrimmed_intercept_of_a_nominal_part():
    by_code, points, frequency = part(nominal_code=OFFSET_MID)
    values = trim_bench.figures(by_code, points, frequency)
    assert values["t0_mid_codes_c"] == pytest.approx(T_0N, abs=0.05)
    by_code, points, frequency = part(nominal_code=OFFSET_MID - 10)
    assert trim_bench.figures(by_code, points, frequency)["t0_mid_codes_c"] == pytest.approx(T_0N + 2.0, abs=0.05)


PFET = "sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1"
NFET = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1"
GAINS = " ".join(f"GAIN{bit}" for bit in range(12))
MIRROR = "\n".join([
    "* hadt_mirror", f".subckt hadt_mirror VDD VSS IIN {GAINS} IOSC VPB VPC",
    f"XMIN0 in_mid0 VPB VDD VDD {PFET}", f"XMINC0 IIN VPC in_mid0 VDD {PFET}",
    "XRLINK IIN VPB sky130_fd_pr__res_generic_po w=0.33 l=0.33",
    f"XMBCOPY0 bias_n VPB VDD VDD {PFET}", f"XMBN bias_n bias_n VSS VSS {NFET}",
    f"XMBSINK VPC bias_n VSS VSS {NFET}", f"XMBDIODE VPC VPC VDD VDD {PFET}",
    f"XMBASE0 base_mid0 VPB VDD VDD {PFET}", f"XMBASEC0 IOSC VPC base_mid0 VDD {PFET}",
    f"XMF0_0_0 fine0_c0_s1 VPB VDD VDD {PFET}", f"XMF0_0_1 fine0_c0_s2 VPB fine0_c0_s1 VDD {PFET}",
    f"XMF0_0C leg0 VPC fine0_c0_s2 VDD {PFET}",
    *(f"XMOUT_{bit} IOSC GAIN{bit} leg{bit} VSS {NFET}" for bit in range(12)),
    *(f"XMDUMP_{bit} VSS GAINB{bit} leg{bit} VSS {NFET}" for bit in range(12)),
    ".ends hadt_mirror", ".subckt hadt_osc VDD VSS IOSC", f"XMOUT_9 IOSC GAIN3 x VSS {NFET}", ".ends hadt_osc", ""])


def test_mid_code_mirror_drops_the_fine_cells_only():
    mirror = trim_bench.mid_code_mirror(MIRROR)
    names = [line.split()[0] for line in mirror.splitlines() if line.startswith("X")]
    whole = [line.split()[0] for line in trim_bench.mirror_subcircuit(MIRROR) if line.startswith("X")]
    assert names == [name for name in whole if not name.startswith("XMF")]
    assert "XMOUT_0" in names and "XMIN0" in names and len(whole) - len(names) == 3
    assert mirror.startswith(f".subckt hadt_mirror_mid VDD VSS IIN {GAINS} IOSC VPB VPC\n")


def test_mid_code_mirror_refuses_a_mirror_without_fine_cells():
    with pytest.raises(BenchError):
        trim_bench.mid_code_mirror(MIRROR.replace("XMF0_", "XMG0_"))
    with pytest.raises(BenchError):
        trim_bench.mid_code_mirror("* no mirror\n")


def test_leg_switches_by_bit():
    switches = trim_bench.leg_switches(MIRROR)
    assert switches[0] == "xmout_0" and switches[11] == "xmout_11" and len(switches) == 12
    with pytest.raises(BenchError):
        trim_bench.leg_switches(MIRROR.replace("XMOUT_7 IOSC GAIN7", "XMOUT_7 IOSC GAINB7"))


def test_sweep_covers_the_taps_of_each_temperature():
    taps = {30.0: np.linspace(0.40, 0.50, 256), 125.0: np.linspace(0.46, 0.60, 256)}
    sweeps = trim_bench.sweep_voltages(taps)
    for temperature, values in sweeps.items():
        assert len(values) == trim_bench.SWEEP_POINTS and np.all(np.diff(values) > 0)
        assert values[0] < taps[temperature][0] and values[-1] > taps[temperature][-1]
        assert values[-1] - values[0] == pytest.approx((taps[temperature][-1] - taps[temperature][0]) * 1.02)


def test_gain_gap_of_binary_legs_is_the_step_at_code_0():
    points = gain_points(3e-6)
    _, values = trim_bench.gain_figures(points)
    legs, base = binary_legs(), 30e-7
    assert values["gain_gap_pct"] == pytest.approx(100 * legs[0] / base, rel=1e-9)
    assert values["gain_low"] == pytest.approx(base / (base + legs[11]), rel=1e-9)
    assert values["gain_high"] == pytest.approx((base + sum(legs)) / (base + legs[11]), rel=1e-9)


@pytest.mark.parametrize("bit", [6, 10])
def test_gain_gap_finds_a_short_carry(bit):
    # bit made three LSB larger than binary leaves a gap of four LSB at its carry
    legs = binary_legs()
    legs[bit] += 3 * legs[0]
    points = gain_points(3e-6, legs=legs)
    _, values = trim_bench.gain_figures(points)
    below = 30e-7 + sum(legs[:bit])
    assert values["gain_gap_pct"] == pytest.approx(100 * 4 * legs[0] / below, rel=1e-6)


def test_gain_gap_as_a_reading_at_the_nominal_hot_frequency():
    hot = F_27 * (125.0 - T_0N) / (27.0 - T_0N)
    # 0.1 % of charge time at 1.4212 MHz reads 0.3307 C on the line, less the fixed delay's 0.24 %
    assert trim_bench.gap_reading(0.1, hot) == pytest.approx(0.32988, abs=2e-5)
    assert trim_bench.gap_reading(0.2, hot) == pytest.approx(2 * trim_bench.gap_reading(0.1, hot))
    points = gain_points(3e-6)
    _, values = trim_bench.gain_figures(points)
    assert values["gain_gap_c"] == pytest.approx(trim_bench.gap_reading(values["gain_gap_pct"], hot), rel=1e-12)


def test_gain_gap_reading_refuses_garbled_input():
    for gap, frequency in ((-0.1, 1.4e6), (float("nan"), 1.4e6), (0.1, 0.0), (0.1, -1.4e6), (0.1, float("nan")),
                           (0.1, 1 / T_FN)):
        with pytest.raises(BenchError):
            trim_bench.gap_reading(gap, frequency)


def test_trimmed_gain_step_follows_the_gap_reading():
    by_code, points, frequency = part()
    values = trim_bench.figures(by_code, points, frequency)
    assert values["gain_step_c"] == pytest.approx(values["gain_gap_c"], rel=2e-3)


def test_core_deck_tightens_reltol_before_the_first_point():
    sweeps = {temperature: SWEEP for temperature in trim_bench.TEMPERATURES}
    control = trim_bench.core_deck("h", "n", "", sweeps).split(".control\n")[1].splitlines()
    assert control[0] == "option reltol=1e-06"
    assert control.index("op") > 0 and sum(line == "op" for line in control) == 4 * len(SWEEP)


def test_mirror_deck_allows_more_iterations_before_the_first_point():
    cores = {temperature: 3e-6 for temperature in trim_bench.TEMPERATURES}
    switches = {bit: f"xmout_{bit}" for bit in range(12)}
    control = trim_bench.mirror_deck("h", "n", switches, cores).split(".control\n")[1].splitlines()
    assert control[0] == "option itl1=400" and control.index("op") > 0


def test_core_deck_starts_inside_the_sweep():
    sweeps = {temperature: SWEEP + 0.1 for temperature in trim_bench.TEMPERATURES}
    text = trim_bench.core_deck("h", "n", "", sweeps)
    start = float(next(line for line in text.splitlines() if line.startswith("vtbsource")).split()[-1])
    assert start == pytest.approx(0.55)


def test_mid_code_gain_of_a_slow_and_a_fast_part():
    for scale in (1.1, 0.7):
        by_code, points, frequency = part(nominal_code=OFFSET_MID, gain_scale=scale)
        assert trim_bench.mid_code_gain(by_code, frequency) == pytest.approx(scale, rel=1e-9)
    by_code, points, frequency = part(nominal_code=OFFSET_MID - 40, gain_scale=1.1)
    values = trim_bench.figures(by_code, points, frequency)
    assert values["gain_needed_mid_code"] == pytest.approx(trim_bench.mid_code_gain(by_code, frequency))
    assert values["gain_needed_mid_code"] != pytest.approx(values["gain_ratio_needed"], rel=1e-3)


def test_mid_code_gain_refuses_a_dead_or_missing_input():
    by_code, points, frequency = part()
    for broken in ({**by_code, 110.0: by_code[110.0] * 0}, {30.0: by_code[30.0]}, {**by_code, 30.0: by_code[30.0][:100]}):
        with pytest.raises(BenchError):
            trim_bench.mid_code_gain(broken, frequency)
    for wrong in (0.0, -1e6, float("nan")):
        with pytest.raises(BenchError):
            trim_bench.mid_code_gain(by_code, wrong)


def test_gain_leak_is_the_off_switch_currents_against_the_hot_output():
    points = gain_points(3e-6, leak=2e-11, hot=4e-6)
    _, values = trim_bench.gain_figures(points)
    assert values["gain_leak_pct"] == pytest.approx(100 * 12 * 2e-11 / 4e-6)


def test_legs_larger_than_the_output_fail():
    points = gain_points(3e-6)
    points[("leg", 110.0, 4095, 11)] = 1e-3
    with pytest.raises(BenchError):
        trim_bench.gain_figures(points)


def test_mirror_alone_must_repeat_the_core_deck():
    points = gain_points(3e-6)
    trim_bench.gain_figures(points, 3e-6 * (1 + 2e-6))
    for other in (3e-6 * (1 + 1e-4), 3e-6 * (1 - 1e-4)):
        with pytest.raises(BenchError):
            trim_bench.gain_figures(points, other)


def test_decks_start_alike_so_mismatch_draws_agree():
    sweeps = {temperature: SWEEP for temperature in trim_bench.TEMPERATURES}
    cores = {temperature: 3e-6 for temperature in trim_bench.TEMPERATURES}
    switches = {bit: f"xmout_{bit}" for bit in range(12)}

    def devices(text):
        return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]

    core = devices(trim_bench.core_deck("h", "n", "", sweeps))
    mirror = devices(trim_bench.mirror_deck("h", "n", switches, cores))
    oscillation = devices(trim_bench.oscillator_deck("h", "n", "", {30.0: (3.6e-6, 0.598, 4.4e-6)}, core_ahead=True))
    assert core[:26] == mirror[:26] == oscillation[:26]
    assert core[24:26] == ["xcore", "xmirror"]


def test_read_leg_and_core_points():
    text = "point leg 110 4095 3\nhold = 2.5e-08\npoint leg 125 0 11\nhold = -1.5e-11\npoint core 30 0.45\nhold = 3e-06\n"
    assert trim_bench.read_points(text) == {("leg", 110.0, 4095, 3): 2.5e-8, ("leg", 125.0, 0, 11): -1.5e-11,
                                            ("core", 30.0, 0.45): 3e-6}
    with pytest.raises(BenchError):
        trim_bench.read_points("point leg 110 4095\nhold = 1e-9\n")


def test_failed_operating_point_is_refused():
    assert trim_bench.FAILED_OP.search("Warning: source stepping failed\nNote: Transient op started\n")
    assert trim_bench.FAILED_OP.search("Error: no such vector\n")
    assert not trim_bench.FAILED_OP.search("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")


def test_time_step_reads_spice_numbers_finer_than_the_bench():
    assert trim_bench.time_step("2.5n") == pytest.approx(2.5e-9)
    assert trim_bench.time_step("2.5e-9") == pytest.approx(2.5e-9)
    for text in ("20n", "fast", ""):
        with pytest.raises(BenchError):
            trim_bench.time_step(text)


# the oscillator alone and the DAC's load on VREF

def test_run_length_holds_the_first_edge_the_periods_and_one_spare():
    period = trim_bench.EXPECTED_CHARGE / 2.8e-6 + T_FN
    assert trim_bench.run_length(2.8e-6) == pytest.approx((0.5 + trim_bench.PERIODS + 1) * period)
    assert trim_bench.run_length(5.6e-6) < trim_bench.run_length(2.8e-6) / 1.9
    with pytest.raises(BenchError):
        trim_bench.run_length(0.0)


def test_oscillator_deck_runs_each_temperature_with_its_own_feed():
    feeds = {-40.0: (2.6e-6, 0.5979, 6e-6), 125.0: (5.1e-6, 0.5981, 3e-6)}
    text = trim_bench.oscillator_deck("/run/header.spice", "/run/cells.spice", trim_bench.mid_code_mirror(MIRROR), feeds,
                                      supply=1.62, name="corner_oscillator")
    assert ".include /run/header.spice" in text and "vsupply vdd 0 1.62" in text
    assert ".ic v(iosc)=0.3 v(xosc.done_n)=1.62" in text and "klu" not in text and "xcore" not in text
    assert "option temp=-40\nalter isource dc=2.6000000000e-06\nalter iload dc=2.1000000000e-06\ntran 2.5e-09 6e-06" in text
    assert "alter iload dc=1.9000000000e-06\ntran 2.5e-09 3e-06" in text
    assert "wrdata corner_oscillator_-40.txt v(fout)" in text and "wrdata corner_oscillator_125.txt v(fout)" in text
    assert text.index("xmirror") < text.index("xosc")
    ahead = trim_bench.oscillator_deck("/run/header.spice", "/run/cells.spice", trim_bench.mid_code_mirror(MIRROR), feeds,
                                       core_ahead=True)
    assert ahead.index("xcore 0 0 0 0 hadt_core") < ahead.index("xmirror")


def pulses(path, period, count, first=0.4e-6, step=1e-9):
    time = np.arange(0, first + count * period, step)
    values = np.where(((time - first) % period < 20e-9) & (time >= first), 1.8, 0.0)
    path.write_text("time v(fout)\n" + "\n".join(f"{t:.9e} {v:.3f}" for t, v in zip(time, values)) + "\n")


def test_oscillator_frequency_over_the_last_three_periods(tmp_path):
    pulses(tmp_path / "oscillator_30.txt", 0.98e-6, 4.5)
    assert trim_bench.oscillator_frequency(tmp_path, "oscillator", 30.0) == pytest.approx(1 / 0.98e-6, rel=1e-3)
    pulses(tmp_path / "oscillator_110.txt", 0.98e-6, 2.5)
    with pytest.raises(trim_bench.measure.MeasureError):
        trim_bench.oscillator_frequency(tmp_path, "oscillator", 110.0)
    with pytest.raises(trim_bench.measure.MeasureError):
        trim_bench.oscillator_frequency(tmp_path, "oscillator", 125.0)


def test_reference_voltages_at_mid_code():
    listing = tap_listing(trim_bench.TEMPERATURES)
    with_reference = listing.replace("temperature 30 coarse 8\nv(vtb)", "temperature 30 coarse 8\nv(vref) = 5.979e-01\nv(vtb)")
    assert trim_bench.reference_voltages(with_reference, 4, [30.0]) == {30.0: pytest.approx(0.5979)}
    assert trim_bench.reference_load(0.5979) == pytest.approx(2.1e-6)
    with pytest.raises(BenchError):
        trim_bench.reference_voltages(with_reference, 4, [30.0, 110.0])
    for wrong in ("6.001e-01", "5.400e-01"):
        with pytest.raises(BenchError):
            trim_bench.reference_voltages(with_reference.replace("5.979e-01", wrong), 4, [30.0])


def test_decks_at_another_supply_and_temperatures():
    text = trim_bench.offset_deck("/run/header.spice", "/run/cells.spice", 8, 4, temperatures=(-5.0, 70.0), supply=1.98)
    assert "vsupply vdd 0 1.98" in text and "option temp=-5\n" in text and "option temp=70\n" in text
    assert "option temp=30" not in text and "alter vofs7 dc=1.98" in text and "v(vref)" in text
    sweeps = {70.0: SWEEP, -5.0: SWEEP}
    core = trim_bench.core_deck("/run/header.spice", "/run/cells.spice", trim_bench.mid_code_mirror(MIRROR), sweeps,
                                supply=1.62, mirror_first=True)
    assert "vsupply vdd 0 1.62" in core and core.index("option temp=70") < core.index("option temp=-5")
    assert core.index("xmirror") < core.index("xcore")
    assert "vgain0 gain0_b 0 1.62" in core
    plain = trim_bench.core_deck("/run/header.spice", "/run/cells.spice", trim_bench.mid_code_mirror(MIRROR), sweeps)
    assert plain.index("xcore") < plain.index("xmirror")


def test_leg_sums_add_the_legs_to_the_base():
    by_code, points, frequency = part()
    added = trim_bench.leg_sums(points, [GAIN_MID])
    assert added[0] > 0 and added[3] - added[0] == pytest.approx(points[("leg", 110.0, 4095, 0)] + points[("leg", 110.0, 4095, 1)])
    points[("gain", 110.0, OFFSET_MID, GAIN_MID)] *= 1.01
    with pytest.raises(BenchError):
        trim_bench.leg_sums(points, [GAIN_MID])
