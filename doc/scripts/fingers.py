"""Writes fingers.md: drain current of one nfet_01v8 drawn as nf fingers, with and without the kit's
ngbehavior=hsa, at one operating point at tt."""

import tempfile
from pathlib import Path

import common
from echo_deadband import ngspice

FINGERS = (1, 2, 10)
DECK = """* fingers
.lib {library} tt
Vg g 0 0.9
{devices}
.control
op
{lets}
print {names}
echo fingers done
.endc
.end
"""


def deck(library):
    devices = "\n".join(f"Vd{nf} d{nf} 0 0.9\nX{nf} d{nf} g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf={nf}"
                        for nf in FINGERS)
    lets = "\n".join(f"let i{nf}_ua = -1e6 * i(vd{nf})" for nf in FINGERS)
    return DECK.format(library=library, devices=devices, lets=lets, names=" ".join(f"i{nf}_ua" for nf in FINGERS))


def main():
    head = common.commit()
    library = common.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    names = [f"i{nf}_ua" for nf in FINGERS]
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        found = ngspice.run(Path(scratch) / "hsa", deck(library), names=names, done="fingers done").figures
        # the same deck with a start-up file that leaves ngbehavior at its default
        plain = ngspice.SPICEINIT.replace("set ngbehavior=hsa\n", "")
        original, ngspice.SPICEINIT = ngspice.SPICEINIT, plain
        try:
            bare = ngspice.run(Path(scratch) / "plain", deck(library), names=names, done="fingers done").figures
        finally:
            ngspice.SPICEINIT = original
    for nf, name in zip(FINGERS, names):
        rows.append(f"| {nf} | {bare[name]:.1f} | {found[name]:.1f} |")
    common.write("fingers", head, [
        "Drain current of an nfet_01v8 of W = 10 um in total and L = 0.15 um at VGS = VDS = 0.9 V, tt, 27 C.", "",
        "| nf | default ngspice (uA) | ngbehavior=hsa (uA) |", "|---|---|---|", *rows])


if __name__ == "__main__":
    main()
