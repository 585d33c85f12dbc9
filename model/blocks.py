"""Block runs at one corner and the model parameters fitted from them."""

import subprocess
from pathlib import Path

import numpy as np

from meas import noise as noise_listing
from meas import wrdata
from model import netlist
from model.network import ModelError

CORE = "xdut.xopen.xcore."
NODES = {
    "in": "iin", "rin": "xdut.rin", "vt": CORE + "vt", "vr": CORE + "vr",
    "dp": "xdut.xopen.dp", "dn": "xdut.xopen.dn", "lp": "xdut.xopen.lp", "ln": "xdut.xopen.ln",
    "op": "outp", "on": "outn",
}
SWEEP = "ac dec 20 10meg 30g"
NOISE_BAND = (90e6, 110e6)

# local mismatch of the kit's statistical models, per root of gate or resistor area (um)
MISMATCH = {"nmos_vt": 3.9e-3, "nmos_beta": 0.5e-2, "pmos_vt": 2.2e-3, "pmos_beta": 0.33e-2, "rppd": 1.5e-2}

FIXTURE = """\
xdut iin outp outn en ibias vdd 0 durmast_tia
xload outp outn vdd_la 0 la_load
vsupply vdd 0 dc {{vdd}} ac 0
ven en 0 dc {{vdd}}
vla vdd_la 0 dc {{vdd}}
vbias_supply bias_supply 0 dc {{vdd}}
ibias_source bias_supply ibias dc 100u
rbias_shunt bias_supply ibias 10meg
"""

POWER_ON = """\
tran 2n 2u
meas tran outp_dc avg v(outp) from=1.8u to=2u
meas tran outn_dc avg v(outn) from=1.8u to=2u
let vcm_dc = (outp_dc + outn_dc) / 2
set vcm_dc = "$&vcm_dc"
op
let vcm_op = (v(outp) + v(outn)) / 2
let ok_window = ($vcm_dc ge 0.7) & ($vcm_dc le 0.9)
let ok_op = abs(vcm_op - $vcm_dc) lt 5e-3
if ok_window & ok_op
  echo "operating point good: output common mode $vcm_dc V"
else
  echo "operating point wrong: output common mode $vcm_dc V, op $&vcm_op V"
  quit 1
end
"""


def includes(header, cells, root):
    return "\n".join([
        f".include {header}",
        f".include {cells}",
        f".include {root / 'cells' / 'durmast_tia.spice'}",
        f".include {root / 'benches' / 'la_load.spice'}",
    ])


def mos_name(device, core=CORE):
    return f"@n.{core}{device['path']}.n{device['model']}"


