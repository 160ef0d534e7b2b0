"""Command bench: block simulations at one corner, the fitted model, and the regulator beside it."""

import os
import sys
from pathlib import Path

import numpy as np

from ldo_tools.measure import MeasureError
from ldo_tools.wrdata import read_complex, read_real

from . import equations, fit, ngspice
from .ngspice import SimulationError, one

VREF = 1.0
C_OUT = 1e-6
LINE_POINTS = (1.6, 3.3)
LOAD_POINTS = (1e-4, 1e-2)
LOAD_VIN = 2.5
LINE_STEP = 0.05
VOUT_AGREEMENT = 2e-3
FIT_LIMIT_DB = 1.0
SAMPLES = 30
NOISE_BAND = (10.0, 100e3)
AT_FREQUENCY = 100e3
ESR_ENDS = {"10m": 0.01, "100m": 0.1}
MODEL_FREQUENCY = np.logspace(1, 7, 61)
# nodes of the closed core, named alike in every block deck that closes it,
# and their names inside the whole regulator
CORE_NODES = ("vout", "fb", "gate", "nb", "ibias", "xea.v1", "xea.dn", "xea.rz", "xea.tail", "xea.vcas",
              "xea.da", "xea.db", "xea.pc")
REGULATOR_NODES = {"vout": "vout", "fb": "xdut.xcore.fb", "gate": "xdut.gate", "nb": "xdut.xcore.nb",
                   "ibias": "ibias", **{node: f"xdut.xcore.{node}" for node in CORE_NODES if node.startswith("xea.")}}


def environment():
    try:
        setting = {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vin": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "dvdd": float(os.environ["SIGNOFF_DVDD"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; the model runs under signoff") from None
    setting["iload"] = float(os.environ.get("SIGNOFF_ILOAD") or 10e-3)
    setting["esr"] = float(os.environ.get("SIGNOFF_ESR") or 0.01)
    setting["seed"] = int(os.environ.get("SIGNOFF_SEED") or 1)
    # MODEL_SAMPLES=0 leaves the mismatch run out, for long sweeps
    setting["samples"] = int(os.environ.get("MODEL_SAMPLES", SAMPLES))
    if setting["samples"] == 1 or setting["samples"] < 0:
        raise SimulationError("MODEL_SAMPLES must be 0 or at least 2")
    setting["root"] = Path.cwd()
    return setting


