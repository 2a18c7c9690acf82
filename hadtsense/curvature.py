"""Hand model of the core current's bow over temperature.

I_core = V_num / R_S with V_num = V_TB + sum(dV_i) - V_GS7. Every transistor follows the EKV
interpolation, the pairs are biased from a copy of I_core (the self-bias loop), and the kit's poly
laws give R_S(T). Run as `python3 -m hadtsense.curvature`.
"""

import numpy as np

from .constants import VTB_MID

K_OVER_Q = 8.617333e-5
T_LOW, T_HIGH = -40.0, 125.0
T_NOMINAL = 27.0

# kit resistor laws (tc1, tc2, tnom)
POLY = {
    "res_high_po": (0.514e-3, 1.22e-6, 30.0),
    "res_generic_po": (8.916e-4, 8.443e-7, 27.0),
}

# device fits at 300 K (n, specific current per square, mobility exponent)
PFET_LVT = (1.62, 0.19e-6, 1.5)
NFET = (1.25, 1.8e-6, 1.5)

# l = 8 nmos, fitted to their simulated gate voltages at 27 C (tt), and the wide lvt nmos at l = 2 to 4
NFET_LONG = (1.25, 0.43e-6, 1.5)
NFET_LVT_LONG = (1.25, 0.48e-6, 1.5)
NFET_LVT_WIDE = (1.3, 0.67e-6, 1.5)

# m7: threshold at 27 C, its drift, width over length
M7_VT0 = 0.6086
M7_DRIFT = -0.55e-3
M7_ASPECT = 6.0

V_TB = VTB_MID
I_NOMINAL = 3.64e-6

# the unit that biases every pair is the replica current, a little over a quarter of I_core,
# because the m7 cascode bias also flows in the replica resistor
UNIT_SHARE = 0.271


def share_law(shares):
    """A side's current in units over temperature, from the tt operating point at -40, 27 and 125 C.

    The dense sides of pairs 2 and 3 carry a unit plus the boost, which grows faster than the unit
    when hot, and the wide sides carry what the tail passes beyond that."""
    fit = np.polyfit([T_LOW, T_NOMINAL, T_HIGH], shares, 2)
    return lambda celsius: np.polyval(fit, np.asarray(celsius, float))


def side(device, aspect, shares=None):
    """One side of a pair: device fit, W/L and its current in units (one unit when not given)."""
    return device, aspect, share_law(shares) if shares is not None else (lambda celsius: 1.0)


def pair(dense, wide, threshold=(0.0, 0.0)):
    """A pair from its dense and wide sides; threshold is V_T(dense) - V_T(wide) at 27 C and its drift."""
    return dense, wide, threshold


PAIRS = [
    pair(side(PFET_LVT, 15 / 1), side(PFET_LVT, 16 * 7 / 1)),
    pair(side(NFET_LONG, 4.4 / 8, [1.128, 1.284, 1.583]), side(NFET_LVT_WIDE, 2 * 30 / 2, [0.811, 0.856, 0.890]),
         threshold=(0.088, -0.134e-3)),
    pair(side(NFET_LVT_LONG, 1.45 / 8, [1.132, 1.173, 1.283]), side(NFET_LVT_LONG, 2 * 0.74 / 4, [0.779, 0.844, 0.897])),
]


def kelvin(celsius):
    return np.asarray(celsius, float) + 273.15


def thermal_voltage(celsius):
    return K_OVER_Q * kelvin(celsius)


def ekv_inverse(ic):
    """Pinch-off minus source voltage in units of U_T for an inversion coefficient."""
    ic = np.maximum(ic, 1e-12)
    return 2 * np.log(np.expm1(np.sqrt(ic)))


def specific_scale(celsius, mobility_exponent):
    """I_spec(T) / I_spec(27 C), from mu ~ T^-m and U_T^2."""
    return (kelvin(celsius) / kelvin(T_NOMINAL)) ** (2 - mobility_exponent)


