import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model  # noqa: E402
import model_bench  # noqa: E402
import ratio_benches  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402


def memory_wave(gains, offset=3e-6):
    """Piecewise-linear memory currents: each writes a tone in its phase and holds gain times it."""
    edges = np.arange(0, 92e-6, 0.5e-6)
    time = np.sort(np.concatenate((edges + 1e-9, edges + 0.49e-6)))
    columns = []
    for index, gain in enumerate(gains):
        side = index % 2
        phase = np.floor(time / 0.5e-6).astype(int)
        writing = phase % 2 == side
        written_at = np.where(writing, phase, phase - 1) * 0.5e-6
        value = 1e-6 * np.sin(2 * np.pi * 25e3 * written_at + index)
        columns.append(offset + np.where(writing, value, gain * value))
    return time, np.column_stack(columns)


def test_held_gains_known_answer():
    gains = [0.995, 1.002, 1.011, 0.989, 1.0, 0.97]
    time, currents = memory_wave(gains)
    held = model_bench.held_gains(time, currents)
    assert held.flatten() == pytest.approx(np.array(gains) - 1, abs=1e-9)


def test_held_gains_refuse_a_still_memory():
    time, currents = memory_wave([1.0] * 6)
    currents[:, 3] = 2e-6
    with pytest.raises(model_bench.BenchError, match="2b"):
        model_bench.held_gains(time, currents)


def test_ideal_filter_through_the_agreement_windows(tmp_path):
    # the record starts after the tone's own start has decayed to a few hundredths of a dB
    current = model_bench.write_stimulus(str(tmp_path))
    gain = spectrum.tone_gains(*model_bench.model_wave(current, model.nominal()), model_bench.RECORD_S, [25e3])[0]
    steady = 20 * np.log10(model.OUTPUT_GAIN * stimulus.ideal_gain(25e3))
    assert spectrum.decibels(gain) == pytest.approx(steady, abs=0.05)
    assert steady == pytest.approx(-0.985, abs=0.005)


def test_model_wave_follows_the_errors(tmp_path):
    current = model_bench.write_stimulus(str(tmp_path))
    errors = model.nominal()
    errors.output = np.array(0.1)
    nominal = spectrum.tone_gains(*model_bench.model_wave(current, model.nominal()), model_bench.RECORD_S, [25e3])[0]
    scaled = spectrum.tone_gains(*model_bench.model_wave(current, errors), model_bench.RECORD_S, [25e3])[0]
    assert scaled / nominal == pytest.approx(1.1, rel=1e-9)


