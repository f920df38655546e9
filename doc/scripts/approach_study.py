"""Writes doc/attempts/approach-study.md: how the full-scale step of settle spends ck2 on the schematic at the
five corners, and what a wider output stage, a pfet_01v8_lvt load and a replica-biased second stage change."""

import re
import time
from dataclasses import dataclass

import common
import extraction_study as study
from echo_deadband import ngspice

CORNERS = study.CORNERS
SCRIPT = "doc/scripts/approach_study.py"
RECORD = common.ROOT / "doc" / "attempts" / "approach-study.md"
WORK = common.ROOT / "build" / "approach_study"
OUT = "build/study/schematic"

# Period 2 of settle is the first full-scale step: -1 V in, D = -1, so the residue is -1 V differential.
STEP_START_NS = 62.95           # ck2 rises
STEP_END_NS = 74.45             # ck2 falls
STEP_TARGET_V = -1.0
NEAR_MV = 20.0                  # "arrived": the differential output within this of the target
WAVES = ("v(outp)", "v(outn)", "v(xdut.xamp.vcnp)", "v(xdut.xamp.vcpn)")
WAVE_FILE = "approach.txt"
# the deck's own wrdata line, which the study replaces by one with the nodes above
DECK_WRDATA = re.compile(r"(?m)^wrdata settle_waves\.txt .*$")

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
P_LVT = "sky130_fd_pr__pfet_01v8_lvt"


@dataclass(frozen=True)
class Variant:
    name: str
    text: str                   # what the record says of it
    scale: tuple = ()           # (device, factor on W)
    lvt_mp3: bool = False
    replica: bool = False
    added: tuple = ()           # lines put into the ring amplifier as they are


VARIANTS = (
    Variant("as_built", "the ring amplifier as drawn"),
    Variant("mcn_x2", "MCN twice as wide", scale=(("MCN", 2.0),)),
    Variant("output_x2", "MCN and MCP twice as wide", scale=(("MCN", 2.0), ("MCP", 2.0))),
    Variant("output_x2_vfb_2p", "MCN and MCP twice as wide, and an ideal 2 pF from vfb to vss that slows the "
            "common-mode feedback", scale=(("MCN", 2.0), ("MCP", 2.0)), added=("Cstudyvfb vfb vss 2p",)),
    Variant("mp3_lvt", "MP3 a pfet_01v8_lvt of 0.84/0.35 um, as the vcm_lvt candidate", lvt_mp3=True),
    Variant("replica", "the loads' gates from a replica: a quarter-size first-stage inverter tied input to output "
            "gives the trip point, which drives a half-size MP2 into a diode MN4 (3/4 the width of the real one) "
            "for MN4's gate and a full-size MN2 into a diode MP3 (1.5 times the real one) for MP3's gate, so each "
            "input device carries 1.5 times its load's current at the trip point at every corner; MN2 and MP3 "
            "four times as wide", scale=(("MN2", 4.0), ("MP3", 4.0)), replica=True),
)


def devices(lines, start, end):
    """{name: (line index, W, L, mult)} of the ring amplifier's device lines."""
    found = {}
    for index in range(start + 1, end):
        line = lines[index]
        match = re.match(r"X(\w+)\s", line)
        if not match or not line.strip():
            continue
        sizes = {key.upper(): value for key, value in re.findall(r"\b([WwLl]|mult)=([0-9.]+)\b", line)}
        if "W" in sizes and "L" in sizes:
            found[match[1]] = (index, float(sizes["W"]), float(sizes["L"]), int(float(sizes.get("MULT", 1))))
    return found


def sized(line, width):
    replaced, count = re.subn(r"\b[Ww]=[0-9.]+", f"w={width:.4g}", line)
    if count != 1:
        raise SystemExit(f"expected one w= in {line!r}")
    return replaced


