"""Nominal line of the trimmed part, frozen from the first typical circuit at mid codes."""

F_27 = 1.000e6
T_0N = -103.0
T_FN = 2.33e-9

OFFSET_CODES = 256
OFFSET_MID = 128
GAIN_CODES = 4096
GAIN_MID = 2048

TRIM_LOW_C = 30.0
TRIM_HIGH_C = 110.0
TRIM_VDD = 1.8
