import math
from pathlib import Path

import numpy
import pytest

from dufringsizer.model import FirstIntegrator, ModelError, Stimulus, check_loop, load_loop, simulate
from dufringsizer.model import loop as loop_module
from dufringsizer.model import spectrum

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "integrator1.toml"
CASES = ROOT / "tests" / "cases"
VARIANT = ROOT / "dufringsizer" / "model" / "variants" / "second_order_4bit.toml"

TABLE = dict(bits=5, osr=16, fs_hz=50e6, full_scale_v=1.2, k1=1.0, k2=1.0, k3=2.0, k4=2.0, k5=2.0,
             u_instant=0.5, feedback_factor=0.325)
SEEDS = (1, 2, 3, 4, 5)


@pytest.fixture(scope="module")
def loop():
    return load_loop(DESIGN)


def sndr(result):
    return spectrum.in_band(result.v, result.fin_bin, result.loop.osr)["sndr_db"]


# CONFIGURATION
def test_design_file_loop_loads(loop):
    assert loop.bits == 5 and loop.levels == 32 and loop.units == 31
    assert loop.order == 3
    assert loop.band_hz == pytest.approx(1.5625e6)
    assert loop.reason


def test_variant_loads():
    variant = load_loop(VARIANT)
    assert (variant.bits, variant.order, variant.units) == (4, 2, 15)


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        load_loop(tmp_path / "nothing.toml")


def test_garbled_file():
    with pytest.raises(ModelError, match="not valid TOML"):
        load_loop(CASES / "loop_garbled.toml")


def test_missing_section():
    with pytest.raises(ModelError, match=r"no \[loop\]"):
        load_loop(CASES / "loop_missing.toml")


def test_missing_key():
    with pytest.raises(ModelError, match="no k5"):
        load_loop(CASES / "loop_no_k5.toml")


@pytest.mark.parametrize("key, value, message", [
    ("bits", 1, "bits must lie"),
    ("bits", 9, "bits must lie"),
    ("bits", 5.0, "whole number"),
    ("bits", True, "whole number"),
    ("osr", 1.999, "osr must be at least 2"),
    ("k1", 0.0, "k1 must be positive"),
    ("k2", -1e-9, "k2 must be positive"),
    ("k3", -1e-9, "k3 must not be negative"),
    ("k5", -1e-9, "k5 must not be negative"),
    ("fs_hz", 0.0, "fs_hz must be positive"),
    ("full_scale_v", 0.0, "full_scale_v must be positive"),
    ("k4", -1e-9, "k4 must not be negative"),
    ("u_instant", 0.25, "u_instant must be one of"),
    ("feedback_factor", 0.0, "feedback_factor must lie"),
    ("feedback_factor", 1.0001, "feedback_factor must lie"),
    ("k1", float("nan"), "k1 must be finite"),
    ("k1", "1", "k1 must be a number"),
    ("reason", 3, "reason must be a string"),
    ("dac1_gain", 0.4999, "dac1_gain must lie"),
    ("dac1_gain", 2.0001, "dac1_gain must lie"),
])
def test_loop_past_each_limit(key, value, message):
    with pytest.raises(ModelError, match=message):
        check_loop(dict(TABLE, **{key: value}), "case")


@pytest.mark.parametrize("key, value", [("bits", 2), ("bits", 8), ("osr", 2.0), ("feedback_factor", 1.0),
                                        ("k3", 0.0), ("u_instant", -0.5), ("dac1_gain", 2.0)])
def test_loop_at_each_limit(key, value):
    assert getattr(check_loop(dict(TABLE, **{key: value}), "case"), key) == value


def test_unknown_key():
    with pytest.raises(ModelError, match="unknown keys gain"):
        check_loop(dict(TABLE, gain=3.0), "case")


