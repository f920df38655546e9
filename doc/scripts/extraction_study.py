"""Writes doc/attempts/extraction-study.md: settle of mdac15 on its schematic and after extraction, the schematic
with capacitors added on x1 and vfb, and the extracted wiring of the stage's loop nets."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

import common
from echo_deadband import benches, deck, ngspice

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
COMMON_MODE = ("output_cm_mv", "cm_ringing_mv")
SPEC_FIGURES = ("residue_error_mv", "ringing_mv", "static_current_ua")
COLUMNS = (*COMMON_MODE, *SPEC_FIGURES, "worst_residue_mv", "worst_ringing_mv")
HEADINGS = ("Output CM (mV)", "CM peak to peak (mV)", "Residue error (mV)", "Ringing (mV)", "Current (uA)",
            "Worst period residue (mV)", "Worst period ringing (mV)")
WIRING_NETS = ("x1p", "vfb", "vbn", "sump", "outp", "ck1", "ck1b")
DESIGN = "designs/mdac15.toml"
WORK = common.ROOT / "build" / "extraction_study"
STUDY = "build/study"
SCRIPT = "doc/scripts/extraction_study.py"
RECORD = common.ROOT / "doc" / "attempts" / "extraction-study.md"


@dataclass(frozen=True)
class Variant:
    name: str
    x1_ff: float
    vfb_pf: float
    corners: tuple
    vc_ff: float = 0.0
    ringamp: str = "schematic"      # or "extracted", or "devices" for the extracted one without its wiring

    def lines(self):
        added = [f"Cstudy{net} {net} vss {self.x1_ff:g}f" for net in ("x1p", "x1n") if self.x1_ff]
        if self.vfb_pf:
            added.append(f"Cstudyvfb vfb vss {self.vfb_pf:g}p")
        return added

    def amplifier_lines(self):
        return [f"Cstudy{net} {net} vss {self.vc_ff:g}f" for net in SECOND_STAGE if self.vc_ff]


SECOND_STAGE = ("vcpp", "vcpn", "vcnp", "vcnn")
AMPLIFIERS = {"schematic": "schematic", "extracted": "extracted", "devices": "extracted, no wiring"}


# The first variant adds nothing. It reruns signoff's tt deck through ngspice.run, so the added
# capacitors are compared against the same simulator set-up.
VARIANTS = (
    Variant("as_built", 0, 0, ("tt",)),
    *(Variant(f"x1_{ff}f", ff, 0, ("tt",)) for ff in (15, 25, 35, 45)),
    Variant("x1_35f_vfb_0.5p", 35, 0.5, ("tt",)),
    Variant("x1_35f_vfb_2p", 35, 2, ("tt", "ff_cold", "ff_hot")),
    Variant("x1_35f_vfb_5p", 35, 5, ("tt", "ff_cold", "ff_hot")),
    Variant("vc_9f", 0, 0, ("tt", "ff_cold"), vc_ff=9),
    Variant("x1_35f_vc_9f", 35, 0, ("tt", "ff_cold"), vc_ff=9),
    Variant("extracted_ringamp", 0, 0, ("tt", "ff_cold"), ringamp="extracted"),
    Variant("extracted_ringamp_devices", 0, 0, ("tt", "ff_cold"), ringamp="devices"),
)


def run(command, folder, codes=(0,), env=None):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    if done.returncode not in codes:
        raise SystemExit(f"{' '.join(command)} failed in {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def build(head, work=WORK):
    """A clean copy of HEAD in work, built as `make build` does, layout included."""
    if work.exists():
        shutil.rmtree(work)
    run(["git", "clone", "--quiet", "--shared", str(common.ROOT), str(work)], common.ROOT)
    run(["git", "checkout", "--quiet", head], work)
    run(["make", "build"], work, env=dict(os.environ, PYTHON=sys.executable, PYTHONPATH=str(work)))
    return work


def physical_checks(folder):
    out = run(["signoff", "run", "signoff/mdac15.toml", "--only", "drc,lvs,pex", "-j", str(common.RUNS_AT_ONCE)],
              folder, codes=(0, 1))
    lines = out.strip().splitlines()
    if not lines or not lines[-1].startswith("SIGNOFF PARTIAL"):
        raise SystemExit(f"DRC, LVS and extraction of the copy in {folder} did not pass:\n{out[-2000:]}")


def settle_figures(text, where):
    """Figures of one settle log, the spec figures None where the deck withheld them."""
    fault = ngspice.FAULT.search(text)
    if fault:
        raise SystemExit(f"{where}: ngspice reported {fault[1].strip()!r}")
    periods = sorted({int(index) for index in re.findall(r"(?m)^\s*residue_mv(\d+)\s*=", text)})
    if not periods:
        raise SystemExit(f"{where}: no per-period residue was printed")
    residues = [f"residue_mv{index}" for index in periods]
    swings = [f"vd_pp{index}" for index in periods]
    try:
        found = ngspice.figures(text, [*COMMON_MODE, *residues, *swings])
        withheld = deck.WITHHELD in text
        if not withheld:
            found |= ngspice.figures(text, SPEC_FIGURES)
    except ngspice.NgspiceError as error:
        raise SystemExit(f"{where}: {error}") from None

    # The deck also withholds its figures when the run ends early, and then the common mode may be in bound.
    if withheld and found["output_cm_mv"] <= deck.OUTPUT_CM_MAX_MV \
            and found["cm_ringing_mv"] <= benches.CM_RINGING_MAX_MV:
        raise SystemExit(f"{where}: figures withheld with the common mode in bound, so the run ended early")

    figures = {name: found[name] for name in COMMON_MODE}
    figures |= {name: None if withheld else found[name] for name in SPEC_FIGURES}
    figures["worst_residue_mv"] = max(found[name] for name in residues)
    figures["worst_ringing_mv"] = 1e3 * max(found[name] for name in swings)
    figures["withheld"] = withheld
    return figures


def simulate(folder, which):
    out = f"{STUDY}/{which}"
    command = ["signoff", "sim", "signoff/mdac15.toml", "settle", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(common.RUNS_AT_ONCE), "--out", out]
    if which == "schematic":
        command.insert(4, "--schematic")

    # exit 1 only says that rows are unmet
    run(command, folder, codes=(0, 1))

    results = {}
    for corner in CORNERS:
        log = folder / out / "spec" / "settle" / corner / "run.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing")
        results[corner] = settle_figures(log.read_text(), log)
    return results


def with_capacitors(cells, added):
    """cells.spice with lines added right after the ring amplifier's instance inside mdac15."""
    lines = cells.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "mdac15"]]
    if len(starts) != 1:
        raise SystemExit(f"cells.spice defines mdac15 {len(starts)} times, expected once")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].startswith(".ends")]
    if not ends:
        raise SystemExit("cells.spice does not close mdac15")
    found = [index for index in range(starts[0], ends[0]) if lines[index].startswith("XAMP ")]
    if len(found) != 1:
        raise SystemExit(f"mdac15 in cells.spice holds {len(found)} lines starting 'XAMP ', expected one")
    return "\n".join(lines[:found[0] + 1] + added + lines[found[0] + 1:]) + "\n"