def amplifier(cells, variant):
    """cells.spice with the ring amplifier changed as the variant asks; continuation lines are joined first."""
    lines, start, end = study.subcircuit(re.sub(r"\n\+", " ", cells), "ringamp", "cells.spice")
    found = devices(lines, start, end)
    for device, factor in variant.scale:
        for side in "pn":
            index, width, _, _ = found[f"{device}{side}"]
            lines[index] = sized(lines[index], width * factor)
    if variant.lvt_mp3:
        for side in "pn":
            index = found[f"MP3{side}"][0]
            line, count = re.subn(rf"{P}\b", P_LVT, lines[index])
            line = re.sub(r"\b[Ll]=[0-9.]+", "l=0.35", sized(line, 0.84))
            if count != 1:
                raise SystemExit(f"MP3{side} is not a pfet_01v8: {lines[index]!r}")
            lines[index] = line
    added = list(variant.added)
    if variant.replica:
        def total(device):
            _, width, length, mult = found[device if device in found else f"{device}p"]
            return width * mult, length
        for side in "pn":
            for device, port in (("MN4", "vbnr"), ("MP3", "vbpr")):
                index = found[f"{device}{side}"][0]
                fields = lines[index].split()
                if fields[2] != "vb":
                    raise SystemExit(f"{device}{side}'s gate is {fields[2]}, expected vb")
                fields[2] = port
                lines[index] = " ".join(fields)
        (mn1, l1), (mp1, lp1), (mpr, lr) = total("MN1"), total("MP1"), total("MPR")
        (mt, lt), (mp2, l2), (mn4, l4) = total("MT"), total("MP2"), total("MN4")
        (mn2, ln2), (mp3, lp3) = total("MN2"), total("MP3")
        scale = dict(variant.scale)
        mn2, mp3 = mn2 * scale.get("MN2", 1.0), mp3 * scale.get("MP3", 1.0)
        added += [f"XMN1r xr xr tailr vss {N} L={l1:g} W={mn1 / 4:.3g}",
                 f"XMP1r xr xr xrr vdd {P} L={lp1:g} W={mp1 / 4:.3g}",
                 f"XMPRr xrr vss vdd vdd {P} L={lr:g} W={mpr / 4:.3g}",
                 f"XMTr tailr vfb vss vss {N} L={lt:g} W={mt / 8:.3g}",
                 f"XMP2r vbnr xr vdd vdd {P} L={l2:g} W={mp2 / 2:.3g}",
                 f"XMN4r vbnr vbnr vss vss {N} L={l4:g} W={mn4 * 1.5 / 2:.3g}",
                 f"XMN2r vbpr xr vss vss {N} L={ln2:g} W={mn2:.3g}",
                 f"XMP3r vbpr vbpr vdd vdd {P} L={lp3:g} W={mp3 * 1.5:.3g}"]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def approach(folder):
    """Figures of period 2 from the study's wave file: when the differential output first comes within NEAR_MV
    of the target, how close it is when ck2 falls, the largest common-mode excursion, and when MCNp's and MCPn's
    gates (the devices that pull outp down and outn up) cross VDD/2."""
    path = folder / WAVE_FILE
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a row of numbers") from None
    if not rows or any(len(row) != 1 + len(WAVES) for row in rows):
        raise SystemExit(f"{path}: expected {1 + len(WAVES)} columns in every row")
    inside = [row for row in rows if STEP_START_NS <= row[0] * 1e9 <= STEP_END_NS]
    if not inside or inside[-1][0] * 1e9 < STEP_END_NS - 0.1:
        raise SystemExit(f"{path}: the run does not cover ck2 of period 2")
    half = 0.9

    def first(test):
        hit = next((row for row in inside if test(row)), None)
        return None if hit is None else row_time(hit)

    def row_time(row):
        return row[0] * 1e9 - STEP_START_NS

    arrived = first(lambda row: abs(row[1] - row[2] - STEP_TARGET_V) * 1e3 <= NEAR_MV)
    end = inside[-1]
    return {"arrived_ns": arrived,
            "end_error_mv": abs(end[1] - end[2] - STEP_TARGET_V) * 1e3,
            "cm_peak_mv": max(abs((row[1] + row[2]) / 2 - 0.9) for row in inside) * 1e3,
            "mcn_on_ns": first(lambda row: row[3] >= half),
            "mcp_on_ns": first(lambda row: row[4] <= half)}


