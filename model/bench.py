"""The model's command testbench: block runs, fitted parameters, model against transistors.

    python3 -m model.bench

Runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, from the
project's root. Exits non-zero when a simulation or a fit fails.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from meas import eye as eye_measure
from meas import wrdata
from meas.prbs import prbs7
from model import blocks, loop, netlist, network, receiver

BIT_PERIOD = 200e-12
PRBS_HIGH = 20e-6


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise network.ModelError(f"{missing.args[0]} is not set; run through signoff") from None


def photodiode(root):
    cells = netlist.subcircuits([root / "benches" / "pd.spice"])
    if "photodiode" not in cells:
        raise network.ModelError("benches/pd.spice: no subcircuit photodiode")
    values = {}
    for words in cells["photodiode"]["lines"]:
        values[words[0].lower()[0]] = netlist.value(words[3])
    return values["c"], values["r"]


def fit(header, cells, folder, root):
    devices = netlist.core_devices(cells)
    coils = netlist.coils(root / "cells" / "durmast_tia.spice")
    shunt = netlist.coil_between(coils, "lp", "vdd")
    series = netlist.coil_between(coils, "dp", "outp")

    blocks.simulate(blocks.coil_deck(header, [shunt["l"], series["l"]]), "coils.sp", folder)
    (l1, l2) = blocks.fit_coils(folder, [shunt["l"], series["l"]])
    params = {"l1": l1["l"], "r1": l1["r"], "l2": l2["l"], "r2": l2["r"]}
    params["cpd"], params["rpd"] = photodiode(root)

    blocks.simulate(blocks.block_deck(header, cells, root, devices), "blocks.sp", folder)
    blocks.fit_postamp(folder, params)
    blocks.fit_tia(folder, params, receiver.miller)
    blocks.fit_supply(folder, params)
    blocks.fit_noise(folder, params, devices)

    # the slow state at no light for the high-pass corner, and with the PRBS mean for the residual
    ocl = blocks.ocl_devices(root / "cells" / "ocl.spice")
    blocks.simulate(blocks.loop_deck(header, cells, root, devices, ocl), "loop_block.sp", folder)
    params["loop"] = blocks.fit_loop(folder, devices, ocl)
    blocks.simulate(blocks.loop_deck(header, cells, root, devices, ocl, PRBS_HIGH / 2, "loop_mean"),
                    "loop_mean_block.sp", folder)
    params["loop_mean"] = blocks.fit_loop(folder, devices, ocl, "loop_mean")
    params["loop_sense_offset"], _ = blocks.loop_offset(params["loop_mean"], ocl)

    op = blocks.read_op(folder, devices)
    params["i_m1"] = op[("m1", "main", "ids")]
    params["gm_pmos"] = op[("pmos_source", "main", "gm")]
    params["i_pmos"] = op[("pmos_source", "main", "ids")]
    params["i_rd"] = params["i_m1"] - params["i_pmos"]
    params["i_pa"] = op[("pair", "main", "ids")]
    params["gm_m1_op"] = op[("m1", "main", "gm")]
    params["gm_pa_op"] = op[("pair", "main", "gm")]
    return params, devices


def transistors(header, cells, folder, root):
    blocks.simulate(blocks.receiver_deck(header, cells, root), "receiver.sp", folder)
    data = wrdata.read(folder / "receiver_ac.txt", ["frequency", "zt"])
    frequency = data["frequency"].real
    magnitude = data["zt"].real
    bandwidth, peaking = network.bandwidth(frequency, magnitude)
    return frequency, magnitude, {
        "tz_dbohm": float(np.interp(np.log(100e6), np.log(frequency), magnitude)),
        "bw_ghz": bandwidth / 1e9, "peak_db": peaking,
        "f_low_mhz": network.low_corner(frequency, magnitude) / 1e6}


def offset_loop(params, input_offset, mean=10e-6, run_bits=72):
    """Slow state: f_low at no light, the residual with the mean and 4 sigma of input offset."""
    frequency = np.logspace(2, 8.5, 600)
    transimpedance = receiver.response(frequency, params)
    f_low = loop.state_high_pass_corner(frequency, params["loop"], transimpedance)
    z_dc = abs(transimpedance[0])
    sigma = params["loop_sense_offset"]
    leftover = loop.state_residual(params["loop_mean"], z_dc, mean, 4 * input_offset, sigma)
    return {"f_low_mhz": f_low / 1e6, "droop_pct": 100 * loop.droop(f_low, run_bits * BIT_PERIOD),
            "leftover_ua": leftover["leftover_ua"], "loop_dc_gain": leftover["loop_dc_gain"],
            "residual_sigma_ua": leftover["offset_sigma_ua"], "sense_offset_mv": sigma * 1e3}


def model_eye(params, bits=254, skip=8):
    # a few bits past the last judged one for the sampling delay search
    pattern = prbs7(bits + 8)
    time, signal = receiver.waveform(params, pattern, BIT_PERIOD, PRBS_HIGH)
    return eye_measure.evaluate(time, signal, pattern[:bits], 0.0, BIT_PERIOD, skip=skip)


def main():
    try:
        header, cells, folder = environment()
        root = Path.cwd()
        params, devices = fit(header, cells, folder, root)
        frequency, measured, transistor = transistors(header, cells, folder, root)
        model = receiver.figures(params)
        noise = receiver.noise(params)
        ripple = receiver.ripple(params)
        offset = receiver.offset(params, blocks.mismatch(devices))
        eye = model_eye(params)
        tracking = offset_loop(params, offset["in_ua"] * 1e-6)
    except (network.ModelError, wrdata.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    modelled = 20 * np.log10(np.abs(receiver.response(frequency, params)))
    with open(folder / "model_ac.txt", "w") as handle:
        handle.write("frequency zt_model zt_transistor\n")
        for row in zip(frequency, modelled, measured):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    saved = {name: (value.tolist() if isinstance(value, np.ndarray) else value) for name, value in params.items()}
    saved = {name: ([[v.real, v.imag] for v in value] if isinstance(value, list) and value and isinstance(value[0], complex)
                    else value) for name, value in saved.items()}
    (folder / "params.json").write_text(json.dumps(saved, indent=1))

    figures = {
        "bw_ghz": model["bw_ghz"],
        "bw_transistor_ghz": transistor["bw_ghz"],
        "bw_err_pct": 100 * abs(model["bw_ghz"] - transistor["bw_ghz"]) / transistor["bw_ghz"],
        "tz_dbohm": model["tz_dbohm"],
        "tz_transistor_dbohm": transistor["tz_dbohm"],
        "peak_db": model["peak_db"],
        "peak_transistor_db": transistor["peak_db"],
        "eye_pct": eye["eye_pct"],
        "in_rms_ua": noise["in_rms_ua"],
        "ripple_in_ua_pk": ripple["in_ua_pk"],
        "offset_in_ua": offset["in_ua"],
        "offset_tia_mv": offset["at_tia_mv"],
        "f_low_mhz": tracking["f_low_mhz"],
        "f_low_transistor_mhz": transistor["f_low_mhz"],
        "droop_pct": tracking["droop_pct"],
        "loop_leftover_ua": tracking["leftover_ua"],
        "residual_sigma_ua": tracking["residual_sigma_ua"],
        "sense_offset_mv": tracking["sense_offset_mv"],
        "loop_dc_gain": tracking["loop_dc_gain"],
        "loop_sense_pole_mhz": params["loop"]["wp"] / (2 * np.pi) / 1e6,
        "loop_gm_us": params["loop"]["gm"] * 1e6,
        "loop_leak_ns": params["loop"]["leak"] * 1e9,
        "loop_n_over_r_ma_per_v": params["loop"]["n"] / params["loop"]["r"] * 1e3,
        "mirror_ratio": params["loop"]["n"],
        "sink_gm_us": params["loop"]["sink_gm"] * 1e6,
        "gm_ms": params["gm"] * 1e3,
        "go_ms": params["go"] * 1e3,
        "loop_gain": params["gm"] / params["go"],
        "rf_ohm": params["rf"],
        "cin_ff": params["cin"] * 1e15,
        "cout_ff": params["cout"] * 1e15,
        "cgd_ff": params["cgd"] * 1e15,
        "gm_pa_ms": params["gm_pa"] * 1e3,
        "cgd_pa_ff": params["cgd_pa"] * 1e15,
        "rl_ohm": params["rl"],
        "c1_ff": params["c1"] * 1e15,
        "c2_ff": params["c2"] * 1e15,
        "cb_ff": params["cb"] * 1e15,
        "l1_nh": params["l1"] * 1e9,
        "l2_nh": params["l2"] * 1e9,
    }
    for name, share in noise["shares_pct"].items():
        figures[f"noise_{name}_pct"] = share
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
