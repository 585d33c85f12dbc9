"""The offset loop around the receiver: its high-pass corner, droop and residual offset.

The loop corrects in the current domain, at a rate set by a held state. The state's
transconductor gm_T(s) charges the integrator capacitor C, which leaks through G, and the
V-to-I pushes V/R into each mirror diode, which its sink copies N times onto the TIA input,
where the receiver's transimpedance Z(s) brings it back to the output:

    T(s) = gm_T(s) / (s C + G) x N / R x Z(s),    gm_T(s) = gm_T / (1 + s/wp).

Around a flat transimpedance Z0, with K = gm_T N Z0 / R, the closed-loop transimpedance is
Z0 (s C + G) / (s C + G + K), so

    f_low = sqrt((G + K)^2 - 2 G^2) / (2 pi C),    T(0) = K / G,

and the mean and the input offset leave (mean + offset) / (1 + T(0)) at the input. The block
run gives the integrator as A0 / ((1 + s/w0)(1 + s/wp)), that is gm_T = A0 w0 C and G = w0 C.
"""

import numpy as np
from scipy.optimize import least_squares

from model import network


def integrator(s, a0, w0, wp):
    return a0 / ((1 + s / w0) * (1 + s / wp))


def fit_integrator(frequency, transfer, low=100.0, high=3e6):
    """A0, w0 and wp of H from the block run's transfer, sense to sink gates."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    chosen = (frequency >= low) & (frequency <= high) & np.isfinite(transfer) & (np.abs(transfer) > 0)
    if chosen.sum() < 6:
        raise network.ModelError(f"fewer than six points of the loop block's transfer from {low:g} to {high:g} Hz")
    f, h = frequency[chosen], transfer[chosen]
    # the band ends where poles beyond the sense pole add their lag
    phase = np.unwrap(np.angle(h))
    beyond = np.nonzero(phase < -np.radians(150))[0]
    if beyond.size:
        f, h = f[:beyond[0]], h[:beyond[0]]
    if len(f) < 6:
        raise network.ModelError("fewer than six points of the loop block's transfer before it lags by 150 degrees")
    s = 2j * np.pi * f
    # an integrator of positive sign lags by 0 to 180 degrees; a sign slip leads
    if not -np.pi < np.median(np.angle(h)) < 0:
        raise network.ModelError("the loop block's transfer is not an integrator of positive sign")

    def residual(x):
        model = integrator(s, *np.exp(x))
        error = np.log(model / h)
        return np.concatenate([error.real, np.angle(model / h)])

    # start from the integrator constant at the lowest decade and a pole at the top of the band
    wi = float(np.median((np.abs(h) * 2 * np.pi * f)[: max(3, len(f) // 6)]))
    start = np.log([wi / (2 * np.pi * low / 10), 2 * np.pi * low / 10, 2 * np.pi * high / 3])
    result = least_squares(residual, start)
    a0, w0, wp = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.3:
        raise network.ModelError(f"the loop block's transfer does not fit an integrator with one pole ({worst:.2f})")
    return {"a0": float(a0), "w0": float(w0), "wp": float(wp)}


def droop(f_low, duration):
    """Share of the half swing lost over a run of one level, first-order tracking."""
    return 1 - np.exp(-2 * np.pi * f_low * duration)


STATE_KEYS = ("gm", "c", "leak", "n", "r")


def checked_state(state):
    missing = [key for key in STATE_KEYS if key not in state]
    if missing:
        raise network.ModelError(f"the loop state has no {', '.join(missing)}")
    for key in ("gm", "c", "n", "r", "leak"):
        if not np.isfinite(state[key]) or state[key] <= 0:
            raise network.ModelError(f"the loop state's {key} is {state[key]!r}, not a positive number")
    if "wp" in state and not state["wp"] > 0:
        raise network.ModelError(f"the loop state's sense pole is {state['wp']!r}")
    return state


def state_gain(s, state):
    """Integrator and V-to-I of one held state, from the sensed voltage to the input current."""
    checked_state(state)
    gm = state["gm"] / (1 + s / state["wp"]) if "wp" in state else state["gm"]
    return gm / (s * state["c"] + state["leak"]) * state["n"] / state["r"]


def state_loop_gain(frequency, state, transimpedance):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return state_gain(s, state) * transimpedance


def state_closed(frequency, state, transimpedance):
    return transimpedance / (1 + state_loop_gain(frequency, state, transimpedance))


def state_high_pass_corner(frequency, state, transimpedance):
    magnitude = 20 * np.log10(np.abs(state_closed(frequency, state, transimpedance)))
    return network.low_corner(frequency, magnitude)


def flat_corner(state, z_dc):
    """f_low of a state around a flat transimpedance z_dc."""
    checked_state(state)
    k = state["gm"] * state["n"] * z_dc / state["r"]
    g = state["leak"]
    squared = (g + k) ** 2 - 2 * g ** 2
    if squared <= 0:
        raise network.ModelError("the loop's dc gain is below 1.41, so the response never falls 3 dB")
    return float(np.sqrt(squared) / (2 * np.pi * state["c"]))


def dc_loop_gain(state, z_dc):
    checked_state(state)
    return state["gm"] * state["n"] * z_dc / (state["r"] * state["leak"])


def state_residual(state, z_dc, mean_current, input_offset, block_offset_sigma):
    """Input-referred leftover of the mean and offset, and the loop block's own offset over Z."""
    loop_dc = dc_loop_gain(state, z_dc)
    return {"loop_dc_gain": loop_dc, "leftover_ua": (mean_current + input_offset) / (1 + loop_dc) * 1e6,
            "offset_sigma_ua": block_offset_sigma / z_dc * 1e6}


def fit_state(frequency, transfer, capacitance, n, r, low=100.0, high=3e6):
    """A held state from the block run's transfer, sensed voltage to integrator voltage.

    Only gm_T / C and G / C are seen, so a capacitance off by its corner tolerance scales gm_T
    and G alike and leaves the loop gain as it is.
    """
    found = fit_integrator(frequency, transfer, low, high)
    return checked_state({"gm": found["a0"] * found["w0"] * capacitance, "leak": found["w0"] * capacitance,
                          "wp": found["wp"], "c": capacitance, "n": n, "r": r})


def block_offset(pair_sigma, currents, gm):
    """Offset sigma at the sense inputs from the loop block's threshold mismatch.

    pair_sigma is the threshold step of one pair device, which counts whole. Each entry of
    currents is the current step (gm times threshold step) that one device puts on its side's
    integrator node. The common-mode hold takes half of a one-sided current, so a node current
    i is an error of i / gm_T at the sense, gm_T being the differential transconductance.
    Every step is drawn on both sides.
    """
    if not gm > 0:
        raise network.ModelError(f"the state's transconductance is {gm!r}")
    terms = {"pair": np.sqrt(2) * pair_sigma}
    for name, current in currents.items():
        terms[name] = np.sqrt(2) * abs(current) / gm
    sigma = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return sigma, {name: float(value) for name, value in terms.items()}