def resistance(celsius, poly, r_nominal=1.0):
    tc1, tc2, tnom = POLY[poly]
    delta = np.asarray(celsius, float) - tnom
    return r_nominal * (1 + tc1 * delta + tc2 * delta ** 2)


def pair_voltage(celsius, current, dense, wide, threshold):
    """Gate-source voltage of the dense side minus that of the wide side."""
    celsius = np.asarray(celsius, float)
    unit = UNIT_SHARE * current
    voltage = threshold[0] + threshold[1] * (celsius - T_NOMINAL)
    for (device, aspect, share), sign in ((dense, 1), (wide, -1)):
        n, i_square, mobility = device
        ic = unit * share(celsius) / (i_square * aspect * specific_scale(celsius, mobility))
        voltage = voltage + sign * n * thermal_voltage(celsius) * ekv_inverse(ic)
    return voltage


def gate_source_m7(celsius, current, source):
    n, i_square, mobility = NFET
    ic = current / (i_square * M7_ASPECT * specific_scale(celsius, mobility))
    threshold = M7_VT0 + M7_DRIFT * (np.asarray(celsius, float) - T_NOMINAL)
    return threshold + (n - 1) * source + n * thermal_voltage(celsius) * ekv_inverse(ic)


def core_current(celsius, r_30, poly, pairs=PAIRS, v_tb=V_TB):
    """Solve I = V_num(I) / R_S by bisection at every temperature."""
    celsius = np.asarray(celsius, float)
    r_s = resistance(celsius, poly, r_30) / resistance(30.0, poly)
    low = np.full_like(celsius, 1e-9)
    high = np.full_like(celsius, 50e-6)
    for _ in range(80):
        current = (low + high) / 2
        stacked = v_tb + sum(pair_voltage(celsius, current, *pair) for pair in pairs)
        source = current * r_s
        excess = stacked - gate_source_m7(celsius, current, source) - source
        low = np.where(excess > 0, current, low)
        high = np.where(excess > 0, high, current)
    return (low + high) / 2


def nonlinearity_c(celsius, current):
    """Largest residual about the best-fit line, in degrees."""
    slope, offset = np.polyfit(celsius, current, 1)
    return float(np.max(np.abs(current - (slope * celsius + offset))) / slope)


def bow_of_straight_voltage(poly, t_zero=-103.0, celsius=None):
    """Nonlinearity of a straight V_num over the kit resistor."""
    celsius = np.arange(T_LOW, T_HIGH + 1, 5.0) if celsius is None else celsius
    return nonlinearity_c(celsius, (celsius - t_zero) / resistance(celsius, poly))


def resistor_for(current, poly, pairs=PAIRS):
    """R_S at 30 C that gives the current at 27 C."""
    low, high = 1e4, 1e7
    for _ in range(60):
        middle = np.sqrt(low * high)
        if core_current(np.array([T_NOMINAL]), middle, poly, pairs)[0] > current:
            low = middle
        else:
            high = middle
    return middle


def main():
    celsius = np.arange(T_LOW, T_HIGH + 1, 5.0)
    print(f"{'poly':16s} {'R_S(30 C)':>10s} {'I(-40 C)':>9s} {'I(125 C)':>9s} {'T_0':>7s} {'bow':>7s} {'straight':>9s}")
    for poly in POLY:
        r_30 = resistor_for(I_NOMINAL, poly)
        current = core_current(celsius, r_30, poly)
        slope, offset = np.polyfit(celsius, current, 1)
        print(f"{poly:16s} {r_30 / 1e3:8.1f} k {current[0] * 1e6:7.2f} u {current[-1] * 1e6:7.2f} u "
              f"{-offset / slope:7.1f} {nonlinearity_c(celsius, current):6.2f}C "
              f"{bow_of_straight_voltage(poly):8.2f}C")


if __name__ == "__main__":
    main()
