"""Writes load_current.md: drain current per um of the second-stage loads with their gates at VCM, and the
pfet_01v8 threshold by length, from one ngspice operating point a corner."""

import sys
import tempfile
from pathlib import Path

import common
from echo_deadband import ngspice, predict

VB = 0.9
# W and L in um
PFET = ((0.84, 0.15), (0.42, 0.15), (0.84, 0.3), (0.84, 0.5), (0.84, 1.0))
NFET = ((0.84, 0.5),)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def deck(corner):
    vdd = float(corner["vdd"])
    lines = [f"* loads at VB = {VB:g} V, {corner['name']}", *predict.model_header(corner),
             f".temp {corner['temp']}", f"Vdd vdd 0 {vdd:g}", f"Vb vb 0 {VB:g}", f"Vmid mid 0 {vdd / 2:g}"]
    names = []

    # each drain at mid-rail through its own ammeter
    for index, (w, l) in enumerate(PFET):
        lines += [f"Vp{index} mid dp{index} 0",
                  f"Xp{index} dp{index} vb vdd vdd sky130_fd_pr__pfet_01v8 W={w:g} L={l:g} nf=1"]
        names += [f"p{index}_ua_um", f"p{index}_vth"]
    for index, (w, l) in enumerate(NFET):
        lines += [f"Vn{index} mid dn{index} 0",
                  f"Xn{index} dn{index} vb 0 0 sky130_fd_pr__nfet_01v8 W={w:g} L={l:g} nf=1"]
        names += [f"n{index}_ua_um"]

    lines += [".control", "set num_threads=1", "op"]
    for index, (w, _) in enumerate(PFET):
        lines += [f"let p{index}_ua_um = -1e6 * i(vp{index}) / {w:g}",
                  f"let p{index}_vth = abs(@m.xp{index}.msky130_fd_pr__pfet_01v8[vth])"]
    for index, (w, _) in enumerate(NFET):
        lines += [f"let n{index}_ua_um = 1e6 * i(vn{index}) / {w:g}"]
    lines += [f"print {' '.join(names)}", "echo loads done", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def main():
    head = common.commit()
    common.pdk_root()
    table = predict.corner_table(common.ROOT / "signoff" / "mdac15.limits.toml")
    corners = [table[name] for name in CORNERS]

    with tempfile.TemporaryDirectory() as scratch:
        def run(corner):
            text, names = deck(corner)
            return ngspice.run(Path(scratch) / corner["name"], text, names=names, done="loads done").figures

        found = dict(zip(CORNERS, common.in_parallel(run, corners)))

    for figures in found.values():
        for name, value in figures.items():
            if name.endswith("_ua_um") and not value > 0:
                raise SystemExit(f"{name} = {value:g}: a load carries no current")

    lines = ["Drain current per um (uA/um) with the gate at 0.9 V, the source at the corner's VDD or ground "
             "and the drain at VDD/2.", "",
             "| Device | W/L (um) | " + " | ".join(CORNERS) + " | largest over smallest |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for prefix, kind, sizes in (("p", "pfet_01v8", PFET), ("n", "nfet_01v8", NFET)):
        for index, (w, l) in enumerate(sizes):
            values = [found[c][f"{prefix}{index}_ua_um"] for c in CORNERS]
            cells = " | ".join(f"{v:.3g}" for v in values)
            spread = max(values) / min(values)
            lines.append(f"| {kind} | {w:g}/{l:g} | {cells} | {spread:.0f} |" if spread >= 100 else
                         f"| {kind} | {w:g}/{l:g} | {cells} | {spread:.2f} |")
    lines += ["", "pfet_01v8 |VTH| (V) at tt in the same operating point (VSG 0.9 V, VSD 0.9 V).", "",
              "| W/L (um) | abs(VTH) (V) |", "|---|---|"]
    for index, (w, l) in enumerate(PFET):
        lines.append(f"| {w:g}/{l:g} | {found['tt'][f'p{index}_vth']:.3f} |")
    common.write("load_current", head, lines)


if __name__ == "__main__":
    sys.exit(main())
