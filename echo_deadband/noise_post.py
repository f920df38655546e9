"""Noise figures of the stage from the spectra that the noise bench leaves in $SIGNOFF_DIR."""

# Standard library only: signoff runs this with the system python3, outside the project's venv.
import math
import os
import re
import struct
import sys
from pathlib import Path

from . import circuit

# instances and nodes of the deck, which noise_bench writes with these names
HOLD_INSTANCE = {"ck1": "Xck1", "ck2": "Xck2"}
HELD_CHARGE = ("q1p", "q1n")
OUTPUT = ("out2p", "out2n")
REFERENCE = "vcm"

DECK = "run.sp"
LOG = "run.log"
CELLS = "cells.spice"
OPERATING_POINT = "noise_op.raw"
SPECTRA = {"ck1": "noise_ck1.raw", "ck2": "noise_ck2.raw"}
SUMMARY = "noise_spectra.csv"

# what the deck prints for this script
SETTINGS = ("hold_ns", "closed_loop_gain", "rest_min_ua", "rest_max_ua", "output_cm_max_mv")

# The top decade of the sweep may carry at most this share of the noise power of the figure (1 % of the
# figure itself), or the integral is taken as unfinished and no figure is given.
TOP_DECADE_SHARE_MAX = 0.02
# Sum of the devices against ngspice's own total, at every frequency
DEVICE_SUM_TOLERANCE = 1e-3
CYCLES_RESOLVED = 64
POINTS_PER_CYCLE = 32


class NoiseError(ValueError):
    pass


# placeholder sizes: only the cells' nets are read here
class _Sizes(dict):
    def __missing__(self, key):
        return {"w": 1.0, "l": 1.0, "n": {"w": 1.0, "l": 1.0}, "p": {"w": 1.0, "l": 1.0}}


def _cells():
    sizes = _Sizes()
    return circuit.ringamp(sizes), circuit.mdac15(sizes)


def first_stage_nets():
    """Inner nets of the first stage, as the schematic names them and as extraction flattens them."""
    ringamp, mdac15 = _cells()
    roles = {"MN1", "MP1", "MPR", "MT"}
    inner = {net for device in ringamp.devices if _role(device) in roles
             for net in device.nets.values()} - set(ringamp.port_names())
    amplifier = next(instance.name for instance in mdac15.instances if instance.cell == "ringamp")
    return {net.lower() for net in inner} | {f"{amplifier}_{net}".lower() for net in inner}


def _role(device):
    return device.name[:-len(device.side)] if device.side else device.name


def output_stage():
    """{(role, side): (kind, output net)} of MCP and MCN."""
    ringamp, _ = _cells()
    found = {}
    for device in ringamp.devices:
        role = _role(device)
        if role in ("MCP", "MCN"):
            found[(role, device.side)] = (device.kind, device.nets["d"].lower())
    return found


# files

def _read(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None


def read_raw(path):
    """{name: [values]} of an ngspice raw file, ascii or binary, real data only."""
    path = Path(path)
    data = _read(path)
    mark = re.search(rb"(?m)^(Values|Binary):[ \t]*\r?\n", data)
    if not mark:
        raise NoiseError(f"{path}: no Values or Binary section, not an ngspice raw file")
    head = data[:mark.start()].decode("ascii", "replace")
    flags = re.search(r"(?m)^Flags:\s*(.*)$", head)
    if not flags or "complex" in flags[1]:
        raise NoiseError(f"{path}: only real data is read")
    try:
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)[1])
        listed = head.split("\nVariables:", 1)[1].strip().splitlines()
    except (TypeError, IndexError):
        raise NoiseError(f"{path}: header without variables or points") from None
    names = []
    for index, line in enumerate(listed):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise NoiseError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(words[1])
    if len(names) != count or points < 1:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} announced, {points} points")

    body = data[mark.end():]
    if mark[1] == b"Binary":
        size = 8 * count * points
        if len(body) != size:
            raise NoiseError(f"{path}: {len(body)} bytes of data where {size} are due")
        values = struct.unpack(f"<{count * points}d", body)
    else:
        words = body.split()
        rows = [words[row * (count + 1)] for row in range(points)] if len(words) == (count + 1) * points else []
        if rows != [b"%d" % row for row in range(points)]:
            raise NoiseError(f"{path}: {len(words)} words where {points} rows of {count} values are due")
        try:
            values = [float(word) for row in range(points)
                      for word in words[row * (count + 1) + 1:(row + 1) * (count + 1)]]
        except ValueError:
            raise NoiseError(f"{path}: a value is not a number") from None
    found = {name.lower(): list(values[index::count]) for index, name in enumerate(names)}
    if len(found) != count:
        raise NoiseError(f"{path}: a variable is listed twice")
    return found


