"""Writes doc/attempts/step-study.md: the settle bench with its transient step at 5 to 50 ps."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass

import common
import extraction_study as study
from echo_deadband import benches, deck, ngspice

SCRIPT = "doc/scripts/step_study.py"
RECORD = common.ROOT / "doc" / "attempts" / "step-study.md"
WORK = common.ROOT / "build" / "step_study"
STUDY = "build/study"

STEPS_PS = (15, 25, 35, 50)
REFERENCE_STEPS_PS = (5, 10)
REFERENCE_PS = REFERENCE_STEPS_PS[0]
BASE_PS = benches.MAX_STEP_PS
RUNS_AT_ONCE = common.RUNS_AT_ONCE
SETTLED_MV = 0.05
UNSETTLED_MV = 1.0
TIMEOUT_S = 3600
TIMING_REPEATS = 3

TRAN = re.compile(r"(?m)^\.tran (\S+) (\S+)$")
PERIOD = re.compile(r"(?m)^\s*residue_mv(\d+)\s*=")

# per-period figures in mV, from what the log prints
GROUPS = {"residue": ("residue_mv{}", 1.0), "ringing": ("vd_pp{}", 1e3),
          "cm_end": ("cm_end{}", 1e3), "cm_pp": ("cm_pp{}", 1e3)}
SUMMARIES = {"output_cm": ("output_cm_mv", 1.0), "cm_ringing": ("cm_ringing_mv", 1.0),
             "supply": ("supply_avg", 1e6)}
RELEASED = {"residue_error": ("residue_error_mv", 1.0), "ringing_max": ("ringing_mv", 1.0),
            "static_current": ("static_current_ua", 1.0)}


@dataclass(frozen=True)
class Case:
    netlist: str
    corner: str

    @property
    def name(self):
        return f"{self.netlist} {self.corner}"

    @property
    def words(self):
        return f"{self.corner} on the {self.netlist} netlist" if self.netlist == "extracted" else \
            f"{self.corner} on the schematic"


CASES = (*(Case("extracted", corner) for corner in study.CORNERS),
         Case("schematic", "ff_cold"), Case("schematic", "ff_hot"))
REFERENCES = (Case("extracted", "ss_cold"), Case("schematic", "ff_cold"))
TIMED = Case("extracted", "ss_cold")


@dataclass
class Run:
    case: Case
    step_ps: float
    stop_s: float = 0.0
    wall_s: float = 0.0
    cpu_s: float = 0.0
    points: int = 0
    figures: dict = None
    released: bool = False
    failure: str = ""

    @property
    def failed(self):
        return bool(self.failure)


def source(case):
    return WORK / STUDY / case.netlist / "spec" / "settle" / case.corner


def signoff_decks(folder):
    for netlist, corners in (("extracted", study.CORNERS), ("schematic", ("ff_cold", "ff_hot"))):
        command = ["signoff", "sim", "signoff/mdac15.toml", "settle", "--corner", ",".join(corners),
                   "--samples", "0", "-j", str(common.RUNS_AT_ONCE), "--out", f"{STUDY}/{netlist}"]
        if netlist == "schematic":
            command.insert(4, "--schematic")

        # exit 1 only says that rows are unmet
        study.run(command, folder, codes=(0, 1))

    for case in CASES:
        for name in ("run.sp", "cells.spice", "run.log"):
            if not (source(case) / name).is_file():
                raise SystemExit(f"{source(case) / name} is missing")

    # signoff names the netlist in the first lines of cells.spice, so a quiet fall-back to the schematic shows
    for case in CASES:
        extracted = "extracted by Magic" in (source(case) / "cells.spice").read_text()[:500]
        if extracted != (case.netlist == "extracted"):
            raise SystemExit(f"{source(case) / 'cells.spice'} is not the {case.netlist} netlist")


def read_figures(text):
    """(figures in mV or uA, released) of one settle log; raises ValueError when a figure is missing."""
    periods = sorted({int(index) for index in PERIOD.findall(text)})
    if not periods:
        raise ValueError("no per-period residue was printed")
    released = deck.WITHHELD not in text
    wanted = [(group, period, pattern.format(period), scale)
              for group, (pattern, scale) in GROUPS.items() for period in periods]
    single = [(group, name, scale) for group, (name, scale) in SUMMARIES.items()]
    if released:
        single += [(group, name, scale) for group, (name, scale) in RELEASED.items()]
    try:
        printed = ngspice.figures(text, [name for *_, name, _ in wanted] + [name for _, name, _ in single])
    except ngspice.NgspiceError as error:
        raise ValueError(str(error)) from None

    found = {group: {} for group in GROUPS}
    for group, period, name, scale in wanted:
        found[group][period] = printed[name] * scale
    found |= {group: printed[name] * scale for group, name, scale in single}
    if not released:
        found |= {group: None for group in RELEASED}
    return found, released


def last_time(waves):
    with open(waves, "rb") as stream:
        stream.seek(max(0, waves.stat().st_size - 4096))
        line = stream.read().decode(errors="replace").strip().splitlines()[-1]
    return float(line.split()[0])


def simulate(folder, case, step_ps, where):
    """One run of the case's deck with its .tran step set to step_ps, in a folder of its own."""
    result = Run(case, step_ps)
    origin = source(case)
    text = (origin / "run.sp").read_text()
    lines = list(TRAN.finditer(text))
    if len(lines) != 1:
        raise SystemExit(f"{origin / 'run.sp'}: expected one .tran line")
    stop = lines[0][2]
    text = text[:lines[0].start()] + f".tran {step_ps:g}p {stop}" + text[lines[0].end():]
    result.stop_s = ngspice_seconds(stop)

    target = folder / STUDY / where / case.netlist / case.corner / f"{step_ps:g}ps"
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(origin / "cells.spice", target)
    shutil.copy(folder / STUDY / case.netlist / "spice" / ".spiceinit", target)
    (target / "run.sp").write_text(text)

    # the start-up file and thread count that signoff gives its own runs
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(target), OMP_NUM_THREADS="1", TMPDIR="/tmp")
    started = time.monotonic()
    with open(target / "run.log", "wb") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=target, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                   process_group=0)
        timer = threading.Timer(TIMEOUT_S, os.killpg, (process.pid, signal.SIGKILL))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    result.wall_s = time.monotonic() - started
    result.cpu_s = usage.ru_utime + usage.ru_stime

    # every failure is kept as such, never as a figure
    log_text = (target / "run.log").read_text(errors="replace")
    waves = target / benches.WAVEFORMS
    fault = ngspice.FAULT.search(log_text)
    if process.returncode != 0:
        result.failure = f"ngspice exited with {process.returncode}"
        if result.wall_s >= TIMEOUT_S:
            result.failure = f"stopped after {TIMEOUT_S} s"
    elif fault:
        result.failure = f"ngspice reported {fault[1].strip()[:80]!r}"
    elif not waves.is_file():
        result.failure = "no waveform file"
    else:
        end = last_time(waves)
        if end < result.stop_s * 0.999999:
            result.failure = f"the run stopped at {end * 1e9:.3g} ns"
        else:
            with open(waves, "rb") as stream:
                result.points = sum(1 for _ in stream) - 1
            try:
                result.figures, result.released = read_figures(log_text)
            except ValueError as error:
                result.failure = str(error)

    # the waveforms are large and are not read again
    if waves.is_file():
        waves.unlink()
    return result


