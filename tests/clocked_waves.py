"""Synthetic waveforms of the clocked sizing deck, with the figures that its meas lines would print."""
import re

import numpy

from dufringsizer import clocked

GRID_NS = 0.02
CORE_V = 0.5  # core input and output level in reset


def levels(time_ns, corners):
    times, values = zip(*corners)
    return numpy.interp(time_ns, times, values)


def held(time_ns, starts, values, before):
    """values[n] from starts[n] on, before the first start."""
    index = numpy.searchsorted(numpy.asarray(starts), time_ns, side="right") - 1
    return numpy.where(index < 0, before, numpy.asarray(values)[numpy.clip(index, 0, None)])


def write(path, schedule, changes, residues_v=(), error_mv=0.0, reset_ripple=None, amplify_ripple=None):
    """A clocked-deck waveform whose Ci moves by changes[n] over phi1 n.

    residues_v[k] is the differential core input at the end of the reset before cycle
    k + 2; error_mv is added to the output until 9.5 ns after each phi1 edge;
    reset_ripple(t) and amplify_ripple(t) (V, differential) ride on the outputs in reset
    and in phi1.
    """
    time_ns = numpy.arange(0.0, schedule.stop_ns + GRID_NS / 2, GRID_NS)
    rises, falls, opens = schedule.phi1_rises(), schedule.phi1_falls(), schedule.opens()
    phi1, phir = levels(time_ns, schedule.clock("phi1")), levels(time_ns, schedule.clock("phir"))

    ci_values = schedule.start_v + numpy.cumsum(changes)
    ci = held(time_ns, [rise + 0.1 for rise in rises], ci_values, schedule.start_v)
    residues = numpy.zeros(len(falls))
    residues[1:1 + len(residues_v)] = residues_v
    core_d = held(time_ns, [0.0] + [fall + 0.2 for fall in falls[:-1]], residues, 0.0)
    core_d = numpy.where(time_ns < falls[0], 0.0, core_d)

    amplifying = phi1 > 0.6
    since = time_ns - held(time_ns, rises, rises, -1e9)
    output_d = numpy.where(amplifying, ci + numpy.where(since < 9.5, 1e-3 * error_mv, 0.0), core_d)
    if reset_ripple is not None:
        output_d = output_d + numpy.where(amplifying, 0.0, reset_ripple(time_ns))
    if amplify_ripple is not None:
        output_d = output_d + numpy.where(amplifying, amplify_ripple(time_ns), 0.0)

    vectors = {"outp": CORE_V + output_d / 2, "outn": CORE_V - output_d / 2,
               "sump": numpy.full_like(time_ns, 0.6), "sumn": numpy.full_like(time_ns, 0.6),
               "ap": CORE_V + core_d / 2, "an": CORE_V - core_d / 2,
               "cip": 0.6 + ci / 2, "cin": 0.6 - ci / 2, "phi1": phi1, "phir": phir}
    columns = [column for name in clocked.VECTORS for column in (time_ns * 1e-9, vectors[name])]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.9e")

    def read(when):
        return float(numpy.interp(when, time_ns, ci))

    core = vectors["ap"] - vectors["an"]
    return {"ci_start": read(clocked.SETTLED_NS), "ci_first": read(falls[0] - clocked.SAMPLE_BEFORE_NS),
            "ci_last": read(falls[-1] - clocked.SAMPLE_BEFORE_NS),
            "core_settled": float(numpy.interp(clocked.SETTLED_NS, time_ns, core)),
            "core_last": float(numpy.interp(opens[-1] - clocked.RESET_SAMPLE_BEFORE_NS, time_ns, core))}


def schedule_of(deck_name, steps=None):
    """The schedule that the sizing runner gives a clocked deck of that name."""
    targets, charges = clocked.read_steps(steps or clocked.STEPS)
    if deck_name == "ringamp_clocked.sp":
        return clocked.main_schedule(charges)
    if deck_name == "ringamp_clocked_twin.sp":
        return clocked.twin_schedule(charges)
    cycle = int(re.fullmatch(r"ringamp_settled(\d+)\.sp", deck_name).group(1))
    return clocked.reference_schedule(targets, charges, cycle)