def schematic_decks(folder):
    command = ["signoff", "sim", "signoff/mdac15.toml", "settle", "--schematic", "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(common.RUNS_AT_ONCE), "--out", OUT]
    study.run(command, folder, codes=(0, 1))
    source = folder / OUT / "spec" / "settle"
    for corner in CORNERS:
        for name in ("run.sp", "cells.spice"):
            if not (source / corner / name).is_file():
                raise SystemExit(f"{source / corner / name} is missing")
    return source


def simulate(folder, source):
    jobs = [(variant, corner) for variant in VARIANTS for corner in CORNERS]

    def one(job):
        variant, corner = job
        deck_text = (source / corner / "run.sp").read_text()
        deck_text, count = DECK_WRDATA.subn(f"wrdata {WAVE_FILE} " + " ".join(WAVES), deck_text)
        if count != 1:
            raise SystemExit(f"{source / corner / 'run.sp'}: expected one wrdata line of settle_waves.txt")
        cells = amplifier((source / corner / "cells.spice").read_text(), variant)
        target = folder / "build" / "study" / "variants" / variant.name / corner
        try:
            result = ngspice.run(target, deck_text, files={"cells.spice": cells}, names=study.COMMON_MODE)
        except ngspice.NgspiceError as error:
            raise SystemExit(f"variant {variant.name} at {corner}: {error}") from None
        figures = study.settle_figures(result.log, target / ngspice.LOG)
        return figures | approach(target)

    return dict(zip(jobs, common.in_parallel(one, jobs)))


def number(value, pattern="%.3g"):
    return "none" if value is None else pattern % value


def when(value, corner):
    return f"never in ck2 at {corner}" if value is None else f"{value:.3g} ns at {corner}"


def record(head, results, seconds):
    lines = [f"<!-- generated by {SCRIPT} at commit {head}; do not edit -->",
             "# How the full-scale step spends ck2", "",
             f"The stage is the one that `make build` draws at commit {head}, built from a clean copy of that "
             "commit. `signoff sim signoff/mdac15.toml settle --schematic --samples 0` wrote the schematic settle "
             "deck of each corner. Each variant below copies that deck, changes the ring amplifier inside "
             "cells.spice and is run by ngspice in a folder of its own. The deck's figures are as in the extraction "
             "study: a corner prints its spec figures only when the output common mode is in bound.", "",
             f"Period 2 of settle is the first full-scale step (-1 V in, D = -1, a residue of -1 V). For that period "
             f"the table gives, in ns from the rise of ck2 (ck2 lasts {STEP_END_NS - STEP_START_NS:.1f} ns), when "
             f"the differential output first comes within {NEAR_MV:g} mV of -1 V, and when the gates of MCNp "
             "(pulling outp down) and MCPn (pulling outn up) first cross 0.9 V; then the error left when ck2 falls "
             "and the largest output common-mode excursion over that ck2. 'none' means it did not happen in ck2.",
             "", "| Variant | What changes |", "|---|---|"]
    lines += [f"| {variant.name} | {variant.text} |" for variant in VARIANTS]
    lines += ["", "| Variant | Corner | Output CM (mV) | CM peak to peak (mV) | Residue error (mV) | Ringing (mV) "
              "| Current (uA) | Worst period residue (mV) | Step within 20 mV (ns) | Error at ck2 end (mV) "
              "| CM excursion (mV) | MCNp gate past 0.9 V (ns) | MCPn gate past 0.9 V (ns) |",
              "|---" * 13 + "|"]
    for (variant, corner), found in results.items():
        cells = [variant.name, corner]
        cells += [study.number(found[name]) for name in (*study.COMMON_MODE, *study.SPEC_FIGURES)]
        cells += [study.number(found["worst_residue_mv"]), number(found["arrived_ns"]),
                  number(found["end_error_mv"]), number(found["cm_peak_mv"]), number(found["mcn_on_ns"]),
                  number(found["mcp_on_ns"])]
        lines.append("| " + " | ".join(cells) + " |")

    base = {corner: results[(VARIANTS[0], corner)] for corner in CORNERS}
    printed = {variant.name: [corner for corner in CORNERS if not results[(variant, corner)]["withheld"]]
               for variant in VARIANTS}
    never = [corner for corner in CORNERS if base[corner]["arrived_ns"] is None]
    late = "" if not never else (
        " Where the step never comes within 20 mV, the error left at the end of ck2 is "
        + study.listed(f"{number(base[corner]['end_error_mv'])} mV at {corner}" for corner in never) + ".")
    lines += ["", "## What the table shows", "",
              "As built, the time from the rise of ck2 until the full-scale step comes within 20 mV of its target "
              "is " + study.listed(when(base[corner]["arrived_ns"], corner) for corner in CORNERS)
              + ", and until MCNp's gate passes 0.9 V it is "
              + study.listed(when(base[corner]["mcn_on_ns"], corner) for corner in CORNERS) + "." + late,
              "",
              "Settle prints its spec figures "
              + "; ".join(f"for {name} at {study.listed(found)}" if found else f"for {name} at no corner"
                          for name, found in printed.items()) + ".",
              *common.closing(SCRIPT, seconds)]
    common.save(RECORD, lines)


def main():
    started = time.monotonic()
    common.pdk_root()
    head = common.commit()
    folder = study.build(head, WORK)
    source = schematic_decks(folder)
    results = simulate(folder, source)
    record(head, results, time.monotonic() - started)


if __name__ == "__main__":
    main()
