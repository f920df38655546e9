"""Cells of the stage as device lists, built from a sizing."""

from dataclasses import asdict, dataclass, field

MOS_KINDS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
CAP_KINDS = ("cap_mim_m3_1",)
SIDES = ("p", "n")
CAP_FF_PER_UM2 = 2.0
CAP_EDGE_UM = 0.15      # sw_cap_mim_dw of the kit's model


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    w: float
    l: float
    nf: int = 1
    mult: int = 1
    side: str = ""
    group: str = ""
    role: str = ""

    @property
    def is_mos(self):
        return self.kind in MOS_KINDS

    @property
    def is_cap(self):
        return self.kind in CAP_KINDS

    def pins(self):
        return ("d", "g", "s", "b") if self.is_mos else ("c0", "c1")


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict
    side: str = ""


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    about: str = ""

    def port_names(self):
        return [name for name, _ in self.ports]

    def nets(self):
        names = set(self.port_names())
        for item in self.devices + self.instances:
            names.update(item.nets.values())
        return sorted(names)

    def as_dict(self):
        return asdict(self)


def cap_ff(w, l, mult=1):
    """Capacitance of cap_mim_m3_1 units at the typical corner, in fF."""
    return CAP_FF_PER_UM2 * (w + CAP_EDGE_UM) * (l + CAP_EDGE_UM) * mult


def cap_side(c_ff):
    """Side of a square unit of c_ff."""
    return round((c_ff / CAP_FF_PER_UM2) ** 0.5 - CAP_EDGE_UM, 2)


def other(side):
    return "n" if side == "p" else "p"


def _mos(name, kind, d, g, s, b, size, side="", group="", role=""):
    return Device(name=name, kind=kind, nets={"d": d, "g": g, "s": s, "b": b},
                  w=size["w"], l=size["l"], nf=int(size.get("nf", 1)), mult=int(size.get("mult", 1)),
                  side=side, group=group, role=role)


def _cap(name, top, bottom, size, side="", group="", role=""):
    return Device(name=name, kind="cap_mim_m3_1", nets={"c0": top, "c1": bottom},
                  w=size["w"], l=size["l"], mult=int(size.get("mult", 1)),
                  side=side, group=group, role=role)


def _tg(devices, name, a, b, on, off, size, side="", group="", role=""):
    """Transmission gate: nfet gated by on, pfet by off."""
    devices.append(_mos(f"{name}N", "nfet_01v8", a, on, b, "vss", size["n"], side, group, role))
    devices.append(_mos(f"{name}P", "pfet_01v8", a, off, b, "vdd", size["p"], side, group, role))


def _nor(devices, name, a, b, y, size, group="clocks"):
    """Two-input NOR: nfets in parallel to ground, pfets in series from the supply."""
    middle = f"{y}_stack"
    for pin in (a, b):
        devices.append(_mos(f"{name}N{pin.upper()}", "nfet_01v8", y, pin, "vss", "vss", size["n"], group=group,
                            role=f"{y} from {a} and {b}"))
    devices.append(_mos(f"{name}PA", "pfet_01v8", middle, a, "vdd", "vdd", size["p"], group=group,
                        role=f"{y} from {a} and {b}"))
    devices.append(_mos(f"{name}PB", "pfet_01v8", y, b, middle, "vdd", size["p"], group=group,
                        role=f"{y} from {a} and {b}"))


def _inverter(devices, name, a, y, size, group="clocks"):
    devices.append(_mos(f"{name}N", "nfet_01v8", y, a, "vss", "vss", size["n"], group=group,
                        role=f"{y} from {a}"))
    devices.append(_mos(f"{name}P", "pfet_01v8", y, a, "vdd", "vdd", size["p"], group=group,
                        role=f"{y} from {a}"))


RINGAMP_PORTS = [
    ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("x1p", "out"), ("x1n", "out"),
    ("vfb", "in"), ("vb", "in"), ("rst", "in"), ("rstb", "in"), ("iref", "in"), ("vbn", "out"),
    ("vdd", "inout"), ("vss", "inout"),
]

CMFB_PORTS = [
    ("outp", "in"), ("outn", "in"), ("vfb", "out"), ("vcm", "in"), ("vbn", "in"),
    ("ck1", "in"), ("ck1b", "in"), ("ck2", "in"), ("ck2b", "in"), ("vdd", "inout"), ("vss", "inout"),
]

