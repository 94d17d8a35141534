import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import equations  # noqa: E402
import model  # noqa: E402
import ratio_benches  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model"
FREQUENCIES = np.array([0.0, 1e3, 25e3, 50e3, 97.7e3, 158e3, 400e3])


def case_errors():
    return model.read_errors(CASE / "errors.txt")


def case_stimulus():
    return np.loadtxt(CASE / "stimulus.txt", comments="#")


def run_verilog(tmp_path, errors, stimulus, swap):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "model_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests" / "model_tb.sv"),
                    str(ROOT / "model" / "truswap_model.sv")], check=True)
    output = tmp_path / f"output_{int(swap)}.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+errors={errors}", f"+stimulus={stimulus}",
                             f"+output={output}", f"+swap={int(swap)}"], capture_output=True, text=True)
    return result, output


# SYSTEMVERILOG AGAINST PYTHON
@pytest.mark.parametrize("swap", [True, False])
def test_verilog_matches_python(tmp_path, swap):
    result, output = run_verilog(tmp_path, CASE / "errors.txt", CASE / "stimulus.txt", swap)
    assert result.returncode == 0, result.stdout + result.stderr
    verilog = np.loadtxt(output)
    python = model.simulate(case_stimulus(), case_errors(), swap)
    assert len(verilog) == len(python) == 600
    assert np.abs(python).max() > 1e-7
    assert np.abs(verilog - python).max() <= 1e-9 * np.abs(python).max()


def test_case_swapping_matters():
    # the comparison case would miss a model that ignores the swap setting
    stimulus = case_stimulus()
    on, off = model.simulate(stimulus, case_errors(), True), model.simulate(stimulus, case_errors(), False)
    assert np.abs(on - off).max() > 1e-3 * np.abs(on).max()


