import math
from pathlib import Path

import numpy
import pytest
import sympy

from dufringsizer.model import ModelError, Stimulus, load_loop, simulate, spectrum, transfer
from dufringsizer.model import loop as loop_module
from dufringsizer.model.transfer import h

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "integrator1.toml"
VARIANT = ROOT / "dufringsizer" / "model" / "variants" / "second_order_4bit.toml"


@pytest.fixture(scope="module")
def loop():
    return load_loop(DESIGN)


def equal(first, second):
    return sympy.simplify(sympy.expand(first - second)) == 0


@pytest.mark.parametrize("k5", [1.0, 2.0, 1.5])
@pytest.mark.parametrize("u_instant", [-0.5, 0.0, 0.5])
def test_ntf_is_third_order_for_any_k5(loop, k5, u_instant):
    derived = transfer.check_ntf(loop.replace(k5=k5, u_instant=u_instant))
    assert equal(derived.ntf, (1 - h**2) ** 3)


def test_ntf_is_second_order_without_coupling(loop):
    assert equal(transfer.check_ntf(loop.replace(k4=0.0)).ntf, (1 - h**2) ** 2)
    assert equal(transfer.check_ntf(load_loop(VARIANT)).ntf, (1 - h**2) ** 2)


def test_stf_at_instant_n(loop):
    # k5 = 1 with u held from instant n gives an STF of exactly 1, k5 = 2 gives 1 + z^-1 - z^-2
    assert equal(transfer.derive(loop.replace(k5=1.0, u_instant=0.0)).stf, 1)
    assert equal(transfer.derive(loop.replace(k5=2.0, u_instant=0.0)).stf, 1 + h**2 - h**4)


def test_first_integrator_pairs_u_n_with_v_n_minus_1(loop):
    # o1[n] = o1[n-1] + k1 (u[n] - v[n-1]): the realisable instants of design review R5
    for k1 in (1.0, 0.5):
        derived = transfer.derive(loop.replace(k1=k1, k2=1.0 / k1))
        assert equal(derived.o1_u * (1 - h**2), k1 * (1 - h**2 * derived.stf))
        assert equal(derived.o1_q * (1 - h**2), -k1 * h**2 * derived.ntf)


@pytest.mark.parametrize("changes, message", [
    (dict(k2=1.001), "not \\(1 - z\\^-1\\)\\^3"),
    (dict(k3=2.001), "not \\(1 - z\\^-1\\)\\^3"),
    (dict(k4=1.0), "no noise-coupling order"),
    (dict(dac1_gain=32 / 31), "not \\(1 - z\\^-1\\)\\^3"),
])
def test_wrong_coefficients_fail_the_ntf_check(loop, changes, message):
    with pytest.raises(ModelError, match=message):
        transfer.check_ntf(loop.replace(**changes))


def test_text_writes_powers_of_z(loop):
    assert transfer.text(transfer.derive(loop).ntf) == "1 - 3 z^-1 + 3 z^-2 - z^-3"
    assert transfer.text(transfer.derive(loop).stf) == "1 + 2 z^-1/2 - z^-1 - 2 z^-3/2 + z^-2"
    assert transfer.text(transfer.derive(loop.replace(u_instant=0.0)).stf) == "1 + z^-1 - z^-2"
    assert transfer.text(1 / (1 - h**2)) == "(1) / (1 - z^-1)"


def test_taps_refuses_a_ratio():
    assert transfer.taps(1 - h**2) == [1.0, 0.0, -1.0]
    with pytest.raises(ModelError, match="not a polynomial"):
        transfer.taps(1 / (1 - h**2))


def predicted(taps_u, taps_q, u_half, q, start):
    output = numpy.zeros(len(q))
    for n in range(start, len(q)):
        output[n] = sum(c * u_half[2 * n + 1 - j] for j, c in enumerate(taps_u))
        output[n] += sum(c * q[n - j // 2] for j, c in enumerate(taps_q) if c)
    return output


@pytest.mark.parametrize("u_instant", [-0.5, 0.0, 0.5])
def test_simulation_equals_the_derived_transfers(loop, u_instant):
    # every transfer of this loop is a polynomial in h, so the kernel's outputs must equal
    # the input and the quantization error filtered by the sympy result, sample by sample
    trial = loop.replace(u_instant=u_instant)
    derived = transfer.derive(trial)
    result = simulate(trial, Stimulus(samples=2**11, fin_hz=400e3))
    u_half = loop_module.input_wave(trial, result.stimulus, result.fin_bin)
    start = 10
    for simulated, to_u, to_q in ((result.v, derived.stf, derived.ntf), (result.o1, derived.o1_u, derived.o1_q),
                                  (result.o2, derived.o2_u, derived.o2_q)):
        assert all(c == 0 for c in transfer.taps(to_q)[1::2])
        expected = predicted(transfer.taps(to_u), transfer.taps(to_q), u_half, result.q, start)
        assert numpy.max(numpy.abs(expected[start:] - simulated[start:])) < 1e-12


def test_qns_mismatch_breaks_the_ideal_transfer(loop):
    derived = transfer.derive(loop)
    result = simulate(loop, Stimulus(samples=2**11, fin_hz=400e3, qns_mismatch=0.05))
    u_half = loop_module.input_wave(loop, result.stimulus, result.fin_bin)
    expected = predicted(transfer.taps(derived.stf), transfer.taps(derived.ntf), u_half, result.q, 10)
    assert numpy.max(numpy.abs(expected[10:] - result.v[10:])) > 1e-5


def test_noise_spectrum_follows_ntf(loop):
    result = simulate(loop, Stimulus())
    power = spectrum.power_spectrum(result.v)
    frequency = numpy.arange(power.size) / len(result.v)
    white = (2.0 / loop.levels) ** 2 / 12.0 * 2.0 / len(result.v)
    expected = numpy.abs(transfer.derive(loop).evaluate("ntf", frequency)) ** 2 * white
    edges = numpy.geomspace(1 / 64, 0.5, 9)
    for low, high in zip(edges[:-1], edges[1:]):
        band = (frequency >= low) & (frequency < high)
        assert 10 * math.log10(power[band].sum() / expected[band].sum()) == pytest.approx(0.0, abs=1.0)