# STIMULUS AND FIRST INTEGRATOR LIMITS
@pytest.mark.parametrize("changes, message", [
    (dict(samples=2**10 - 1), "power of two"),
    (dict(samples=2**9), "power of two"),
    (dict(samples=2**25), "power of two"),
    (dict(amplitude_dbfs=0.001), "at most 0 dBFS"),
    (dict(mismatch=0.1001), "mismatch must lie"),
    (dict(dac2_mismatch=-1e-9), "dac2_mismatch must lie"),
    (dict(qns_mismatch=0.1001), "qns_mismatch must lie"),
    (dict(fin_hz=1.5625e6), "outside"),
    (dict(fin_hz=0.0), "must be positive"),
    (dict(seed=-1), "seed must be"),
    (dict(seed=1.5), "seed must be"),
])
def test_stimulus_past_each_limit(loop, changes, message):
    with pytest.raises(ModelError, match=message):
        simulate(loop, Stimulus(**changes))


def test_stimulus_at_limits(loop):
    result = simulate(loop, Stimulus(samples=2**10, amplitude_dbfs=-6.0, mismatch=0.1, fin_hz=600e3))
    assert len(result.v) == 2**10
    # the last odd bin below the band edge at 1.5625 MHz
    last = simulate(loop, Stimulus(samples=2**10, fin_hz=1.5625e6 - 1.5 * 50e6 / 2**10))
    assert last.fin_bin == 31


@pytest.mark.parametrize("changes, message", [
    (dict(gain_db=0.0), "gain_db must be positive"),
    (dict(gain_db=float("nan")), "gain_db must be positive"),
    (dict(settling_error=1.0), "settling_error must lie"),
    (dict(settling_error=-1e-9), "settling_error must lie"),
    (dict(dead_zone_v=-1e-9), "dead_zone_v must be"),
    (dict(noise_uvrms=float("inf")), "noise_uvrms must be"),
    (dict(offset_mv=float("nan")), "offset_mv must be finite"),
])
def test_integrator_past_each_limit(loop, changes, message):
    with pytest.raises(ModelError, match=message):
        simulate(loop, Stimulus(samples=2**10), FirstIntegrator(**changes))


def test_fin_snaps_to_odd_bin(loop):
    assert loop_module.fin_bin(loop, Stimulus(fin_hz=183e3)) == 239
    assert loop_module.fin_bin(loop, Stimulus(fin_hz=50e6 / 2**16 * 240.2)) == 241


# QUANTIZER AND OVERLOAD
@pytest.mark.parametrize("y, code", [(-1.5, 0), (-1.0, 0), (-1e-12, 15), (0.0, 16), (1 / 16 - 1e-12, 16),
                                     (1 / 16, 17), (0.999, 31), (1.5, 31)])
def test_quantizer_codes(y, code):
    assert loop_module.quantize(y, 32) == code


def run_kernel(level, samples=64):
    # with k2 to k5 at zero, o2 stays at zero and the quantizer sees u alone
    u_half = numpy.full(2 * samples + 3, level)
    outputs = [numpy.empty(samples) for _ in range(4)]
    ones = numpy.ones(31), numpy.ones(5), numpy.ones(5)
    return loop_module._run(u_half, numpy.zeros(samples), 1.0, 0.0, 0.0, 0.0, 0.0, 0, 0.325, 1.0, 0.0, 0.0,
                            32, *ones, True, *outputs)


def test_non_finite_input_counts_as_overload():
    assert run_kernel(float("nan")) == 64


def test_overload_just_past_full_scale():
    assert run_kernel(1.0 + 1e-9) == 64
    assert run_kernel(-1.0 - 1e-9) == 64
    assert run_kernel(1.0) == 0
    assert run_kernel(1.0 - 1e-9) == 0


def test_overload_fails_a_run(loop):
    with pytest.raises(ModelError, match="overloads"):
        simulate(loop, Stimulus(amplitude_dbfs=0.0, fin_hz=1.4e6, samples=2**12))
    result = simulate(loop, Stimulus(amplitude_dbfs=0.0, fin_hz=1.4e6, samples=2**12), allow_overload=True)
    assert result.overloads > 0


