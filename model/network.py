"""Small-signal equations of the receiver's networks.

Peaking networks follow "Bandwidth Extension Techniques for CMOS Amplifiers" (Shekhar,
Walling, Allstot), Sections II and III. The TIA is the two-node shunt-feedback stage.
"""

import numpy as np


class ModelError(Exception):
    pass


# shunt peaking, equations (1) and (2)

def shunt_peaking(s, resistance, capacitance, inductance):
    return (resistance + s * inductance) / (1 + s * resistance * capacitance + s ** 2 * inductance * capacitance)


def shunt_peaking_normalized(sn, m):
    return (1 + sn / m) / (1 + sn + sn ** 2 / m)


# bridged-shunt-series peaking, equation (5), s normalized to w0 = 1/(R C)

def bss_normalized(sn, m1, m2, kb, kc):
    numerator = 1 + sn / m1 + kb / m1 * sn ** 2
    denominator = (1 + sn
                   + ((1 + kb) / m1 + (1 - kc) / m2) * sn ** 2
                   + (kb / m1 + kc * (1 - kc) / m2) * sn ** 3
                   + (kc + kb) * (1 - kc) / (m1 * m2) * sn ** 4
                   + kb * kc * (1 - kc) / (m1 * m2) * sn ** 5)
    return numerator / denominator


def bss_from_ratios(resistance, capacitance, m1, m2, kb, kc):
    """Element values of equation (5)'s network from its normalized parameters."""
    return {
        "resistance": resistance,
        "c1": kc * capacitance,
        "c2": (1 - kc) * capacitance,
        "l1": resistance ** 2 * capacitance / m1,
        "l2": resistance ** 2 * capacitance / m2,
        "cb": kb * capacitance,
    }


def bss(s, resistance, c1, c2, l1, l2, cb, r1=0.0, r2=0.0, g1=0.0):
    """Drain current to output voltage of the bridged-shunt-series network.

    The drain node holds C1 and a conductance G1. The shunt branch is R in series with
    L1 (series loss r1) bridged by CB to the supply. The series branch is L2 (loss r2)
    into C2. With no losses this is equation (5) times R.
    """
    shunt_coil = s * l1 + r1
    bridged = shunt_coil / (1 + s * cb * shunt_coil)
    shunt = resistance + bridged
    series_coil = s * l2 + r2
    drain_admittance = s * c1 + g1 + 1 / shunt
    return 1 / (drain_admittance * (1 + s * c2 * series_coil) + s * c2)


def bss_drain(s, resistance, c1, c2, l1, l2, cb, r1=0.0, r2=0.0, g1=0.0):
    """Drain current to drain voltage of the same network."""
    return bss(s, resistance, c1, c2, l1, l2, cb, r1, r2, g1) * (1 + s * c2 * (s * l2 + r2))


# shunt-feedback TIA

def tia_admittance(s, gm, go, rf, cin, cout, cgd):
    """Two-port admittance between the TIA's input and output nodes.

    Rf and Cgd join input and output, M1 drives gm v_in into the output, Go is RD with
    the output conductance of M1 and the PMOS source, and Cout holds the post-amplifier's
    input.
    """
    gf = 1 / rf + s * cgd
    return np.array([[gf + s * cin, -gf], [gm - gf, go + gf + s * cout]])


def tia_response(s, gm, go, rf, cin, cout, cgd, cpd, rpd):
    """Photodiode current to TIA output, and the TIA's input impedance.

    The input impedance at low frequency is (Rf + Ro)/(1 + A) with A = gm Ro, Ro = 1/Go.
    The photodiode's own capacitance takes the current that the input does not.
    """
    y11 = 1 / rf + s * (cin + cgd)
    y12 = -(1 / rf + s * cgd)
    y21 = gm - 1 / rf - s * cgd
    y22 = go + 1 / rf + s * (cout + cgd)
    delta = y11 * y22 - y12 * y21
    z_in = y22 / delta
    z_out_from_in = -y21 / delta
    into_input = 1 / (1 + s * cpd * (rpd + z_in))
    return z_out_from_in * into_input, z_in


def tia_nodes(s, gm, go, rf, cin, cout, cgd, cpd, rpd, current_in, current_out):
    """Input and output node voltages for currents driven into each node.

    The photodiode hangs on the input as Cpd in series with Rpd.
    """
    y_pd = s * cpd / (1 + s * cpd * rpd)
    y11 = 1 / rf + s * (cin + cgd) + y_pd
    y12 = -(1 / rf + s * cgd)
    y21 = gm - 1 / rf - s * cgd
    y22 = go + 1 / rf + s * (cout + cgd)
    delta = y11 * y22 - y12 * y21
    v_in = (y22 * current_in - y12 * current_out) / delta
    v_out = (-y21 * current_in + y11 * current_out) / delta
    return v_in, v_out


# response figures

def checked(frequency, magnitude_db):
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if frequency.ndim != 1 or frequency.size != magnitude_db.size or frequency.size < 3:
        raise ModelError("frequency and magnitude must be equal vectors of three or more points")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency is not increasing")
    if not np.all(np.isfinite(magnitude_db)):
        raise ModelError("magnitude not finite")
    return frequency, magnitude_db


def bandwidth(frequency, magnitude_db, reference=100e6):
    """-3 dB frequency below the reference's level and the largest rise above it."""
    frequency, magnitude_db = checked(frequency, magnitude_db)
    if not frequency[0] <= reference < frequency[-1]:
        raise ModelError(f"reference {reference:g} Hz outside the sweep")
    level = np.interp(np.log(reference), np.log(frequency), magnitude_db)
    above = frequency >= reference
    f_above = frequency[above]
    m_above = magnitude_db[above] - level
    below = np.nonzero(m_above < -3)[0]
    if below.size == 0:
        raise ModelError("the response does not fall 3 dB within the sweep")
    index = below[0]
    if index == 0:
        raise ModelError("the response is already 3 dB down at the reference")
    x0, x1 = np.log(f_above[index - 1]), np.log(f_above[index])
    y0, y1 = m_above[index - 1], m_above[index]
    f3 = float(np.exp(x0 + (-3 - y0) * (x1 - x0) / (y1 - y0)))
    peaking = float(max(0.0, m_above.max()))
    return f3, peaking


def low_corner(frequency, magnitude_db, reference=100e6):
    """-3 dB frequency of a high-pass skirt below the reference's level."""
    frequency, magnitude_db = checked(frequency, magnitude_db)
    if not frequency[0] < reference <= frequency[-1]:
        raise ModelError(f"reference {reference:g} Hz outside the sweep")
    level = np.interp(np.log(reference), np.log(frequency), magnitude_db)
    below = frequency <= reference
    f_below = frequency[below][::-1]
    m_below = magnitude_db[below][::-1] - level
    down = np.nonzero(m_below < -3)[0]
    if down.size == 0:
        raise ModelError("the response does not fall 3 dB below the reference within the sweep")
    index = down[0]
    if index == 0:
        raise ModelError("the response is already 3 dB down at the reference")
    x0, x1 = np.log(f_below[index - 1]), np.log(f_below[index])
    y0, y1 = m_below[index - 1], m_below[index]
    return float(np.exp(x0 + (-3 - y0) * (x1 - x0) / (y1 - y0)))
