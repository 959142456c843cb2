#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# model_bench.py  Model bench: block parameters, core run, comparison
# ----------------------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import numpy as np  # noqa: E402

from kaus2d import model  # noqa: E402
from kaus2d.measure import (MeasureError, at, held_reads, netlist_lines, read_raw_ascii,  # noqa: E402
                            read_wrdata, split_subckts)

READ_DELAY = 450e-9
LEVELS = 16
SKIP = 1
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ==============================================================================================
# Decks
# ==============================================================================================

def inline_includes(text, base):
    """Replace each `.include` of a project file by its text, as signoff does for its own decks."""
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            path = os.path.join(base, m.group(1))
            try:
                with open(path) as f:
                    out.append(inline_includes(f.read(), base))
            except OSError as e:
                raise MeasureError(f"cannot include {path}: {e}") from e
        else:
            out.append(line)
    return "\n".join(out)


def stdcell_subckts(names):
    """The kit's standard-cell subcircuits that the core instantiates."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk, STDCELL)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read the standard cells: {e}") from e
    found = []
    for name in names:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not m:
            raise MeasureError(f"no subcircuit {name} in {path}")
        found.append(m.group(0))
    return "\n".join(found)


def write_deck(name, run_dir, header, netlist, params=None):
    """The deck template benches/NAME.sp with the corner's header, cells and includes, in run_dir."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as f:
        title, body = f.read().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    # The shifters' input inverters come extracted with the cells where the configuration lists
    # them, otherwise from the kit's SPICE.
    try:
        with open(netlist) as f:
            has_inverter = re.search(r"^\.subckt sg13g2_inv_1\b", f.read(), re.M | re.I)
    except OSError as e:
        raise MeasureError(f"cannot read the cells' netlist {netlist}: {e}") from e
    if (re.search(r"\bsg13g2_inv_1\b", body) or "kaus2d_core" in body) and not has_inverter:
        lines.append(stdcell_subckts(["sg13g2_inv_1"]))
    lines.append(inline_includes(body, ROOT))
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def run_deck(name, run_dir, header, netlist, params=None):
    """Run one deck in batch mode; an ngspice error or a non-zero exit ends the bench."""
    deck = write_deck(name, run_dir, header, netlist, params)
    log = os.path.join(run_dir, name + ".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT,
                             env=env)
    with open(log) as f:
        text = f.read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small", ln, re.I)]
    if rc != 0 or bad:
        raise MeasureError(f"{name}: ngspice exit {rc}; {bad[:3]} (see {log})")
    return text


