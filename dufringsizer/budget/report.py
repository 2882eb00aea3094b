"""Budget table, design-file section and the noise row's limit."""
import json
from pathlib import Path

from dufringsizer import design
from dufringsizer.budget import lines, sizing
from dufringsizer.budget.benches import BenchError, Capacitors

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "integrator1.limits.toml"
LABEL = "# CAPACITORS, WRITTEN BY dufringsizer budget"
TYPICAL = "tt_27"


def noise_limit(path=LIMITS):
    """The noise row's max in uVrms, from the locked specification."""
    data = design.read_toml(path, "limits file", BenchError)
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == "noise"]
    if len(rows) != 1:
        raise BenchError(f"{path} must hold one [[spec]] named noise, found {len(rows)}")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or limit <= 0:
        raise BenchError(f"{path}: the noise row has no positive max")
    if rows[0].get("unit") != "uVrms":
        raise BenchError(f"{path}: the noise row is not in uVrms")
    return float(limit)


def table(round_, limit_uvrms, osr, typical=TYPICAL):
    """Markdown table of the lines at the worst point and at tt, 27 C."""
    worst = round_.worst
    if typical not in round_.lines:
        raise BenchError(f"the budget has no {typical} point")
    columns = [worst] if worst == typical else [worst, typical]
    head = "| Line | " + " | ".join(f"{name} (uVrms)" for name in columns) + " |"
    rows = [head, "|---" * (len(columns) + 1) + "|"]
    for key, title in lines.LINES:
        rows.append(f"| {title} | " + " | ".join(f"{lines.uvrms(round_.lines[name][key]):.1f}"
                                                 for name in columns) + " |")
    rows.append(f"| {lines.CM_CORRECTION[0]} | " + " | ".join("-" for _ in columns) + " |")
    rows.append("| **Total** | " + " | ".join(f"**{lines.uvrms(lines.total(round_.lines[name])):.1f}**"
                                             for name in columns) + " |")
    rows.append(f"| {lines.STATIC_AMPLIFIER} | " + " | ".join(
        f"{lines.uvrms(lines.static_amplifier(round_.measured[name], osr)):.1f}" for name in columns) + " |")
    verdict = "meets" if sizing.passes(round_, limit_uvrms) else "FAILS"
    rows.append("")
    rows.append(f"Worst point {worst}: {round_.worst_uvrms:.1f} uVrms, {verdict} the noise row "
                f"(at most {limit_uvrms:g} uVrms); sizing target {sizing.SIZING_TARGET_UVRMS:g} uVrms.")
    rows.append(f"Common-mode charge correction: {lines.CM_CORRECTION[1]}.")
    return "\n".join(rows)


def points_table(round_, osr):
    """Totals, excess factors, measured transfers and the final approach at every point."""
    rows = ["| Point | Total (uVrms) | F in | F vcm | F vrefp | F vrefn | F sum | F reset switch | "
            "C_C sample / kT/C_C | g | Input transfer | Release (fF) | Stage 3 held, p / n (uA) "
            "| Last mV entered (ns) | Amplifier, final approach / static (uVrms) |",
            "|---" * 15 + "|"]
    for name, values in round_.lines.items():
        m = round_.measured[name]
        c = round_.capacitors.at(m.cap)
        f_cc = m.cc_sample / lines.ktc_differential(c["cc"], lines.kelvin(m.temp))
        rows.append(f"| {name} | {lines.uvrms(lines.total(values)):.1f} | {m.f['in']:.2f} | {m.f['vcm']:.2f} "
                    f"| {m.f['refp']:.2f} | {m.f['refn']:.2f} | {m.f['sum']:.2f} | {m.f['reset_switch']:.2f} "
                    f"| {f_cc:.2f} | {m.g:.3f} | {m.h_in:.4f} | {m.release_capacitance * 1e15:.0f} "
                    f"| {m.held_current_ua[0]:+.2f} / {m.held_current_ua[1]:+.2f} | {m.enter_ns:.2f} "
                    f"| {lines.uvrms(values['amplifier']):.1f} / "
                    f"{lines.uvrms(lines.static_amplifier(m, osr)):.1f} |")
    return "\n".join(rows)


def section(capacitors, why):
    lines_ = [LABEL, f"# {why}", "[capacitors]"]
    c = capacitors.at("cap_typ")
    for key, w in (("cs", capacitors.cs_w), ("cu", capacitors.cu_w), ("ci", capacitors.ci_w)):
        lines_.append(f"{key} = {{ w = {w!r}, l = {w!r} }}  # {c[key] * 1e12:.4g} pF at cap_typ")
    return lines_


C_C_LINE = "c_c = "


def write(path, capacitors, why):
    """Write [capacitors] and the ring amplifier's c_c, then read both back."""
    path = Path(path)
    text = design.replace_section(path.read_text(), "capacitors", section(capacitors, why), LABEL)
    lines_ = text.splitlines()
    start = next((i for i, line in enumerate(lines_) if line.strip() == "[ringamp]"), None)
    if start is None:
        raise BenchError(f"{path} has no [ringamp] table")
    found = [i for i in range(start + 1, len(lines_)) if lines_[i].startswith(C_C_LINE)]
    end = next((i for i in range(start + 1, len(lines_)) if design.ANY_HEADER.match(lines_[i])), len(lines_))
    found = [i for i in found if i < end]
    if len(found) != 1:
        raise BenchError(f"{path}: [ringamp] must hold one c_c line")
    pf = capacitors.at("cap_typ")["cc"] * 1e12
    lines_[found[0]] = (f"c_c = {{ w = {capacitors.cc_w!r}, l = {capacitors.cc_l!r} }}  "
                        f"# {pf:.3g} pF, set by dufringsizer budget")
    text = "\n".join(lines_) + "\n"
    # read back through the design loader before the file is replaced
    trial = path.with_name(path.name + ".new")
    trial.write_text(text)
    try:
        read = from_design(design.load(trial))
    except design.DesignError as error:
        trial.unlink()
        raise BenchError(f"the sizes written to {path} do not load: {error}") from None
    if read != capacitors:
        trial.unlink()
        raise BenchError(f"the sizes written to {path} do not read back as written")
    trial.replace(path)


def from_design(data):
    """The capacitors of a loaded design, or None when it has no [capacitors] table yet."""
    if "capacitors" not in data:
        return None
    caps = data["capacitors"]
    for key in ("cs", "cu", "ci"):
        if caps[key]["w"] != caps[key]["l"]:
            raise BenchError(f"[capacitors] {key} must be square")
    c_c = data["ringamp"]["c_c"]
    return Capacitors(caps["cs"]["w"], caps["cu"]["w"], caps["ci"]["w"], c_c["w"], c_c["l"])


def record(round_, path):
    """Figures of one round as JSON, for the notes and the trnoise comparison."""
    data = {"capacitors": round_.capacitors.__dict__, "worst": round_.worst,
            "lines": round_.lines, "measured": {name: m.__dict__ for name, m in round_.measured.items()},
            "seconds": round_.seconds_per_deck}
    Path(path).write_text(json.dumps(data, indent=1))