# FIGURES
def test_sqnr_against_textbook(loop):
    # 6.02 N + 1.76 + 10 log10((2L + 1) / pi^2L) + (2L + 1) 10 log10(OSR) for a full-scale sine,
    # N = 5, L = 3, OSR = 16: 31.86 - 21.38 + 84.29 = 94.77 dB, so 90.45 dB at -4.32 dBFS
    textbook = 6.02 * 5 + 1.76 + 10 * math.log10(7 / math.pi**6) + 70 * math.log10(16) - 4.32
    assert textbook == pytest.approx(90.45, abs=0.01)
    measured = [sndr(simulate(loop, Stimulus(fin_hz=fin))) for fin in (60e3, 183e3, 500e3, 1e6)]
    assert numpy.mean(measured) == pytest.approx(textbook, abs=1.0)


@pytest.mark.parametrize("k4, slope", [(2.0, -21.07), (0.0, -15.05)])
def test_noise_slope_against_osr(loop, k4, slope):
    # in-band quantization noise falls by (2L + 1) 3.01 dB for each doubling of OSR
    for fin in (60e3, 100e3, 150e3):
        result = simulate(loop.replace(k4=k4), Stimulus(fin_hz=fin))
        measured, _ = spectrum.noise_slope(result.v, result.fin_bin, [8, 16, 32, 64])
        assert measured == pytest.approx(slope, abs=1.0)


def test_dwa_beats_no_dwa_under_dac1_mismatch(loop):
    for seed in SEEDS:
        with_dwa = sndr(simulate(loop, Stimulus(mismatch=0.01, dwa=True, seed=seed)))
        without = sndr(simulate(loop, Stimulus(mismatch=0.01, dwa=False, seed=seed)))
        assert with_dwa >= without + 20.0, seed
        assert with_dwa >= 84.0, seed


def test_dwa_beats_no_dwa_with_every_capacitor_mismatched(loop):
    mismatch = dict(mismatch=0.01, dac2_mismatch=0.01, qns_mismatch=0.01)
    for seed in SEEDS:
        with_dwa = sndr(simulate(loop, Stimulus(dwa=True, seed=seed, **mismatch)))
        without = sndr(simulate(loop, Stimulus(dwa=False, seed=seed, **mismatch)))
        assert with_dwa >= without + 10.0, seed


def test_binary_dac2_limits_the_loop(loop):
    # DAC2 errors are shaped only by the first integrator, so a 1% unit mismatch costs over 10 dB
    for seed in SEEDS:
        ideal = sndr(simulate(loop, Stimulus(seed=seed)))
        assert sndr(simulate(loop, Stimulus(dac2_mismatch=0.01, seed=seed))) < ideal - 10.0, seed


def test_mismatch_draws_do_not_depend_on_other_sigmas(loop):
    first = loop_module.elements(loop, Stimulus(mismatch=0.01, seed=3))[0]
    second = loop_module.elements(loop, Stimulus(mismatch=0.01, dac2_mismatch=0.02, seed=3))[0]
    assert numpy.array_equal(first, second)
    assert not numpy.array_equal(first, loop_module.elements(loop, Stimulus(mismatch=0.01, seed=4))[0])


def test_input_noise_against_hand_figure(loop):
    # 60 uVrms in band is (60e-6 / 1.2)^2 = 2.5e-9 FS^2, or -83.0 dBFS against a full-scale sine,
    # 12 dB above the quantization noise, so the sum reads -82.7 dBFS
    result = simulate(loop, Stimulus(), FirstIntegrator(noise_uvrms=60.0))
    hand = 10 * math.log10(2.5e-9 / 0.5 + 10 ** (-95.3 / 10))
    assert spectrum.in_band(result.v, result.fin_bin, 16)["noise_dbfs"] == pytest.approx(hand, abs=0.5)