def level_table(text, name, deck):
    """The (level, value) lines `name level value` of a deck's log, as two arrays."""
    rows = re.findall(rf"^{name}\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not rows:
        raise MeasureError(f"{deck}: no line '{name} level value'")
    try:
        table = np.array([[float(a), float(b)] for a, b in rows])
    except ValueError as e:
        raise MeasureError(f"{deck}: a '{name}' line is not numeric ({e})") from e
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{deck}: a '{name}' value is not finite")
    return table[:, 0], table[:, 1]


def printed(text, names, deck):
    """Values of the named `name = number` lines of a deck's log."""
    values = {}
    for name in names:
        m = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not m:
            raise MeasureError(f"{deck}: no line '{name} = number'")
        try:
            values[name] = float(m[-1])
        except ValueError as e:
            raise MeasureError(f"{deck}: {name} = {m[-1]} is not a number") from e
        if not np.isfinite(values[name]):
            raise MeasureError(f"{deck}: {name} is not finite")
    return values


# ==============================================================================================
# Block parameters
# ==============================================================================================

# Estimates from the design, not simulated here
CLOAD_SIDE = 36.5     # next stage, cap_cmim side in um
CCMFB_SIDE = 11.5     # CMFB C_C, cap_cmim side in um
CMIM_SIDE = 25.8      # C_I and C_F, cap_cmim side in um
C_OUT_P = 36e-15      # output wiring: 12 fF in the switch network, 24 fF in the drawn OTA
COUT_SIDE = 25.8      # OTA output capacitor on each output, cap_cmim side in um
R_SOURCE = 1e3        # VIN source resistance of the benches
SLEW_UNITS = 3        # OTA output current in slew, in bias units: the mean of 2 and 4 a side


def block_parameters(run_dir, header, netlist, corner):
    """Run the block benches and gather the model's parameters."""
    p = {"corner": corner["name"], "temp_c": corner["temp"], "vdd": corner["vdd"], "run": run_dir,
         "r_source": R_SOURCE}

    text = run_deck("model_bias", run_dir, header, netlist)
    bias = printed(text, ["iunit_p_ua"], "model_bias")
    p["i_unit"] = bias["iunit_p_ua"] * 1e-6
    p["i_out"] = SLEW_UNITS * p["i_unit"]

    text = run_deck("model_ota", run_dir, header, netlist)
    ota = printed(text, ["iota_ua", "a0_db", "ugf_mhz", "cin_ff"], "model_ota")
    dc = read_wrdata(os.path.join(run_dir, "model_ota_dc.txt"), ["vod", "vid"], scale="v-sweep")
    order = np.argsort(dc["vod"])
    p.update(a0_db=ota["a0_db"], ugf_hz=ota["ugf_mhz"] * 1e6, c_in=ota["cin_ff"] * 1e-15,
             i_ota=ota["iota_ua"] * 1e-6, ota_vod=dc["vod"][order].tolist(),
             ota_vid=dc["vid"][order].tolist())

    text = run_deck("model_switch", run_dir, header, netlist, {"cin_ota": p["c_in"]})
    sw = printed(text, ["csum_ff", "cmim_ff"], "model_switch")
    ron = read_wrdata(os.path.join(run_dir, "model_ron.txt"), ["vs1", "ron"], scale="v-sweep")
    cvin_v, cvin_ff = level_table(text, "cvin_level", "model_switch")
    c_mim = sw["cmim_ff"] * 1e-15
    p.update(c_mim=c_mim, c_sum_sw=sw["csum_ff"] * 1e-15,
             ron_v=ron["vs1"].tolist(), ron_ohm=ron["ron"].tolist(),
             cvin_v=cvin_v.tolist(), c_vin=(cvin_ff * 1e-15).tolist(),
             c_load=c_mim * (CLOAD_SIDE / CMIM_SIDE) ** 2,
             c_cmfb=c_mim * (CCMFB_SIDE / CMIM_SIDE) ** 2,
             c_out_p=C_OUT_P + c_mim * (COUT_SIDE / CMIM_SIDE) ** 2)

    # The network with an ideal amplifier whose unity gain, with the hold load, is the OTA's:
    # differentially A(s) = 2 gm / (s C_L).
    gm = math.pi * p["ugf_hz"] * model.load_capacitance(p)
    run_deck("model_net", run_dir, header, netlist, {"cin_ota": p["c_in"], "gm_ota": gm})
    levels, vod = core_levels(os.path.join(run_dir, "model_net.txt"), corner["vdd"])
    order = np.argsort(levels)
    p.update(net_v=levels[order].tolist(), net_err=(vod - levels)[order].tolist())

    text = run_deck("model_noise", run_dir, header, netlist)
    printed(text, ["ota_noise_uvrms"], "model_noise")
    noise = read_wrdata(os.path.join(run_dir, "model_noise.txt"), ["onoise"], scale="frequency")
    with open(os.path.join(run_dir, "model_noise.sp")) as f:
        deck = f.read()
    with open(netlist) as f:
        cells = f.read()
    freq, groups = noise_groups(read_raw_ascii(os.path.join(run_dir, "model_noise_devices.raw")),
                                deck, cells)
    if freq.size != noise["frequency"].size or not np.allclose(freq, noise["frequency"], rtol=1e-6):
        raise MeasureError("model_noise: the device spectra and the total differ in frequency")
    p.update(noise_f=noise["frequency"].tolist(), noise_density=noise["onoise"].tolist(),
             noise_groups={k: v.tolist() for k, v in groups.items()})
    model.check_params(p)
    return p


# ==============================================================================================
# Noise by device group
# ==============================================================================================

def subckt_devices(text, cell):
    """{instance: (nets, model)} of the transistors and resistors of subcircuit `cell`, instance
    names in lower case and nets in upper case, and the subcircuit's ports."""
    cells, _ = split_subckts(netlist_lines(text))
    if cell.lower() not in cells:
        raise MeasureError(f"no subcircuit {cell} in the cells' netlist")
    ports, body = cells[cell.lower()]
    devices = {}
    for words in body:
        head = words[0].lower()
        if head[0] not in "xmr":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if head[0] == "r" and len(nodes) >= 2:
            devices[head] = ([n.upper() for n in nodes[:2]], "r")
        elif len(nodes) >= 3:
            devices[head] = ([n.upper() for n in nodes[:-1]], nodes[-1].lower())
    return [p.upper() for p in ports], devices


def ota_groups(devices):
    """{instance: group} of the OTA's devices by the nets on their terminals: the pair by its gate
    on INP or INN, the tail, sinks and cascodes by the nets the pair's channel reaches, the loads
    behind the PMOS cascodes, and a resistor by the sink or load whose far end it carries (source
    degeneration). A transistor's drain and source are taken as one channel, because an
    extraction may swap them."""
    mos = {name for name, (nets, model) in devices.items()
           if len(nets) == 4 and re.search(r"[np]mos", model)}
    pmos = {name for name in mos if "pmos" in devices[name][1]}
    channel = {name: {nets[0], nets[2]} if name in mos else set(nets[:2])
               for name, (nets, _) in devices.items()}
    live = {name for name in mos if len(channel[name]) == 2}
    pair = {name for name in live if devices[name][0][1] in ("INP", "INN")}
    sides = [set().union(*[channel[n] for n in pair if devices[n][0][1] == g])
             for g in ("INP", "INN")]
    tail_net = sides[0] & sides[1]
    folding = (sides[0] | sides[1]) - tail_net
    if not tail_net or not folding:
        raise MeasureError("no input pair with gates on INP and INN and a common source in the OTA")
    outputs = {"OUTP", "OUTN"}
    groups = {name: "pair" for name in pair}
    far = {}
    for name in sorted(live - pair):
        nets, _ = devices[name]
        if name in pmos and channel[name] & tail_net:
            groups[name] = "tail"
        elif name not in pmos and channel[name] & folding:
            if channel[name] & outputs:
                groups[name] = "nmos_cascodes"
            else:
                groups[name] = "sinks_cmc" if nets[1] == "CMC" else "sinks_vbn"
                far.update({net: groups[name] for net in channel[name] - folding - {"VSS"}})
        elif name in pmos and channel[name] & outputs:
            groups[name] = "pmos_cascodes"
            far.update({net: "loads" for net in channel[name] - outputs})
    behind_cascodes = {net for net, group in far.items() if group == "loads"}
    for name in sorted(live - set(groups)):
        if name in pmos and channel[name] & behind_cascodes:
            groups[name] = "loads"
            far.update({net: "loads" for net in channel[name] - behind_cascodes - {"AVDD"}})
    for name in sorted(set(devices) - mos):
        touched = sorted(channel[name] & set(far))
        if touched and not channel[name] & (folding | outputs | tail_net):
            groups[name] = far[touched[0]]
    return groups


def instances_of(deck, cell):
    """Names of the deck's top-level instances of `cell`, in lower case."""
    _, top = split_subckts(netlist_lines(deck))
    return [words[0].lower() for words in top
            if words[0][0] in "xX" and [w for w in words if "=" not in w][-1] == cell]


def noise_groups(plot, deck, cells, rel_tol=1e-4):
    """Frequencies and output noise density (V/sqrt(Hz)) by device group, from ngspice's
    per-device spectra of one .noise run. A device counts once, by its own total (ngspice writes
    each device's total ahead of its generators, under the device's flattened name); a device
    outside the OTA and the bias goes to "rest". The groups' powers must add up to the total."""
    names = [name for name, _ in plot]
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasureError("model_noise: no frequency or onoise_spectrum in the device spectra")
    ota, bias = instances_of(deck, "kaus2d_ota"), instances_of(deck, "kaus2d_bias")
    if len(ota) != 1 or len(bias) != 1:
        raise MeasureError("model_noise: the deck needs one OTA and one bias instance")
    _, devices = subckt_devices(cells, "kaus2d_ota")
    by_device = ota_groups(devices)
    own = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(own)
    totals = [name for name in own
              if not any(name[:i] in known for i, c in enumerate(name)
                         if c == "_" and i > len("onoise_"))]
    if not totals:
        raise MeasureError("model_noise: no per-device noise (pts_per_summary missing?)")
    values = dict(plot)
    power = {g: np.zeros_like(values["frequency"]) for g in model.NOISE_GROUPS}
    for name in totals:
        path = name[len("onoise_"):].lower().split(".")[1:]
        if path[:1] == bias:
            group = "bias"
        elif path[:1] == ota and len(path) > 1:
            group = by_device.get(path[1], "rest")
        else:
            group = "rest"
        power[group] += values[name] ** 2
    whole = values["onoise_spectrum"] ** 2
    if np.any(np.abs(sum(power.values()) - whole) > rel_tol * whole):
        raise MeasureError("model_noise: the device groups do not add up to the total noise")
    return values["frequency"], {g: np.sqrt(v) for g, v in power.items()}


# ==============================================================================================
# Core run
# ==============================================================================================

def core_levels(path, vdd):
    """The 16 held differential outputs of the core and the input levels they hold."""
    w = read_wrdata(path, ["vd", "ph2", "vinp", "vcmp"])
    edges, reads = held_reads(w["time"], w["ph2"], vdd / 2, READ_DELAY)
    if edges.size < SKIP + LEVELS:
        raise MeasureError(f"{path}: {edges.size} holds, need {SKIP} + {LEVELS}")
    edges, reads = edges[SKIP:SKIP + LEVELS], reads[SKIP:SKIP + LEVELS]
    levels = at(w["time"], w["vinp"], edges) - at(w["time"], w["vcmp"], edges)
    return levels, at(w["time"], w["vd"], reads)


# ==============================================================================================
# Figures
# ==============================================================================================

def emit(name, value):
    print(f"{name} = {value:.6g}")


def compare(p, levels, core):
    """The bench's figures: agreement, the two lines, settling, distortion and noise."""
    held = model.held_output(p, levels)
    for dv, c, m in zip(levels, core, held):
        print(f"# level {dv * 1e3:+9.3f} mV: core {c * 1e3:+9.3f} mV, model {m * 1e3:+9.3f} mV")
    gain_m, offset_m = model.fit_line(levels, held)
    gain_c, offset_c = model.fit_line(levels, core)
    gain_err_m, gain_err_c = (gain_m - 1) * 100, (gain_c - 1) * 100

    emit("agree_pct", model.agreement(held, core))
    emit("gain_err_pct", gain_err_m)
    emit("offset_mv", offset_m * 1e3)
    emit("core_gain_err_pct", gain_err_c)
    emit("core_offset_mv", offset_c * 1e3)
    emit("gain_err_diff_pp", gain_err_m - gain_err_c)
    emit("offset_diff_mv", (offset_m - offset_c) * 1e3)
    emit("settle_ns", model.settle_time(p) * 1e9)
    emit("settle_err_pct", model.settle_error(p, READ_DELAY) * 100)
    emit("thd_dbc", model.thd(p))

    budget = model.noise_budget(p)
    split = model.noise_split(p)
    parts = ", ".join(f"{k} {v * 1e6:.1f} uVrms" for k, v in budget.items() if k != "total")
    print(f"# noise is an estimate, because ngspice has no periodic noise analysis: {parts}")
    ota = model.ota_noise(p)
    groups = ", ".join(f"{k.replace('_', ' ')} {v * 1e6:.1f} uVrms ({(v / ota) ** 2 * 100:.1f} %)"
                       for k, v in split.items())
    print(f"# OTA noise by device group, share of its power in parentheses: {groups}")
    emit("noise_uvrms", budget["total"] * 1e6)
    emit("noise_sampled_uvrms", model.sampled_noise(p) * 1e6)
    emit("noise_ota_uvrms", ota * 1e6)
    for key, value in split.items():
        emit(f"noise_{key}_uvrms", value * 1e6)

    print(f"# beta {model.beta(p):.4f}, A(0) {p['a0_db']:.2f} dB, OTA unity gain "
          f"{p['ugf_hz'] / 1e6:.2f} MHz, C_in {p['c_in'] * 1e15:.1f} fF, C_p "
          f"{model.c_p(p) * 1e15:.1f} fF, Verr,net {np.min(p['net_err']) * 1e3:+.4f} to "
          f"{np.max(p['net_err']) * 1e3:+.4f} mV")


def corner_from_env():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"])}
    except (KeyError, ValueError) as e:
        raise MeasureError("SIGNOFF_CORNER, SIGNOFF_VDD or SIGNOFF_TEMP is missing") from e


def corner_parameters():
    """The block parameters at the corner that signoff runs, written to its run folder as
    params.json and read back as the model takes them, with the run's folder, header, netlist and
    corner."""
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        raise MeasureError(f"{e.args[0]} is not set") from e
    corner = corner_from_env()
    p = block_parameters(run_dir, header, netlist, corner)
    path = os.path.join(run_dir, "params.json")
    with open(path, "w") as f:
        json.dump(p, f, indent=1)
    return run_dir, header, netlist, corner, model.load_params(path)


def main(argv):
    argparse.ArgumentParser(description="model bench of kaus2d").parse_args(argv)
    try:
        run_dir, header, netlist, corner, p = corner_parameters()
        run_deck("model_core", run_dir, header, netlist)
        levels, core = core_levels(os.path.join(run_dir, "model_core.txt"), corner["vdd"])
        compare(p, levels, core)
    except MeasureError as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
