import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ldo_tools.measure import MeasureError
from ldo_tools.wrdata import read_complex
from model import bench, equations, fit, injection, ngspice, sweep

CASES = Path(__file__).parent / "cases"
BENCHES = Path(__file__).parent.parent / "benches"


def case(name):
    return json.loads((CASES / name).read_text())


def quiet_regulator(**changes):
    """Parameters with every path and the loop at zero, to switch on one at a time."""
    params = {
        "beta": 1.0, "beta_zeros_hz": (), "beta_poles_hz": (),
        "a1": 0.0, "a1_zeros_hz": (), "a1_poles_hz": (),
        "a2": 1.0, "a2_zeros_hz": (), "a2_poles_hz": (),
        "s1": 0.0, "s1_zeros_hz": (), "s1_poles_hz": (),
        "a_mirror": 1.0, "a_mirror_zeros_hz": (), "a_mirror_poles_hz": (),
        "k": 1.0, "k_zeros_hz": (), "k_poles_hz": (),
        "r": 0.0, "r_zeros_hz": (), "r_poles_hz": (),
        "f_in": 0.0, "f_in_zeros_hz": (), "f_in_poles_hz": (),
        "gm": 1.0, "gds": 0.0, "gmb": 0.0,
        "r_divider": math.inf, "g_load": 0.0, "c_out": 0.0,
    }
    params.update(changes)
    return params


# loop

def test_single_pole_crossover_and_phase():
    known = case("model_single_pole.json")
    params = quiet_regulator(a1=known["dc_gain"], a1_poles_hz=(known["pole_hz"],), g_load=1.0)
    frequency = np.logspace(1, 8, 701)
    loop = equations.loop_gain(equations.laplace(frequency), params, esr=0.0)
    crossover, margin = equations.crossover(frequency, loop)
    assert crossover == pytest.approx(known["crossover_hz"], rel=1e-3)
    assert margin == pytest.approx(known["phase_margin_deg"], abs=0.05)


def test_loop_that_never_crosses_one_raises():
    params = quiet_regulator(a1=0.5, g_load=1.0)
    frequency = np.logspace(1, 7, 61)
    loop = equations.loop_gain(equations.laplace(frequency), params, esr=0.0)
    with pytest.raises(ValueError):
        equations.crossover(frequency, loop)


# supply rejection

@pytest.mark.parametrize("known", case("model_two_path.json")["cases"], ids=lambda known: known["name"])
def test_two_path_rejection_and_shares(known):
    conductance = case("model_two_path.json")["output_conductance"]
    params = quiet_regulator(gds=known["gds"], gmb=known["gmb"], k=known["k"],
                             g_load=conductance - known["gds"], a1=known["loop_gain"] * conductance)
    s = equations.laplace(np.array([1e3]))
    assert equations.psrr_db(s, params, esr=0.0)[0] == pytest.approx(known["psrr_db"], abs=1e-3)
    shares = equations.path_shares_db(s, params)
    assert shares["gds"][0] == pytest.approx(known["share_gds_db"], abs=1e-3)
    assert shares["well"][0] == pytest.approx(known["share_well_db"], abs=1e-3)


def test_feedforward_share_is_the_difference_to_a_tied_well():
    params = quiet_regulator(gds=0.003, gmb=0.001, k=2.0, g_load=0.007)
    s = equations.laplace(np.array([1e3]))
    tied = equations.psrr_db(s, equations.without_feedforward(params), esr=0.0)[0]
    assert tied == pytest.approx(-20 * math.log10(0.3), abs=1e-3)
    assert equations.psrr_db(s, params, esr=0.0)[0] - tied == pytest.approx(20 * math.log10(1.5), abs=1e-3)


# noise

def test_white_and_flicker_noise_integral():
    known = case("model_noise.json")
    frequency = np.logspace(0, 6, 61)
    density = np.sqrt(known["white_v_rthz"] ** 2 + known["flicker_v_rthz_at_1hz"] ** 2 / frequency)
    rms = equations.integrated_noise(frequency, density, known["low_hz"], known["high_hz"])
    assert rms == pytest.approx(known["rms_v"], rel=5e-3)


