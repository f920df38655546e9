"""Writes gain_bench.md: the gain bench and the ck2 hold of tests/test_gain.py at tt on the schematic, with the
figures that the test compares and the time of one bench run."""

import contextlib
import io
import math
import os
import sys
import tempfile
import time
from pathlib import Path

import common
from echo_deadband import cli, design, ngspice, render

GAIN_FIGURES = ["gain_db", "output_cm_mv", "vfb_v", "phase_deg", "mcp_p_na", "mcn_p_na", "mcp_n_na", "mcn_n_na"]
LOW_GMIN = "1e-15"




def schematic(d, build, home):
    """Sizing and schematic netlists, built as the test's fixture builds them."""
    log = io.StringIO()
    with contextlib.redirect_stdout(log):
        for step in ("size", "cells"):
            if cli.main(["--build", str(build), step]) != 0:
                raise SystemExit(f"echo-deadband {step} failed:\n{log.getvalue()}")
    previous = os.environ.get("HOME")
    os.environ["HOME"] = str(home)
    try:
        with contextlib.redirect_stdout(log):
            render.build(build / "mdac15" / "cells.json", build / "views", source="designs/mdac15.toml",
                         kit=design.kit_root(d))
    finally:
        if previous is None:
            del os.environ["HOME"]
        else:
            os.environ["HOME"] = previous


def main():
    head, test, d = common.start("test_gain")

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        build = scratch / "build"
        (scratch / "home").mkdir()
        schematic(d, build, scratch / "home")

        def run(name, text, names):
            started = time.monotonic()
            result = ngspice.run(scratch / name, text, names=names, timeout_s=test.NGSPICE_TIMEOUT_S)
            return result.figures, time.monotonic() - started

        def full(text):
            return test._deck(d, build, text)

        # the bench alone first, so that its time is not shared with the other runs
        gain, gain_s = run("gain", full(test._gain_bench(d, build)), GAIN_FIGURES)
        jobs = [("gain_low_gmin", full(test._gain_bench(d, build, gmin=LOW_GMIN)), GAIN_FIGURES),
                ("hold", full(test._hold_deck(d)), test.HOLD_FIGURES),
                ("hold_ideal", test._with_ideal_amplifier(full(test._hold_deck(d))), test.HOLD_FIGURES)]
        (low, _), (hold, _), (ideal, _) = common.in_parallel(lambda job: run(*job), jobs)

    def hold_gain(found):
        return 20 * math.log10(abs((found["out_after"] - found["out_before"])
                                   / (found["sum_after"] - found["sum_before"])))

    currents = [gain[name] for name in ("mcp_p_na", "mcn_p_na", "mcp_n_na", "mcn_n_na")]
    low_end, high_end = f"{min(currents):.3g}", f"{max(currents):.3g}"
    rest = f"{low_end} nA" if low_end == high_end else f"{low_end} to {high_end} nA"
    lines = [
        "Gain bench of ringamp at tt, 27 C, on the schematic netlists, built and run as tests/test_gain.py does.", "",
        "| Figure | gmin 1e-12 (the deck) | gmin " + LOW_GMIN + " |", "|---|---|---|",
        f"| gain_db | {gain['gain_db']:.4f} | {low['gain_db']:.4f} |",
        f"| phase_deg | {gain['phase_deg']:.3g} | {low['phase_deg']:.3g} |",
        f"| output_cm_mv | {gain['output_cm_mv']:.3g} | {low['output_cm_mv']:.3g} |",
        f"| vfb_v | {gain['vfb_v']:.4f} | {low['vfb_v']:.4f} |",
    ]
    lines += [f"| {name} | {gain[name]:.4g} | {low[name]:.4g} |"
              for name in ("mcp_p_na", "mcn_p_na", "mcp_n_na", "mcn_n_na")]
    lines += [
        "", f"The gain moves by {low['gain_db'] - gain['gain_db']:+.2g} dB from gmin 1e-12 to {LOW_GMIN}. The output "
        f"devices rest at {rest}. The bench at gmin 1e-12 took {gain_s:.1f} s of wall time in ngspice.run, before "
        "the other runs started, on one thread of a machine shared with other work.", "",
        "ck2 hold of mdac15 with a 0.1 V reference step at 500 ns (peak to peak over the 100 ns before each reading).",
        "", "| Amplifier | Output step (mV) | Summing-node step (uV) | Ratio (dB) | Output p-p before (mV) | "
        "Output p-p after (mV) | Summing node p-p before (uV) | Summing node p-p after (uV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for label, found in (("ringamp", hold), ("ideal, gain 3000", ideal)):
        lines.append(
            f"| {label} | {1e3 * (found['out_after'] - found['out_before']):.4g} | "
            f"{1e6 * (found['sum_after'] - found['sum_before']):.4g} | {hold_gain(found):.2f} | "
            f"{1e3 * found['out_pp_before']:.3g} | {1e3 * found['out_pp_after']:.3g} | "
            f"{1e6 * found['sum_pp_before']:.3g} | {1e6 * found['sum_pp_after']:.3g} |")
    common.write("gain_bench", head, lines)


if __name__ == "__main__":
    sys.exit(main())
