"""Nominal line of the trimmed part, frozen from the saturated-tail core at tt and mid codes."""

F_27 = 1.000e6
# intercept at mid codes from the trim bench's operating points and t_f_ns of the oscillation bench, tt without mismatch (schematic)
T_0N = -205.66
T_FN = 1.66e-9

OFFSET_CODES = 256
OFFSET_MID = 128
GAIN_CODES = 4096
GAIN_MID = 2048

VTB_MID = 0.497

TRIM_LOW_C = 30.0
TRIM_HIGH_C = 110.0
TRIM_VDD = 1.8

# reciprocal counter of the tester: whole FOUT periods timed by its clock over about one gate,
# which resolves 0.005 % of f
COUNTER_CLOCK = 20e6
COUNTER_GATE = 1e-3
