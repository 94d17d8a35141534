import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import equations  # noqa: E402


@pytest.fixture(scope="module")
def values():
    return equations.coefficients()


def ladder(frequency):
    """Output over input current of the LC prototype, through the bilinear map."""
    elements = equations.ELEMENTS
    angle = 2 * np.pi * frequency * equations.PHASE_S
    s = 1j * 2 / equations.phase_interval() * np.tan(angle / 2)
    branch = s * elements["C2"] + 1 / (s * elements["L2"])
    admittance = np.array([
        [1 / elements["R1"] + s * elements["C1"] + branch, -branch],
        [-branch, 1 / elements["R3"] + s * elements["C3"] + branch],
    ])
    voltages = np.linalg.solve(admittance, np.array([1.0, 0.0]))
    return voltages[1] / elements["R3"]


# COEFFICIENTS
def test_coefficients(values):
    assert values["a1"] == pytest.approx(26.66, abs=0.01)
    assert values["a3"] == pytest.approx(26.66, abs=0.01)
    assert values["aL"] == pytest.approx(10.20, abs=0.01)
    assert values["b13"] == pytest.approx(4.095, abs=0.001)
    assert values["b31"] == values["b13"]
    assert values["g1"] == values["g3"] == 1.0
    assert equations.clock_period() == pytest.approx(0.3142, abs=1e-4)
    assert equations.phase_interval() == pytest.approx(0.1571, abs=1e-4)


# FREQUENCY RESPONSE
def test_dc_gain_and_sign(values):
    dc = equations.response(0.0, values)
    assert dc.real > 0
    assert abs(dc.imag) < 1e-12
    assert 20 * np.log10(abs(dc)) == pytest.approx(-6.02, abs=0.005)


def test_passband_droop(values):
    droop = 20 * np.log10(abs(equations.response(25e3, values) / equations.response(0.0, values)))
    assert droop == pytest.approx(-0.98, abs=0.01)


def test_notch(values):
    assert equations.notch_frequency(values) == pytest.approx(97.7e3, abs=50)
    assert abs(equations.response(97.708e3, values)) < 1e-3


def test_stopband_minimum(values):
    worst, attenuation = equations.stopband_worst(values)
    assert attenuation == pytest.approx(30.0, abs=0.05)
    assert 150e3 < worst < 165e3


def test_slowest_pole(values):
    assert equations.slowest_time_constant(values) * 1e6 == pytest.approx(15.4, abs=0.1)
    assert np.abs(equations.poles(values)).max() < 1


@pytest.mark.parametrize("frequency", [1e3, 25e3, 50e3, 97e3, 158e3, 400e3])
def test_matches_ladder_prototype(values, frequency):
    assert equations.response(frequency, values) == pytest.approx(ladder(frequency), rel=1e-9)


def test_signal_peaks(values):
    memory, unit = equations.signal_peaks(values)
    assert memory == pytest.approx([8.6, 6.4, 6.7], abs=0.05)
    assert unit[1] == pytest.approx(0.63, abs=0.005)


# TIME DOMAIN
@pytest.mark.parametrize("frequency", [25e3, 150e3])
def test_simulation_matches_response(values, frequency):
    phases = np.arange(4000)
    source = np.cos(2 * np.pi * frequency * phases * equations.PHASE_S)
    output = equations.simulate(source, values)
    measured = equations.tone_gain(output, frequency, periods=30)
    assert measured == pytest.approx(equations.response(frequency, values), rel=1e-6)


def test_simulation_dc(values):
    output = equations.simulate(np.ones(2000), values)
    assert output[-1] == pytest.approx(0.5, rel=1e-9)


def test_gain_error_moves_response(values):
    output = equations.simulate(np.ones(2000), values, errors={"gout": 0.01})
    assert output[-1] == pytest.approx(0.505, rel=1e-9)
    swapped = equations.simulate(np.ones(2000), values, errors={"a1": 0.01}, swap=True)
    assert np.all(np.isfinite(swapped))
    with pytest.raises(KeyError):
        equations.simulate(np.ones(4), values, errors={"c9": 0.01})


# POLARITY
@pytest.mark.parametrize("name", ["t12", "t21", "t23", "t32", "gout", "gin"])
def test_polarity_error_is_seen(values, name):
    wrong = dict(values)
    wrong[name] = -wrong[name]
    try:
        low = equations.response(10.0, wrong)
    except np.linalg.LinAlgError:
        return
    assert abs(low) > 10 or low.real < 0

    output = equations.simulate(np.ones(2000), wrong)
    assert not abs(output[-1] - 0.5) < 0.05


@pytest.mark.parametrize("names", [("b13",), ("b31",), ("b13", "b31")])
def test_coupling_polarity_error_is_seen(values, names):
    wrong = dict(values)
    for name in names:
        wrong[name] = -wrong[name]
    droop = 20 * np.log10(abs(equations.response(25e3, wrong) / equations.response(0.0, wrong)))
    _, attenuation = equations.stopband_worst(wrong)
    assert abs(droop + 0.98) > 0.5 or attenuation < 25
