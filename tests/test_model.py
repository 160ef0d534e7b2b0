import json
import math
from pathlib import Path

import numpy as np
import pytest

from ldo_tools.measure import MeasureError
from ldo_tools.wrdata import read_complex
from model import bench, equations, fit, ngspice, sweep

CASES = Path(__file__).parent / "cases"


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


def test_pass_conductances_from_drain_transfers():
    frequency = np.logspace(1, 5, 5)
    ones = np.ones(5)
    result = fit.pass_conductances(frequency, -0.05 * ones, -0.02 * ones, -0.0004 * ones)
    assert result == pytest.approx({"gm": 0.05, "gmb": 0.02, "gds": 0.0004})


def test_feedback_crossing_found_once():
    fb = np.linspace(0.99, 1.01, 201)
    drain = np.clip((fb - 0.997) * 5.0, 0, None)
    assert fit.crossing(fb, drain, 0.010) == pytest.approx(0.999, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.crossing(fb, drain, 1.0)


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
