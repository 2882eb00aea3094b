import math
from dataclasses import dataclass

import numpy
from numba import njit

from dufringsizer import design
from dufringsizer.model import blocks

QNS_CAPACITORS = 5
U_INSTANTS = (-0.5, 0.0, 0.5)  # periods after instant n at which the k5 branch samples u
BITS_RANGE = (2, 8)
SAMPLES_RANGE = (2**10, 2**24)
MISMATCH_MAX = 0.1
ORDERS = {0.0: 2, 2.0: 3}  # noise-shaping order by k4


class ModelError(ValueError):
    pass


# LOOP CONFIGURATION
@dataclass(frozen=True)
class Loop:
    bits: int
    osr: float
    fs_hz: float
    full_scale_v: float
    k1: float
    k2: float
    k3: float
    k4: float
    k5: float
    u_instant: float
    feedback_factor: float
    dac1_gain: float = 1.0  # DAC1 unit charge against 1/2^bits of Cs FS, 32/31 when Cs = 31 Cu
    reason: str = ""

    @property
    def levels(self):
        return 2**self.bits

    @property
    def units(self):
        return self.levels - 1

    @property
    def order(self):
        return ORDERS.get(self.k4, 0)

    @property
    def band_hz(self):
        return self.fs_hz / (2.0 * self.osr)

    def replace(self, **changes):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(changes)
        return check_loop(values, "loop")


NUMBERS = ("osr", "fs_hz", "full_scale_v", "k1", "k2", "k3", "k4", "k5", "u_instant", "feedback_factor")
OPTIONAL = {"dac1_gain": 1.0, "reason": ""}
DAC1_GAIN_RANGE = (0.5, 2.0)
KEYS = ("bits",) + NUMBERS + tuple(OPTIONAL)


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: {key} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where}: {key} must be finite, got {value!r}")
    return value