def block_deck(header, cells, root, devices):
    lines = ["durmast-tia model: block runs", includes(header, cells, root), FIXTURE.format()]

    # test currents and ac shorts, off until altered
    for key, node in NODES.items():
        lines.append(f"it_{key} 0 {node} dc 0 ac 0")
        lines.append(f"cs_{key} {node} s_{key} 1e-18")
        lines.append(f"vs_{key} s_{key} 0 dc 0")
    # short-circuit currents as noiseless voltages
    for key in ("vt", "dp", "dn"):
        lines.append(f"h_{key} n_{key} 0 vs_{key} 1")

    control = [".control", "set num_threads=1", "option method=gear reltol=1e-4",
               "set wr_singlescale", "set wr_vecnames", POWER_ON]

    # operating point of the devices the model names
    for device in devices:
        if device["model"] in netlist.MOS and device["role"] in ("m1", "pmos_source", "pair"):
            name = mos_name(device)
            control.append(f"print {name}[gm] {name}[ids] >> op.txt")

    def run(shorts, sources, command, output):
        block = [f"alter cs_{key}=1" for key in shorts]
        for key, phase in sources:
            block.append(f"alter @it_{key}[acmag]=1")
            block.append(f"alter @it_{key}[acphase]={phase}")
        block += [command, output]
        block += [f"alter @it_{key}[acmag]=0" for key, _ in sources]
        block += [f"alter cs_{key}=1e-18" for key in shorts]
        return block

    def nodes(*keys):
        return " ".join(f"v({NODES[key]})" for key in keys)

    def currents(*keys):
        return " ".join(f"i(vs_{key})" for key in keys)

    # tia two-port in place
    control += run([], [("in", 0)], SWEEP, f"wrdata tia_in.txt {nodes('in', 'vt')}")
    control += run([], [("vt", 0)], SWEEP, f"wrdata tia_out.txt {nodes('in', 'vt')}")
    # pair transconductance into shorted drains
    control += run(["dp", "dn"], [("vt", 0)], SWEEP, f"wrdata pa_gm.txt {nodes('vt', 'vr')} {currents('dp', 'dn')}")
    # drain node with the shunt and series branches shorted at their far ends
    control += run(["lp", "ln", "op", "on"], [("dp", 0), ("dn", 180)], SWEEP,
                   f"wrdata pa_drain.txt {nodes('dp', 'dn')} {currents('lp', 'ln', 'op', 'on')}")
    # bridge node and output node with the drains shorted
    control += run(["dp", "dn"], [("lp", 0), ("ln", 180)], SWEEP,
                   f"wrdata pa_bridge.txt {nodes('lp', 'ln')} {currents('dp', 'dn')}")
    control += run(["dp", "dn"], [("op", 0), ("on", 180)], SWEEP,
                   f"wrdata pa_out.txt {nodes('op', 'on')} {currents('dp', 'dn')}")
    # supply into each tia's held nodes
    control += ["alter @vsupply[acmag]=1"]
    control += run(["in", "vt", "rin", "vr"], [], "ac dec 20 1meg 1.2g",
                   f"wrdata supply.txt {currents('in', 'vt', 'rin', 'vr')}")
    control += ["alter @vsupply[acmag]=0"]
    # short-circuit noise at the main tia output and across the drains
    band = f"lin 5 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1"
    control += run(["in", "vt", "rin", "vr"], [("vt", 0)], f"noise v(n_vt) it_vt {band}",
                   "print all > noise_tia.txt")
    control += run(["vt", "vr", "dp", "dn"], [("dp", 0)], f"noise v(n_dp,n_dn) it_dp {band}",
                   "print all > noise_pa.txt")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


LOOP_CORE = "xdut.xcore."
LOOP_BLOCK = "xdut.xocl."
# a state is held by the levels of the loop block's two timer capacitors (tfast, tmid)
STATES = {"fast": ("0", "0"), "middle": ("{vdd}", "0"), "slow": ("{vdd}", "{vdd}")}
# the integrator capacitors, virtual node to output, a pair
INTEGRATOR = ("xcip", "xcin")
# the slow transconductor's pair, and the devices that put current on the integrators' virtual
# nodes in the slow state: the devices whose threshold step counts, and those whose gm turns
# that step into node current, a pair of each
OCL_PAIR = ("xsa", "xsb")
OCL_CURRENTS = {
    "load": (("xsla", "xslb"), ("xs1p", "xs3p")),
    "push": (("xs1p", "xs3p"), ("xs1p", "xs3p")),
    "pull_copy": (("xs2p", "xs4p"), ("xs2p", "xs4p")),
    "pull_diode": (("xs2n", "xs4n"), ("xs1n", "xs3n")),
    "pull": (("xs1n", "xs3n"), ("xs1n", "xs3n")),
    "mode_pull": (("xcp1", "xcp2"), ("xcp1", "xcp2")),
    "mode_push": (("xcu1", "xcu2"), ("xcu1", "xcu2")),
}
# the correction chain's gain is read where it is flat, well below the fast state's crossover
CHAIN_BAND = (100.0, 100e3)
LOOP_FIXTURE = """\
xdut iin iin rin rin vtrim vtrim ocp ocp ocn ocn sp sn outp outn en ibias vdd 0 durmast_tia_open
vsense_p sp outp dc 0 ac 0.5
vsense_n sn outn dc 0 ac 0.5 180
vstate_fast {block}tfast 0 dc {fast}
vstate_mid {block}tmid 0 dc {middle}
xload outp outn vdd_la 0 la_load
xpd pdsrc iin 0 photodiode
ipd 0 pdsrc dc {mean}
vsupply vdd 0 dc {vdd}
ven en 0 dc {vdd}
vla vdd_la 0 dc {vdd}
vbias_supply bias_supply 0 dc {vdd}
ibias_source bias_supply ibias dc 100u
rbias_shunt bias_supply ibias 10meg
"""


