"""The offset loop around the receiver: its high-pass corner, droop and residual offset.

The loop block turns the sensed output difference into a difference of sink gate
voltages. In tracking it is an integrator with a finite gain and the sense pole,

    H(s) = A0 / ((1 + s/w0) (1 + s/wp)),

and the sinks turn the gate difference into a current difference gs times it, which the
receiver's transimpedance Z(s) brings back to the output. The loop gain is

    T(s) = gs Z(s) H(s),

and the closed-loop transimpedance Z(s) / (1 + T(s)) has the high-pass corner f_low.
The fast paths of the loop block are silent at zero error and so are not in H.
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