def test_read_columns(tmp_path):
    path = tmp_path / "memories.txt"
    path.write_text("0 1 0 2\n1e-6 3 1e-6 4\n")
    time, values = model_bench.read_columns(str(path), 2)
    assert values.tolist() == [[1, 2], [3, 4]]
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(str(path), 3)
    path.write_text("0 1 0 2\n1e-6 3 1e-6 nan\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(str(path), 2)
    path.write_text("0 1 0 2\n1e-6 3 x 4\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(str(path), 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(str(tmp_path / "missing.txt"), 2)


def test_systematic_decks_have_two_copies():
    cells = ratio_benches.read_cells(str(ROOT / "spice"))
    decks = model_bench.systematic_decks(cells)
    assert ratio_benches.COPIES == 16
    assert set(decks) == set(model_bench.NODE_DECKS + model_bench.MODULATOR_DECKS)
    assert sum(line.startswith("xma_xma") for line in decks["ratio_node_end"].splitlines()) == 27 * 2
    assert model.deck_ratios(decks["ratio_node_mid"]) == model.deck_ratios((ROOT / "benches" / "ratio_node_mid.sp").read_text())


def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["deviation", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_operating_point_check():
    model_bench.check_operating_point("deck", {"operating_point_faults": 0})
    for figures in ({"operating_point_faults": 2}, {}):
        with pytest.raises(model_bench.BenchError):
            model_bench.check_operating_point("deck", figures)


@pytest.mark.parametrize("line, figure", [
    ("memory_b_ratio_mean_pct = 4.16334E-15", ("memory_b_ratio_mean_pct", "4.16334E-15")),
    ("bm_16               =  4.680269e-07", ("bm_16", "4.680269e-07")),
    ("input_gain = -0.5", ("input_gain", "-0.5")),
])
def test_figure_lines(line, figure):
    assert model_bench.FIGURE.match(line).groups() == figure


def test_failure_lines():
    assert model_bench.FAILURE.match("Error: no such vector i(vs1ma)")
    assert model_bench.FAILURE.match("doAnalyses: TRAN:  Timestep too small; ...")
    assert not model_bench.FAILURE.match("Warning: vdd is not a node")


def copy_spice(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    for path in (ROOT / "spice").glob("*.sp"):
        (folder / path.name).write_text(path.read_text())
    return folder


def test_filter_netlist_senses_the_memories():
    text = model_bench.filter_netlist(str(ROOT / "spice"))
    lines = text.splitlines()
    assert lines[2].startswith(".subckt truswap_sensed vdd vss iin iout iref ph1 ph2 en ready s1ma s1mb s2ma")
    assert lines[2].endswith(" modulator_out node1_in")
    assert lines[-2] == "vnode1_in node1_in n1 0"
    assert lines[-1] == ".ends truswap_sensed"
    modulator = next(line for line in lines if line.startswith("xin ")).split()
    assert modulator[1 + model_bench.subcircuit(str(ROOT / "spice"), "input_modulator")[0].index("out")] == "modulator_out"
    node1 = next(line for line in lines if line.startswith("xn1 "))
    words = node1.split()
    ports = model_bench.subcircuit(str(ROOT / "spice"), "node_end")[0]
    assert words[1 + ports.index("sma")] == "s1ma"
    assert words[1 + ports.index("smb")] == "s1mb"
    assert words[1 + ports.index("srp")] == "vss"
    assert "dummy_width=4.61" in node1
    # the top level's order
    names = [line.split()[0] for line in lines[3:-2]]
    assert names == ["xctrl", "xbias", "xin", "xn1", "xn2", "xn3", "xout"]


def test_filter_netlist_refuses_a_changed_top_level(tmp_path):
    folder = copy_spice(tmp_path)
    path = folder / "truswap.sp"
    path.write_text(path.read_text().replace("+ vss vss vss vss vss vss vss vss node_mid", "+ n2 vss vss vss vss vss vss vss node_mid"))
    with pytest.raises(model_bench.BenchError, match="xn2"):
        model_bench.filter_netlist(str(folder))
    path.write_text("* empty\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.filter_netlist(str(folder))


def test_output_gain_known_answer():
    # node 3's memories alternate a 25 kHz sample each phase; the output is 2 uA plus
    # -20 times (i3a - i3b) / 54, settled, with a gap of 20 ns at each phase's start
    # where it falls halfway back to the quiescent current
    # steps of 0.1 ns, so the linear steps between samples take a few hundredths of a percent
    time = np.arange(0, 91e-6, 0.1e-9)
    phase = np.floor(time / 0.5e-6)
    sample = 25e-9 * np.sin(2 * np.pi * 25e3 * phase * 0.5e-6) * np.where(phase % 2 == 0, 1.0, -1.0)
    currents = np.column_stack((7e-6 + 27 * sample, 7e-6 - 27 * sample))
    settled = 2e-6 - 20 * (currents[:, 0] - currents[:, 1]) / 54
    in_gap = time - phase * 0.5e-6 < 20e-9
    output = np.where(in_gap, (settled + 2e-6) / 2, settled)
    assert model_bench.output_gain(time, settled, time, currents, 27) == pytest.approx(-20, rel=1e-3)
    # the gap takes 20 ns of 500 at half the signal, 2 % of the gain
    assert model_bench.output_gain(time, output, time, currents, 27) == pytest.approx(-20 * 0.98, rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.output_gain(time, output, time, np.full_like(currents, 7e-6), 27)


def test_input_gain_known_answer(tmp_path):
    # out = 0.4 uA + 0.19 iin in ph1 and 0.4 uA - 0.19 iin in ph2, sampled 0.48 us into each phase
    current = model_bench.write_stimulus(str(tmp_path))
    time = np.arange(0, 91e-6, 10e-9)
    sign = np.where(np.floor(time / 0.5e-6) % 2 == 0, 1.0, -1.0)
    modulator = 0.4e-6 + 0.19 * sign * current(time)
    assert model_bench.input_gain(time, modulator, current) == pytest.approx(0.19, rel=1e-3)
    assert model_bench.input_gain(time, 0.4e-6 - 0.19 * sign * current(time), current) == pytest.approx(-0.19, rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.input_gain(time, modulator, lambda t: np.zeros_like(t))


# PASSBAND WITH MISMATCH
class HeaderRunner:
    def __init__(self, folder, text):
        self.folder = str(folder)
        self.header = str(folder / "header.spice")
        (folder / "header.spice").write_text(text)


def test_nominal_header_turns_the_mismatch_off(tmp_path):
    runner = HeaderRunner(tmp_path, ".lib x\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    text = pathlib.Path(model_bench.nominal_header(runner)).read_text()
    assert ".param MC_MM_SWITCH=0\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text


@pytest.mark.parametrize("text", [".param MC_MM_SWITCH=0\n", ".lib x\n"])
def test_nominal_header_refuses_a_run_without_mismatch(tmp_path, text):
    with pytest.raises(model_bench.BenchError):
        model_bench.nominal_header(HeaderRunner(tmp_path, text))


def test_passband_deviation_discounts_dc(tmp_path, monkeypatch):
    gains = {
        "sample": {"dc_gain_db": 0.5, "gain_5k_db": 0.6, "gain_50k_db": -0.2, "ripple_db": 0.8},
        "nominal": {"dc_gain_db": 0.0, "gain_5k_db": 0.1, "gain_50k_db": 0.4, "ripple_db": 0.4},
    }
    monkeypatch.setattr(model_bench, "passband_gains", lambda runner, name, header: gains[name])
    monkeypatch.setattr(model_bench, "nominal_header", lambda runner: "nominal.spice")
    figures = model_bench.passband_deviation(HeaderRunner(tmp_path, ""))
    assert figures["deviation_5k_db"] == pytest.approx(0.0)
    assert figures["deviation_db"] == pytest.approx(-1.1)
    assert figures["deviation_tone_khz"] == 50
    assert figures["dc_gain_shift_db"] == pytest.approx(0.5)


class FigureRunner:
    def __init__(self, figures):
        self.figures = figures
        self.expected = None

    def run(self, name, text, expected=(), header=None):
        self.expected = list(expected)
        missing = [figure for figure in expected if figure not in self.figures]
        if missing:
            raise model_bench.BenchError(f"{name}: printed no {missing[0]}")
        return self.figures


def test_pools_place_end_nodes_and_node_2():
    copies = ratio_benches.COPIES
    holds = {f"{kind}_{memory}_copy{copy}_hold_error_pct": (0.1 if kind == "mid" else 0.2) + copy / 1000
             for kind in ("end", "mid") for memory in ("a", "b") for copy in range(1, copies + 1)}
    pool = model_bench.hold_pool(FigureRunner(holds))
    assert pool.shape == (3, 2, copies)
    assert pool[1, 0, 0] == pytest.approx(0.00101)
    assert pool[0, 1, 2] == pytest.approx(0.00203) and pool[2, 1, 2] == pytest.approx(0.00203)
    del holds["mid_b_copy5_hold_error_pct"]
    with pytest.raises(model_bench.BenchError):
        model_bench.hold_pool(FigureRunner(holds))


def test_gate_pool_averages_the_levels():
    import swap_gates
    figures = {"missing_measures": 0.0}
    for kind in ("end", "mid"):
        for device, phase in model_bench.GATE_ORDER:
            for level in swap_gates.LEVELS:
                for copy in range(1, ratio_benches.COPIES + 1):
                    value = 3.0 * level if (kind, device, phase) == ("mid", "q", "ph2") else 0.0
                    figures[swap_gates.figure(kind, device, phase, level, f"copy{copy}_residue_pct")] = value
    pool = model_bench.gate_pool(FigureRunner(figures))
    assert pool.shape == (3, 4, ratio_benches.COPIES)
    assert pool[1, 3] == pytest.approx(np.full(ratio_benches.COPIES, 0.03))
    assert np.all(pool[[0, 2]] == 0) and np.all(pool[1, :3] == 0)
    figures["missing_measures"] = 1.0
    with pytest.raises(model_bench.BenchError):
        model_bench.gate_pool(FigureRunner(figures))