def test_offset_against_hand_figure(loop):
    # the STF is 1 at DC, so 1 mV at the input shifts the mean output by 1 mV / 1.2 V of full scale
    result = simulate(loop, Stimulus(), FirstIntegrator(offset_mv=1.0))
    assert numpy.mean(result.v) * 1.2e3 == pytest.approx(1.0, rel=0.02)
    assert numpy.mean(simulate(loop, Stimulus(), FirstIntegrator(offset_mv=-1.0)).v) < 0.0


@pytest.mark.parametrize("worse, better", [
    (FirstIntegrator(gain_db=20.0), FirstIntegrator(gain_db=80.0)),
    (FirstIntegrator(settling_error=0.2), FirstIntegrator(settling_error=0.01)),
    (FirstIntegrator(dead_zone_v=20e-3), FirstIntegrator(dead_zone_v=0.5e-3)),
    (FirstIntegrator(noise_uvrms=100.0), FirstIntegrator(noise_uvrms=10.0)),
])
def test_each_non_ideality_costs_sndr(loop, worse, better):
    ideal = sndr(simulate(loop, Stimulus()))
    assert sndr(simulate(loop, Stimulus(), worse)) < sndr(simulate(loop, Stimulus(), better)) <= ideal + 0.5


def test_settling_starts_from_the_reset_point():
    assert loop_module.settle(0.2, 0.1, 0.0) == pytest.approx(0.18)
    assert loop_module.settle(-0.2, 0.0, 0.01) == pytest.approx(-0.19)
    assert loop_module.settle(0.005, 0.0, 0.01) == 0.0
    assert loop_module.settle(0.2, 0.0, 0.0) == 0.2


def test_swings_report(loop):
    # o1 of 0.1, -0.25 and 0.05 FS: the largest step from reset is 0.25 FS = 0.3 V,
    # the largest change 0.35 FS = 0.42 V
    series = numpy.array([0.1, -0.25, 0.05])
    result = loop_module.Result(loop, Stimulus(), FirstIntegrator(), 239, series, series * 2, series,
                                -series, 0)
    swings = result.swings()
    assert swings["phi1_step_v"] == pytest.approx(0.3)
    assert swings["o1_change_v"] == pytest.approx(0.42)
    assert (swings["max_o1_fs"], swings["max_o2_fs"], swings["max_y_fs"]) == (0.25, 0.25, 0.5)


def test_dac1_gain_of_31_units(loop):
    # with Cs = 31 Cu each unit moves 1/31 of Cs FS, so the STF at DC is 31/32, -0.276 dB
    case = load_loop(CASES / "loop_cs_31cu.toml")
    assert case.dac1_gain == pytest.approx(32 / 31, rel=1e-6)
    committed = simulate(loop, Stimulus())
    scaled = simulate(case, Stimulus())
    power = [spectrum.in_band(r.v, r.fin_bin, 16)["signal"] for r in (committed, scaled)]
    assert 10 * math.log10(power[1] / power[0]) == pytest.approx(20 * math.log10(31 / 32), abs=0.02)
    assert scaled.swings()["max_o1_fs"] > 1.1 * committed.swings()["max_o1_fs"]


def first_integrator_alone(gain_db, settling_error, dead_zone, samples=3, level=0.1, beta=0.325):
    # zero DAC1 weights and k2 to k5 at zero leave the first integrator summing a constant input
    if math.isinf(gain_db):
        output_gain = 1.0
    else:
        output_gain = 1.0 / (1.0 + 1.0 / (10 ** (gain_db / 20) * beta))
    outputs = [numpy.empty(samples) for _ in range(4)]
    loop_module._run(numpy.full(2 * samples + 3, level), numpy.zeros(samples), 1.0, 0.0, 0.0, 0.0, 0.0, 0,
                     beta, output_gain, settling_error, dead_zone, 32, numpy.zeros(31), numpy.ones(5),
                     numpy.ones(5), True, *outputs)
    return outputs[2]