def subcircuit(text, name, where):
    """(start, end) line indices of .subckt name ... .ends in text's lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SystemExit(f"{where} defines {name} {len(starts)} times, expected once")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].startswith(".ends")]
    if not ends:
        raise SystemExit(f"{where} does not close {name}")
    return lines, starts[0], ends[0]


def with_amplifier(cells, variant, extracted):
    """cells.spice with the ring amplifier as the variant asks: the schematic one with capacitors added on
    the second-stage outputs, or the extracted one with or without its wiring capacitors."""
    lines, start, end = subcircuit(cells, "ringamp", "cells.spice")
    if variant.ringamp == "schematic":
        block = lines[start:start + 1] + variant.amplifier_lines() + lines[start + 1:end + 1]
    else:
        other, first, last = subcircuit(extracted, "ringamp", "the extracted ringamp netlist")
        if other[first].split() != lines[start].split():
            raise SystemExit("the extracted ringamp has other ports than the schematic one")
        block = other[first:last + 1]
        if variant.ringamp == "devices":
            block = [line for line in block if not line.startswith("C")]
    return "\n".join(lines[:start] + block + lines[end + 1:]) + "\n"


def variants(folder):
    source = folder / STUDY / "schematic" / "spec" / "settle"
    extracted_path = folder / "build" / "signoff" / "mdac15" / "netlists" / "ringamp.spice"
    if not extracted_path.is_file():
        raise SystemExit(f"{extracted_path} is missing")
    extracted = extracted_path.read_text()
    jobs = [(variant, corner) for variant in VARIANTS for corner in variant.corners]

    def one(job):
        variant, corner = job
        deck_text = (source / corner / "run.sp").read_text()
        cells = with_amplifier((source / corner / "cells.spice").read_text(), variant, extracted)
        cells = with_capacitors(cells, variant.lines())
        target = folder / STUDY / "variants" / variant.name / corner
        try:
            result = ngspice.run(target, deck_text, files={"cells.spice": cells}, names=COMMON_MODE)
        except ngspice.NgspiceError as error:
            raise SystemExit(f"variant {variant.name} at {corner}: {error}") from None
        return settle_figures(result.log, target / ngspice.LOG)

    return dict(zip(jobs, common.in_parallel(one, jobs)))


def wiring(netlist):
    """{net: {partner: fF}} of the capacitors in the extracted netlist on each net of WIRING_NETS."""
    partners = {net: {} for net in WIRING_NETS}
    for line_number, line in enumerate(netlist.read_text().splitlines(), 1):
        if not line.startswith("C"):
            continue
        fields = line.split()
        try:
            value = float(fields[3]) * 1e15 if len(fields) == 4 else None
        except ValueError:
            value = None
        if value is None:
            raise SystemExit(f"{netlist}:{line_number}: expected a name, two nets and a value in farads: {line!r}")
        first, second = fields[1:3]
        for net, other in ((first, second), (second, first)):
            if net in partners and other != net:
                partners[net][other] = partners[net].get(other, 0.0) + value
    missing = [net for net, found in partners.items() if not found]
    if missing:
        raise SystemExit(f"{netlist} holds no capacitor on {', '.join(missing)}")
    return partners


def number(value, pattern="%.3g"):
    return "n/a" if value is None else pattern % value


def row(cells, figures):
    return "| " + " | ".join([*cells, *(number(figures[name]) for name in COLUMNS)]) + " |"


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def printed_at(results):
    corners = [corner for corner, found in results.items() if not found["withheld"]]
    return f"at {listed(corners)}" if corners else "at no corner"


def printed_for(runs):
    printed = [f"{variant.name} at {corner}" for variant, corner, found in runs if not found["withheld"]]
    return f"printed for {listed(printed)} only" if printed else "withheld in every run"


def record(head, folder, schematic, extracted, studied, partners, seconds):
    sizing = json.loads((folder / "build" / "mdac15" / "sizing.json").read_text())
    bias = tomllib.loads((folder / DESIGN).read_text())["amplifier"]["second_stage_bias"]
    amplifier = sizing["cells"]["ringamp"]
    units = [str(device.get("nf", device.get("mult", ""))) for device in amplifier.values()]
    header = "| " + " | ".join(HEADINGS) + " |"
    rule = "|---" * len(HEADINGS) + "|"

    lines = [f"<!-- generated by {SCRIPT} at commit {head}; do not edit -->",
             "# Settling of mdac15 after extraction", "",
             f"The stage is the one that `make build` draws at commit {head} with `second_stage_bias = \"{bias}\"`, "
             "built from a clean copy of that commit. Its ring amplifier has the sizes below. Settle was run by "
             "`signoff sim signoff/mdac15.toml settle --samples 0` at the five corners, once with `--schematic` and "
             "once on the netlist that Magic extracted after DRC, LVS and extraction had passed. A corner prints "
             f"its spec figures only when the output common mode ends within {deck.OUTPUT_CM_MAX_MV:g} mV of VCM and "
             f"moves by {benches.CM_RINGING_MAX_MV:g} mV or less in the last 2 ns of ck2, so the worst per-period "
             "residue error and differential peak to peak are given as well.", "",
             "| Device | " + " | ".join(amplifier) + " |",
             "|---|" + "---|" * len(amplifier),
             "| W/L (um) | " + " | ".join(f"{device['w']:g}/{device['l']:g}" for device in amplifier.values()) + " |",
             "| Fingers or units | " + " | ".join(units) + " |", "",
             "## Schematic and extracted netlist", "",
             "| Corner | Netlist " + header, "|---|---" + rule]
    for corner in CORNERS:
        lines.append(row([corner, "schematic"], schematic[corner]))
        lines.append(row([corner, "extracted"], extracted[corner]))

    lines += ["", "## Capacitors added to the schematic", "",
              "Each variant copies the schematic run's deck and cells.spice and adds capacitors to vss, one on each "
              "first-stage output (x1p and x1n) and one on the CMFB output (vfb) inside mdac15, and one on each "
              "second-stage output (vcpp, vcpn, vcnp, vcnn) inside ringamp, or puts the extracted ring amplifier, "
              "with or without its wiring capacitors, in place of the schematic one. Each is run by ngspice in a "
              "folder of its own. The first row adds nothing and repeats the schematic run at tt.", "",
              "| Variant | Corner | Ring amplifier | x1p, x1n (fF each) | vcp, vcn (fF each) | vfb (pF) " + header,
              "|---|---|---|---|---|---" + rule]
    for (variant, corner), found in studied.items():
        lines.append(row([variant.name, corner, AMPLIFIERS[variant.ringamp], f"{variant.x1_ff:g}",
                          f"{variant.vc_ff:g}", f"{variant.vfb_pf:g}"], found))

    lines += ["", "## Extracted wiring", "",
              "Capacitance on each net in the extracted netlist at tt, in all and to its three largest partners. "
              "Nets inside the ring amplifier and the CMFB carry the prefixes xamp_ and xcm_.", "",
              "| Net | Total (fF) | Largest partners (fF) |", "|---|---|---|"]
    for net, found in partners.items():
        largest = sorted(found.items(), key=lambda item: -item[1])[:3]
        lines.append(f"| {net} | {sum(found.values()):.1f} | "
                     + ", ".join(f"{other} {value:.1f}" for other, value in largest) + " |")

    # closing sentences, from the figures above
    base = studied[(VARIANTS[0], "tt")]
    wired = [(variant, studied[(variant, "tt")]) for variant in VARIANTS[1:] if not variant.vfb_pf]
    damped = [(variant, studied[(variant, "tt")]) for variant in VARIANTS if variant.vfb_pf]
    fast = [(variant, corner, found) for (variant, corner), found in studied.items()
            if variant.vfb_pf and corner != "tt"]
    clocks = partners["ck1"].get("ck1b", 0.0)
    swapped = [(variant, corner, found) for (variant, corner), found in studied.items()
               if variant.ringamp != "schematic" or variant.vc_ff]
    lines += ["", "## What the tables show", "",
              f"On the schematic the spec figures are printed {printed_at(schematic)}, and on the extracted "
              f"netlist {printed_at(extracted)}. At tt the output common mode ends "
              f"{number(schematic['tt']['output_cm_mv'])} mV from VCM on the schematic and "
              f"{number(extracted['tt']['output_cm_mv'])} mV after extraction, with "
              f"{number(schematic['tt']['cm_ringing_mv'])} and {number(extracted['tt']['cm_ringing_mv'])} mV "
              "of common-mode peak to peak.",
              "",
              f"With {listed(f'{variant.x1_ff:g}' for variant, _ in wired)} fF on each side of x1 at tt, the "
              f"common-mode peak to peak is {listed(number(found['cm_ringing_mv']) for _, found in wired)} mV "
              f"against {number(base['cm_ringing_mv'])} mV with nothing added, and the worst period ringing is "
              f"{listed(number(found['worst_ringing_mv']) for _, found in wired)} mV against "
              f"{number(base['worst_ringing_mv'])} mV. With 35 fF on x1 and "
              f"{listed(f'{variant.vfb_pf:g}' for variant, _ in damped)} pF on vfb, the common-mode peak to peak at "
              f"tt is {listed(number(found['cm_ringing_mv']) for _, found in damped)} mV, and the spec figures are "
              f"{printed_for((variant, 'tt', found) for variant, found in damped)}. At "
              f"{listed(dict.fromkeys(corner for _, corner, _ in fast))} they are {printed_for(fast)}.",
              "",
              "With the extracted ring amplifier, or with capacitors on its second-stage outputs, the worst period "
              "residue is " + listed(f"{number(found['worst_residue_mv'])} mV ({variant.name} at {corner})"
                                     for variant, corner, found in swapped)
              + f", against {number(base['worst_residue_mv'])} mV at tt with nothing added.",
              "",
              f"The extraction puts {sum(partners['x1p'].values()):.1f} fF on x1p, "
              f"{sum(partners['vfb'].values()):.1f} fF on vfb and {clocks:.1f} fF between ck1 and ck1b.",
              *common.closing(SCRIPT, seconds)]
    common.save(RECORD, lines)


def main():
    started = time.monotonic()
    common.pdk_root()
    head = common.commit()
    folder = build(head)
    physical_checks(folder)
    schematic = simulate(folder, "schematic")
    extracted = simulate(folder, "extracted")

    # Signoff names the netlist in the first lines of cells.spice, so a quiet fall-back to the schematic shows.
    netlist = folder / STUDY / "extracted" / "spec" / "settle" / "tt" / "cells.spice"
    if "extracted by Magic" not in netlist.read_text()[:500]:
        raise SystemExit(f"{netlist} is not the extracted netlist")

    studied = variants(folder)
    base = studied[(VARIANTS[0], "tt")]
    if any(abs(base[name] - schematic["tt"][name]) > 1e-3 for name in COMMON_MODE):
        raise SystemExit("the tt deck rerun by ngspice.run differs from signoff's run, so the variants do not compare")

    partners = wiring(netlist)
    record(head, folder, schematic, extracted, studied, partners, time.monotonic() - started)


if __name__ == "__main__":
    main()
