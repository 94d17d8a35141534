import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import equations  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402
import swap_proof  # noqa: E402

PASSBAND_DB = 0.02


def subcircuits(text):
    blocks = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            blocks[name] = []
        elif words[:1] == [".ends"]:
            name = None
        elif name:
            blocks[name].append(line)
    return blocks


def width(lines, device):
    (line,) = [line for line in lines if line.split()[:1] == [device]]
    return float(line.split("w=")[1].split()[0])


# FILTER COPIES
def test_copies_differ_only_in_the_widened_devices():
    blocks = subcircuits(swap_proof.cells_text(ROOT / "spice"))
    assert width(blocks["node_end_wide"], "XRP") == pytest.approx(2.1)
    assert width(blocks["node_end_wide"], "XIA") == pytest.approx(2.1)
    assert width(blocks["node_end_wide"], "XRQ") == pytest.approx(2.0)
    assert width(blocks["node_end_wide"], "XIB") == pytest.approx(2.0)
    assert width(blocks["node_mid_wide"], "XIA") == pytest.approx(2.1)
    assert width(blocks["node_mid_core_wide"], "XBP2") == pytest.approx(2.1)
    assert width(blocks["node_mid_core_wide"], "XBQ1") == pytest.approx(2.0)
    assert width(blocks["node_mid_core_schematic"], "XBP1") == pytest.approx(2.0)
    changed = [a for a, b in zip(blocks["node_mid_core_schematic"], blocks["node_mid_core_wide"]) if a != b]
    assert [line.split()[0] for line in changed] == ["XBP1", "XBP2"]


def test_tops_take_their_own_nodes():
    blocks = subcircuits(swap_proof.cells_text(ROOT / "spice"))
    wide = " ".join(blocks["truswap_wide"])
    nominal = " ".join(blocks["truswap_schematic"])
    assert wide.count(" node_end_wide ") == 2 and " node_end " not in wide
    assert " node_mid_wide" in wide and " node_mid_schematic" in nominal
    assert nominal.count(" node_end ") == 2
    assert any(line.split()[-1:] == ["node_mid_core_wide"] for line in blocks["node_mid_wide"])
    assert "swap_proof_source" in blocks and "swap_proof_load" in blocks


def test_committed_copies_are_fresh():
    committed = (ROOT / swap_proof.CELLS_FILE).read_text()
    assert committed == swap_proof.cells_text(ROOT / "spice")


def test_missing_device_fails(tmp_path):
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    path = tmp_path / "spice" / "node_mid_core.sp"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("XBP1")) + "\n")
    with pytest.raises(swap_proof.ProofError):
        swap_proof.cells_text(tmp_path / "spice")


# MEASUREMENT
def ideal(scale=1.0):
    current = stimulus.read_source(ROOT / "benches" / "include" / "stimulus_swap_proof.sp")
    time, iin, iout = stimulus.ideal_wave(current, stimulus.SCHEDULES["swap_proof"]["stop"] * 1e-6)
    return np.column_stack((time, iin, time, scale * iout))


def test_ideal_filter_reads_its_analytic_gains(tmp_path):
    np.savetxt(tmp_path / "wave.txt", ideal(), fmt="%.12e")
    dc, tone = swap_proof.gains(tmp_path, "wave.txt")
    assert dc == pytest.approx(20 * math.log10(abs(equations.response(0.0, equations.coefficients()))), abs=PASSBAND_DB)
    assert tone == pytest.approx(20 * math.log10(stimulus.ideal_gain(25e3)), abs=PASSBAND_DB)


@pytest.mark.parametrize("scale", [1.01, 0.97])
def test_shift_has_its_size_and_sign(tmp_path, scale):
    np.savetxt(tmp_path / "wave_schematic.txt", ideal(), fmt="%.12e")
    np.savetxt(tmp_path / "wave_wide.txt", ideal(scale), fmt="%.12e")
    _, shifts = swap_proof.shifts_transistors(tmp_path)
    assert shifts == pytest.approx((20 * math.log10(scale),) * 2, abs=1e-6)


def test_missing_or_garbled_wave_fails(tmp_path):
    np.savetxt(tmp_path / "wave_schematic.txt", ideal(), fmt="%.12e")
    with pytest.raises(spectrum.MeasurementError):
        swap_proof.shifts_transistors(tmp_path)
    (tmp_path / "wave_wide.txt").write_text("0 0 0 1e-6\n1e-6 0 nan 1e-6\n")
    with pytest.raises(spectrum.MeasurementError):
        swap_proof.shifts_transistors(tmp_path)


# AGAINST THE MODEL
def test_shift_that_follows_the_swapped_model_is_told_apart(tmp_path):
    on_dc, on_tone = swap_proof.shifts_model(True)
    np.savetxt(tmp_path / "wave_schematic.txt", ideal(), fmt="%.12e")
    np.savetxt(tmp_path / "wave_wide.txt", ideal(10 ** (on_dc / 20)), fmt="%.12e")
    figures = swap_proof.figures(tmp_path)
    assert figures["swap_on_error_db"] == pytest.approx(abs(on_tone - on_dc), abs=1e-5)
    off = [swap_proof.shifts_model(False, device) for device in (0, 1)]
    assert figures["swap_off_distance_db"] == pytest.approx(min(abs(on_dc - shift) for pair in off for shift in pair), abs=1e-5)
    assert figures["swap_off_distance_db"] > 0.1


def test_unshifted_filter_reads_the_whole_swapped_prediction(tmp_path):
    np.savetxt(tmp_path / "wave_schematic.txt", ideal(), fmt="%.12e")
    np.savetxt(tmp_path / "wave_wide.txt", ideal(), fmt="%.12e")
    figures = swap_proof.figures(tmp_path)
    assert figures["dc_shift_db"] == pytest.approx(0, abs=1e-9)
    assert figures["swap_on_error_db"] == pytest.approx(max(abs(value) for value in swap_proof.shifts_model(True)))


def test_copies_leave_the_sequencer_to_the_testbench():
    blocks = subcircuits(swap_proof.cells_text(ROOT / "spice"))
    for top in ("truswap_schematic", "truswap_wide"):
        assert not any(line.split()[-1:] == ["ctrl"] for line in blocks[top])
    deck = (ROOT / "benches" / "swap_proof.sp").read_text()
    (sequencer,) = [line for line in deck.splitlines() if line.split()[-1:] == ["ctrl"]]
    ports = [line for line in swap_proof.cells_text(ROOT / "spice").splitlines() if line.startswith(".subckt truswap_wide")][0]
    assert set(ports.split()[7:]) <= set(sequencer.split()[1:-1])
