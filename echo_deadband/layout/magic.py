"""Device cells from Magic's sky130 generators, run in batch."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


from ..templating import environment
from . import tech
from .geometry import LayoutError

TIMEOUT_S = 300
COMMAND = "magic"


@dataclass(frozen=True)
class DeviceSpec:
    kind: str
    w: float                 # finger width of a MOS, plate width of a MIM unit
    l: float
    nf: int = 1
    bottom_gates: bool = False
    gate_levels: int = 1         # strap levels on each row of gate contacts

    @property
    def is_cap(self):
        return self.kind.startswith("cap_")

    @property
    def name(self):
        def number(value):
            return f"{value:.2f}".replace(".", "p")
        if self.is_cap:
            return f"ed_{self.kind}_w{number(self.w)}_l{number(self.l)}"
        ends = "tb" if self.bottom_gates else "t"
        levels = f"_g{self.gate_levels}" if self.gate_levels > 1 else ""
        return f"ed_{self.kind}_w{number(self.w)}_l{number(self.l)}_nf{self.nf}_{ends}{levels}"

    @property
    def generator(self):
        return f"sky130_fd_pr__{self.kind}"

    @property
    def overrides(self):
        """The generator's parameters, with the guard ring moved out by a strap pitch for every extra gate level."""
        if self.is_cap or self.gate_levels == 1:
            return self.parameters
        guard = tech.GUARD_Y + (self.gate_levels - 1) * tech.STRAP_PITCH
        return f"{self.parameters} set_y_to_guard {guard:.3f}"

    @property
    def parameters(self):
        if self.is_cap:
            return f"w {self.w:.2f} l {self.l:.2f}"
        # Contacts on the guard ring's top side give the straps a metal1 landing for the body.
        bottom = 1 if self.bottom_gates else 0
        return (f"w {self.w:.2f} l {self.l:.2f} nf {self.nf} m 1 guard 1 topc 1 botc {bottom} "
                f"viagt 100 viagb 0 viagl 0 viagr 0")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"no Magic start-up file at {rc}")
    return rc


def script(specs, folder):
    devices = [{"name": spec.name, "generator": spec.generator, "parameters": spec.overrides,
                "path": str((folder / f"{spec.name}.gds").resolve())} for spec in specs]
    return environment().get_template("devices.tcl.j2").render(devices=devices)


def generate(specs, folder, command=None):
    """Draw each distinct spec once; {spec: GDS path}. Any missing or empty GDS is an error."""
    command = command or COMMAND
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    specs = sorted(set(specs), key=lambda spec: spec.name)
    paths = {spec: folder / f"{spec.name}.gds" for spec in specs}
    for path in paths.values():
        path.unlink(missing_ok=True)

    tcl = folder / "devices.tcl"
    tcl.write_text(script(specs, folder))
    if shutil.which(command) is None:
        raise LayoutError(f"Magic ({command}) is not on the PATH")
    argv = [command, "-dnull", "-noconsole", "-rcfile", str(kit_root()), str(tcl.resolve())]
    log = folder / "devices.log"
    try:
        result = subprocess.run(argv, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"Magic did not finish the device cells within {TIMEOUT_S} s") from error
    log.write_text(result.stdout + result.stderr)

    missing = [path.name for path in paths.values() if not path.is_file() or path.stat().st_size == 0]
    if result.returncode != 0 or "DEVICES DONE" not in result.stdout or missing:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise LayoutError(f"Magic failed on the device cells (exit {result.returncode}, "
                          f"{len(missing)} of {len(paths)} missing; see {log}):\n{tail}")
    return paths
