"""Writes noise_bench.md: the noise bench of tests/test_noise.py at tt on the committed schematic netlist, the
figures that echo_deadband.noise_post makes of it, and what the run costs in time and disk."""

import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import common
from echo_deadband import budget, ngspice, noise_bench, noise_post

FIGURES = ("sampled_uv", "amplifier_uv", "input_noise_uv")
WITHHELD = "no noise figure"




def main():
    head, test, d = common.start("test_noise")
    hand_uv = 1e6 * budget.sampled_noise(d.capacitors["cs_ff"] * 1e-15, d.capacitors["cf_ff"] * 1e-15, 27.0)

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch) / "run"
        started = time.monotonic()
        test._ngspice(folder, noise_bench.noise_text(d))
        ngspice_s = time.monotonic() - started
        sizes_mb = {hold: (folder / name).stat().st_size / 1e6 for hold, name in noise_post.SPECTRA.items()}

        # as signoff starts it, in its own process on the run folder
        started = time.monotonic()
        done = subprocess.run([sys.executable, "-m", "echo_deadband.noise_post"], cwd=common.ROOT,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True,
                              timeout=300)
        post_s = time.monotonic() - started
        if done.returncode != 0:
            raise SystemExit(f"noise_post failed: {done.stderr.strip()}")
        summary_mb = (folder / noise_post.SUMMARY).stat().st_size / 1e6

    currents = ngspice.figures(done.stdout, [f"{role.lower()}_{side}_ua" for role, side in noise_post.output_stage()])
    others = ngspice.figures(done.stdout, ["output_cm_mv", "top_decade_share"])
    lines = ["Noise bench of mdac15 at tt, 27 C, on views/mdac15.spice, run as tests/test_noise.py runs it.", "",
             "| Figure | Value |", "|---|---|"]
    if WITHHELD in done.stdout:
        reason = next(line for line in done.stdout.splitlines() if line.startswith(WITHHELD))
        lines.append(f"| noise figures | withheld ({reason}) |")
    else:
        found = ngspice.figures(done.stdout, FIGURES)
        lines += [f"| {name} | {found[name]:.1f} uV |" for name in FIGURES]
        lines.append(f"| sampled_uv against sqrt(2kT/(Cs+Cf)) of {hand_uv:.1f} uV | "
                     f"{100 * (found['sampled_uv'] / hand_uv - 1):+.1f} % |")
    lines += [f"| output_cm_mv | {others['output_cm_mv']:.3g} mV |",
              f"| top_decade_share | {others['top_decade_share']:.3g} |"]
    lines += [f"| {name} | {value:.4g} ({1e3 * value:.3g} nA) |" for name, value in currents.items()]
    lines += ["", "| Cost | Value |", "|---|---|",
              f"| ngspice, both holds (wall time) | {ngspice_s:.1f} s |",
              f"| noise_post (wall time) | {post_s:.1f} s |"]
    lines += [f"| {noise_post.SPECTRA[hold]} | {size:.1f} MB |" for hold, size in sizes_mb.items()]
    lines.append(f"| {noise_post.SUMMARY} | {summary_mb:.2f} MB |")
    common.write("noise_bench", head, lines)


if __name__ == "__main__":
    sys.exit(main())