def test_finite_gain_against_hand_figures():
    # A = 100, beta = 0.325: the output reaches 1 / (1 + 1 / (A beta)) = 0.97015 of the charge,
    # and Ci keeps (1 + 1 / A) / (1 + 1 / (A beta)) = 0.97985 of it
    o1 = first_integrator_alone(40.0, 0.0, 0.0)
    assert o1[0] == pytest.approx(0.1 * 0.970149, rel=1e-5)
    assert o1[1] == pytest.approx(0.970149 * (0.979851 * 0.1 + 0.1), rel=1e-5)


def test_settling_error_against_hand_figures():
    # 10% of the first step is missing at the output, and Ci keeps (1 - beta) of that error:
    # o1[0] = 0.09, stored 0.1 - 0.675 * 0.01 = 0.09325, o1[1] = 0.9 * 0.19325
    o1 = first_integrator_alone(math.inf, 0.1, 0.0)
    assert o1[0] == pytest.approx(0.09)
    assert o1[1] == pytest.approx(0.9 * 0.19325)


def test_dead_zone_against_hand_figures():
    # 5 mFS short of each target: o1[0] = 0.095, stored 0.1 - 0.675 * 0.005, o1[1] = 0.19663 - 0.005
    o1 = first_integrator_alone(math.inf, 0.0, 0.005)
    assert o1[0] == pytest.approx(0.095)
    assert o1[1] == pytest.approx(0.1 + 0.1 - 0.675 * 0.005 - 0.005)
    assert first_integrator_alone(math.inf, 0.0, 0.2)[0] == 0.0


def test_dead_zone_figure_of_the_notes(loop):
    # the notes quote 74.8 dB for 1 mV of output dead zone, 16 dB under the ideal loop
    result = simulate(loop, Stimulus(), FirstIntegrator(dead_zone_v=1e-3))
    assert sndr(result) == pytest.approx(74.8, abs=1.0)


PAPER_PAIRS = [(0, 4), (3, 2), (1, 0), (4, 3), (2, 1)]  # sampling pair of each QNS state, paper's labels


def reference_loop(u, weights, periods):
    # the loop written afresh from the block equations, with the paper's five QNS states:
    # the first capacitor of a pair feeds +r in the next period, the second -r in the one after
    slots = [0.0] * 5
    stored, o2, d1 = 0.0, 0.0, 0.0
    v_out = []
    for n in range(periods):
        y = u[n] + o2
        stored = stored + (u[n] - d1)
        v = (2 * loop_module.quantize(y, 32) - 31) / 32
        r = (y - v) / 2
        plus, minus_pair = PAPER_PAIRS[n % 5][0], PAPER_PAIRS[(n - 1) % 5][1]
        slots[PAPER_PAIRS[n % 5][0]] = slots[PAPER_PAIRS[n % 5][1]] = r
        f = weights[plus] * slots[plus] - weights[minus_pair] * slots[minus_pair]
        o2 = o2 + stored + 2 * u[n] - 2 * v + 2 * f
        d1 = v
        v_out.append(v)
    return numpy.array(v_out)


def test_qns_rotation_against_the_paper_states():
    # kernel capacitor k is the paper's capacitor 3 k mod 5
    periods = 400
    paper_weights = 1.0 + 0.05 * numpy.random.default_rng(11).normal(size=5)
    kernel_weights = numpy.array([paper_weights[(3 * k) % 5] for k in range(5)])
    u = 0.6 * numpy.sin(2 * math.pi * 37 / 1024 * numpy.arange(periods))
    u_half = numpy.repeat(u, 2)
    u_half = numpy.concatenate(([0.0], u_half, [0.0, 0.0]))
    outputs = [numpy.empty(periods) for _ in range(4)]
    loop_module._run(u_half, numpy.zeros(periods), 1.0, 1.0, 2.0, 2.0, 2.0, 0, 0.325, 1.0, 0.0, 0.0, 32,
                     numpy.ones(31), numpy.ones(5), kernel_weights, True, *outputs)
    assert numpy.array_equal(outputs[0], reference_loop(u, paper_weights, periods))
    assert not numpy.array_equal(outputs[0], reference_loop(u, paper_weights[::-1], periods))