def read_settings(path):
    found = {}
    for line in _read(path).decode("utf-8", "replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in SETTINGS:
            try:
                value = float(match[2])
            except ValueError:
                raise NoiseError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"{path}: {match[1]} = {match[2]} is out of range")
            found[match[1].lower()] = value
    missing = [name for name in SETTINGS if name not in found]
    if missing:
        raise NoiseError(f"{path}: the deck printed no {missing[0]}")
    if found["hold_ns"] <= 0 or found["closed_loop_gain"] <= 0 or found["rest_min_ua"] >= found["rest_max_ua"]:
        raise NoiseError(f"{path}: the printed settings contradict each other: {found}")
    return found


def _lines(text):
    """SPICE lines with continuations joined and comments dropped; xschem's commented top cell kept."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"^\*\*(?=\.(subckt|ends)\b)", "", raw.strip(), flags=re.I)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [re.sub(r"\s[;$].*", "", line) for line in joined]


def _instance(line):
    """(name, nets, cell) of an X line, parameters left out."""
    words = re.split(r"\s+(?=\S+\s*=)", line, maxsplit=1)[0].split()
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def read_netlist(deck, cells):
    """({cell: {instance: (nets, cell)}}, {top instance: cell}) from the deck and its cells."""
    subcircuits, current = {}, None
    for line in _lines(_read(cells).decode("utf-8", "replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = subcircuits.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x") and len(words) > 2:
            name, nets, cell = _instance(line)
            current[name] = (nets, cell)
    if not subcircuits:
        raise NoiseError(f"{cells}: no subcircuit in it")

    top, depth, control = {}, 0, False
    for line in _lines(_read(deck).decode("utf-8", "replace")):
        keyword = line.split()[0].lower()
        control = keyword == ".control" or control and keyword != ".endc"
        depth += (keyword == ".subckt") - (keyword == ".ends")
        if not control and depth == 0 and keyword.startswith("x"):
            name, _, cell = _instance(line)
            top[name] = cell
    return subcircuits, top


def resolve(path, subcircuits, top):
    """(local nets, kit cell) of the device at an instance path such as xck1.xamp.xmn1p, or None."""
    parts = path.lower().split(".")
    cell = top.get(parts[0])
    nets = None
    for part in parts[1:]:
        entry = subcircuits.get(cell, {}).get(part)
        if entry is None:
            return None
        nets, cell = entry
    return (nets, cell) if nets is not None and cell.startswith("sky130_fd_pr__") else None


DEVICE = re.compile(r"(?:onoise[._]|i\(@)[a-z]\.((?:x[^.\[]*\.)+)[^.\[]+(?:\[id\]\))?$")


def device_path(vector):
    match = DEVICE.match(vector)
    return match[1].rstrip(".") if match else None


# integration over frequency

def _segment(f1, f2, s1, s2):
    """Power over one step of the sweep, the density taken as a power law between its ends."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def integrate(frequency, density):
    return sum(_segment(frequency[i], frequency[i + 1], density[i], density[i + 1])
               for i in range(len(frequency) - 1))


