"""Writes switch_resistance.md: on-resistance of the stage's switches with 10 mV across them, from one ngspice
operating point a corner, beside the sizing's table model where it has one."""

import sys
import tempfile
from pathlib import Path

import common
from echo_deadband import design, ngspice, predict, sizing
from echo_deadband.devices import Mos, corners as locked_corners

ACROSS_V = 0.01
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def switches(solved, d):
    """(label, nfet, pfet or None, node voltage by corner, bodies on the source) of every switch in the table."""
    vcm = {name: d.stage["vcm"] for name in CORNERS}
    trip = {name: solved["corners"][name]["trip_v"] for name in CORNERS}
    cells = solved["cells"]["mdac15"]
    gate_n, gate_p = {"w": 10.0, "l": 0.15, "nf": 1}, {"w": 20.0, "l": 0.15, "nf": 1}
    return [
        ("transmission gate 10/20 um at VCM", gate_n, gate_p, vcm, False),
        # the gm/ID tables are swept with source and body joined, so the table model has no body effect
        ("the same, bodies on the sources", gate_n, gate_p, vcm, True),
        (f"input and ckx gate {cells['SI']['n']['w']:g}/{cells['SI']['p']['w']:g} um at VCM", cells["SI"]["n"],
         cells["SI"]["p"], vcm, False),
        (f"SAZ {cells['SAZ']['n']['w']:g}/{cells['SAZ']['p']['w']:g} um at the trip point", cells["SAZ"]["n"],
         cells["SAZ"]["p"], trip, False),
        # SAZ as commit f4216c6 drew it, an nfet alone
        ("SAZ of commit f4216c6, nfet 0.84/0.15 um, at the trip point", {"w": 0.84, "l": 0.15, "nf": 1}, None, trip,
         False),
    ]


def deck(corner, rows):
    vdd = float(corner["vdd"])
    name = corner["name"]
    lines = [f"* switch resistance, {name}", *predict.model_header(corner), f".temp {corner['temp']}",
             f"Vdd vdd 0 {vdd:g}"]
    figures = []

    # source at the node, drain 10 mV above it, gates fully on
    for index, (_, n, p, node, tied) in enumerate(rows):
        body_n, body_p = (f"s{index}", f"s{index}") if tied else ("0", "vdd")
        lines += [f"Vs{index} s{index} 0 {node[name]:.4f}", f"Vd{index} d{index} s{index} {ACROSS_V:g}",
                  f"Xn{index} d{index} vdd s{index} {body_n} sky130_fd_pr__nfet_01v8 W={n['w']:g} L={n['l']:g} "
                  f"nf={n['nf']}"]
        if p:
            lines.append(f"Xp{index} d{index} 0 s{index} {body_p} sky130_fd_pr__pfet_01v8 W={p['w']:g} L={p['l']:g} "
                         f"nf={p['nf']}")
        figures.append(f"r{index}_ohm")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index}_ohm = {ACROSS_V:g} / (-i(vd{index}))" for index in range(len(rows))]
    lines += [f"print {' '.join(figures)}", "echo switches done", ".endc", ".end"]
    return "\n".join(lines) + "\n", figures


def table_model(rows, corner_name):
    corner = next(c for c in locked_corners() if c.name == corner_name)
    values = []
    for _, n, p, node, _ in rows:
        gate_n = Mos("nfet_01v8", n["w"], n["l"])
        gate_p = Mos("pfet_01v8", p["w"], p["l"]) if p else None
        values.append(sizing.switch_resistance(corner, gate_n, gate_p, node[corner_name]))
    return values


def ohms(value):
    return f"{value / 1e3:.3g} k" if value >= 1e3 else f"{value:.3g} "


def main():
    head = common.commit()
    common.pdk_root()
    d = design.load(common.ROOT / "designs" / "mdac15.toml")
    solved = sizing.solve(d)
    rows = switches(solved, d)
    table = predict.corner_table(common.ROOT / "signoff" / "mdac15.limits.toml")

    with tempfile.TemporaryDirectory() as scratch:
        def run(name):
            text, figures = deck(table[name], rows)
            found = ngspice.run(Path(scratch) / name, text, names=figures, done="switches done").figures
            return [found[figure] for figure in figures]

        measured = dict(zip(CORNERS, common.in_parallel(run, CORNERS)))

    for name, values in measured.items():
        if not all(value > 0 for value in values):
            raise SystemExit(f"{name}: a switch carries no current or the wrong way ({values})")

    lines = [f"Resistance with {ACROSS_V * 1e3:g} mV across the switch, its source at the node voltage and its "
             "gates at VDD and ground. Trip points are the sizing's table model at each corner.", "",
             "| Switch | Source | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    model = {name: table_model(rows, name) for name in CORNERS}
    for index, (label, *_) in enumerate(rows):
        lines.append(f"| {label} | ngspice | " + " | ".join(f"{ohms(measured[c][index])}ohm" for c in CORNERS)
                     + " |")
        lines.append(f"| {label} | table model | " + " | ".join(f"{ohms(model[c][index])}ohm" for c in CORNERS)
                     + " |")
    lines += ["", "| Corner | Trip point (V) |", "|---|---|"]
    lines += [f"| {name} | {solved['corners'][name]['trip_v']:.3f} |" for name in CORNERS]
    common.write("switch_resistance", head, lines)


if __name__ == "__main__":
    sys.exit(main())
