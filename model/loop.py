"""The offset loop around the receiver: its high-pass corner, droop and residual offset.

The loop block turns the sensed output difference into a difference of sink gate
voltages. In tracking it is an integrator with a finite gain and the sense pole,

    H(s) = A0 / ((1 + s/w0) (1 + s/wp)),

and the sinks turn the gate difference into a current difference gs times it, which the
receiver's transimpedance Z(s) brings back to the output. The loop gain is

    T(s) = gs Z(s) H(s),

and the closed-loop transimpedance Z(s) / (1 + T(s)) has the high-pass corner f_low.
The fast paths of the loop block are silent at zero error and so are not in H.

The second revision corrects in the current domain, with its rate set by a held state. Its
transconductor gm_T(s) charges the integrator capacitor C, which leaks through G, and the
V-to-I pushes V/R into each mirror diode, which its sink copies N times onto the TIA input:

    T(s) = gm_T(s) / (s C + G) x N / R x Z(s),    gm_T(s) = gm_T / (1 + s/wp).

Around a flat transimpedance Z0, with K = gm_T N Z0 / R, the closed-loop transimpedance is
Z0 (s C + G) / (s C + G + K), so

    f_low = sqrt((G + K)^2 - 2 G^2) / (2 pi C),    T(0) = K / G,

and the mean and the input offset leave (mean + offset) / (1 + T(0)) at the input.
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


def loop_gain(frequency, params, transimpedance):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return params["gs"] * transimpedance * integrator(s, params["a0"], params["w0"], params["wp"])


def closed(frequency, params, transimpedance):
    return transimpedance / (1 + loop_gain(frequency, params, transimpedance))


def high_pass_corner(frequency, params, transimpedance):
    magnitude = 20 * np.log10(np.abs(closed(frequency, params, transimpedance)))
    return network.low_corner(frequency, magnitude)


def droop(f_low, duration):
    """Share of the half swing lost over a run of one level, first-order tracking."""
    return 1 - np.exp(-2 * np.pi * f_low * duration)


def residual(params, z_dc, mean_current, sense_offset_sigma):
    """Input-referred residual offset: the loop block's offset over Z, and the mean's leftover."""
    loop_dc = params["gs"] * z_dc * params["a0"]
    return {"offset_sigma_ua": sense_offset_sigma / z_dc * 1e6,
            "leftover_ua": mean_current / (1 + loop_dc) * 1e6, "loop_dc_gain": loop_dc}


def sense_offset(params, areas, coefficients):
    """Offset sigma at the sense inputs from the threshold mismatch of the loop block's pairs.

    The tracking pair's own step counts whole. A load or mirror step moves its branch current by
    gm times the step, which the pair must undo, so it counts by gm over the pair's gm; the mirror
    and the pull drive the integrator node, which the pair reaches through the mirror's ratio.
    """
    ratio = params["mirror_ids"] / params["load_ids"]
    pair = params["pair_gm"]
    terms = {
        "pair": coefficients["nmos_vt"] / np.sqrt(areas["pair"]),
        "load": coefficients["pmos_vt"] / np.sqrt(areas["load"]) * params["load_gm"] / pair,
        "mirror": coefficients["pmos_vt"] / np.sqrt(areas["mirror"]) * params["mirror_gm"] / (ratio * pair),
        "pull": coefficients["nmos_vt"] / np.sqrt(areas["pull"]) * params["pull_gm"] / (ratio * pair),
    }
    # each term is one device's step; a side against the other doubles the power
    sigma = float(np.sqrt(2 * sum(value ** 2 for value in terms.values())))
    return sigma, {name: float(np.sqrt(2) * value) for name, value in terms.items()}


# the second revision: current-domain correction, one held state at a time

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


def crossover(frequency, state, transimpedance):
    """Frequency where |T| falls through 1, and the phase margin there in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = state_loop_gain(frequency, state, transimpedance)
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)) or magnitude[0] <= 1:
        raise network.ModelError("the loop gain is not above 1 at the sweep's start")
    # a loop of the right sign lags by 0 to 180 degrees below its crossover
    phase = np.unwrap(np.angle(gain))
    if not -np.pi < phase[0] < 0:
        raise network.ModelError("the loop gain is not of negative-feedback sign at the sweep's start")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise network.ModelError("the loop gain does not fall through 1 within the sweep")
    index = below[0]
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    lag = np.interp(x, [x0, x1], phase[index - 1:index + 1])
    return float(np.exp(x)), float(180 + np.degrees(lag))


def fit_state(frequency, transfer, capacitance, n, r, low=100.0, high=3e6):
    """A held state from the block run's transfer, sensed voltage to integrator voltage.

    Only gm_T / C and G / C are seen, so a capacitance off by its corner tolerance scales gm_T
    and G alike and leaves the loop gain as it is.
    """
    found = fit_integrator(frequency, transfer, low, high)
    return checked_state({"gm": found["a0"] * found["w0"] * capacitance, "leak": found["w0"] * capacitance,
                          "wp": found["wp"], "c": capacitance, "n": n, "r": r})