def test_noise_outside_the_simulated_band_raises():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(ValueError):
        equations.integrated_noise(frequency, np.full(31, 1e-7), 10.0, 1e5)


def test_input_noise_reaches_the_output_over_beta_in_a_strong_loop():
    params = quiet_regulator(beta=0.8, a1=1e6, g_load=1.0)
    s = equations.laplace(np.array([10.0]))
    density = equations.output_noise(s, params, 0.0, {"amplifier": np.array([100e-9])})
    assert density["amplifier"][0] == pytest.approx(125e-9, rel=1e-4)


# DC accuracy

def test_output_spread_from_offset_and_ratio():
    assert equations.nominal_output(1.0, -0.003, 5 / 6) == pytest.approx(1.1964)
    sigma = equations.output_sigma(1.0, 0.8, offset_sigma=0.8e-3, beta_sigma=0.64e-3)
    assert sigma == pytest.approx(math.hypot(1e-3, 1e-3), rel=1e-9)


# fits

def test_fit_of_a_recorded_stage():
    frequency, (response,) = read_complex(CASES / "model_block_stage_ac.txt", 1)
    gain, zeros, poles = fit.rational(frequency, response, 0, 1)
    assert gain == pytest.approx(-100.0, rel=1e-4)
    assert zeros == ()
    assert poles[0] == pytest.approx(1 / (2 * math.pi * 100e3 * 10e-12), rel=1e-4)


def test_fit_finds_a_zero_and_two_poles():
    frequency = np.logspace(1, 7, 61)
    s = equations.laplace(frequency)
    response = equations.pole_zero(s, 30.0, (2e6,), (3e3, 400e3))
    gain, zeros, poles = fit.rational(frequency, response, 1, 2)
    assert gain == pytest.approx(30.0, rel=1e-6)
    assert zeros[0] == pytest.approx(2e6, rel=1e-4)
    assert poles == pytest.approx((3e3, 400e3), rel=1e-4)


def test_spare_pole_frees_a_fit_that_settles_poorly():
    # the well gain of the driver at slow, 2.5 V, as the model bench recorded it
    frequency, (response,) = read_complex(CASES / "model_well_gain_slow.txt", 1)
    assert fit.fit_error_db(frequency, response, *fit.rational(frequency, response, 3, 3)) > 1.0
    (gain, zeros, poles), error = fit.best_rational(frequency, response, 3, 3)
    assert error < 0.05
    assert len(poles) == 4
    assert gain == pytest.approx(1.0, abs=1e-3)
    fitted = equations.pole_zero(equations.laplace(np.array([100e3])), gain, zeros, poles)[0]
    assert abs(fitted) == pytest.approx(1.323, abs=0.005)


def test_least_order_kept_when_it_fits():
    frequency = np.logspace(1, 7, 61)
    response = equations.pole_zero(equations.laplace(frequency), -2.0, (5e6,), (40e3,))
    (gain, zeros, poles), error = fit.best_rational(frequency, response, 1, 1)
    assert (gain, len(poles)) == (pytest.approx(-2.0, rel=1e-6), 1)
    assert poles[0] == pytest.approx(40e3, rel=1e-6)
    response[7] = np.nan
    with pytest.raises(fit.FitError):
        fit.best_rational(frequency, response, 1, 1)


def test_pass_conductances_from_drain_transfers():
    frequency = np.logspace(1, 5, 5)
    ones = np.ones(5)
    result = fit.pass_conductances(frequency, -0.05 * ones, -0.02 * ones, -0.0004 * ones)
    assert result == pytest.approx({"gm": 0.05, "gmb": 0.02, "gds": 0.0004})


def test_value_on_a_swept_line():
    vin = np.arange(1.6, 3.3001, 0.05)
    fb = 0.999 + 1e-4 * (vin - 1.6)
    assert fit.on_line(vin, fb, 2.5) == pytest.approx(0.999 + 0.9e-4, abs=1e-12)
    assert fit.on_line(vin[::-1], fb[::-1], 2.52) == pytest.approx(0.999 + 0.92e-4, abs=1e-12)
    assert fit.on_line(vin, fb, 3.3) == pytest.approx(0.999 + 1.7e-4, abs=1e-12)


