"""Capacitor sizes from the noise budget: a count-limited search on measured lines.

Each round measures the budget at nine points for one set of capacitors,
then searches Cs and C_C for the least capacitance a half that keeps the
worst point at or under the sizing target, with the lines scaled from that
measurement. The next round measures the search's pick. It stops when the
search picks a set already measured, or after MAX_ROUNDS measurements, or
when the measured set meets the target and the pick would save less than 1%
of its capacitance, and returns the least measured set that meets the
target (or the lowest total when none does).
"""
import math
import time
from dataclasses import dataclass

from dufringsizer import runner
from dufringsizer.budget import benches, lines
from dufringsizer.budget.benches import BenchError, Capacitors
from dufringsizer.devices import DeviceError, cmim_square

SIZING_TARGET_UVRMS = 50.0  # margin of 17% to the noise row, for extraction
MAX_ROUNDS = 4
SETTLED = 0.01  # a pick that saves less capacitance than this fraction is not measured
CS_GRID_PF = [round(1.0 + 0.05 * i, 2) for i in range(149)]  # 1.00 to 8.40 pF
CC_GRID_PF = CS_GRID_PF


@dataclass
class Round:
    capacitors: Capacitors
    measured: dict  # point name -> lines.Measured
    lines: dict  # point name -> line values in V^2
    seconds: float
    seconds_per_deck: dict  # point name -> deck -> seconds

    @property
    def worst(self):
        return lines.worst(self.lines)

    @property
    def worst_uvrms(self):
        return lines.uvrms(lines.total(self.lines[self.worst]))


def capacitance_a_half(capacitors):
    c = capacitors.at("cap_typ")
    return c["cs"] + lines.DAC1_UNITS * c["cu"] + c["ci"] + c["cc"]


def from_values(cs_pf, cc_pf, loop):
    """Square capacitors for Cs and C_C in pF, with Cu and Ci from the loop's DAC1 gain and k1."""
    cs = cs_pf * 1e-12
    cu = cs * loop["dac1_gain"] / 2 ** loop["bits"]
    ci = cs / loop["k1"]
    cc_w = cmim_square(cc_pf * 1e-12)
    return Capacitors(cmim_square(cs), cmim_square(cu), cmim_square(ci), cc_w, cc_w)


def search(measured, reference, loop, target_uvrms=SIZING_TARGET_UVRMS):
    """Least capacitance a half whose predicted worst total meets the target; None when nothing does."""
    if not measured:
        raise BenchError("the search needs measured points")
    target = (target_uvrms * 1e-6) ** 2
    osr = loop["osr"]
    at_reference = {name: lines.lines(m, reference, osr) for name, m in measured.items()}
    best = None
    for cs_pf in CS_GRID_PF:
        for cc_pf in CC_GRID_PF:
            try:
                candidate = from_values(cs_pf, cc_pf, loop)
            except DeviceError:
                continue
            worst = max(lines.total(lines.predicted(m, reference, candidate, osr, at_reference[name]))
                        for name, m in measured.items())
            if worst <= target:
                area = capacitance_a_half(candidate)
                if best is None or area < best[0]:
                    best = (area, candidate)
                break  # a larger C_C only adds capacitance
    return None if best is None else best[1]


def measure(capacitors, design, netlist_text, loop, points=benches.POINTS, workers=None, build=benches.BUILD):
    start = time.monotonic()
    results = benches.run(capacitors, design, netlist_text, points, workers, build)
    refused = [row for row in results if isinstance(row, runner.Refused)]
    if refused:
        raise BenchError(f"{describe(capacitors)}: {len(refused)} of {len(results)} points refused; "
                         + "; ".join(f"{row.point}: {row.reason}" for row in refused))
    measured = {row["point"]: lines.measured(row, capacitors) for row in results}
    values = {name: lines.lines(m, capacitors, loop["osr"]) for name, m in measured.items()}
    seconds = {row["point"]: row["seconds"] for row in results}
    return Round(capacitors, measured, values, time.monotonic() - start, seconds), results


def size(start, design, netlist_text, loop, target_uvrms=SIZING_TARGET_UVRMS, rounds=MAX_ROUNDS,
         points=benches.POINTS, workers=None, build=benches.BUILD, report=print):
    """Rounds of measurement and search from a starting set; returns (chosen round, all rounds)."""
    done = []
    capacitors = start
    for _ in range(rounds):
        round_, _ = measure(capacitors, design, netlist_text, loop, points, workers, build)
        done.append(round_)
        report(f"round {len(done)}: {describe(capacitors)}, worst {round_.worst} "
               f"{round_.worst_uvrms:.1f} uVrms, {round_.seconds:.0f} s")
        following = search(round_.measured, capacitors, loop, target_uvrms)
        if following is None or any(r.capacitors == following for r in done):
            break
        if round_.worst_uvrms <= target_uvrms and \
                capacitance_a_half(following) >= (1 - SETTLED) * capacitance_a_half(capacitors):
            break  # the measured set meets the target and the pick would save less than SETTLED
        capacitors = following
    chosen = choose(done, target_uvrms)
    if chosen is not done[-1]:
        # measure the chosen set again, so that build/budget holds its runs
        chosen, _ = measure(chosen.capacitors, design, netlist_text, loop, points, workers, build)
    return chosen, done


def choose(done, target_uvrms=SIZING_TARGET_UVRMS):
    """Least capacitance among measured rounds that meet the target, else the lowest worst total."""
    if not done:
        raise BenchError("no measured round to choose from")
    meeting = [r for r in done if r.worst_uvrms <= target_uvrms]
    if meeting:
        return min(meeting, key=lambda r: capacitance_a_half(r.capacitors))
    return min(done, key=lambda r: r.worst_uvrms)


def describe(capacitors):
    c = capacitors.at("cap_typ")
    return (f"Cs {c['cs'] * 1e12:.2f} pF, Cu {c['cu'] * 1e15:.1f} fF, Ci {c['ci'] * 1e12:.2f} pF, "
            f"C_C {c['cc'] * 1e12:.2f} pF")


def passes(round_, limit_uvrms):
    """True when the worst point's total is at or under the limit."""
    if not math.isfinite(limit_uvrms) or limit_uvrms <= 0:
        raise ValueError(f"a noise limit must be positive, got {limit_uvrms!r}")
    return round_.worst_uvrms <= limit_uvrms