def integrate_weighted(frequency, density, dt):
    """Integral of density * 4 sin^2(pi f dt). Steps that span many cycles take the weight's mean of 2."""
    total = 0.0
    for i in range(len(frequency) - 1):
        f1, f2, s1, s2 = frequency[i], frequency[i + 1], density[i], density[i + 1]
        cycles = (f2 - f1) * dt
        if cycles > CYCLES_RESOLVED:
            total += 2 * _segment(f1, f2, s1, s2)
            continue
        steps = max(8, math.ceil(cycles * POINTS_PER_CYCLE))
        steps += steps % 2
        width = (f2 - f1) / steps
        slope = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else None
        acc = 0.0
        for j in range(steps + 1):
            f = f1 + j * width
            s = s1 * (f / f1) ** slope if slope is not None else s1 + (s2 - s1) * j / steps
            acc += (1 if j in (0, steps) else 4 if j % 2 else 2) * s * 4 * math.sin(math.pi * f * dt) ** 2
        total += acc * width / 3
    return total


# the holds

def split_spectra(path, subcircuits, top, first_nets):
    """frequency, and the power densities of the first stage and of everything else, from one hold."""
    spectra = read_raw(path)
    frequency = spectra.get("frequency")
    total = spectra.get("onoise_spectrum")
    if frequency is None or total is None or len(frequency) < 2:
        raise NoiseError(f"{path}: no frequency sweep or no onoise_spectrum")
    rising = all(b > a for a, b in zip(frequency, frequency[1:]))
    if not rising or any(not math.isfinite(f) or f <= 0 for f in frequency):
        raise NoiseError(f"{path}: the frequencies are not positive and rising")

    names = {name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"}
    # a device's parts (.id, .1overf, ...) follow its own total
    totals = sorted(name for name in names
                    if not any(name[:cut.start()] in names for cut in re.finditer(r"[._]", name)))
    if not totals:
        raise NoiseError(f"{path}: no noise of single devices; the deck's noise line needs its points per summary")
    first, rest = [0.0] * len(frequency), [0.0] * len(frequency)
    for name in totals:
        values = spectra[name]
        if any(not math.isfinite(v) or v < 0 for v in values):
            raise NoiseError(f"{path}: {name} has a negative or undefined density")
        where = device_path(name)
        found = resolve(where, subcircuits, top) if where else None
        # the first stage by its drain or source; kit cells are d g s b
        is_first = found is not None and any(net in first_nets for net in (found[0][0], found[0][2]))
        target = first if is_first else rest
        for i, v in enumerate(values):
            target[i] += v * v
    for i, v in enumerate(total):
        if not math.isfinite(v) or v < 0:
            raise NoiseError(f"{path}: onoise_spectrum is undefined at {frequency[i]:g} Hz")
        if abs(first[i] + rest[i] - v * v) > DEVICE_SUM_TOLERANCE * v * v:
            raise NoiseError(f"{path}: the devices add up to {math.sqrt(first[i] + rest[i]):g} V/rtHz at "
                             f"{frequency[i]:g} Hz, where ngspice gives {v:g}")
    if not any(first):
        raise NoiseError(f"{path}: no device of the first stage was found")
    return frequency, first, rest


def operating_point(path, subcircuits, top):
    """Output common mode against vcm (mV), and the current of each output device of the ck2 hold (uA)."""
    point = read_raw(path)
    try:
        outputs = [point[f"v({node})"][0] for node in OUTPUT]
        reference = point[f"v({REFERENCE})"][0]
    except KeyError as error:
        raise NoiseError(f"{path}: no {error.args[0]}") from None
    stage = output_stage()
    currents = {key: 0.0 for key in stage}
    seen = dict.fromkeys(stage, 0)
    for name, values in point.items():
        if not name.endswith("[id])"):
            continue
        where = device_path(name)
        if not where or not where.startswith(HOLD_INSTANCE["ck2"].lower() + "."):
            continue
        found = resolve(where, subcircuits, top)
        if found is None:
            continue
        nets, cell = found
        for key, (kind, output) in stage.items():
            if cell.endswith(kind) and output in (nets[0], nets[2]):
                currents[key] += abs(values[0])
                seen[key] += 1
    missing = [f"{role}{side}" for (role, side), count in seen.items() if not count]
    if missing:
        raise NoiseError(f"{path}: no current of {missing[0]}; the deck needs .options savecurrents")
    values = outputs + [reference] + list(currents.values())
    if any(not math.isfinite(v) for v in values):
        raise NoiseError(f"{path}: an operating-point value is undefined")
    return 1e3 * ((outputs[0] + outputs[1]) / 2 - reference), {key: 1e6 * value for key, value in currents.items()}


def evaluate(folder):
    folder = Path(folder)
    settings = read_settings(folder / LOG)
    subcircuits, top = read_netlist(folder / DECK, folder / CELLS)
    for hold, instance in HOLD_INSTANCE.items():
        if instance.lower() not in top:
            raise NoiseError(f"{folder / DECK}: no instance {instance} for the {hold} hold")
    output_cm_mv, currents = operating_point(folder / OPERATING_POINT, subcircuits, top)

    first_nets = first_stage_nets()
    gain = settings["closed_loop_gain"]
    dt = settings["hold_ns"] * 1e-9
    terms, tops, rows = {}, {}, {}
    for hold, name in SPECTRA.items():
        frequency, first, rest = split_spectra(folder / name, subcircuits, top, first_nets)
        scale = 1.0 if hold == "ck1" else 1.0 / gain ** 2
        first = [v * scale for v in first]
        rest = [v * scale for v in rest]
        rows[hold] = (frequency, first, rest)

        # The auto-zero takes the first stage's noise held in ck1 from what it adds in ck2, which weights it
        # by 4 sin^2(pi f dt). We apply that weight to the mean of the two holds' spectra and book half
        # of it to each hold, so white noise still counts once per hold.
        def term(start):
            return (integrate(frequency[start:], rest[start:])
                    + integrate_weighted(frequency[start:], first[start:], dt) / 2)

        terms[hold] = term(0)
        tops[hold] = term(next(i for i, f in enumerate(frequency) if f >= frequency[-1] / 10))
    share = sum(tops.values()) / sum(terms.values()) if sum(terms.values()) > 0 else 1.0
    return settings, output_cm_mv, currents, terms, share, rows


def _write_summary(path, rows):
    lines = ["hold,frequency_hz,first_stage_v2_per_hz,rest_v2_per_hz"]
    for hold, (frequency, first, rest) in rows.items():
        lines += [f"{hold},{f:.6e},{a:.6e},{b:.6e}" for f, a, b in zip(frequency, first, rest)]
    Path(path).write_text("\n".join(lines) + "\n")


def withheld(settings, output_cm_mv, currents, share):
    """Why the operating point or the sweep gives no noise figure; empty when both are in range."""
    low, high = settings["rest_min_ua"], settings["rest_max_ua"]
    reasons = []
    if abs(output_cm_mv) > settings["output_cm_max_mv"]:
        reasons.append(f"the ck2 output common mode is {output_cm_mv:.1f} mV from vcm")
    reasons += [f"{role}{side} carries {value:.4g} uA" for (role, side), value in currents.items()
                if not low <= value <= high]
    if share > TOP_DECADE_SHARE_MAX:
        reasons.append(f"the top decade of the sweep holds {100 * share:.2g} % of the noise power")
    return reasons


def main():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        print("noise_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        settings, output_cm_mv, currents, terms, share, rows = evaluate(place)
        _write_summary(Path(place) / SUMMARY, rows)
    except (NoiseError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 2

    # The spectra are large and the summary keeps what was used.
    for name in SPECTRA.values():
        (Path(place) / name).unlink(missing_ok=True)

    lines = [f"output_cm_mv = {output_cm_mv:.6e}"]
    lines += [f"{role.lower()}_{side}_ua = {value:.6e}" for (role, side), value in currents.items()]
    lines.append(f"top_decade_share = {share:.6e}")
    reasons = withheld(settings, output_cm_mv, currents, share)
    if reasons:
        lines.append("no noise figure: " + "; ".join(reasons))
    else:
        sampled, amplifier = (1e6 * math.sqrt(terms[hold]) for hold in ("ck1", "ck2"))
        lines += [f"sampled_uv = {sampled:.6e}", f"amplifier_uv = {amplifier:.6e}",
                  f"input_noise_uv = {math.hypot(sampled, amplifier):.6e}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