def check_loop(table, where):
    """A Loop from a [loop] table, refusing anything the model cannot run."""
    if not isinstance(table, dict):
        raise ModelError(f"{where}: [loop] must be a table")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise ModelError(f"{where}: [loop] has unknown keys {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in table and key not in OPTIONAL]
    if missing:
        raise ModelError(f"{where}: [loop] has no {', '.join(missing)}")

    bits = table["bits"]
    if isinstance(bits, bool) or not isinstance(bits, int):
        raise ModelError(f"{where}: bits must be a whole number, got {bits!r}")
    if not BITS_RANGE[0] <= bits <= BITS_RANGE[1]:
        raise ModelError(f"{where}: bits must lie in {BITS_RANGE[0]} to {BITS_RANGE[1]}, got {bits}")
    values = {key: _number(where, key, table[key]) for key in NUMBERS}

    if values["osr"] < 2.0:
        raise ModelError(f"{where}: osr must be at least 2, got {values['osr']}")
    for key in ("fs_hz", "full_scale_v", "k1", "k2"):
        if values[key] <= 0.0:
            raise ModelError(f"{where}: {key} must be positive, got {values[key]}")
    for key in ("k3", "k4", "k5"):
        if values[key] < 0.0:
            raise ModelError(f"{where}: {key} must not be negative, got {values[key]}")
    if values["u_instant"] not in U_INSTANTS:
        raise ModelError(f"{where}: u_instant must be one of {U_INSTANTS}, got {values['u_instant']}")
    if not 0.0 < values["feedback_factor"] <= 1.0:
        raise ModelError(f"{where}: feedback_factor must lie in (0, 1], got {values['feedback_factor']}")

    dac1_gain = _number(where, "dac1_gain", table.get("dac1_gain", OPTIONAL["dac1_gain"]))
    if not DAC1_GAIN_RANGE[0] <= dac1_gain <= DAC1_GAIN_RANGE[1]:
        raise ModelError(f"{where}: dac1_gain must lie in {DAC1_GAIN_RANGE[0]} to {DAC1_GAIN_RANGE[1]}, "
                         f"got {dac1_gain}")
    reason = table.get("reason", OPTIONAL["reason"])
    if not isinstance(reason, str):
        raise ModelError(f"{where}: reason must be a string")
    return Loop(bits=bits, dac1_gain=dac1_gain, reason=reason, **values)


def load_loop(path):
    data = design.read_toml(path, "loop configuration", ModelError)
    if "loop" not in data:
        raise ModelError(f"{path} has no [loop] section")
    return check_loop(data["loop"], str(path))


# FIRST INTEGRATOR NON-IDEALITIES
@dataclass(frozen=True)
class FirstIntegrator:
    gain_db: float = math.inf  # open-loop DC gain of the amplifier
    settling_error: float = 0.0  # fraction of the phi1 output step left at the end of phi1
    dead_zone_v: float = 0.0  # output error the amplifier leaves unamplified, differential
    noise_uvrms: float = 0.0  # input-referred in-band noise, differential
    offset_mv: float = 0.0  # input-referred offset, differential

    def check(self):
        if math.isnan(self.gain_db) or self.gain_db <= 0.0:
            raise ModelError(f"gain_db must be positive, got {self.gain_db}")
        if not 0.0 <= self.settling_error < 1.0:
            raise ModelError(f"settling_error must lie in [0, 1), got {self.settling_error}")
        for name in ("dead_zone_v", "noise_uvrms"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0.0:
                raise ModelError(f"{name} must be a finite number of at least 0, got {value}")
        if not math.isfinite(self.offset_mv):
            raise ModelError(f"offset_mv must be finite, got {self.offset_mv}")


# STIMULUS
@dataclass(frozen=True)
class Stimulus:
    amplitude_dbfs: float = -4.32
    fin_hz: float = 183e3  # snapped to the nearest odd FFT bin
    samples: int = 2**16
    mismatch: float = 0.0  # DAC1 unit capacitor mismatch, one sigma
    dac2_mismatch: float = 0.0  # DAC2 unit capacitor mismatch, one sigma
    qns_mismatch: float = 0.0  # QNS unit capacitor mismatch, one sigma
    dwa: bool = True
    seed: int = 1


@dataclass
class Result:
    loop: Loop
    stimulus: Stimulus
    integrator: FirstIntegrator
    fin_bin: int
    v: numpy.ndarray  # quantizer output
    y: numpy.ndarray  # quantizer input
    o1: numpy.ndarray  # first integrator output at the end of phi1
    o2: numpy.ndarray  # second integrator output at the end of phi2
    overloads: int

    @property
    def fin_hz(self):
        return self.fin_bin * self.loop.fs_hz / self.stimulus.samples

    @property
    def q(self):
        return self.v - self.y

    def swings(self):
        """Largest internal swings, in full scale and in volts differential."""
        scale = self.loop.full_scale_v
        change = numpy.abs(numpy.diff(self.o1))
        return {
            "max_o1_fs": float(numpy.max(numpy.abs(self.o1))),
            "max_o2_fs": float(numpy.max(numpy.abs(self.o2))),
            "max_y_fs": float(numpy.max(numpy.abs(self.y))),
            # the amplifier is reset in phi2, so each phi1 starts from the reset point
            "phi1_step_v": float(numpy.max(numpy.abs(self.o1))) * scale,
            "o1_change_v": float(numpy.max(change)) * scale,
        }


def fin_bin(loop, stimulus):
    samples = stimulus.samples
    exact = stimulus.fin_hz / loop.fs_hz * samples
    return max(1, 2 * int(round((exact - 1.0) / 2.0)) + 1)


def check_stimulus(loop, stimulus):
    samples = stimulus.samples
    if isinstance(samples, bool) or not isinstance(samples, int):
        raise ModelError(f"samples must be a whole number, got {samples!r}")
    if samples & (samples - 1) or not SAMPLES_RANGE[0] <= samples <= SAMPLES_RANGE[1]:
        raise ModelError(f"samples must be a power of two in 2^10 to 2^24, got {samples}")
    if not math.isfinite(stimulus.amplitude_dbfs) or stimulus.amplitude_dbfs > 0.0:
        raise ModelError(f"amplitude must be at most 0 dBFS, got {stimulus.amplitude_dbfs}")
    for name in ("mismatch", "dac2_mismatch", "qns_mismatch"):
        value = getattr(stimulus, name)
        if not 0.0 <= value <= MISMATCH_MAX:
            raise ModelError(f"{name} must lie in 0 to {MISMATCH_MAX}, got {value}")
    if isinstance(stimulus.seed, bool) or not isinstance(stimulus.seed, int) or stimulus.seed < 0:
        raise ModelError(f"seed must be a whole number of at least 0, got {stimulus.seed!r}")
    if not math.isfinite(stimulus.fin_hz) or stimulus.fin_hz <= 0.0:
        raise ModelError(f"input frequency must be positive, got {stimulus.fin_hz}")
    bin_ = fin_bin(loop, stimulus)
    last = samples / (2.0 * loop.osr)
    if bin_ >= last:
        raise ModelError(f"input at {stimulus.fin_hz:g} Hz lies outside the {loop.band_hz:g} Hz band")
    return bin_


# KERNEL
@njit(cache=True)
def settle(target, settling_error, dead_zone):
    # the output starts each phi1 from the reset point, so the step is the target itself
    short = settling_error * abs(target) + dead_zone
    if short >= abs(target):
        return 0.0
    return target - math.copysign(short, target)


@njit(cache=True)
def quantize(y, levels):
    code = int(math.floor((y + 1.0) * levels / 2.0))
    if code < 0:
        code = 0
    elif code > levels - 1:
        code = levels - 1
    return code


@njit(cache=True)
def _run(u_half, noise, k1, k2, k3, k4, k5, u5_shift, beta, output_gain, settling_error, dead_zone,
         levels, dac1_weights, dac2_weights, qns_weights, dwa, v_out, y_out, o1_out, o2_out):
    samples = v_out.size
    units = levels - 1
    bits = dac2_weights.size
    dac1_total = dac1_weights.sum()
    dac2_total = 0.0
    for bit in range(bits):
        dac2_total += dac2_weights[bit] * (1 << bit)
    slots = numpy.zeros(5)
    stored = 0.0
    o2 = 0.0
    d1 = 0.0
    pointer = 0
    overloads = 0

    for n in range(samples):
        # instant n, end of phi2: Cs and the passive adder sample
        u = u_half[2 * n + 1]
        u5 = u_half[2 * n + 1 + u5_shift]
        y = blocks.passive_adder(u, o2)

        # phi1: first integrator, DAC1 still holding v[n-1]
        target = blocks.first_integrator_charge(stored, u + noise[n], d1, k1)
        o1 = settle(output_gain * target, settling_error, dead_zone)
        stored = blocks.first_integrator_stored(o1, target, beta)

        # phi1: SAR conversion and QNS residue on the sampling pair
        if not abs(y) <= 1.0:  # counts a non-finite y too
            overloads += 1
        code = quantize(y, levels)
        v = (2.0 * code - units) / levels
        r = blocks.residue(y, v)
        slots[n % 5] = r
        slots[(n + 3) % 5] = r
        f = blocks.qns_feedback(qns_weights[n % 5] * slots[n % 5],
                                qns_weights[(n + 2) % 5] * slots[(n + 2) % 5])

        # DAC1 for the next phi1, thermometer with DWA
        selected = 0.0
        for step in range(code):
            if dwa:
                selected += dac1_weights[(pointer + step) % units]
            else:
                selected += dac1_weights[step]
        if dwa:
            pointer = (pointer + code) % units
        d1 = (2.0 * selected - dac1_total) / levels

        # DAC2, binary weighted
        selected = 0.0
        for bit in range(bits):
            if (code >> bit) & 1:
                selected += dac2_weights[bit] * (1 << bit)
        d2 = (2.0 * selected - dac2_total) / levels

        # phi2: second integrator
        o2_next = blocks.second_integrator(o2, o1, u5, d2, f, k2, k3, k4, k5)

        v_out[n] = v
        y_out[n] = y
        o1_out[n] = o1
        o2_out[n] = o2
        o2 = o2_next
    return overloads


# RUN
def elements(loop, stimulus):
    """Relative weights of the DAC1 units, the DAC2 bits and the QNS capacitors."""
    rng = numpy.random.default_rng(numpy.random.SeedSequence([stimulus.seed, 1]))
    draws = rng.normal(0.0, 1.0, loop.units + loop.bits + QNS_CAPACITORS)
    dac1 = loop.dac1_gain * (1.0 + stimulus.mismatch * draws[:loop.units])
    # a DAC2 bit of weight 2^k and a QNS capacitor of 2^bits units average their units
    bit_sigma = stimulus.dac2_mismatch / numpy.sqrt(2.0 ** numpy.arange(loop.bits))
    dac2 = 1.0 + bit_sigma * draws[loop.units:loop.units + loop.bits]
    qns = 1.0 + stimulus.qns_mismatch / math.sqrt(loop.levels) * draws[loop.units + loop.bits:]
    return dac1, dac2, qns


def input_wave(loop, stimulus, bin_):
    """Input at every phase end from half a period before instant 0, in full scale."""
    amplitude = 10.0 ** (stimulus.amplitude_dbfs / 20.0)
    times = (numpy.arange(2 * stimulus.samples + 3) - 1) / 2.0
    return amplitude * numpy.sin(2.0 * math.pi * bin_ / stimulus.samples * times)


def simulate(loop, stimulus=Stimulus(), integrator=FirstIntegrator(), allow_overload=False):
    bin_ = check_stimulus(loop, stimulus)
    integrator.check()
    samples = stimulus.samples
    scale = loop.full_scale_v

    u_half = input_wave(loop, stimulus, bin_)
    dac1, dac2, qns = elements(loop, stimulus)
    rng = numpy.random.default_rng(numpy.random.SeedSequence([stimulus.seed, 2]))
    sigma = integrator.noise_uvrms * 1e-6 * math.sqrt(loop.osr) / scale  # white over fs/2
    noise = rng.normal(0.0, 1.0, samples) * sigma + integrator.offset_mv * 1e-3 / scale

    if math.isinf(integrator.gain_db):
        output_gain = 1.0
    else:
        gain = 10.0 ** (integrator.gain_db / 20.0)
        output_gain = 1.0 / (1.0 + 1.0 / (gain * loop.feedback_factor))

    v, y, o1, o2 = (numpy.empty(samples) for _ in range(4))
    overloads = _run(u_half, noise, loop.k1, loop.k2, loop.k3, loop.k4, loop.k5,
                     int(round(2 * loop.u_instant)), loop.feedback_factor, output_gain,
                     integrator.settling_error, integrator.dead_zone_v / scale,
                     loop.levels, dac1, dac2, qns, bool(stimulus.dwa), v, y, o1, o2)
    if overloads and not allow_overload:
        raise ModelError(f"the quantizer overloads at {overloads} of {samples} samples "
                         f"({stimulus.amplitude_dbfs} dBFS at {stimulus.fin_hz:g} Hz)")
    return Result(loop, stimulus, integrator, bin_, v, y, o1, o2, overloads)