def ocl_devices(path):
    """Model and gate area (um2) of each MOS of the loop block, and each capacitor's value."""
    cells = netlist.subcircuits([path])
    if "ocl" not in cells:
        raise ModelError(f"{path}: no subcircuit ocl")
    found = {}
    for words in cells["ocl"]["lines"]:
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        plain = [word.lower() for word in words if "=" not in word]
        if "w" not in parameters or "l" not in parameters:
            continue
        area = netlist.value(parameters["w"]) * netlist.value(parameters["l"]) * 1e12
        if "cap_cmim" in plain:
            # the kit's area capacitance, nominal; the model needs only its ratio to gm_T
            found[plain[0]] = {"model": "cap_cmim", "capacitance": area * 1.5e-15}
        elif any(model in plain for model in ("sg13_lv_nmos", "sg13_lv_pmos")):
            model = "sg13_lv_nmos" if "sg13_lv_nmos" in plain else "sg13_lv_pmos"
            found[plain[0]] = {"model": model, "area": area}
    wanted = set(INTEGRATOR) | set(OCL_PAIR)
    for thresholds, gms in OCL_CURRENTS.values():
        wanted |= set(thresholds) | set(gms)
    missing = sorted(name for name in wanted if name not in found)
    if missing:
        raise ModelError(f"{path}: no {' '.join(missing)} in ocl")
    return found


def ocl_name(instance, ocl):
    return f"@n.{LOOP_BLOCK}{instance}.n{ocl[instance]['model']}"


def ocl_instances():
    names = list(OCL_PAIR)
    for thresholds, gms in OCL_CURRENTS.values():
        names += [name for name in thresholds + gms if name not in names]
    return names


def loop_deck(header, cells, root, devices, ocl, mean=0.0, name="loop", state="slow"):
    """The loop block in place with a state held, driven at its sense inputs with the loop closed at dc.

    The block's gain is read from the sense inputs to the integrators' outputs, and the
    correction chain's from there to the sink gates.
    """
    fast, middle = STATES[state]
    control = [".control", "set num_threads=1", "option method=gear reltol=1e-4",
               "set wr_singlescale", "set wr_vecnames", POWER_ON]
    for device in devices:
        if device["role"] == "sink":
            control.append(f"print {mos_name(device, LOOP_CORE)}[gm] {mos_name(device, LOOP_CORE)}[ids] >> {name}_op.txt")
    for instance in ocl_instances():
        control.append(f"print {ocl_name(instance, ocl)}[gm] {ocl_name(instance, ocl)}[ids] >> {name}_op.txt")
    control += ["ac dec 20 100 100meg",
                "let sense = v(sp) - v(sn)",
                f"let integ = v({LOOP_BLOCK}intp) - v({LOOP_BLOCK}intn)",
                "let gates = v(ocp) - v(ocn)",
                f"wrdata {name}_block.txt sense integ gates",
                ".endc", ".end"]
    fixture = LOOP_FIXTURE.format(block=LOOP_BLOCK, fast=fast, middle=middle, vdd="{vdd}", mean=f"{mean:g}")
    lines = ["durmast-tia model: offset loop block", includes(header, cells, root),
             f".include {root / 'benches' / 'pd.spice'}", fixture]
    return "\n".join(lines + control) + "\n"