def mismatch_header(setting):
    """The corner's header with the kit's mismatch sections and no fixed seed.

    The seed option would reseed every sample alike on each reload, so it goes
    and the deck seeds once with setseed.
    """
    lines = []
    for line in Path(setting["header"]).read_text().splitlines():
        if line.lower().startswith(".option seed"):
            continue
        fields = line.split()
        if fields and fields[0].lower() == ".lib" and any(
                name in fields[1] for name in ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP")):
            line = f"{fields[0]} {fields[1]} {fields[2]}_mismatch"
        lines.append(line)
    path = setting["folder"] / "header_mismatch.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def common(setting):
    return {"HEADER": setting["header"], "NETLIST": setting["netlist"], "ROOT": setting["root"]}


# block simulations

def held_transfers(fb_vout, vout_vout, fb_vin, vout_vin):
    """FB per volt on VOUT, and per volt on VIN with VOUT still.

    VOUT is held by a capacitor, not a source, so the little that it still
    moves is taken out of both transfers.
    """
    per_vout = fb_vout / vout_vout
    return per_vout, fb_vin - per_vout * vout_vin


def simulate_divider(setting, start):
    folder = setting["folder"]
    printed = ngspice.run(folder, "divider", ngspice.fill("divider.sp", {
        **common(setting), "VIN": setting["vin"], "ILOAD": setting["iload"], "DVDD": setting["dvdd"],
        "NODESET": start}))
    frequency, (fb_vout, vout_vout) = read_complex(folder / "divider_ac_vout.txt", 2)
    frequency_in, (fb_vin, vout_vin) = read_complex(folder / "divider_ac_vin.txt", 2)
    if not np.array_equal(frequency, frequency_in):
        raise SimulationError("divider: the two AC runs differ in frequency")
    noise_frequency, (noise,) = read_real(folder / "divider_noise.txt", 1)
    per_vout, per_vin = held_transfers(fb_vout, vout_vout, fb_vin, vout_vin)
    vout = one(printed, "divider_vout_v", "divider")
    return {
        "beta": one(printed, "divider_beta", "divider"),
        "r_divider": vout / one(printed, "divider_current", "divider"),
        "vout": vout,
        "frequency": frequency,
        "beta_response": per_vout,
        "feedback_per_vin": per_vin,
        "noise": (noise_frequency, noise),
    }


def simulate_amplifier_dc(setting, inputs, loads):
    """FB and VOUT of the closed core at each input and load.

    The input is swept at each load, so that only the first point of a sweep
    starts cold.
    """
    folder = setting["folder"]
    low, high = min(inputs), max(inputs)
    saved = " ".join(f"v({node})" for node in CORE_NODES)
    sweeps = []
    for index, load in enumerate(loads):
        sweeps += [f"alter iload dc = {load}",
                   f"dc vvin {low} {high} {LINE_STEP}",
                   f"wrdata ea_sweep_{index}.txt {saved}"]
    ngspice.run(folder, "ea_dc", ngspice.fill("ea_dc.sp", {
        **common(setting), "VIN": setting["vin"], "ILOAD": setting["iload"], "SAVED": saved,
        "SWEEPS": "\n".join(sweeps)}))
    feedback, output, core = {}, {}, {}
    for index, load in enumerate(loads):
        vin, voltages = read_real(folder / f"ea_sweep_{index}.txt", len(CORE_NODES))
        nodes = dict(zip(CORE_NODES, voltages))
        for point in inputs:
            feedback[(point, load)] = fit.on_line(vin, nodes["fb"], point)
            output[(point, load)] = fit.on_line(vin, nodes["vout"], point)
        if load == setting["iload"]:
            core = {node: fit.on_line(vin, value, setting["vin"]) for node, value in nodes.items()}
    return feedback, output, core


def nodeset(core, names=None, extra=None):
    """A .nodeset line with the core's node voltages at the run's input and load.

    Newton from zero does not find the closed core's operating point, and
    the gmin stepping that ngspice falls back on can meet a singular matrix
    on its way, so the other decks start from the sweep's solution. names
    renames the core's nodes for a deck that holds them deeper, and extra
    adds nodes of its own.
    """
    if set(core) != set(CORE_NODES):
        raise SimulationError("the core's sweep does not hold every node of the nodeset")
    voltages = {(names or {}).get(node, node): core[node] for node in CORE_NODES}
    voltages.update(extra or {})
    return ".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in voltages.items())


def check_operating_point(deck, vout, expected):
    # each block deck closes the loop at DC on its own, so each must land on
    # the output that the core's sweep found
    if not abs(vout - expected) <= VOUT_AGREEMENT:
        raise SimulationError(f"{deck}: VOUT {vout:.6g} V, the core's sweep gives {expected:.6g} V")


def simulate_amplifier(setting, start):
    folder = setting["folder"]
    printed = ngspice.run(folder, "ea", ngspice.fill("ea.sp", {
        **common(setting), "VIN": setting["vin"], "ILOAD": setting["iload"], "NODESET": start}))
    frequency, (v1_fb, gate_fb) = read_complex(folder / "ea_ac_fb.txt", 2)
    frequency_in, (v1_in, gate_in) = read_complex(folder / "ea_ac_vin.txt", 2)
    if not np.array_equal(frequency, frequency_in):
        raise SimulationError("ea: the two AC runs differ in frequency")
    noise_frequency, (noise,) = read_real(folder / "ea_noise.txt", 1)
    return {
        "gate": one(printed, "gate_v", "ea"),
        "vout": one(printed, "ea_vout_v", "ea"),
        "frequency": frequency,
        "stage_one": v1_fb,
        "stage_two": gate_fb / v1_fb,
        "supply_to_stage_one": v1_in,
        "gate_per_vin": gate_in,
        "noise": (noise_frequency, noise),
    }


def simulate_driver(setting, vout, gate):
    folder = setting["folder"]
    printed = ngspice.run(folder, "bff", ngspice.fill("bff.sp", {
        **common(setting), "VIN": setting["vin"], "VOUT": vout, "GATE": gate}))
    frequency, (well,) = read_complex(folder / "bff_ac.txt", 1)
    noise_frequency, (noise,) = read_real(folder / "bff_noise.txt", 1)
    return {"nw": one(printed, "nw_v", "bff"), "frequency": frequency, "k": well,
            "noise": (noise_frequency, noise)}


def simulate_pass(setting, vout, gate, nw):
    folder = setting["folder"]
    printed = ngspice.run(folder, "pass", ngspice.fill("pass.sp", {
        **common(setting), "VIN": setting["vin"], "VOUT": vout, "GATE": gate, "NW": nw}))
    transfers = {}
    for source in ("vgate", "vwell", "vvout", "vvin"):
        frequency, (drain, _) = read_complex(folder / f"pass_ac_{source}.txt", 2)
        # i(vvout) flows from VOUT into the source, so it is the drain current
        transfers[source] = drain
    result = fit.pass_conductances(frequency, transfers["vgate"], transfers["vwell"], transfers["vvout"])
    result["drain"] = -one(printed, "drain_a", "pass")
    # with gate, well and drain held, VIN moves the source alone, so the drain
    # current per volt on VIN must be gm + gmb + gds
    result["source_sum"] = fit.low_frequency(frequency, transfers["vvin"], 1e3)
    return result


def simulate_reference(setting, start):
    folder = setting["folder"]
    printed = ngspice.run(folder, "reference", ngspice.fill("reference.sp", {
        **common(setting), "VIN": setting["vin"], "ILOAD": setting["iload"], "NODESET": start}))
    frequency, (reference,) = read_complex(folder / "reference_ac.txt", 1)
    noise_frequency, (noise,) = read_real(folder / "reference_noise.txt", 1)
    return {"frequency": frequency, "r": reference, "noise": (noise_frequency, noise),
            "vout": one(printed, "reference_vout_v", "reference")}


def simulate_mismatch(setting, start):
    folder = setting["folder"]
    printed = ngspice.run(folder, "mismatch", ngspice.fill("mismatch.sp", {
        "HEADER": mismatch_header(setting), "NETLIST": setting["netlist"], "VIN": setting["vin"],
        "ILOAD": setting["iload"], "SEED": setting["seed"], "SAMPLES": setting["samples"],
        "NODESET": start}))
    vout = np.array(printed.get("mc_vout", []))
    feedback = np.array(printed.get("mc_fb", []))
    if len(vout) != setting["samples"] or len(feedback) != setting["samples"]:
        raise SimulationError(f"mismatch: {len(vout)} and {len(feedback)} samples, expected {setting['samples']}")
    if np.ptp(vout) == 0:
        raise SimulationError("mismatch: every sample has the same output, so no mismatch was drawn")
    return {"offset": feedback - VREF, "beta": feedback / vout, "vout": vout}


def simulate_regulator(setting, start):
    folder = setting["folder"]
    printed = ngspice.run(folder, "regulator", ngspice.fill("regulator.sp", {
        **common(setting), "VIN": setting["vin"], "ILOAD": setting["iload"], "ESR": setting["esr"],
        "NODESET": start}),
        transient_op=True)
    frequency, (vin, vout, nw) = read_complex(folder / "regulator_ac.txt", 3)
    transient = "Transient op started" in (folder / "regulator.log").read_text(errors="replace")
    return {"vout": one(printed, "reg_vout_v", "regulator"), "op_by_transient": transient, "frequency": frequency,
            "psrr_db": -20 * np.log10(np.abs(vout / vin)), "k": nw / vin}


# fit and model

def parameters(divider, amplifier, driver, pass_device, reference):
    params = {"r_divider": divider["r_divider"], "g_load": 0.0, "c_out": C_OUT}
    params.update({name: pass_device[name] for name in ("gm", "gds", "gmb")})
    frequency = amplifier["frequency"]
    errors = {
        "beta": fit.block_response(params, "beta", divider["frequency"], divider["beta_response"], 1, 1),
        "f_in": fit.block_response(params, "f_in", divider["frequency"], divider["feedback_per_vin"], 1, 2),
        "a2": fit.block_response(params, "a2", frequency, amplifier["stage_two"], 1, 2),
        # stage one's doublet shows in its supply path too
        "s1": fit.block_response(params, "s1", frequency, amplifier["supply_to_stage_one"], 3, 3),
    }
    errors["a1"], params["a1_doublet_hz"] = fit.shaped_response(params, "a1", frequency, amplifier["stage_one"], 1, 2)
    s = equations.laplace(frequency)
    mirror = amplifier["gate_per_vin"] - equations.stage_two(s, params) * equations.supply_to_stage_one(s, params)
    errors["a_mirror"] = fit.block_response(params, "a_mirror", frequency, mirror, 1, 1)
    # the injection rises through a few kHz where the tie lets go of the well,
    # which leaves a dip and a hump in k
    errors["k"] = fit.block_response(params, "k", driver["frequency"], driver["k"], 3, 3)
    # VREF_SS follows VIN through capacitance alone, so r has a zero near DC
    # and the soft start's pole
    errors["r"] = fit.block_response(params, "r", reference["frequency"], reference["r"], 2, 3)
    check_fits(errors)
    return params, errors


def check_fits(errors):
    # a fit that misses its block prints a model of some other circuit
    missed = [f"{name} by {error:.3g} dB" for name, error in errors.items() if not error <= FIT_LIMIT_DB]
    if missed:
        raise fit.FitError(f"fits miss their blocks: {', '.join(missed)} (limit {FIT_LIMIT_DB:g} dB)")


def at(frequency, values, point):
    return float(np.interp(np.log(point), np.log(frequency), values))


def model_figures(setting, params):
    esr = setting["esr"]
    s = equations.laplace(MODEL_FREQUENCY)
    psrr = equations.psrr_db(s, params, esr)
    tied = equations.psrr_db(s, equations.without_feedforward(params), esr)
    s_at = equations.laplace(np.array([AT_FREQUENCY]))
    figures = {
        "psrr_100k_db": float(equations.psrr_db(s_at, params, esr)[0]),
        "psrr_100k_tied_db": float(equations.psrr_db(s_at, equations.without_feedforward(params), esr)[0]),
    }
    figures["feedforward_share_db"] = figures["psrr_100k_db"] - figures["psrr_100k_tied_db"]
    for name, share in equations.path_shares_db(s_at, params).items():
        figures[f"share_{name}_db"] = float(share[0])
    for name, end in ESR_ENDS.items():
        loop = equations.loop_gain(s, params, end)
        crossover, margin = equations.crossover(MODEL_FREQUENCY, loop)
        figures[f"crossover_esr_{name}_khz"] = crossover / 1e3
        figures[f"phase_margin_esr_{name}_deg"] = margin
        figures[f"psrr_100k_esr_{name}_db"] = float(equations.psrr_db(s_at, params, end)[0])
    low = equations.loop_gain(equations.laplace(np.array([MODEL_FREQUENCY[0]])), params, esr)[0]
    figures["loop_gain_10hz_db"] = float(20 * np.log10(abs(low)))
    return figures, psrr, tied


def noise_figures(setting, params, blocks):
    esr = setting["esr"]
    sources = {"amplifier": blocks["amplifier"]["noise"], "divider": blocks["divider"]["noise"],
               "softstart": blocks["reference"]["noise"], "well": blocks["driver"]["noise"]}
    frequency = sources["amplifier"][0]
    for name, (other, _) in sources.items():
        if not np.allclose(other, frequency, rtol=1e-6):
            raise SimulationError(f"{name} noise is on other frequencies than the amplifier's")
    s = equations.laplace(frequency)
    density = equations.output_noise(s, params, esr, {name: value for name, (_, value) in sources.items()})
    total = np.sqrt(sum(part ** 2 for part in density.values()))
    figures = {"noise_uvrms": 1e6 * equations.integrated_noise(frequency, total, *NOISE_BAND)}
    for name, part in density.items():
        figures[f"noise_{name}_uvrms"] = 1e6 * equations.integrated_noise(frequency, part, *NOISE_BAND)
    figures["noise_1k_nv_rthz"] = 1e9 * at(frequency, total, 1e3)
    return figures, frequency, total


def dc_figures(setting, beta, feedback, mismatch):
    offset = {point: fb - VREF for point, fb in feedback.items()}
    figures = {
        "vout_v": equations.nominal_output(VREF, offset[(setting["vin"], setting["iload"])], beta),
        "offset_mv": 1e3 * offset[(setting["vin"], setting["iload"])],
        "beta": beta,
    }
    figures["line_reg_mv"] = 1e3 * max(
        equations.regulation(VREF, beta, offset[(LINE_POINTS[0], load)], offset[(LINE_POINTS[1], load)])
        for load in LOAD_POINTS)
    figures["load_reg_mv"] = 1e3 * equations.regulation(
        VREF, beta, offset[(LOAD_VIN, LOAD_POINTS[0])], offset[(LOAD_VIN, LOAD_POINTS[1])])
    if mismatch is None:
        return figures
    offset_sigma = float(np.std(mismatch["offset"], ddof=1))
    beta_sigma = float(np.std(mismatch["beta"], ddof=1))
    figures["offset_sigma_mv"] = 1e3 * offset_sigma
    figures["beta_sigma_ppm"] = 1e6 * beta_sigma / beta
    figures["vout_sigma_mv"] = 1e3 * equations.output_sigma(VREF, beta, offset_sigma, beta_sigma)
    figures["vout_sigma_samples_mv"] = 1e3 * float(np.std(mismatch["vout"], ddof=1))
    return figures


def write_curves(folder, psrr, tied, regulator, noise_frequency, noise_total):
    transistor = np.interp(np.log(MODEL_FREQUENCY), np.log(regulator["frequency"]), regulator["psrr_db"])
    if regulator["frequency"][0] > MODEL_FREQUENCY[0] * 1.0001 or regulator["frequency"][-1] < MODEL_FREQUENCY[-1] * 0.9999:
        raise SimulationError("regulator AC does not cover 10 Hz to 10 MHz")
    rows = ["# frequency_hz psrr_db psrr_no_feedforward_db transistor_db"]
    rows += [f"{f:.6e} {a:.4f} {b:.4f} {c:.4f}" for f, a, b, c in zip(MODEL_FREQUENCY, psrr, tied, transistor)]
    (folder / "psrr_model.txt").write_text("\n".join(rows) + "\n")
    rows = ["# frequency_hz density_nv_rthz"]
    rows += [f"{f:.6e} {1e9 * d:.4f}" for f, d in zip(noise_frequency, noise_total)]
    (folder / "noise_model.txt").write_text("\n".join(rows) + "\n")


def main():
    setting = environment()
    folder = setting["folder"]
    ngspice.prepare(folder)

    # blocks at the corner, the amplifier's DC sweeps first for the operating point
    inputs = sorted({*LINE_POINTS, LOAD_VIN, setting["vin"]})
    loads = sorted({*LOAD_POINTS, setting["iload"]})
    feedback, output, core = simulate_amplifier_dc(setting, inputs, loads)
    start = nodeset(core)
    vout = output[(setting["vin"], setting["iload"])]
    divider = simulate_divider(setting, start)
    check_operating_point("divider", divider["vout"], vout)
    amplifier = simulate_amplifier(setting, start)
    check_operating_point("ea", amplifier["vout"], vout)
    driver = simulate_driver(setting, vout, amplifier["gate"])
    pass_device = simulate_pass(setting, vout, amplifier["gate"], driver["nw"])
    reference = simulate_reference(setting, start)
    check_operating_point("reference", reference["vout"], vout)
    mismatch = simulate_mismatch(setting, start) if setting["samples"] else None
    regulator = simulate_regulator(setting, nodeset(core, REGULATOR_NODES, {"xdut.xcore.nw": driver["nw"]}))
    blocks = {"divider": divider, "amplifier": amplifier, "driver": driver, "pass": pass_device,
              "reference": reference}

    # fit, model and agreement
    params, errors = parameters(divider, amplifier, driver, pass_device, reference)
    figures, psrr, tied = model_figures(setting, params)
    noise, noise_frequency, noise_total = noise_figures(setting, params, blocks)
    figures.update(noise)
    figures.update(dc_figures(setting, divider["beta"], feedback, mismatch))
    figures["transistor_psrr_100k_db"] = at(regulator["frequency"], regulator["psrr_db"], AT_FREQUENCY)
    figures["agreement_db"] = abs(figures["psrr_100k_db"] - figures["transistor_psrr_100k_db"])
    figures["transistor_vout_v"] = regulator["vout"]
    figures["regulator_op_by_transient"] = int(regulator["op_by_transient"])
    figures["transistor_well_k_100k"] = float(np.abs(np.interp(np.log(AT_FREQUENCY), np.log(regulator["frequency"]), regulator["k"])))
    figures["well_k_100k"] = float(abs(equations.well_injection(equations.laplace(np.array([AT_FREQUENCY])), params)[0]))
    cancelling = complex(equations.cancelling_k(equations.laplace(np.array([AT_FREQUENCY])), params)[0])
    figures["k_cancel_100k"] = abs(cancelling)
    figures["k_cancel_phase_deg"] = float(np.degrees(np.angle(cancelling)))
    figures.update({
        "gm_ms": 1e3 * params["gm"], "gds_ms": 1e3 * params["gds"], "gmb_ms": 1e3 * params["gmb"],
        "pass_current_ma": 1e3 * pass_device["drain"],
        "pass_source_check_pct": 100 * (pass_device["source_sum"]
                                        / (params["gm"] + params["gmb"] + params["gds"]) - 1),
        "stage_one_db": 20 * np.log10(abs(params["a1"])), "stage_two_db": 20 * np.log10(abs(params["a2"])),
        "stage_one_pole_khz": abs(params["a1_poles_hz"][0]) / 1e3,
        "stage_one_doublet": int(params["a1_doublet_hz"] is not None),
        "gate_pole_khz": abs(params["a2_poles_hz"][0]) / 1e3,
        "nw_v": driver["nw"],
    })
    if params["a1_doublet_hz"] is not None:
        zero, pole = params["a1_doublet_hz"]
        figures["stage_one_doublet_zero_khz"] = zero / 1e3
        figures["stage_one_doublet_pole_khz"] = pole / 1e3
    for name, error in errors.items():
        figures[f"fit_{name}_error_db"] = error
    write_curves(folder, psrr, tied, regulator, noise_frequency, noise_total)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, fit.FitError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