def ngspice_seconds(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", text)
    if not match:
        raise SystemExit(f"cannot read the stop time {text!r}")
    return float(match[1]) * scales.get(match[2], 1.0)


def check_base(results):
    """The 15 ps rerun must print what signoff's own run printed, or the study compares another set-up."""
    for case in CASES:
        own = results[(case, BASE_PS)]
        if own.failed:
            continue
        theirs, released = read_figures((source(case) / "run.log").read_text(errors="replace"))
        groups = (*GROUPS, *SUMMARIES, *(RELEASED if released else ()))
        if released != own.released or largest(own.figures, theirs, groups)[0] != 0:
            raise SystemExit(f"the {BASE_PS} ps rerun of {case.name} differs from signoff's own run")


def largest(figures, base, groups):
    """(largest absolute difference, its group and period) over groups, None where either did not print it."""
    worst = (0.0, None, None)
    for group in groups:
        ours, theirs = figures.get(group), base.get(group)
        if ours is None or theirs is None:
            return None, group, None
        pairs = ours.items() if isinstance(ours, dict) else ((None, ours),)
        for period, value in pairs:
            other = theirs[period] if period is not None else theirs
            if abs(value - other) > worst[0]:
                worst = (abs(value - other), group, period)
    return worst


def holds(run, base):
    """Whether run stays within the study's tolerance of base: residue and ringing per period within
    SETTLED_MV where base releases its figures, every per-period figure within UNSETTLED_MV where it does not."""
    if run.failed or base.failed or run.released != base.released:
        return False
    if base.released:
        return largest(run.figures, base.figures, ("residue", "ringing"))[0] <= SETTLED_MV
    return largest(run.figures, base.figures, tuple(GROUPS))[0] <= UNSETTLED_MV


def largest_step(runs, base):
    """The largest step whose run and those of every smaller step hold to base; None if none does."""
    found = None
    for run in runs:
        if not holds(run, base):
            break
        found = run.step_ps
    return found


def status(run):
    if run.failed:
        return f"failed: {run.failure}"
    return "released" if run.released else "withheld"


def difference(run, base, groups):
    if run.failed or base.failed:
        return "no figure"
    value, group, period = largest(run.figures, base.figures, groups)
    if value is None:
        return "not printed"
    where = f" (p{period})" if period is not None and value > 0 else ""
    return f"{value:.3g}{where}"


DIFFERENCE_HEADINGS = ("Residue (mV)", "Ringing (mV)", "CM at end (mV)", "CM peak to peak (mV)",
                       "output_cm_mv", "cm_ringing_mv", "Static current (uA)", "Supply current (uA)")
DIFFERENCE_GROUPS = (("residue",), ("ringing",), ("cm_end",), ("cm_pp",), ("output_cm",), ("cm_ringing",),
                     ("static_current",), ("supply",))


def differences(run, base):
    return [difference(run, base, groups) for groups in DIFFERENCE_GROUPS]


def seconds(run):
    return f"{run.wall_s:.0f}", f"{run.cpu_s:.0f}"


def percent(run, base):
    return f"{100 * (1 - run.cpu_s / base.cpu_s):.0f} %"


def steps_said(steps):
    return study.listed([f"{step:g}" for step in steps]) + " ps"


def row(run, base):
    cells = [run.case.netlist, run.case.corner, f"{run.step_ps:g}", *seconds(run), str(run.points), status(run)]
    cells += ["" for _ in DIFFERENCE_HEADINGS] if run is base else differences(run, base)
    return "| " + " | ".join(cells) + " |"


def record(head, command, results, references, alone, loads, seconds_total):
    heading = ["| Netlist | Corner | Step (ps) | Wall (s) | CPU (s) | Time points | Figures | "
               + " | ".join(DIFFERENCE_HEADINGS) + " |", "|---" * (7 + len(DIFFERENCE_HEADINGS)) + "|"]
    table = list(heading)
    for case in CASES:
        table += [row(results[(case, step)], results[(case, BASE_PS)]) for step in STEPS_PS]
    converged = list(heading)
    for case in REFERENCES:
        base = references[(case, REFERENCE_PS)]
        runs = [references[(case, step)] for step in REFERENCE_STEPS_PS] + [results[(case, step)] for step in STEPS_PS]
        converged += [row(run, base) for run in runs]

    timed = ["| Step (ps) | Least wall (s) | Most wall (s) | Least CPU (s) | Time points | CPU time saved "
             "| Same figures as the run beside others |", "|---|---|---|---|---|---|---|"]
    quickest = {step: min(runs, key=lambda run: run.cpu_s) for step, runs in alone.items()}
    for step, runs in alone.items():
        other = results[(TIMED, step)]
        same = "no figure" if other.failed or any(run.failed for run in runs) else (
            "yes" if all(largest(run.figures, other.figures, (*GROUPS, *SUMMARIES))[0] == 0 for run in runs)
            else "no")
        saved = "" if step == BASE_PS else percent(quickest[step], quickest[BASE_PS])
        walls = [run.wall_s for run in runs]
        timed.append(f"| {step:g} | {min(walls):.0f} | {max(walls):.0f} | {quickest[step].cpu_s:.0f} "
                     f"| {quickest[step].points} | {saved} | {same} |")

    # the answer, from the tables
    released = [case.name for case in CASES if results[(case, BASE_PS)].released]
    conclusion = [f"At {BASE_PS} ps the deck releases its figures for "
                  + (study.listed(released) if released else "no case")
                  + ", and withholds them for the others, where the output common mode or its peak to peak is out "
                  "of bound.", ""]

    against_reference = {}
    for case in REFERENCES:
        base = references[(case, REFERENCE_PS)]
        runs = [results[(case, step)] for step in STEPS_PS]
        step = against_reference[case] = largest_step(runs, base)
        where = f"At {case.words}, where the deck {'releases' if base.released else 'withholds'} its figures, "
        if step is None:
            value, group, period = largest(runs[0].figures, base.figures, ("residue", "ringing")
                                           if base.released else tuple(GROUPS)) if not runs[0].failed else (None,) * 3
            said = where + f"not even the {BASE_PS} ps run stays within the tolerance of the {REFERENCE_PS} ps run"
            said += "." if value is None else f", since it moves the {group} of period {period} by {value:.3g} mV."
        else:
            said = where + f"every step up to {step:g} ps stays within the tolerance of the {REFERENCE_PS} ps run."
        checked = [references[(case, extra)] for extra in REFERENCE_STEPS_PS[1:]] + runs
        moved = [largest(run.figures, base.figures, ("residue",))[0] for run in checked if not run.failed]
        if len(moved) == len(checked):
            said += (f" Its largest residue difference from the {REFERENCE_PS} ps run is "
                     + study.listed([f"{value:.3g}" for value in moved]) + " mV at "
                     + steps_said(run.step_ps for run in checked) + ".")
            if base.released and moved != sorted(moved):
                below = [value for run, value in zip(checked, moved) if run.step_ps < STEPS_PS[-1]]
                said += (" These differences do not shrink steadily with the step, so at this corner the "
                         f"residue of a period moves by up to {max(below):.3g} mV for any step below "
                         f"{STEPS_PS[-1]} ps, {REFERENCE_STEPS_PS[1]} ps included.")
        conclusion += [said, ""]

    against_base = {case: largest_step([results[(case, step)] for step in STEPS_PS], results[(case, BASE_PS)])
                    for case in CASES if case not in REFERENCES}
    verdicts = [f"| Netlist | Corner | Figures at {BASE_PS} ps | Compared with | Largest step that holds (ps) |",
                "|---|---|---|---|---|"]
    for case in CASES:
        if case in REFERENCES:
            compared, step = f"{REFERENCE_PS} ps run", against_reference[case]
        else:
            compared, step = f"{BASE_PS} ps run", against_base[case]
        verdict = "none" if step is None else f"{step:g}"
        verdicts.append(f"| {case.netlist} | {case.corner} | {status(results[(case, BASE_PS)])} | {compared} "
                        f"| {verdict} |")
    conclusion += [f"The other cases have no {REFERENCE_PS} ps run, so they are held to their own {BASE_PS} ps run "
                   "with the same tolerance. The table gives the largest step that holds at each case.", "",
                   *verdicts, ""]

    every = list(against_reference.values()) + list(against_base.values())
    chosen = None if None in every else min(every)
    unconverged = [case.words for case in REFERENCES if against_reference[case] is None]
    if chosen is None and unconverged:
        conclusion += ["So no step meets the tolerance at every case, and at " + study.listed(unconverged)
                       + f" the {BASE_PS} ps step does not meet it either.", ""]
    elif chosen is None:
        conclusion += ["So no step meets the tolerance at every case.", ""]
    elif chosen == BASE_PS:
        conclusion += [f"So no step above {BASE_PS} ps meets the tolerance at every case.", ""]
    else:
        conclusion += [f"So {chosen:g} ps is the largest step that meets the tolerance at every case.", ""]

    timed_runs = [run for runs in alone.values() for run in runs]
    span = [run.points * run.step_ps * 1e-12 / run.stop_s for run in timed_runs if not run.failed]
    if len(span) == len(timed_runs):
        conclusion += [
            f"At ss_cold on the extracted netlist, run one at a time, the quickest of the {TIMING_REPEATS} runs takes "
            + study.listed([f"{quickest[step].wall_s:.0f}" for step in STEPS_PS]) + " s of wall time and "
            + study.listed([f"{quickest[step].cpu_s:.0f}" for step in STEPS_PS]) + " s of CPU time at "
            + steps_said(STEPS_PS) + ", so "
            + study.listed([f"{step:g} ps saves {percent(quickest[step], quickest[BASE_PS])}" for step in STEPS_PS[1:]])
            + f" of the CPU time of the {BASE_PS} ps run. Each run has {min(span):.2f} to {max(span):.2f} times "
            "as many time points as the run's length over its step, so the step sits at its cap for most of the run."]

    failed = [run for run in (*results.values(), *references.values(), *timed_runs) if run.failed]
    failures = [] if not failed else [
        "", "These runs failed and give no figure: " + study.listed(
            f"{run.case.name} at {run.step_ps:g} ps ({run.failure})" for run in failed) + "."]

    lines = [f"<!-- generated by {SCRIPT} at commit {head}; do not edit -->",
             "# The settle bench's transient step", "",
             f"The stage is the one that `make build` draws at commit {head}, built from a clean copy of that "
             "commit. After DRC, LVS and extraction had passed, `signoff sim signoff/mdac15.toml settle --samples 0` "
             "wrote and ran the settle deck on the extracted netlist at the five corners, and with `--schematic` "
             f"at ff_cold and ff_hot. The bench sets its step with `.tran {BASE_PS}p` and gives no TMAX, so ngspice "
             "takes the print step as its largest internal step as well.", "",
             "Each run below copies one of those decks with its cells.spice, changes only the step of the `.tran` "
             "line, and runs ngspice in a folder of its own with signoff's start-up file and one thread. The "
             f"{BASE_PS} ps runs print the same figures as signoff's own runs, to every digit. A run counts as "
             "complete only when its waveform file reaches the end of the transient and ngspice reports no "
             "error.", "",
             "Every deck prints, for periods 2 to 12, the residue error (residue_mvN), the differential peak to "
             "peak in the last 2 ns of ck2 (vd_ppN, which the deck scales to ringing_mvN), and the output common "
             "mode at the end of ck2 and its peak to peak in the same window (cm_endN and cm_ppN). It also prints "
             "the summaries output_cm_mv and cm_ringing_mv, and the mean currents of the last mid-scale period. "
             "The static current (static_current_ua) is printed only where the deck releases its figures. Each "
             "difference column gives the largest absolute difference over the periods, with the period where it "
             "falls, in mV unless stated. The supply current is the deck's supply_avg.", "",
             f"## Differences from the {BASE_PS} ps run", "",
             f"These runs were made with at most {common.RUNS_AT_ONCE} of them at a time, on a machine that was "
             f"shared with other work (load average {loads[0]:.1f} when they started and {loads[1]:.1f} at the "
             "end), so their wall times are indicative only. The CPU time is ngspice's own.", "",
             *table, "",
             f"## Differences from a {REFERENCE_PS} ps run", "",
             f"At ss_cold on the extracted netlist, where the figures are withheld, and at ff_cold on the schematic, "
             f"where they are released, the deck was also run at {steps_said(REFERENCE_STEPS_PS)}, in the same "
             f"pool as the runs above. Every row is compared with the {REFERENCE_PS} ps run.", "",
             *converged, "",
             "## Run time at ss_cold, extracted", "",
             f"The ss_cold deck on the extracted netlist was run {TIMING_REPEATS} more times at each step, one run "
             "of the study at a time and the steps in turn, after the runs above (load average "
             f"{loads[1]:.1f} when they started and {loads[2]:.1f} at the end). The other work on the machine "
             "slows a run by different amounts from one minute to the next, so the table gives the quickest and "
             "slowest wall time of each step, and the saving is taken from the quickest runs.",
             "",
             *timed, "",
             "## What the tables show", "",
             f"The tolerance is {SETTLED_MV:g} mV on the residue and ringing of every period where the deck releases "
             f"its figures, and {UNSETTLED_MV:g} mV on every per-period figure where it withholds them. A step also "
             "has to leave the deck's choice of releasing or withholding as it was, and every smaller step has to "
             "hold too.", "",
             *conclusion, *failures, "",
             "Only the settle bench was run. The settle_az_short and settle_ckx_long benches are written from the "
             "same template with the same step but were not run here, and neither were the mismatch samples nor "
             "the schematic at tt, ss_hot and ss_cold.",
             *common.closing(command, seconds_total)]
    common.save(RECORD, lines)


def main():
    parser = argparse.ArgumentParser(description="settle with its transient step at 5 to 50 ps")
    parser.add_argument("--runs-at-once", type=int, default=RUNS_AT_ONCE,
                        help=f"ngspice runs at a time, at most {RUNS_AT_ONCE}")
    arguments = parser.parse_args()
    if not 1 <= arguments.runs_at_once <= RUNS_AT_ONCE:
        raise SystemExit(f"--runs-at-once must be between 1 and {RUNS_AT_ONCE}")
    common.RUNS_AT_ONCE = arguments.runs_at_once

    started = time.monotonic()
    common.pdk_root()
    head = common.commit()
    folder = study.build(head, WORK)
    study.physical_checks(folder)
    signoff_decks(folder)

    # the slowest runs first, so the pool stays full to the end
    jobs = [(case, step) for step in REFERENCE_STEPS_PS for case in REFERENCES]
    jobs += [(case, step) for step in STEPS_PS for case in CASES]
    loads = [os.getloadavg()[0]]
    done = common.in_parallel(lambda job: simulate(folder, *job, "steps"), jobs)
    loads.append(os.getloadavg()[0])
    references = {(run.case, run.step_ps): run for run in done[:len(REFERENCE_STEPS_PS) * len(REFERENCES)]}
    results = {(run.case, run.step_ps): run for run in done[len(references):]}
    check_base(results)

    alone = {step: [] for step in STEPS_PS}
    for repeat in range(TIMING_REPEATS):
        for step in STEPS_PS:
            alone[step].append(simulate(folder, TIMED, step, f"alone/{repeat + 1}"))
    loads.append(os.getloadavg()[0])
    command = SCRIPT if arguments.runs_at_once == RUNS_AT_ONCE else f"{SCRIPT} --runs-at-once {arguments.runs_at_once}"
    record(head, command, results, references, alone, loads, time.monotonic() - started)


if __name__ == "__main__":
    main()