def test_verilog_nominal_passes_dc(tmp_path):
    # default parameters and no errors: iout = 2 uA + iin at DC
    errors = tmp_path / "errors.txt"
    errors.write_text("# nominal\n")
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0.5e-6\n" * 400)
    result, output = run_verilog(tmp_path, errors, stimulus, True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert np.loadtxt(output)[-1] == pytest.approx(0.5e-6, rel=1e-6)


@pytest.mark.parametrize("text", ["memory 1 0\n", "memory 4 0 0.01\n", "pair 1 2 0.01\n", "wire 1 0 0.01\n", "input x\n"])
def test_verilog_refuses_garbled_errors(tmp_path, text):
    errors = tmp_path / "errors.txt"
    errors.write_text(text)
    result, _ = run_verilog(tmp_path, errors, CASE / "stimulus.txt", True)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    with pytest.raises(model.ModelError):
        model.read_errors(errors)


def test_verilog_refuses_missing_and_garbled_stimulus(tmp_path):
    result, _ = run_verilog(tmp_path, CASE / "errors.txt", tmp_path / "missing.txt", True)
    assert result.returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-7\n2e-7 three\n")
    result, _ = run_verilog(tmp_path, CASE / "errors.txt", garbled, True)
    assert result.returncode != 0
    with pytest.raises(model.ModelError):
        model.read_errors(tmp_path / "missing.txt")


# NOMINAL FILTER
def test_nominal_matches_equations():
    values = equations.coefficients()
    for frequency in FREQUENCIES:
        expected = model.OUTPUT_GAIN * equations.response(frequency, values)
        assert model.response(frequency) == pytest.approx(expected, rel=1e-9, abs=1e-12)
    stimulus = case_stimulus()
    expected = model.OUTPUT_GAIN * equations.simulate(stimulus, values)
    for swap in (True, False):
        assert np.abs(model.simulate(stimulus, None, swap) - expected).max() < 1e-9 * np.abs(expected).max()


def test_known_gains():
    # DC 0 dB and positive, the ideal droop at 25 kHz, the input and output gains as factors
    assert model.response(0.0) == pytest.approx(1.0, abs=1e-12)
    assert model.response_db(25e3) == pytest.approx(-0.98, abs=0.01)
    errors = model.nominal()
    errors.input = np.array(0.1)
    errors.output = np.array(-0.2)
    assert model.response(0.0, errors) == pytest.approx(1.1 * 0.8, rel=1e-12)
    step = model.simulate(np.full(400, 1e-6), errors)
    assert step[-1] == pytest.approx(0.88e-6, rel=1e-6)


@pytest.mark.parametrize("swap", [True, False])
def test_lifted_response_matches_time_domain(swap):
    errors = case_errors()
    for frequency in (5e3, 25e3):
        count = 40000
        tone = np.cos(2 * np.pi * frequency * np.arange(count) * model.PHASE_S)
        output = model.simulate(tone, errors, swap)
        measured = equations.tone_gain(output, frequency, 10)
        assert measured == pytest.approx(model.response(frequency, errors, swap), rel=1e-6)


@pytest.mark.parametrize("node, groups", [
    (1, ("memory", "pair", "switched")),
    (2, ("memory", "pair", "switched", "cross")),
])
def test_common_error_of_a_node_cancels(node, groups):
    # every sink of node 2 (or 3) a few percent strong leaves the response alone, so each
    # term sits in its own node's equation with the right sign
    errors = model.nominal()
    for group in groups:
        getattr(errors, group)[node, :] = 0.04
    for swap in (True, False):
        assert model.response(FREQUENCIES, errors, swap) == pytest.approx(model.response(FREQUENCIES), rel=1e-9, abs=1e-12)


def test_common_error_of_node_1_scales_the_input():
    errors = model.nominal()
    for group in ("memory", "pair", "switched", "cross"):
        getattr(errors, group)[0, :] = 0.04
    assert model.response(FREQUENCIES, errors) == pytest.approx(model.response(FREQUENCIES) / 1.04, rel=1e-9, abs=1e-12)


def test_swapping_moves_inverter_mismatch_out_of_the_passband():
    frequencies = np.array([0.0, 25e3, 50e3])
    errors = model.nominal()
    errors.inverter[1, 0] = 0.05
    shift = {}
    for swap in (True, False):
        shift[swap] = model.response_db(frequencies, errors, swap) - model.response_db(frequencies, None, swap)
    assert abs(shift[False][2] - shift[False][0]) > 0.05
    assert abs(shift[True][2] - shift[True][0]) < 0.1 * abs(shift[False][2] - shift[False][0])


def test_held_sample_loss_known_answer():
    # every memory returning 0.2 % less than it wrote: 25 kHz gain 0.20 dB down, ripple 1.21 dB
    errors = model.nominal()
    errors.hold[:, :] = -0.002
    assert model.response_db(25e3, errors) - model.response_db(25e3) == pytest.approx(-0.20, abs=0.01)
    gains = model.response_db(np.linspace(0, 50e3, 501), errors)
    assert gains.max() - gains.min() == pytest.approx(1.21, abs=0.01)


def test_gate_residue_acts_only_with_swapping():
    frequencies = np.array([0.0, 25e3, 50e3])
    errors = model.nominal()
    errors.gate[1, :] = 0.02
    assert model.response_db(frequencies, errors, False) == pytest.approx(model.response_db(frequencies, None, False), abs=1e-12)
    shift = model.response_db(frequencies, errors, True) - model.response_db(frequencies, None, True)
    assert abs(shift[2] - shift[0]) > 0.1


# STATISTICS
def test_deviation_of_flat_errors_is_zero():
    draws = model.Errors(input=np.array([0.0, 0.1, -0.2]), output=np.array([0.05, 0.0, 0.3]))
    assert model.deviation_3sigma(draws, model.nominal(), True) == pytest.approx(0.0, abs=1e-9)


def test_deviation_known_answer():
    # two draws, node 2's memory pair 1 % strong and 1 % weak: mean near zero, sigma the shift
    draws = model.Errors(memory=np.zeros((2, 3, 2)))
    draws.memory[0, 1, :] = 0.01
    draws.memory[1, 1, :] = -0.01
    shift = model.deviation(draws, model.nominal(), True)
    expected = np.abs(shift.mean(axis=0)) + 3 * shift.std(axis=0, ddof=1)
    assert model.deviation_3sigma(draws, model.nominal(), True) == pytest.approx(expected.max())
    assert 0.01 < np.abs(shift).max() < 1.0


def test_draws_spread_by_unit_count():
    units = {group: np.full((3, 2), 4.0) for group in ("memory", "inverter", "pair", "cross")}
    units["switched"] = np.full((3, 4), 1.0)
    draws = model.draw(model.nominal(), 0.04, units, 20000, 1)
    assert draws.memory.std() == pytest.approx(0.02, rel=0.02)
    assert draws.switched.std() == pytest.approx(0.04, rel=0.02)
    assert abs(draws.pair.mean()) < 1e-3


def test_group_shares_bound_the_whole_draw():
    units = {group: np.full((3, 2), 4.0) for group in ("memory", "inverter", "pair", "cross")}
    units["switched"] = np.full((3, 4), 1.0)
    reference = model.nominal()
    shares = model.group_shares(reference, 0.02, units, 0.0005, 2000, 1)
    assert len(shares) == 6 * 3
    # swapping moves the inverters' first-order mismatch to the image
    off = model.group_shares(reference, 0.02, units, 0.0005, 2000, 1, swap=False)
    assert shares["inverter", 1] < 0.1 * off["inverter", 1]
    # the held-sample group alone at no spread gives no deviation
    assert model.group_shares(reference, 0.02, units, 0.0, 500, 1)["hold", 2] == pytest.approx(0.0, abs=1e-9)
    whole = model.draw(reference, 0.02, units, 2000, 2)
    whole.hold = np.random.default_rng(2).standard_normal(whole.hold.shape) * 0.0005
    total = model.deviation_3sigma(whole, reference, True)
    # variances add at each frequency, and each group peaks at its own frequency: the shares'
    # sum in power bounds the whole from above, and the largest share from below
    assert max(shares.values()) < total < 1.05 * math.sqrt(sum(value ** 2 for value in shares.values()))


def test_shares_command_prints_every_group_of_every_node():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model.py"), "--shares", "1.3", "0.02", "--draws", "300"],
                            capture_output=True, text=True, check=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("share_")]
    assert len(lines) == 2 * 6 * 3
    assert all(math.isfinite(float(line.split("=")[1])) for line in lines)