@pytest.mark.parametrize("scale, values, point", [
    ([1.6, 2.5, 3.3], [1.0, 1.0, 1.0], 3.4),
    ([1.6, 2.5, 3.3], [1.0, np.nan, 1.0], 2.0),
    ([1.6, 2.5, 2.5], [1.0, 1.0, 1.0], 2.0),
    ([1.6, 2.5], [1.0], 2.0),
])
def test_value_off_or_on_a_garbled_line_raises(scale, values, point):
    with pytest.raises(fit.FitError):
        fit.on_line(scale, values, point)


def test_divider_transfers_with_a_capacitor_holding_vout():
    beta, coupling, leak = 0.8, 5e-4j, 3e-5
    # VOUT moves by leak on the VIN run and by 1 + leak on its own
    fb_vout, vout_vout = beta * (1 + leak), 1 + leak
    fb_vin, vout_vin = coupling + beta * leak, leak
    per_vout, per_vin = bench.held_transfers(fb_vout, vout_vout, fb_vin, vout_vin)
    assert per_vout == pytest.approx(beta, rel=1e-12)
    assert per_vin == pytest.approx(coupling, rel=1e-9)


def test_block_decks_must_land_on_the_core_output():
    bench.check_operating_point("ea", 1.1990, 1.1985)
    with pytest.raises(ngspice.SimulationError):
        bench.check_operating_point("ea", 1.1990, 1.1960)
    with pytest.raises(ngspice.SimulationError):
        bench.check_operating_point("ea", math.nan, 1.1960)


def test_nodeset_names_every_core_node_once():
    core = {node: 0.5 + index / 100 for index, node in enumerate(bench.CORE_NODES)}
    line = bench.nodeset(core)
    assert line.startswith(".nodeset v(vout)=0.5 v(fb)=0.51 v(gate)=0.52 ")
    assert line.count("=") == len(bench.CORE_NODES)
    deeper = bench.nodeset(core, bench.REGULATOR_NODES, {"xdut.xcore.nw": 2.5})
    assert " v(xdut.gate)=0.52 " in deeper and " v(xdut.xcore.xea.v1)=0.55 " in deeper
    assert deeper.endswith(" v(xdut.xcore.nw)=2.5")
    del core["xea.dn"]
    with pytest.raises(ngspice.SimulationError):
        bench.nodeset(core)


def test_a_fit_that_misses_its_block_fails_the_bench():
    bench.check_fits({"a1": 0.02, "r": 0.9})
    with pytest.raises(fit.FitError, match="r by 46"):
        bench.check_fits({"a1": 0.02, "r": 46.5})
    with pytest.raises(fit.FitError):
        bench.check_fits({"a1": math.nan})


# missing or garbled inputs

@pytest.mark.parametrize("name", ["model_block_stage_garbled.txt", "model_block_stage_truncated.txt",
                                  "model_block_stage_missing.txt"])
def test_bad_recorded_output_raises(name):
    with pytest.raises(MeasureError):
        read_complex(CASES / name, 1)