def read_printed(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" in line:
            label, _, number = line.partition("=")
            try:
                values[label.strip().lower()] = float(number)
            except ValueError:
                raise ModelError(f"{Path(path).name}: unreadable line {line!r}") from None
    return values


def fit_loop(folder, devices, ocl, name="loop"):
    """The held state's loop parameters and the operating point of the devices that set its offset."""
    from model import loop
    data = wrdata.read(Path(folder) / f"{name}_block.txt", ["frequency", "sense", "integ", "gates"])
    frequency = data["frequency"].real
    values = read_printed(Path(folder) / f"{name}_op.txt")

    def printed(key):
        key = key.lower()
        if key not in values:
            raise ModelError(f"{name}_op.txt: no {key}")
        return abs(values[key])

    sums = {"main": [0.0, 0.0], "replica": [0.0, 0.0]}
    for device in devices:
        if device["role"] == "sink":
            for index, quantity in enumerate(("gm", "ids")):
                sums[device["side"]][index] += printed(f"{mos_name(device, LOOP_CORE)}[{quantity}]")
    # a gate difference v moves each sink by half of it
    sink_gm = (sums["main"][0] + sums["replica"][0]) / 2
    if sink_gm <= 0:
        raise ModelError("the sinks have no transconductance")

    chain = data["gates"] / data["integ"]
    chosen = (frequency >= CHAIN_BAND[0]) & (frequency <= CHAIN_BAND[1])
    if chosen.sum() < 3:
        raise ModelError(f"fewer than three points of the correction chain from {CHAIN_BAND[0]:g} to {CHAIN_BAND[1]:g} Hz")
    if not np.all(np.abs(np.angle(chain[chosen])) < np.radians(20)):
        raise ModelError("the correction chain is not a positive gain below 100 kHz")
    n_over_r = sink_gm * float(np.median(np.abs(chain[chosen])))

    n = mirror_ratio(devices)
    capacitance = float(np.mean([ocl[instance]["capacitance"] for instance in INTEGRATOR]))
    state = loop.fit_state(frequency, data["integ"] / data["sense"], capacitance, n, n / n_over_r)
    state["sink_gm"] = sink_gm
    state["i_sink_main"], state["i_sink_replica"] = sums["main"][1], sums["replica"][1]
    for instance in ocl_instances():
        state[f"{instance}_gm"] = printed(f"{ocl_name(instance, ocl)}[gm]")
    return state


def mirror_ratio(devices):
    """Sink to diode width at equal length, the same on both sides."""
    ratios = []
    for side in ("main", "replica"):
        widths = {}
        for role in ("sink", "diode"):
            chosen = [device for device in devices if device["role"] == role and device["side"] == side]
            lengths = {round(netlist.value(device["parameters"]["l"]) * 1e9) for device in chosen}
            if len(lengths) != 1:
                raise ModelError(f"the {side} {role} devices have lengths {sorted(lengths)} nm")
            widths[role] = (sum(netlist.value(device["parameters"]["w"]) for device in chosen), lengths.pop())
        if widths["sink"][1] != widths["diode"][1]:
            raise ModelError(f"the {side} sink and diode differ in length")
        ratios.append(widths["sink"][0] / widths["diode"][0])
    if abs(ratios[0] - ratios[1]) > 0.01 * ratios[0]:
        raise ModelError(f"the mirror ratios differ between the sides: {ratios[0]:.3g} and {ratios[1]:.3g}")
    return float(np.mean(ratios))


def loop_offset(state, ocl):
    """Offset sigma at the sense inputs of a held state, from the loop block's drawn areas."""
    from model import loop
    pair_sigma = MISMATCH["nmos_vt"] / np.sqrt(np.mean([ocl[instance]["area"] for instance in OCL_PAIR]))
    currents = {}
    for group, (thresholds, gms) in OCL_CURRENTS.items():
        sigma = np.mean([MISMATCH[("nmos_vt" if ocl[instance]["model"] == "sg13_lv_nmos" else "pmos_vt")]
                         / np.sqrt(ocl[instance]["area"]) for instance in thresholds])
        currents[group] = sigma * np.mean([state[f"{instance}_gm"] for instance in gms])
    return loop.block_offset(pair_sigma, currents, state["gm"])


def coil_deck(header, inductances):
    lines = ["durmast-tia model: coil runs", f".include {header}"]
    for index, inductance in enumerate(inductances):
        lines += [f"va{index} a{index} 0 dc 0 ac 1", f"xcoil{index} a{index} b{index} 0 coil l={inductance:g}",
                  f"vb{index} b{index} 0 dc 0"]
    branches = " ".join(f"i(vb{index})" for index in range(len(inductances)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac lin 3 0.5g 1.5g", f"wrdata coils.txt {branches}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receiver_deck(header, cells, root):
    return "\n".join([
        "durmast-tia model: whole receiver ac",
        includes(header, cells, root),
        f".include {root / 'benches' / 'pd.spice'}",
        FIXTURE.format(),
        "xpd pdsrc iin 0 photodiode",
        "ipd 0 pdsrc dc 0 ac 1",
        ".control", "set num_threads=1", "option method=gear reltol=1e-4",
        "set wr_singlescale", "set wr_vecnames", POWER_ON,
        "ac dec 50 1k 30g",
        "let zt = db(v(outp) - v(outn))",
        "wrdata receiver_ac.txt zt",
        ".endc", ".end",
    ]) + "\n"


def simulate(deck, name, folder):
    path = Path(folder) / name
    path.write_text(deck)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text()
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower() or "operating point wrong" in line]
    if result.returncode != 0 or failed:
        raise ModelError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(failed[:3]) or 'see ' + log.name}")
    return text


# fitting

def band(frequency, values, low, high):
    chosen = (frequency >= low) & (frequency <= high)
    if chosen.sum() < 3:
        raise ModelError(f"fewer than three points from {low:g} to {high:g} Hz")
    return float(np.median(values[chosen]))


def two_port(folder):
    first = wrdata.read(Path(folder) / "tia_in.txt", ["frequency", f"v({NODES['in']})", f"v({NODES['vt']})"])
    second = wrdata.read(Path(folder) / "tia_out.txt", ["frequency", f"v({NODES['in']})", f"v({NODES['vt']})"])
    z = np.array([[first[f"v({NODES['in']})"], second[f"v({NODES['in']})"]],
                  [first[f"v({NODES['vt']})"], second[f"v({NODES['vt']})"]]]).transpose(2, 0, 1)
    return first["frequency"].real, np.linalg.inv(z)


def differential(folder, name, node_keys, current_keys):
    names = [f"v({NODES[key]})" for key in node_keys] + [f"i(vs_{key})" for key in current_keys]
    data = wrdata.read(Path(folder) / name, ["frequency"] + names)
    return data["frequency"].real, data[names[0]] - data[names[1]], [
        data[f"i(vs_{current_keys[index]})"] - data[f"i(vs_{current_keys[index + 1]})"]
        for index in range(0, len(current_keys), 2)]


def fit_coils(folder, inductances):
    data = wrdata.read(Path(folder) / "coils.txt")
    omega = 2 * np.pi * data["frequency"].real
    result = []
    for index, _ in enumerate(inductances):
        impedance = 1 / data[f"i(vb{index})"]
        result.append({"l": float(np.mean(impedance.imag / omega)), "r": float(np.mean(impedance.real))})
    return result


def fit_postamp(folder, params):
    frequency, vin, (current,) = differential(folder, "pa_gm.txt", ("vt", "vr"), ("dp", "dn"))
    omega = 2 * np.pi * frequency
    gm = current / vin
    params["gm_pa"] = -band(frequency, gm.real, 100e6, 1e9)
    params["cgd_pa"] = band(frequency, gm.imag / omega, 200e6, 2e9)

    frequency, vdrain, (shunt, series) = differential(folder, "pa_drain.txt", ("dp", "dn"), ("lp", "ln", "op", "on"))
    omega = 2 * np.pi * frequency
    drain = 2 / vdrain - shunt / vdrain - series / vdrain
    params["c1"] = band(frequency, drain.imag / omega, 100e6, 1e9)
    params["g1"] = band(frequency, drain.real, 100e6, 1e9)
    params["rl"] = band(frequency, 1 / (shunt / vdrain).real, 10e6, 1e9)

    s = 2j * np.pi * frequency
    frequency, vbridge, (back,) = differential(folder, "pa_bridge.txt", ("lp", "ln"), ("dp", "dn"))
    bridge = 2 / vbridge - back / vbridge - 1 / (s * params["l1"] + params["r1"])
    params["cb"] = band(frequency, bridge.imag / omega, 100e6, 3e9)

    frequency, voutput, _ = differential(folder, "pa_out.txt", ("op", "on"), ("dp", "dn"))
    output = 2 / voutput - 1 / (s * params["l2"] + params["r2"])
    params["c2"] = band(frequency, output.imag / omega, 100e6, 3e9)


def fit_tia(folder, params, miller):
    frequency, y = two_port(folder)
    omega = 2 * np.pi * frequency
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    low, high = 300e6, 2e9
    params["rf"] = band(frequency, -1 / y12.real, low, high)
    params["cgd"] = band(frequency, -y12.imag / omega, low, high)
    params["gm"] = band(frequency, (y21 - y12).real, low, high)
    params["cin"] = band(frequency, (y11 + y12).imag / omega, low, high)
    own = y22 + y12 - miller(1j * omega, params)
    params["go"] = band(frequency, own.real, low, high)
    params["cout"] = band(frequency, own.imag / omega, low, high)


def fit_supply(folder, params):
    data = wrdata.read(Path(folder) / "supply.txt", ["frequency"] + [f"i(vs_{key})" for key in ("in", "vt", "rin", "vr")])
    params["supply_frequency"] = data["frequency"].real
    params["supply_in_main"] = data["i(vs_in)"]
    params["supply_out_main"] = data["i(vs_vt)"]
    params["supply_in_replica"] = data["i(vs_rin)"]
    params["supply_out_replica"] = data["i(vs_vr)"]


def noise_groups(folder, name, devices):
    """Noise power density of each device role, from the sources of ngspice's noise summary.

    The summary's per-device totals over a linear sweep read about twice their sources'
    sum here, while the sources add up to the total, so the sources are used.
    """
    total, entries = noise_listing.read(Path(folder) / name)
    device_names = sorted(noise_listing.device_totals(entries), key=len, reverse=True)
    roles = {CORE + device["path"]: device["role"] for device in devices}
    sums = {}
    for source, value in entries.items():
        if source in device_names:
            continue
        owner = next((device for device in device_names if source.startswith(device + "_")), None)
        if owner is None:
            raise ModelError(f"{name}: noise source {source} belongs to no device")
        path = owner.split(".", 1)[1] if owner.startswith("n.") else owner.split(".", 1)[-1]
        role = roles.get(path.rsplit(".", 1)[0], "other")
        sums[role] = sums.get(role, 0.0) + value ** 2
    if abs(sum(sums.values()) / total ** 2 - 1) > 0.01:
        raise ModelError(f"{name}: noise sources add to {sum(sums.values()) ** 0.5:.4g} V, not the total {total:.4g} V")
    width = NOISE_BAND[1] - NOISE_BAND[0]
    return total ** 2 / width, {role: power / width for role, power in sums.items()}


def fit_noise(folder, params, devices):
    _, tia = noise_groups(folder, "noise_tia.txt", devices)
    params["noise_m1"] = tia.get("m1", 0.0)
    params["noise_pmos"] = tia.get("pmos_source", 0.0)
    params["noise_rd"] = tia.get("rd", 0.0) + tia.get("header", 0.0)
    params["noise_rf"] = tia.get("rf", 0.0)
    for name in ("noise_m1", "noise_pmos", "noise_rd", "noise_rf"):
        if params[name] <= 0:
            raise ModelError(f"block noise run gave no {name[6:]} noise")
    total, _ = noise_groups(folder, "noise_pa.txt", devices)
    params["noise_pa"] = total


def read_op(folder, devices):
    values = {}
    text = (Path(folder) / "op.txt").read_text()
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, number = line.partition("=")
        try:
            values[name.strip().lower()] = float(number)
        except ValueError:
            raise ModelError(f"op.txt: unreadable line {line!r}") from None
    sums = {}
    for device in devices:
        if device["model"] not in netlist.MOS or device["role"] not in ("m1", "pmos_source", "pair"):
            continue
        for quantity in ("gm", "ids"):
            key = f"{mos_name(device)}[{quantity}]".lower()
            if key not in values:
                raise ModelError(f"op.txt: no {key}")
            index = (device["role"], device["side"], quantity)
            sums[index] = sums.get(index, 0.0) + abs(values[key])
    return sums


def area(devices, role, side):
    total = 0.0
    for device in devices:
        if device["role"] == role and device["side"] == side:
            width = netlist.value(device["parameters"]["w"]) * 1e6
            length = netlist.value(device["parameters"]["l"]) * 1e6
            total += width * length
    if total <= 0:
        raise ModelError(f"no area for {role}")
    return total


def mismatch(devices):
    """Sigmas of one side's devices, from their drawn areas."""
    def sigma(coefficient, role):
        return coefficient / np.sqrt(area(devices, role, "main"))
    return {
        "m1_vt": sigma(MISMATCH["nmos_vt"], "m1"), "m1_beta": sigma(MISMATCH["nmos_beta"], "m1"),
        "pmos_vt": sigma(MISMATCH["pmos_vt"], "pmos_source"), "pmos_beta": sigma(MISMATCH["pmos_beta"], "pmos_source"),
        "rd": sigma(MISMATCH["rppd"], "rd"),
        "pair_vt": np.sqrt(2) * sigma(MISMATCH["nmos_vt"], "pair"),
        "pair_beta": np.sqrt(2) * sigma(MISMATCH["nmos_beta"], "pair"),
        "rl": np.sqrt(2) * sigma(MISMATCH["rppd"], "rl"),
    }