# RATIO-DECK FIGURES
def test_deck_ratios_read_unit_counts():
    text = (ROOT / "benches" / "ratio_node_end.sp").read_text()
    ratios = model.deck_ratios(text)
    assert ratios["memory_a_unit"] == (27, 1)
    assert ratios["swapped_far"] == (2, 10)
    assert ratios["cross_b"] == (4, 27)
    assert len(ratios) == 13
    with pytest.raises(model.ModelError):
        model.deck_ratios("* no ratios here\n")


def test_pooled_unit_sigma_known_answer():
    ratios = {"deck": {"one": (1, 1), "two": (4, 4)}}
    figures = {"deck": {"one_ratio_sigma_pct": 2 * math.sqrt(2), "two_ratio_sigma_pct": 4 * math.sqrt(0.5)}}
    sigma, count = model.pooled_unit_sigma(figures, ratios)
    assert count == 2
    assert sigma == pytest.approx(math.sqrt((4 + 16) / 2))
    with pytest.raises(model.ModelError):
        model.pooled_unit_sigma({"deck": {"one_ratio_sigma_pct": 1.0}}, ratios)


def figures_of(value=0.0):
    end = {f"{name}_ratio_mean_pct": value for name in model.deck_ratios((ROOT / "benches" / "ratio_node_end.sp").read_text())}
    middle = {f"{name}_ratio_mean_pct": value for name in model.deck_ratios((ROOT / "benches" / "ratio_node_mid.sp").read_text())}
    return {"ratio_node_end": end, "ratio_node_mid": middle}


def test_errors_from_ratios():
    figures = figures_of()
    figures["ratio_node_end"]["swapped_own_ratio_mean_pct"] = 1.0
    figures["ratio_node_mid"]["memory_a_unit_ratio_mean_pct"] = -2.0
    errors = model.errors_from_ratios(figures, input_gain=0.19, output_gain=-22.0)
    assert errors.pair[0, 0] == pytest.approx(0.01)
    assert errors.pair[2, 0] == pytest.approx(0.01)
    assert errors.memory[1, 0] == pytest.approx(-0.02)
    assert errors.pair[0, 1] == pytest.approx(-0.02)  # node 2's memory is the far pair's reference
    assert errors.input == pytest.approx(-0.05)
    assert errors.output == pytest.approx(0.1)
    assert model.response(0.0, errors) == pytest.approx(0.95 * 1.1 / (1 + 0.01 * 2 / (2 * 26.66 + 2 + 2 * 4.09)), rel=0.02)


@pytest.mark.parametrize("value", [float("nan"), 500.0])
def test_errors_from_ratios_refuse_garbled_figures(value):
    figures = figures_of()
    figures["ratio_node_mid"]["switched_c_b_ratio_mean_pct"] = value
    with pytest.raises(model.ModelError):
        model.errors_from_ratios(figures)
    del figures["ratio_node_mid"]["switched_c_b_ratio_mean_pct"]
    with pytest.raises(model.ModelError):
        model.errors_from_ratios(figures)


def test_built_coefficients_follow_the_cells():
    cells = ratio_benches.read_cells(str(ROOT / "spice"))
    built = model.built_coefficients(cells)
    assert (built["a1"], built["a3"], built["aL"], built["b"]) == (27, 27, 10, 4)
    units = model.unit_counts(cells)
    assert units["switched"].tolist() == [[1] * 4] * 3
    assert units["inverter"][0].tolist() == [8, 8]
    assert units["inverter"][1].tolist() == [4, 4]


def test_draws_resample_a_pool_about_the_reference():
    reference = model.nominal()
    reference.gate[:, :] = 0.05
    pool = np.zeros((3, 4, 2))
    pool[..., 0], pool[..., 1] = 0.01, 0.03
    draws = model.draw(reference, 0.0, {"memory": np.ones((3, 2))}, 4000, 1, pools={"gate": pool})
    assert set(np.round(np.unique(draws.gate), 9)) == {0.04, 0.06}
    assert draws.gate.mean() == pytest.approx(0.05, abs=1e-3)
    assert np.all(draws.hold == 0)
    with pytest.raises(model.ModelError):
        model.draw(reference, 0.0, {"memory": np.ones((3, 2))}, 10, 1, pools={"gate": np.zeros((3, 2, 4))})