MDAC15_PORTS = [
    ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
    ("vrefp", "in"), ("vrefn", "in"), ("vcm", "in"), ("iref", "in"),
    ("ck1", "in"), ("ck2", "in"), ("ckx", "in"), ("ckaz", "in"),
    ("dp", "in"), ("dz", "in"), ("dn", "in"), ("vdd", "inout"), ("vss", "inout"),
]


def ringamp(sizes):
    devices = []
    for s in SIDES:
        x1, xr, vcp, vcn = f"x1{s}", f"xr{s}", f"vcp{s}", f"vcn{s}"
        devices += [
            _mos(f"MN1{s}", "nfet_01v8", x1, f"in{s}", "tail", "vss", sizes["MN1"], s, "input_pair",
                 "first-stage inverter, NMOS"),
            _mos(f"MP1{s}", "pfet_01v8", x1, f"in{s}", xr, "vdd", sizes["MP1"], s, "first_stage",
                 "first-stage inverter, PMOS"),
            _mos(f"MPR{s}", "pfet_01v8", xr, "vss", "vdd", "vdd", sizes["MPR"], s, "first_stage",
                 "linear-region degeneration"),
            _mos(f"MP2{s}", "pfet_01v8", vcp, x1, "vdd", "vdd", sizes["MP2"], s, "second_stage",
                 "second stage P branch, input"),
            _mos(f"MN4{s}", "nfet_01v8", vcp, "vb", "vss", "vss", sizes["MN4"], s, "second_stage",
                 "second stage P branch, weak load"),
            _mos(f"MN2{s}", "nfet_01v8", vcn, x1, "vss", "vss", sizes["MN2"], s, "second_stage",
                 "second stage N branch, input"),
            _mos(f"MP3{s}", sizes["MP3"].get("kind", "pfet_01v8"), vcn, "vb", "vdd", "vdd", sizes["MP3"], s,
                 "second_stage", "second stage N branch, weak load"),
            _mos(f"MDP{s}", "pfet_01v8", vcp, "rstb", "vdd", "vdd", sizes["MDP"], s, "hold",
                 "holds vcp at VDD in ck1"),
            _mos(f"MDN{s}", "nfet_01v8", vcn, "rst", "vss", "vss", sizes["MDN"], s, "hold",
                 "holds vcn at VSS in ck1"),
            _mos(f"MCP{s}", "pfet_g5v0d10v5", f"out{s}", vcp, "vdd", "vdd", sizes["MCP"], s, "output",
                 "output stage, PMOS"),
            _mos(f"MCN{s}", "nfet_g5v0d10v5", f"out{s}", vcn, "vss", "vss", sizes["MCN"], s, "output",
                 "output stage, NMOS"),
            _cap(f"CC{s}", f"out{s}", "vss", sizes["CC"], s, "compensation", "compensation load Cc"),
        ]
    devices += [
        _mos("MT", "nfet_01v8", "tail", "vfb", "vss", "vss", sizes["MT"], group="bias",
             role="first-stage tail, gate from the CMFB"),
        _mos("MB", "nfet_01v8", "iref", "vbn", "vss", "vss", sizes["MB"], group="bias",
             role="reference diode, VBN"),
        _mos("MBR", "nfet_01v8", "iref", "vdd", "vbn", "vss", sizes["MBR"], group="bias",
             role="closes the diode and keeps CMFB kicks off iref"),
    ]
    return Cell("ringamp", RINGAMP_PORTS, devices, about="fully differential ring amplifier")


def cmfb(sizes):
    devices = []
    for s in SIDES:
        a, b = f"a{s}", f"b{s}"
        devices += [
            _cap(f"CM1{s}", "vfb", f"out{s}", sizes["CM"], s, "sense", "output to vfb"),
            _cap(f"CM2{s}", b, a, sizes["CM"], s, "refresh", "charged to VCM - VBN in ck1"),
        ]
        _tg(devices, f"SA1{s}", a, "vcm", "ck1", "ck1b", sizes["SW"], s, "refresh", "refresh plate to VCM")
        _tg(devices, f"SB1{s}", b, "vbn", "ck1", "ck1b", sizes["SW"], s, "refresh", "refresh plate to VBN")
        _tg(devices, f"SA2{s}", a, f"out{s}", "ck2", "ck2b", sizes["SW"], s, "refresh",
            "refresh pair onto the output")
        _tg(devices, f"SB2{s}", b, "vfb", "ck2", "ck2b", sizes["SW"], s, "refresh", "refresh pair onto vfb")
    _tg(devices, "SR", "vfb", "vbn", "ck1", "ck1b", sizes["SW"], group="reset", role="vfb reset to VBN")
    if "CV" in sizes:
        devices.append(_cap("CV", "vfb", "vss", sizes["CV"], group="hold", role="vfb to VSS, divides the sense"))
    return Cell("cmfb", CMFB_PORTS, devices, about="switched-capacitor common-mode feedback")


