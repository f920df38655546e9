"""Writes turn_on.md: how fast an N branch of the second stage turns its output device on once x1 falls, with
the load gate at VCM or from a 5 uA pfet diode, and the static current of that load."""

import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import common
from echo_deadband import budget, design, ngspice, predict

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
VB = 0.9
X1_BEFORE = 0.7
STEP_NS = 1.0
EDGE_NS = 0.1
LOAD_PF = 1.1
OUT_START = 0.9
OUT_CROSS = 0.4
DIODE_UA = 5.0
STOP_NS = 200.0


@dataclass(frozen=True)
class Branch:
    label: str
    mn2: tuple
    mp3: tuple
    mcn: tuple
    mirror: bool = False
    hold: tuple | None = None


# W and L in um: b2's branch as doc/attempts records it, and the branch of the sizes at this commit, whose
# vcn also carries the hold device MDN, off in ck2
BRANCHES = (
    Branch("b2", (1.0, 0.5), (0.84, 0.15), (2.0, 0.5)),
    Branch("b2", (1.0, 0.5), (1.68, 0.15), (2.0, 0.5)),
    Branch("b2", (1.0, 0.5), (4.2, 0.15), (2.0, 0.5)),
    Branch("b2, load gate from a 5 uA pfet diode", (1.0, 0.5), (0.84, 0.15), (2.0, 0.5), mirror=True),
    Branch("sizes of this commit", (1.3, 0.5), (0.84, 0.15), (0.8, 0.5), hold=(0.84, 0.15)),
)


def deck(corner):
    vdd = float(corner["vdd"])
    step, edge = STEP_NS, EDGE_NS
    lines = [f"* N-branch turn-on, {corner['name']}", *predict.model_header(corner), f".temp {corner['temp']}",
             f"Vdd vdd 0 {vdd:g}", f"Vb vb 0 {VB:g}", f"Vmid mid 0 {vdd / 2:g}",
             f"Vx1 x1 0 PWL(0 {X1_BEFORE:g} {step:g}n {X1_BEFORE:g} {step + edge:g}n 0)"]
    names = []
    for index, branch in enumerate(BRANCHES):
        gate = "vb"
        if branch.mirror:
            gate = f"g{index}"
            lines += [f"Xdiode{index} {gate} {gate} vdd vdd sky130_fd_pr__pfet_01v8 W={branch.mp3[0]:g} "
                      f"L={branch.mp3[1]:g} nf=1", f"Idiode{index} {gate} 0 {DIODE_UA:g}u"]
        lines += [
            f"Xmn2_{index} vcn{index} x1 0 0 sky130_fd_pr__nfet_01v8 W={branch.mn2[0]:g} L={branch.mn2[1]:g} nf=1",
            f"Xmp3_{index} vcn{index} {gate} vdd vdd sky130_fd_pr__pfet_01v8 W={branch.mp3[0]:g} "
            f"L={branch.mp3[1]:g} nf=1",
            f"Xmcn{index} out{index} vcn{index} 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={branch.mcn[0]:g} "
            f"L={branch.mcn[1]:g} nf=1",
            f"Cl{index} out{index} 0 {LOAD_PF:g}p",
            f".ic v(out{index})={OUT_START:g}",
            # a copy of the load with its drain at mid-rail gives the static current
            f"Vcopy{index} mid copy{index} 0",
            f"Xcopy{index} copy{index} {gate} vdd vdd sky130_fd_pr__pfet_01v8 W={branch.mp3[0]:g} "
            f"L={branch.mp3[1]:g} nf=1",
        ]
        if branch.hold:
            lines.append(f"Xmdn{index} vcn{index} 0 0 0 sky130_fd_pr__nfet_01v8 W={branch.hold[0]:g} "
                         f"L={branch.hold[1]:g} nf=1")
        names += [f"load{index}_ua", f"fall{index}"]

    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let load{index}_ua = -1e6 * i(vcopy{index})" for index in range(len(BRANCHES))]
    lines += [f"print {' '.join(f'load{index}_ua' for index in range(len(BRANCHES)))}",
              f"tran 10p {STOP_NS:g}n"]
    lines += [f"meas tran fall{index} when v(out{index})={OUT_CROSS:g} fall=1" for index in range(len(BRANCHES))]
    lines += ["echo turn-on done", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def main():
    head = common.commit()
    common.pdk_root()
    d = design.load(common.ROOT / "designs" / "mdac15.toml")
    amplify_ns = budget.build(d).t_amplify_ns
    table = predict.corner_table(common.ROOT / "signoff" / "mdac15.limits.toml")

    with tempfile.TemporaryDirectory() as scratch:
        def run(name):
            text, names = deck(table[name])
            return ngspice.run(Path(scratch) / name, text, names=names, done="turn-on done").figures

        found = dict(zip(CORNERS, common.in_parallel(run, CORNERS)))

    step_ns = STEP_NS + EDGE_NS / 2
    lines = [f"x1 falls from {X1_BEFORE:g} V to 0 at {step_ns:g} ns (edge {EDGE_NS:g} ns). The output starts at "
             f"{OUT_START:g} V with {LOAD_PF:g} pF on it, and the time runs from the step to the output's fall "
             f"through {OUT_CROSS:g} V. The amplify phase is {amplify_ns:g} ns.", "",
             "| Branch | MN2 W/L (um) | MP3 W/L (um) | MCN W/L (um) | " + " | ".join(f"{c} (ns)" for c in CORNERS)
             + " |", "|---|---|---|---|" + "---|" * len(CORNERS)]
    currents = ["", "Current of the load with its drain at VDD/2 (uA).", "",
                "| Branch | MP3 W/L (um) | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for index, branch in enumerate(BRANCHES):
        times = [1e9 * found[c][f"fall{index}"] - step_ns for c in CORNERS]
        if not all(time > 0 for time in times):
            raise SystemExit(f"{branch.label}: the output crossed {OUT_CROSS:g} V before the step ({times})")
        loads = [found[c][f"load{index}_ua"] for c in CORNERS]
        if not all(load > 0 for load in loads):
            raise SystemExit(f"{branch.label}: a load carries no current ({loads})")
        sizes = " | ".join(f"{w:g}/{l:g}" for w, l in (branch.mn2, branch.mp3, branch.mcn))
        lines.append(f"| {branch.label} | {sizes} | " + " | ".join(f"{t:.3g}" for t in times) + " |")
        currents.append(f"| {branch.label} | {branch.mp3[0]:g}/{branch.mp3[1]:g} | "
                        + " | ".join(f"{c:.3g}" for c in loads) + " |")
    common.write("turn_on", head, lines + currents)


if __name__ == "__main__":
    sys.exit(main())