def test_garbled_printed_value_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(["gate_v = 1.2.3"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(["op1.gate_v = nan"])


def test_missing_printed_value_raises():
    values = ngspice.printed(["Circuit: model ea", "op1.gate_v = 1.503e+00", "drain_a = 1.0e-02"])
    assert ngspice.one(values, "gate_v") == pytest.approx(1.503)
    with pytest.raises(ngspice.SimulationError):
        ngspice.one(values, "v1_v")


def test_template_with_a_value_left_out_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.fill("pass.sp", {"HEADER": "h", "NETLIST": "n", "VIN": 2.5})


def test_bench_outside_signoff_raises(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError):
        bench.environment()


# sweep table

def sweep_tree(root, runs):
    for name, files in runs.items():
        folder = root / name.split("_")[0] / "spec" / "model" / name
        folder.mkdir(parents=True)
        for target, source in files.items():
            text = source if "\n" in source else (CASES / source).read_text()
            (folder / target).write_text(text)


def test_sweep_lists_clean_failed_and_missing_points(tmp_path):
    sweep_tree(tmp_path, {
        "tt_iload_0.01_vdd_2.5": {"psrr_model.txt": "model_sweep_psrr.txt", "command.log": "model_sweep_command.log"},
        "tt_iload_0.001_vdd_2.5": {"command.log": "model_sweep_failed.log"},
    })
    rows = {(row["corner"], row["vin"], row["load"]): row for row in sweep.collect(tmp_path)}
    assert len(rows) == 27
    clean = rows[("tt", 2.5, 0.01)]
    assert clean["status"] == "ok"
    assert clean[100e3] == pytest.approx((49.9784, 50.2284), abs=1e-3)
    assert clean["worst"] == pytest.approx(0.5, abs=1e-3)
    assert rows[("tt", 2.5, 0.001)]["status"] == "failed: model: /tmp/run/ea_dc.sp: Error: no such vector v(fb)"
    assert sum(row["status"] == "not run" for row in rows.values()) == 25


def test_sweep_flags_a_transient_operating_point(tmp_path):
    log = (CASES / "model_sweep_command.log").read_text().replace("transient = 0", "transient = 1")
    sweep_tree(tmp_path, {"fast_iload_0.0001_vdd_1.6": {"psrr_model.txt": "model_sweep_psrr.txt", "command.log": log}})
    rows = {(row["corner"], row["vin"], row["load"]): row for row in sweep.collect(tmp_path)}
    assert rows[("fast", 1.6, 1e-4)]["status"] == "ok, regulator operating point by transient"


def test_sweep_refuses_a_curve_with_another_header(tmp_path):
    curve = (CASES / "model_sweep_psrr.txt").read_text().replace("transistor_db", "regulator_db")
    sweep_tree(tmp_path, {"slow_iload_0.01_vdd_1.6": {"psrr_model.txt": curve, "command.log": "model_sweep_command.log"}})
    rows = {(row["corner"], row["vin"], row["load"]): row for row in sweep.collect(tmp_path)}
    assert rows[("slow", 1.6, 0.01)]["status"].startswith("failed:")
    assert "header" in rows[("slow", 1.6, 0.01)]["status"]


def test_sweep_document_names_its_command_and_fails_on_missing_points(tmp_path):
    sweep_tree(tmp_path, {
        "tt_iload_0.01_vdd_2.5": {"psrr_model.txt": "model_sweep_psrr.txt", "command.log": "model_sweep_command.log"},
    })
    target = tmp_path / "psrr_sweep.rst"
    assert sweep.main([str(tmp_path), str(target)]) == 1
    text = target.read_text()
    assert text.splitlines()[0].startswith(".. Typed out by ``make psrr-sweep``")
    assert text.count("- not run\n") == 26


# cancelling well gain

def test_cancelling_k_of_two_paths():
    params = quiet_regulator(gds=0.003, gmb=0.001, g_load=0.007)
    s = equations.laplace(np.array([100e3]))
    k_cancel = complex(equations.cancelling_k(s, params)[0])
    assert k_cancel == pytest.approx(4.0, abs=1e-9)
    cancelled = dict(params, k=k_cancel.real)
    assert abs(equations.supply_gain(s, cancelled, esr=0.0)[0]) < 1e-12


def test_cancelling_k_follows_the_mirror_path():
    # gm (1 - 0.9) = 0.005 and gds 0.003 leak, so 1 + 0.008 / 0.002
    params = quiet_regulator(gm=0.05, a_mirror=0.9, gds=0.003, gmb=0.002, g_load=0.007)
    s = equations.laplace(np.array([100e3]))
    assert complex(equations.cancelling_k(s, params)[0]) == pytest.approx(5.0, abs=1e-9)


def test_cancelling_k_without_body_effect_raises():
    params = quiet_regulator(gds=0.003, gmb=0.0, g_load=0.007)
    with pytest.raises(ValueError):
        equations.cancelling_k(equations.laplace(np.array([100e3])), params)


# stage one with a shaped gain

SHAPED_FREQUENCY = np.logspace(1, 7, 61)


def test_stage_one_doublet_is_found():
    s = equations.laplace(SHAPED_FREQUENCY)
    response = equations.pole_zero(s, -3000.0, (10e3, 3e6), (1e3, 2e6, 20e6))
    gain, zeros, poles, error, pair = fit.shaped_stage(SHAPED_FREQUENCY, response, 1, 2)
    assert gain == pytest.approx(-3000.0, rel=1e-6)
    assert pair == pytest.approx((10e3, 1e3), rel=1e-4)
    assert poles == pytest.approx((1e3, 2e6, 20e6), rel=1e-4)
    assert error < 1e-3


def test_stage_one_doublet_keeps_its_order():
    # gain rising from DC: the zero lies below the pole
    s = equations.laplace(SHAPED_FREQUENCY)
    response = equations.pole_zero(s, -100.0, (1e3, 3e6), (10e3, 2e6, 20e6))
    *_, pair = fit.shaped_stage(SHAPED_FREQUENCY, response, 1, 2)
    assert pair == pytest.approx((1e3, 10e3), rel=1e-4)


def test_flat_stage_one_falls_back_to_one_pole():
    s = equations.laplace(SHAPED_FREQUENCY)
    response = equations.pole_zero(s, -37.0, (60e6,), (2e6, 20e6))
    gain, zeros, poles, error, pair = fit.shaped_stage(SHAPED_FREQUENCY, response, 1, 2)
    assert pair is None
    assert len(zeros) == 1 and len(poles) == 2
    assert poles == pytest.approx((2e6, 20e6), rel=1e-4)


def test_shaped_fit_stores_its_parameters():
    s = equations.laplace(SHAPED_FREQUENCY)
    response = equations.pole_zero(s, -3000.0, (10e3, 3e6), (1e3, 2e6, 20e6))
    params = {}
    error, pair = fit.shaped_response(params, "a1", SHAPED_FREQUENCY, response, 1, 2)
    fitted = equations.stage_one(s, params)
    assert np.max(np.abs(fitted / response - 1)) < 1e-4
    assert pair == pytest.approx((10e3, 1e3), rel=1e-4)


@pytest.mark.parametrize("zeros, poles", [
    ((complex(1e3, 5e2), complex(1e3, -5e2)), (2e3, 1e6)),
    ((-10e3,), (1e3, 1e6)),
    ((1.1e3,), (1e3, 1e6)),
    ((10e3,), (complex(1e3, 5e2), complex(1e3, -5e2))),
])
def test_no_doublet_from_complex_right_half_or_close_pairs(zeros, poles):
    assert fit.doublet(zeros, poles) is None


def test_garbled_stage_response_raises():
    s = equations.laplace(SHAPED_FREQUENCY)
    response = equations.pole_zero(s, -3000.0, (10e3,), (1e3, 2e6))
    response[20] = np.nan
    with pytest.raises(fit.FitError):
        fit.shaped_stage(SHAPED_FREQUENCY, response, 1, 2)
    with pytest.raises(fit.FitError):
        fit.shaped_stage(SHAPED_FREQUENCY[:4], response[:4], 1, 2)


# the benches' own measures on stand-in circuits

def run_bench_control(bench, circuit, folder):
    """The bench's control block on a circuit of plain sources, and what it printed."""
    text = (BENCHES / f"{bench}.sp").read_text()
    start = text.index(".control")
    control = text[start:text.index(".endc", start) + len(".endc")]
    deck = folder / f"{bench}.sp"
    deck.write_text(f"{bench} on a stand-in circuit\n{circuit}\n{control}\n.end\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, ngspice.printed(result.stdout.splitlines())


STARTUP_CIRCUIT = """
vvin vin 0 pwl(0 0 100u 2.5 200u 2.5 300u 0 320u 0)
rin vin 0 1k
vvout vout 0 pwl({vout})
.subckt core vin
rnw vin nw 1
rload nw 0 1meg
.ends
.subckt dut vin
xcore vin core
.ends
xdut vin dut
"""


@pytest.mark.parametrize("bench, vout, settle_us", [
    # overshoot to 1.3 V, back to 1.2 V: inside 1.224 V from 72.8 us after the start
    ("startup", "0 0 50u 1.3 80u 1.2 320u 1.2", 72.8),
    ("inrush_vref", "0 0 20u 0 100u 1.3 130u 1.2 320u 1.2", 102.8),
    ("inrush_bias", "0 0 160u 0 200u 1.3 230u 1.2 460u 1.2", 62.8),
    # from below: 1.176 V is reached 35.2 us after the start and never left
    ("inrush_vref", "0 0 20u 0 60u 1.2 320u 1.2", 39.2),
])
def test_settling_time_from_the_last_arrival(bench, vout, settle_us, tmp_path):
    _, values = run_bench_control(bench, STARTUP_CIRCUIT.format(vout=vout), tmp_path)
    assert ngspice.one(values, "settle_2pct_us") == pytest.approx(settle_us, abs=0.05)


@pytest.mark.parametrize("bench, vout", [
    ("startup", "0 0 50u 1.3 320u 1.3"),
    ("startup", "0 0 50u 1.2 150u 1.2 200u 1.1 320u 1.1"),
    ("inrush_vref", "0 0 320u 0"),
    ("inrush_bias", "0 0 160u 0 200u 1.3 460u 1.3"),
])
def test_no_settling_time_when_the_output_is_outside_the_band(bench, vout, tmp_path):
    stdout, values = run_bench_control(bench, STARTUP_CIRCUIT.format(vout=vout), tmp_path)
    assert "settle_2pct_us" not in values
    assert "does not stay within 2 %" in stdout
    # the in-rush figure of the same run still comes out, 2.5 V into 1 kOhm
    peak = values.get("inrush_ma" if bench == "startup" else "peak_ma")
    assert peak and peak[-1] == pytest.approx(2.5, rel=1e-3)


RANGE_CIRCUIT = """
vvin vin_src 0 dc 2.5 ac 1
vsense vin_src vin dc 0
* the load as a voltage: 1 V an ampere on li
iload 0 li dc 10m
rli li 0 1
* VOUT follows VIN by 1e-3 at 2.5 V and 1 mA, more at a higher input and
* load: the slope of this output in VIN is 1e-3 * VIN / 2.5 * (1 + 100 * I) / 1.1
bvout vout 0 v = {base} + 1e-3 * v(vin) * v(vin) / 5 * (1 + 100 * v(li)) / 1.1
"""


def test_rejection_over_the_range_finds_the_worst_point(tmp_path):
    _, values = run_bench_control("psrr_range", RANGE_CIRCUIT.format(base="1.2"), tmp_path)
    worst = 1e-3 * 3.3 / 2.5 * 2 / 1.1
    assert ngspice.one(values, "worst_100k_db") == pytest.approx(-20 * math.log10(worst), abs=1e-3)
    assert ngspice.one(values, "worst_vin_v") == pytest.approx(3.3)
    assert ngspice.one(values, "worst_iload_ma") == pytest.approx(10.0)


def test_rejection_over_the_range_needs_every_point(tmp_path):
    # the output leaves regulation at 1.6 V, so three points are missing
    stdout, values = run_bench_control("psrr_range", RANGE_CIRCUIT.format(base="1.0 + 0.2 * u(v(vin) - 2)"), tmp_path)
    assert "worst_100k_db" not in values
    assert "6 of 9 points and 8 of 8 walks ran" in stdout


# injection disabled on a copy of the netlist

BFF_SCHEMATIC = """.subckt ldo_bff VIN VOUT NW IBFF NB VSS
XMF DF GF VIN VIN sg13_hv_pmos w=4u l=1u ng=1 m=1
XCC1 DF NW cap_cmim w=20e-6 l=20e-6 m=1
XCC2 DF NW cap_cmim w=20e-6 l=20e-6 m=1
XCW1 CWB NW cap_cmim w=25e-6 l=25e-6 m=1
.ends
"""

BFF_EXTRACTED = """.subckt ldo_pass VIN GATE VOUT NW VSS
X1 df NW cap_cmim l=20u w=20u
.ends
.subckt ldo_bff VIN VOUT NW IBFF NB VSS
X19 df NW cap_cmim l=20u w=20u
X2 gf VSS cap_cmim l=25u w=25u
X39 NW df cap_cmim l=20u w=20u
X6 cwb NW cap_cmim l=25u w=25u
C5 df VSS 3f
.ends
"""


def test_injection_plate_and_area_from_the_schematic():
    plate, area = injection.driven_plate(BFF_SCHEMATIC)
    assert plate == "DF"
    assert area == pytest.approx(800e-12, rel=1e-9)


def test_injection_moves_only_the_coupling_plates_of_the_driver():
    patched = injection.disable_injection(BFF_EXTRACTED, "DF", 800e-12).splitlines()
    assert "X19 VIN NW cap_cmim l=20u w=20u" in patched
    assert "X39 NW VIN cap_cmim l=20u w=20u" in patched
    # the pass cell, the filter, CW and the wiring capacitance stay
    assert "X1 df NW cap_cmim l=20u w=20u" in patched
    assert "X2 gf VSS cap_cmim l=25u w=25u" in patched
    assert "X6 cwb NW cap_cmim l=25u w=25u" in patched
    assert "C5 df VSS 3f" in patched


def test_injection_fails_when_the_extraction_holds_other_capacitors():
    with pytest.raises(ngspice.SimulationError):
        injection.disable_injection(BFF_EXTRACTED, "DF", 1600e-12)
    with pytest.raises(ngspice.SimulationError):
        injection.disable_injection(BFF_EXTRACTED.replace("ldo_bff", "ldo_other"), "DF", 800e-12)


@pytest.mark.parametrize("schematic", [
    BFF_SCHEMATIC.replace("XCC", "XCK"),
    BFF_SCHEMATIC.replace("XCC2 DF NW", "XCC2 DG NW"),
    BFF_SCHEMATIC.replace("XCC1 DF NW", "XCC1 DF VOUT"),
    BFF_SCHEMATIC.replace("w=20e-6 l=20e-6", "w=20x l=20e-6"),
])
def test_injection_fails_on_a_driver_it_does_not_know(schematic):
    with pytest.raises(ngspice.SimulationError):
        injection.driven_plate(schematic)


def test_injection_rejection_from_recorded_ac(tmp_path):
    frequency = np.logspace(1, 7, 61)
    rows = [f"{f:.6e} 1 0 {f:.6e} 0.01 0" for f in frequency]
    (tmp_path / "psrr_ac.txt").write_text("\n".join(rows) + "\n")
    scale, rejection = injection.rejection(tmp_path)
    assert rejection == pytest.approx(np.full(61, 40.0))
    (tmp_path / "psrr_ac.txt").write_text("\n".join(rows[:30] + ["1e5 1 0 1e5 nan 0"]) + "\n")
    with pytest.raises(MeasureError):
        injection.rejection(tmp_path)


def test_injection_plot_reads_its_own_table(tmp_path):
    from ldo_tools import plot
    frequency = np.logspace(1, 7, 61)
    rows = ["# frequency_hz with_injection_db without_injection_db"]
    rows += [f"{f:.6e} 50.0 49.0" for f in frequency]
    table = tmp_path / "psrr_injection.txt"
    table.write_text("\n".join(rows) + "\n")
    assert plot.main(["psrr_injection", str(table), str(tmp_path / "out.png")]) == 0
    assert (tmp_path / "out.png").stat().st_size > 1000
    table.write_text("\n".join(["# frequency_hz psrr_db transistor_db"] + rows[1:]) + "\n")
    assert plot.main(["psrr_injection", str(table), str(tmp_path / "bad.png")]) == 1