def mdac15(sizes):
    devices = []
    for s in SIDES:
        sum_, bs, bf, out = f"sum{s}", f"bs{s}", f"bf{s}", f"out{s}"
        devices += [
            _cap(f"CS{s}", sum_, bs, sizes["CS"], s, f"array_{s}", "sampling capacitor Cs"),
            _cap(f"CF{s}", sum_, bf, sizes["CF"], s, f"array_{s}", "feedback capacitor Cf"),
        ]
        _tg(devices, f"SIS{s}", f"in{s}", bs, "ck1", "ck1b", sizes["SI"], s, "input", "input onto Cs")
        _tg(devices, f"SIF{s}", f"in{s}", bf, "ck1", "ck1b", sizes["SI"], s, "input", "input onto Cf")
        _tg(devices, f"SF{s}", bf, out, "ck2", "ck2b", sizes["SF"], s, "feedback", "Cf onto the output")
        high, low = ("vrefp", "vrefn") if s == "p" else ("vrefn", "vrefp")
        _tg(devices, f"SDP{s}", bs, high, "dp", "dpb", sizes["SD"], s, "reference", "decision +1")
        _tg(devices, f"SDZ{s}", bs, "vcm", "dz", "dzb", sizes["SD"], s, "reference", "decision 0")
        _tg(devices, f"SDN{s}", bs, low, "dn", "dnb", sizes["SD"], s, "reference", "decision -1")
        _tg(devices, f"SX{s}", sum_, "vcm", "ckx", "ckxb", sizes["SX"], s, "summing",
            "summing node to VCM, early ck1")
        _tg(devices, f"SO{s}", out, "vcm", "ck1", "ck1b", sizes["SO"], s, "output", "output reset to VCM")
        _tg(devices, f"SAZ{s}", sum_, f"x1{s}", "az", "azb", sizes["SAZ"], s, "summing", "auto-zero switch")
        # The dummy's halves are gated in antiphase to SAZ's, so they take back its channel charge.
        devices.append(_mos(f"SAD{s}N", "nfet_01v8", sum_, "azb", sum_, "vss", sizes["SAD"]["n"], s,
                            "summing", "half-size dummy of SAZ, NMOS"))
        devices.append(_mos(f"SAD{s}P", "pfet_01v8", sum_, "az", sum_, "vdd", sizes["SAD"]["p"], s,
                            "summing", "half-size dummy of SAZ, PMOS"))
    for signal in ("ck1", "ck2", "ckx", "ckaz", "dp", "dz", "dn"):
        size = sizes["INV_CK1"] if signal == "ck1" else sizes["INV"]
        _inverter(devices, f"I{signal.upper()}", signal, f"{signal}b", size)
    # SAZ closes only once ckx has let go of the summing node: with both closed, the first stage's
    # output would be tied to VCM and drive a steady current into it.
    _nor(devices, "NAZ", "ckazb", "ckx", "az", sizes["NOR"])
    _inverter(devices, "IAZ", "az", "azb", sizes["INV"])
    instances = [
        Instance("XAMP", "ringamp", {
            "inp": "sump", "inn": "sumn", "outp": "outp", "outn": "outn", "x1p": "x1p", "x1n": "x1n",
            "vfb": "vfb", "vb": "vcm", "rst": "ck1", "rstb": "ck1b", "iref": "iref", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}),
        Instance("XCM", "cmfb", {
            "outp": "outp", "outn": "outn", "vfb": "vfb", "vcm": "vcm", "vbn": "vbn",
            "ck1": "ck1", "ck1b": "ck1b", "ck2": "ck2", "ck2b": "ck2b", "vdd": "vdd", "vss": "vss"}),
    ]
    return Cell("mdac15", MDAC15_PORTS, devices, instances, about="1.5-bit MDAC stage")


def build(sizing):
    """All cells, bottom up, from sizing['cells']."""
    cells = sizing["cells"]
    return [ringamp(cells["ringamp"]), cmfb(cells["cmfb"]), mdac15(cells["mdac15"])]
