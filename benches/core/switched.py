# ---------------------------------------------------------------------------
# switched.py  energy per decision from switched capacitance
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from benches import ngspice as ngspice_run
from benches.core import characterise, loads
from benches.core.characterise import CORNERS, MODELS
from oriel.checks import capacitance

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

LIMIT = 0.15                # estimate within 15% of the bench's energy
REST_NS = 0.05              # rest and settled levels are read this long before an ideal clock edge
RISE_SHARE = 0.1            # a move up of at least this share of VDD counts as a rise
STAGES = 12                 # longest clock path followed back from CLK
SIZE_UM = (0.01, 1000.0)    # device sizes are read in um, as the kit's scale sets them
LEVELS_FILE = "levels.txt"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
POLARITY = {NFET: "n", PFET: "p"}
EPS0 = 8.85418e-12          # F/m, as in BSIM4

# Model parameters read for each device bin. BSIM4 offsets of the effective
# length and width that depend on the size (llc and the like) must be zero,
# because the capacitances below leave them out.
PARAMETERS = (
    "toxe", "epsrox", "cgso", "cgdo", "cgbo", "cf", "dlc", "dwc", "dwj", "xl", "xw",
    "llc", "lwc", "lwlc", "wlc", "wwc", "wwlc", "permod", "tnom",
    "cjs", "cjd", "mjs", "mjd", "pbs", "pbd",
    "cjsws", "cjswd", "mjsws", "mjswd", "pbsws", "pbswd",
    "cjswgs", "cjswgd", "mjswgs", "mjswgd", "pbswgs", "pbswgd",
    "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg",
)
SIZE_OFFSETS = ("llc", "lwc", "lwlc", "wlc", "wwc", "wwlc")

NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
PARAMETER_LINE = re.compile(r"^\s*([a-z0-9_]+)\s+(\S+)\s*$")


class SwitchedError(RuntimeError):
    pass

# ---------------------------------------------------------------------------
# Core nets
# ---------------------------------------------------------------------------
# Every net of the core must take part in the timeline below. The old cores
# carry their own clock buffer (clkb, clki). The output stage is told apart by
# its nets: buffers into a NOR latch (s, r, q, qb, with the series nodes sp1
# and sp2) or a NAND latch driven by the regeneration nodes (a, b, with the
# stack nodes na and nb).

RAILS = ("VDD", "VSS")
INPUTS = ("INP", "INN")
REQUIRED = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "xp", "xn", "rn", "rp", "tail")
OPTIONAL = ("clkb", "clki")
BUFFER = ("clkb", "clki")
OUTPUT_STAGES = {
    #  stage    needed                    optional
    "nor":  (("s", "r", "q", "qb"),   ("sp1", "sp2")),
    "nand": (("a", "b", "na", "nb"),  ()),
}
CORE_ORDER = ("CLK", "clkb", "clki", "tail", "xp", "xn", "rn", "rp", "s", "r",
              "q", "qb", "sp1", "sp2", "a", "b", "na", "nb", "OUTP", "OUTN")

MIRROR = {
    "xp": "xn", "rn": "rp", "s": "r", "q": "qb", "OUTP": "OUTN", "sp1": "sp2", "INP": "INN",
    "a": "b", "na": "nb",
}
MIRROR.update({second: first for first, second in list(MIRROR.items())})


def output_stage(nets, where="core"):
    """Output stage whose nets the core carries, refused when it carries both or neither."""
    found = [stage for stage, (needed, optional) in OUTPUT_STAGES.items()
             if any(net in nets for net in needed + optional)]
    if len(found) > 1:
        raise SwitchedError(f"{where}: nets of both output stages ({', '.join(found)}) are present")
    if not found:
        names = " or ".join(", ".join(needed) for needed, _ in OUTPUT_STAGES.values())
        raise SwitchedError(f"{where}: no output stage, neither {names} are present")
    return found[0]


def stage_nets():
    return tuple(net for needed, optional in OUTPUT_STAGES.values() for net in needed + optional)

# ---------------------------------------------------------------------------
# Timeline of one decision
# ---------------------------------------------------------------------------
# The cycles below are the ones in which INP wins: xp falls faster and rn
# falls fully. Behind the NOR latch s pulses and qb falls, and behind the NAND
# latch a rises and b falls, so OUTP rises. The other cycle is the mirror.
# A move goes to a level of the net itself or, written (kind, net), of
# another net, read from the bench's transient:
#   rest                   just before the ideal clock edge
#   low, high              extreme while the ideal clock is high
#   lowest, highest        extreme from the clock edge to the end of the cycle
#   after low, after high  extreme from the ideal clock fall to the end
#   end                    at the end of the cycle
#   settled                just before the ideal clock fall
# A net that does not move is held by the driver of its last move. A net
# whose drivers hand over while a neighbour moves is kicked by their coupling
# to its own measured extreme, and the rest of the coupled charge goes to the
# driver that conducts over most of the neighbour's edge: the old one (the
# driver of its last move), the new one (of its next move) or, for a static
# gate switching near mid-swing, half to each. The resets conduct while CLK
# is below VDD less a threshold and the tail switch while it is above one.

REST, LOW, HIGH, LOWEST, HIGHEST, AFTER_LOW, AFTER_HIGH, END, SETTLED = (
    "rest", "low", "high", "lowest", "highest", "after low", "after high", "end", "settled")
OLD, NEW, HALF = "old", "new", "half"

# NOR latch
NOR_STEPS = (
    #  step            moves                                            kicked
    ("integration",  {"tail": LOW, "xp": LOW, "xn": LOW,
                      "rn": (LOW, "rp"), "rp": LOW, "r": HIGH},         {"s": (LOWEST, HALF)}),
    ("regeneration", {"rn": LOW, "rp": REST, "r": REST},                {}),
    ("decision",     {"s": HIGH},                                       {"qb": (HIGHEST, HALF)}),
    ("latch",        {"qb": END, "sp2": LOWEST},                        {"q": (LOWEST, HALF), "OUTP": (LOWEST, HALF)}),
    ("set",          {"q": END, "OUTP": END},                           {"OUTN": (HIGHEST, HALF)}),
    ("output",       {"OUTN": END},                                     {}),
)
NOR_RESET_STEPS = (
    ("reset",        {"xp": REST, "xn": REST, "rn": REST, "tail": REST}, {"s": (HIGHEST, HALF)}),
    ("release",      {"s": REST},                                       {}),
    ("restore",      {"sp2": REST},                                     {}),
)

# NAND latch
# na follows a up while b is still high and floats once b falls, so b's edge
# kicks it down to the level it keeps until the reset discharges it. nb
# carries b's discharge and rises a few hundred mV, but that charge comes
# from b and not from a supply, so nb is held.
NAND_STEPS = (
    #  step            moves                              kicked
    ("integration",  {"tail": LOW, "xp": LOW, "xn": LOW,
                      "rn": (LOW, "rp"), "rp": LOW},      {}),
    ("regeneration", {"rn": LOW, "rp": REST},             {}),
    ("decision",     {"a": END, "na": HIGH},              {"b": (HIGHEST, HALF), "OUTN": (HIGHEST, HALF)}),
    ("latch",        {"b": END, "OUTN": END},             {"na": (SETTLED, NEW), "OUTP": (LOWEST, HALF)}),
    ("set",          {"OUTP": END},                       {}),
)
NAND_RESET_STEPS = (
    ("reset",        {"xp": REST, "xn": REST, "rn": REST, "tail": REST, "na": REST}, {}),
)
STAGE_STEPS = {"nor": (NOR_STEPS, NOR_RESET_STEPS), "nand": (NAND_STEPS, NAND_RESET_STEPS)}

# clock edges
RISE_KICKED = {
    "xp": (HIGH, OLD), "xn": (HIGH, OLD), "rn": (HIGH, OLD), "rp": (HIGH, OLD), "tail": (HIGH, NEW),
}
# The winner rp stays held by its cross-coupled PMOS while the clock falls.
FALL_KICKED = {
    "xp": (AFTER_LOW, NEW), "xn": (AFTER_LOW, NEW), "rn": (AFTER_LOW, NEW), "tail": (AFTER_LOW, OLD),
}


@dataclass(frozen=True)
class Step:
    name: str
    moves: tuple            # (net, kind, reference net)
    kicked: tuple           # (net, kind, driver)


def clock_steps(path, rising):
    """One step for each net of the clock path, kicking the next net while it moves."""
    centre = path.index("CLK")
    steps = []
    for index, net in enumerate(path):
        up = abs(index - centre) % 2 == 0
        if index + 1 < len(path):
            if rising:
                kicked = ((path[index + 1], HIGH if up else LOW, HALF),)
            else:
                kicked = ((path[index + 1], AFTER_LOW if up else AFTER_HIGH, HALF),)
        else:
            kicked = tuple((net, kind, driver) for net, (kind, driver)
                           in (RISE_KICKED if rising else FALL_KICKED).items())
        kind = (HIGH if up else LOW) if rising else REST
        steps.append(Step(f"clock {'rise' if rising else 'fall'} {net}", ((net, kind, net),), kicked))
    return steps


def core_step(name, moves, kicked):
    flat = []
    for net, target in moves.items():
        kind, reference = target if isinstance(target, tuple) else (target, net)
        flat.append((net, kind, reference))
    return Step(name, tuple(flat), tuple((net, kind, driver) for net, (kind, driver) in kicked.items()))


def mirrored(step, moves=True):
    swap = lambda net: MIRROR.get(net, net)
    flipped = tuple((swap(net), kind, swap(reference)) for net, kind, reference in step.moves)
    return Step(step.name, flipped if moves else step.moves,
                tuple((swap(net), kind, driver) for net, kind, driver in step.kicked))


def timeline(path, present, side="p"):
    """Steps of a cycle won by INP (side p) or INN (side n), on the nets present."""
    if side not in ("p", "n"):
        raise SwitchedError(f"side {side!r} is neither p nor n")
    core_rows, reset_rows = STAGE_STEPS[output_stage(present)]
    core = [core_step(*row) for row in core_rows]
    reset = [core_step(*row) for row in reset_rows]
    rise, fall = clock_steps(path, True), clock_steps(path, False)
    if side == "n":
        core = [mirrored(step) for step in core]
        reset = [mirrored(step) for step in reset]
        rise = [mirrored(step, moves=False) for step in rise]
        fall = [mirrored(step, moves=False) for step in fall]

    kept = []
    for step in rise + core + fall + reset:
        moves = tuple(move for move in step.moves if move[0] in present and move[2] in present)
        kicked = tuple(kick for kick in step.kicked if kick[0] in present)
        if moves:
            kept.append(Step(step.name, moves, kicked))
    return kept


# ---------------------------------------------------------------------------
# Numbers and devices
# ---------------------------------------------------------------------------

def plain(text, what):
    """A plain decimal number, refused with any suffix, expression or garble."""
    if not NUMBER.match(text):
        raise SwitchedError(f"{what}: {text!r} is not a plain number")
    return float(text)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float                # um
    l: float                # um
    ad: float = 0.0         # um2
    as_: float = 0.0
    pd: float = 0.0         # um
    ps: float = 0.0
    m: float = 1.0

    @property
    def polarity(self):
        return POLARITY[self.model]

    @property
    def geometry(self):
        return self.model, self.w, self.l


def device(words, where):
    """A sky130 fet from an instance line 'X d g s b model key=value ...'."""
    nets = capacitance.terminals(words)
    positional = nets + [words[len(nets) + 1]] if len(words) > len(nets) + 1 else nets
    if len(positional) != 5:
        raise SwitchedError(f"{where}: instance {words[0]} is not 'name drain gate source body model'")
    model = positional[4].lower()
    if model not in POLARITY:
        raise SwitchedError(f"{where}: instance {words[0]} is a {positional[4]}, not a {NFET} or {PFET}")
    values = {}
    for word in words[6:]:
        key, sign, text = word.partition("=")
        if not sign:
            raise SwitchedError(f"{where}: instance {words[0]}: {word!r} is not key=value")
        values[key.lower()] = plain(text, f"{where}: instance {words[0]} {key}")
    unknown = set(values) - {"w", "l", "ad", "as", "pd", "ps", "nf", "m", "mult"}
    if unknown:
        raise SwitchedError(f"{where}: instance {words[0]} has parameters {sorted(unknown)} this method cannot use")
    if "w" not in values or "l" not in values:
        raise SwitchedError(f"{where}: instance {words[0]} has no w or no l")
    if values.get("nf", 1.0) != 1.0:
        raise SwitchedError(f"{where}: instance {words[0]} has nf={values['nf']:g}, only single fingers are read")
    multiplier = values.get("m", 1.0) * values.get("mult", 1.0)
    for key in ("w", "l"):
        if not SIZE_UM[0] <= values[key] <= SIZE_UM[1]:
            raise SwitchedError(f"{where}: instance {words[0]} has {key}={values[key]:g}, not a size in um")
    for key in ("ad", "as", "pd", "ps"):
        if values.get(key, 0.0) < 0:
            raise SwitchedError(f"{where}: instance {words[0]} has {key}={values[key]:g}")
    if not multiplier > 0:
        raise SwitchedError(f"{where}: instance {words[0]} has multiplier {multiplier:g}")
    drain, gate, source, body = positional[:4]
    return Device(words[0], model, drain, gate, source, body, values["w"], values["l"],
                  values.get("ad", 0.0), values.get("as", 0.0), values.get("pd", 0.0), values.get("ps", 0.0),
                  multiplier)

# ---------------------------------------------------------------------------
# Extracted core
# ---------------------------------------------------------------------------

@dataclass
class Core:
    path: Path
    cell: str
    ports: list
    extraction: capacitance.Extraction
    devices: list
    present: set            # canonical net names

    def has(self, net):
        return net in self.present


def canonical_names(names, path):
    """Map of each net's lower-case name to its name in the timeline; every net must be known."""
    known = {name.lower(): name for name in REQUIRED + OPTIONAL + stage_nets()}
    canon, unknown = {}, []
    for name in names:
        key = name.lower()
        if key in capacitance.GROUND:
            canon[key] = "VSS"
        elif key in known:
            canon[key] = known[key]
        else:
            unknown.append(name)
    if unknown:
        raise SwitchedError(f"{path}: nets {', '.join(sorted(unknown))} have no place in the decision timeline")
    needed = REQUIRED + OUTPUT_STAGES[output_stage(set(canon.values()), path)][0]
    missing = [name for name in needed if name not in canon.values()]
    if missing:
        raise SwitchedError(f"{path}: nets {', '.join(missing)} that the method needs are missing")
    buffered = [name for name in BUFFER if name in canon.values()]
    if buffered and len(buffered) != len(BUFFER):
        raise SwitchedError(f"{path}: clock buffer net {buffered[0]} without its partner")
    return canon


def read_core(path):
    """Devices and wiring of one flat extracted core."""
    path = Path(path)
    try:
        extraction = capacitance.read(path)
    except capacitance.CapacitanceError as error:
        raise SwitchedError(str(error)) from None
    text = path.read_text()

    devices, inside = [], False
    for number, words in capacitance.statements(text, path):
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("c") or head.startswith("."):
            continue
        if head.startswith("x"):
            devices.append(device(words, where))
            continue
        raise SwitchedError(f"{where}: element {words[0]} is neither a fet nor a capacitor")
    if not devices:
        raise SwitchedError(f"{path}: no devices in {extraction.cell}")

    canon = canonical_names(list(extraction.nets), path)
    for item in devices:
        for attribute in ("drain", "gate", "source", "body"):
            setattr(item, attribute, canon[getattr(item, attribute).lower()])
    return Core(path, extraction.cell, extraction.ports, extraction, devices, set(canon.values()))

# ---------------------------------------------------------------------------
# Model parameters of each bin
# ---------------------------------------------------------------------------
# ngspice reads the kit's model files and selects the bin of every size at
# the corner. Its showmod listing gives that bin's parameters, and the device
# capacitances are worked out from them here.

def parameter_deck(geometries, corner):
    section, _, temperature = CORNERS[corner]
    lines = [f"* model parameters  {len(geometries)} device sizes at {corner}",
             f".lib {MODELS} {section}", f".temp {temperature}"]
    for index, (model, w, l) in enumerate(geometries):
        lines.append(f"XD{index} 0 0 0 0 {model} w={w:g} l={l:g}")
    lines += [".control", "set num_threads=1", "op"]
    for index, (model, _, _) in enumerate(geometries):
        lines += [f"echo PARAMS {index}",
                  f"showmod m.xd{index}.m{model} : {' '.join(PARAMETERS)}",
                  f"echo END {index}"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_parameters(text, count, log_path="log"):
    """Parameters of each device size from the showmod listing, refused when any is missing."""
    lines = text.splitlines()
    if "DONE" not in (line.strip() for line in lines):
        raise SwitchedError(f"ngspice did not finish the parameter run, see {log_path}")
    errors = [line.strip() for line in lines if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise SwitchedError(f"ngspice reported: {errors[0]} (see {log_path})")

    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == ["PARAMS"] and len(words) == 2:
            current = int(words[1])
            found[current] = {}
            continue
        if words[:1] == ["END"]:
            current = None
            continue
        if current is None:
            continue
        match = PARAMETER_LINE.match(line)
        if match and match.group(1) in PARAMETERS:
            found[current][match.group(1)] = plain(match.group(2), f"{log_path}: parameter {match.group(1)}")

    result = []
    for index in range(count):
        values = found.get(index)
        if values is None:
            raise SwitchedError(f"parameters of device size {index} missing from {log_path}")
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise SwitchedError(f"device size {index}: parameters {', '.join(missing)} missing from {log_path}")
        offsets = [name for name in SIZE_OFFSETS if values[name] != 0]
        if offsets:
            raise SwitchedError(f"device size {index}: size offsets {', '.join(offsets)} are not zero")
        result.append(values)
    return result


def model_parameters(devices, corner, run_dir, ngspice="ngspice"):
    geometries = sorted({item.geometry for item in devices})
    text = parameter_deck(geometries, corner)
    _, _, log_path = ngspice_run.run(text, run_dir, "parameters", SwitchedError, "model parameter run", ngspice)
    values = parse_parameters(log_path.read_text(errors="replace"), len(geometries), log_path)
    return dict(zip(geometries, values))

# ---------------------------------------------------------------------------
# Capacitance elements
# ---------------------------------------------------------------------------

def junction_charge(parts, reverse):
    """Charge (C) of a junction from zero bias to a reverse bias (V), each part (czb F, pb V, mj).

    Forward bias takes BSIM4's linear extension of the capacitance.
    """
    total = 0.0
    for czb, pb, mj in parts:
        if reverse >= 0:
            total += pb * czb * ((1 + reverse / pb) ** (1 - mj) - 1) / (1 - mj)
        else:
            total += czb * reverse - 0.5 * czb * mj * reverse ** 2 / pb
    return total


@dataclass(frozen=True)
class Capacitor:
    first: str
    second: str
    farads: float
    part: str               # wiring, oxide, overlap (gate first), load

    def charge(self, first, second):
        """Charge on the first net's plate."""
        return self.farads * (first - second)


@dataclass(frozen=True)
class Junction:
    first: str              # diffusion
    second: str             # body
    parts: tuple
    p_type: bool
    part: str = "junction"

    @property
    def farads(self):
        return sum(czb for czb, _, _ in self.parts)

    def charge(self, first, second):
        if self.p_type:
            return -junction_charge(self.parts, second - first)
        return junction_charge(self.parts, first - second)


def temperature_scaled(cj, tc, pb, tpb, delta):
    """Junction capacitance and potential at temperature, as BSIM4 scales them."""
    scale = 1 + tc * delta
    return (cj * scale if scale >= 0 else 0.0), max(pb - tpb * delta, 0.01)


def device_elements(item, values, kelvin):
    """Gate and junction capacitances of one device from its bin's parameters."""
    length = item.l * 1e-6 + values["xl"]
    width = item.w * 1e-6 + values["xw"]
    length_cv = length - 2 * values["dlc"]
    width_cv = width - 2 * values["dwc"]
    width_cj = width - 2 * values["dwj"]
    if not length_cv > 0 or not width_cv > 0 or not width_cj > 0:
        raise SwitchedError(f"device {item.name}: effective size is not positive")
    oxide = values["epsrox"] * EPS0 / values["toxe"]
    m = item.m

    elements = [
        Capacitor(item.gate, item.body, m * (oxide * width_cv * length_cv + values["cgbo"] * length_cv), "oxide"),
        Capacitor(item.gate, item.drain, m * (values["cgdo"] + values["cf"]) * width_cv, "overlap"),
        Capacitor(item.gate, item.source, m * (values["cgso"] + values["cf"]) * width_cv, "overlap"),
    ]

    delta = kelvin - values["tnom"]
    for side, area, perimeter, net in (("d", item.ad, item.pd, item.drain), ("s", item.as_, item.ps, item.source)):
        area *= 1e-12
        perimeter *= 1e-6
        if perimeter > 0 and values["permod"] != 0:
            perimeter = max(perimeter - width_cj, 0.0)
        bottom, pb = temperature_scaled(values[f"cj{side}"], values["tcj"], values[f"pb{side}"], values["tpb"], delta)
        wall, pbsw = temperature_scaled(values[f"cjsw{side}"], values["tcjsw"], values[f"pbsw{side}"],
                                        values["tpbsw"], delta)
        edge, pbswg = temperature_scaled(values[f"cjswg{side}"], values["tcjswg"], values[f"pbswg{side}"],
                                         values["tpbswg"], delta)
        parts = tuple(part for part in (
            (m * bottom * area, pb, values[f"mj{side}"]),
            (m * wall * perimeter, pbsw, values[f"mjsw{side}"]),
            (m * edge * width_cj, pbswg, values[f"mjswg{side}"]),
        ) if part[0] > 0)
        if parts:
            elements.append(Junction(net, item.body, parts, item.polarity == "p"))
    return [element for element in elements if element.first != element.second]


def wiring_elements(extraction, canon):
    """Every extracted capacitor once, between the nets as the timeline names them."""
    elements = []
    for key, net in sorted(extraction.nets.items()):
        name = canon[key]
        if name in RAILS:
            continue
        if net.ground > 0:
            elements.append(Capacitor(name, "VSS", float(net.ground), "wiring"))
        if net.supply > 0:
            elements.append(Capacitor(name, "VDD", float(net.supply), "wiring"))
        for other, value in sorted(net.coupling.items()):
            if key < other.lower():
                elements.append(Capacitor(name, canon[other.lower()], float(value), "wiring"))
    return [Capacitor(e.first, e.second, e.farads * 1e-15, e.part) for e in elements]

# ---------------------------------------------------------------------------
# Bench deck
# ---------------------------------------------------------------------------

@dataclass
class Bench:
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)     # (name, first, second, fF)
    supplies: dict = field(default_factory=dict)       # net: volts, DC sources
    waveforms: set = field(default_factory=set)        # nets of sources that move
    instance: str = ""
    ports: list = field(default_factory=list)          # bench nets in the core's port order


def read_bench(text, cell, path="deck"):
    """Devices, capacitors, sources and the core instance of a flat bench deck."""
    bench = Bench()
    body = "\n".join(text.splitlines()[1:])
    control = False
    for number, words in capacitance.statements(body, path):
        head = words[0].lower()
        where = f"{path}:{number + 1}"
        if head == ".control":
            control = True
            continue
        if head == ".endc":
            control = False
            continue
        if control:
            continue
        if head.startswith("."):
            if head in (".lib", ".temp", ".include", ".options", ".option", ".end"):
                continue
            raise SwitchedError(f"{where}: card {words[0]} of the bench is not read by this method")
        if head.startswith("v"):
            if len(words) < 4:
                raise SwitchedError(f"{where}: source {words[0]} has no value")
            spec = words[3:]
            if spec[0].lower() == "dc":
                spec = spec[1:]
            if len(spec) == 1 and NUMBER.match(spec[0]):
                if words[2].lower() != "0":
                    raise SwitchedError(f"{where}: source {words[0]} is not to ground")
                bench.supplies[words[1].lower()] = float(spec[0])
            else:
                bench.waveforms.add(words[1].lower())
            continue
        if head.startswith("c"):
            if len(words) != 4:
                raise SwitchedError(f"{where}: capacitor {words[0]} is not 'name net net value'")
            try:
                value = float(capacitance.femtofarads(words[3]))
            except ValueError as error:
                raise SwitchedError(f"{where}: capacitor {words[0]}: {error}") from None
            bench.capacitors.append((words[0], words[1].lower(), words[2].lower(), value))
            continue
        if head.startswith("x"):
            nets = capacitance.terminals(words)
            model = words[len(nets) + 1] if len(words) > len(nets) + 1 else ""
            if model.lower() == cell.lower():
                if bench.instance:
                    raise SwitchedError(f"{where}: a second instance of {cell}")
                bench.instance = words[0].lower()
                bench.ports = [net.lower() for net in nets]
                continue
            bench.devices.append(device(words, where))
            continue
        raise SwitchedError(f"{where}: element {words[0]} of the bench is not read by this method")
    if not bench.instance:
        raise SwitchedError(f"{path}: no instance of {cell}")
    for item in bench.devices:
        for attribute in ("drain", "gate", "source", "body"):
            setattr(item, attribute, getattr(item, attribute).lower())
    return bench

# ---------------------------------------------------------------------------
# Circuit of core and bench
# ---------------------------------------------------------------------------

@dataclass
class Circuit:
    elements: list
    devices: list
    volts: dict             # fixed voltage of each rail and input
    supply_of: dict         # rail: "core" or "clock"
    rails: set              # nets at a fixed voltage, supplies and ground
    inputs: set             # nets of ideal sources, whose charge no supply meter sees
    charged_from: dict      # net: supply that charges it
    path: list              # clock path, source first
    probes: dict            # net: vector name in the bench's transient
    vdd: float

    def __post_init__(self):
        self.touching = defaultdict(list)
        for element in self.elements:
            self.touching[element.first].append(element)
            self.touching[element.second].append(element)


def follow_clock(devices, inputs):
    """Clock path from the bench's ideal source through its inverters to the core's CLK."""
    path = ["CLK"]
    for _ in range(STAGES):
        net = path[0]
        drivers = [item for item in devices if net in (item.drain, item.source)]
        gates = {item.gate for item in drivers}
        if len(gates) != 1:
            raise SwitchedError(f"clock net {net} is driven from {sorted(gates)}, not from one inverter input")
        if {item.polarity for item in drivers} != {"n", "p"}:
            raise SwitchedError(f"clock net {net} is not the output of an inverter")
        gate = gates.pop()
        if gate in path:
            raise SwitchedError(f"the clock path closes a loop at {gate}")
        path.insert(0, gate)
        if gate in inputs:
            return path
    raise SwitchedError(f"no ideal clock source within {STAGES} stages of CLK")


def build(core, bench, trim_ff):
    """Elements, rails and the clock path of the core in its bench."""
    if len(bench.ports) != len(core.ports):
        raise SwitchedError(f"the bench connects {len(bench.ports)} nets to {len(core.ports)} ports of {core.cell}")
    canon_core = canonical_names(list(core.extraction.nets), core.path)

    # bench nets under the core's names
    ground = {"0"} | {net for net, volts in bench.supplies.items() if volts == 0}
    names = {}
    for index, port in enumerate(core.ports):
        names[bench.ports[index]] = canon_core[port.lower()]
    for net in ground:
        if names.setdefault(net, "VSS") != "VSS":
            raise SwitchedError(f"bench ground {net} is the core's port {names[net]}")
    outer = {inner: net for net, inner in names.items() if inner != "VSS"}
    if "VSS" not in {names[net] for net in ground}:
        raise SwitchedError("the core's VSS port is not on the bench's ground")
    rename = lambda net: names.get(net, net)

    bench_devices = []
    for item in bench.devices:
        for attribute in ("drain", "gate", "source", "body"):
            setattr(item, attribute, rename(getattr(item, attribute)))
        bench_devices.append(item)
    devices = list(core.devices) + bench_devices

    # rails and ideal sources
    if outer.get("VDD") not in bench.supplies:
        raise SwitchedError(f"the core's VDD port {outer.get('VDD')} is not on a DC source")
    vdd = bench.supplies[outer["VDD"]]
    volts, supply_of = {"VDD": vdd, "VSS": 0.0}, {"VDD": "core"}
    feeding = {net for item in bench_devices if item.polarity == "p" for net in (item.source, item.body)}
    inputs = {rename(net) for net in bench.waveforms}
    for net, value in bench.supplies.items():
        name = rename(net)
        if name in ("VDD", "VSS"):
            continue
        volts[name] = value
        if name in feeding and value > 0:
            supply_of[name] = "clock"
        else:
            inputs.add(name)
    clock_volts = {volts[rail] for rail, supply in supply_of.items() if supply == "clock"}
    if len(clock_volts) > 1:
        raise SwitchedError(f"the bench's clock supplies differ: {sorted(clock_volts)} V")
    rails = set(supply_of) | {"VSS"}

    # clock path and the supply that charges each net
    path = follow_clock(bench_devices, inputs)
    if core.has("clkb"):
        path += list(BUFFER)
    resets = {item.gate for item in core.devices
              if item.polarity == "p" and {item.drain, item.source} == {"xp", "VDD"}}
    if resets != {path[-1]}:
        raise SwitchedError(f"the reset of xp is gated by {sorted(resets)}, not by {path[-1]} "
                            f"at the end of the clock path")
    charged_from = {}
    for item in devices:
        if item.polarity != "p":
            continue
        for net, other in ((item.drain, item.source), (item.source, item.drain)):
            if other in supply_of and net not in rails:
                if charged_from.setdefault(net, supply_of[other]) != supply_of[other]:
                    raise SwitchedError(f"net {net} is charged from two supplies")
    for net in core.present:
        charged_from.setdefault(net, "core")

    # capacitances other than the devices'
    elements = wiring_elements(core.extraction, canon_core)
    load_ff = defaultdict(float)
    if trim_ff > 0:
        for net in loads.TRIM_NETS:
            elements.append(Capacitor(net, "VSS", trim_ff * 1e-15, "load"))
    for _, first, second, value in bench.capacitors:
        first, second = rename(first), rename(second)
        if first != second:
            elements.append(Capacitor(first, second, value * 1e-15, "load"))

    # every net moves in the timeline or sits at a fixed voltage
    moving = set(path) | (core.present - set(RAILS))
    for net in INPUTS:
        inputs.add(net)
        volts.setdefault(net, characterise.VCM)
    moving -= inputs - {path[0]}
    for element in elements:
        for net in (element.first, element.second):
            if net not in moving and net not in rails and net not in inputs:
                raise SwitchedError(f"bench net {net} has no place in the decision timeline")
    for item in bench_devices:
        for net in (item.drain, item.gate, item.source, item.body):
            if net not in moving and net not in rails and net not in inputs:
                raise SwitchedError(f"bench device {item.name} reaches net {net}, which has no place in the "
                                    f"decision timeline")

    probes = {}
    for net in moving:
        if net in outer:
            probes[net] = f"v({outer[net]})"
        elif net in core.present:
            probes[net] = f"v({bench.instance}.{net.lower()})"
        else:
            probes[net] = f"v({net})"
    return Circuit(elements, devices, volts, supply_of, rails, inputs, charged_from, path, probes, vdd)


def attach_devices(circuit, parameters, kelvin):
    for item in circuit.devices:
        if item.geometry not in parameters:
            raise SwitchedError(f"no model parameters for device {item.name}")
        for element in device_elements(item, parameters[item.geometry], kelvin):
            circuit.elements.append(element)
            circuit.touching[element.first].append(element)
            circuit.touching[element.second].append(element)
    return circuit

# ---------------------------------------------------------------------------
# Levels from the bench's transient
# ---------------------------------------------------------------------------

def probe_lines(circuit, file_name=LEVELS_FILE):
    vectors = " ".join(circuit.probes[net] for net in sorted(circuit.probes))
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {file_name} {vectors}"]


def read_waveforms(path, probes):
    """Time (ns) and each probed net's voltage from a wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SwitchedError(f"cannot read node voltages {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise SwitchedError(f"{path} holds no node voltages")
    header = [word.lower() for word in lines[0].split()]
    if header[:1] != ["time"]:
        raise SwitchedError(f"{path}: first column is {header[:1]}, not time")
    columns = {}
    for net, vector in probes.items():
        if vector.lower() not in header:
            raise SwitchedError(f"{path}: no column {vector} for net {net}")
        columns[net] = header.index(vector.lower())
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise SwitchedError(f"{path}:{number}: {len(words)} values under {len(header)} columns")
        rows.append([plain(word, f"{path}:{number}") for word in words])
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise SwitchedError(f"{path}: time runs backwards")
    return table[:, 0] * 1e9, {net: table[:, column] for net, column in columns.items()}


def window(time, values, start, stop, what):
    chosen = (time >= start) & (time <= stop)
    if not numpy.any(chosen):
        raise SwitchedError(f"no samples of {what} between {start:g} and {stop:g} ns")
    return values[chosen]


def cycle_levels(time, voltages, cycle):
    """Each net's levels in one bench cycle."""
    start = cycle * characterise.PERIOD_NS
    edge = start + characterise.EDGE_NS
    fall = edge + characterise.WIDTH_NS + characterise.SLOPE_PS / 1000
    end = start + characterise.PERIOD_NS
    if time[0] > edge - REST_NS or time[-1] < end:
        raise SwitchedError(f"node voltages do not cover cycle {cycle} ({start:g} to {end:g} ns)")
    levels = {}
    for net, values in voltages.items():
        high = window(time, values, edge, fall, f"{net} in cycle {cycle}")
        whole = window(time, values, edge, end, f"{net} in cycle {cycle}")
        after = window(time, values, fall, end, f"{net} in cycle {cycle}")
        levels[net] = {
            REST: float(numpy.interp(edge - REST_NS, time, values)),
            LOW: float(high.min()), HIGH: float(high.max()),
            LOWEST: float(whole.min()), HIGHEST: float(whole.max()),
            AFTER_LOW: float(after.min()), AFTER_HIGH: float(after.max()),
            END: float(numpy.interp(end, time, values)),
            SETTLED: float(numpy.interp(fall - REST_NS, time, values)),
        }
    return levels


def winner(levels, vdd, cycle):
    """Side of a cycle's decision from its regeneration nodes: p when rn falls fully."""
    rn, rp = levels["rn"][LOW], levels["rp"][LOW]
    if rn < vdd / 2 < rp:
        return "p"
    if rp < vdd / 2 < rn:
        return "n"
    raise SwitchedError(f"cycle {cycle}: no decision, rn falls to {rn:.3f} V and rp to {rp:.3f} V")

# ---------------------------------------------------------------------------
# Charge drawn from the supplies
# ---------------------------------------------------------------------------

@dataclass
class Tally:
    charge: dict = field(default_factory=lambda: defaultdict(float))   # (supply, net): C
    rises: dict = field(default_factory=lambda: defaultdict(float))    # net: rises
    swing: dict = field(default_factory=lambda: defaultdict(float))    # net: V up


def next_drive(circuit, steps, position, net, volts, levels):
    """Driver of a net's next move after a step, in cyclic order: its supply when it rises, else None."""
    for offset in range(1, len(steps) + 1):
        step = steps[(position + offset) % len(steps)]
        for moved, kind, reference in step.moves:
            if moved == net:
                return circuit.charged_from[net] if levels[reference][kind] > volts else None
    raise SwitchedError(f"net {net} is kicked but never moves")


def run_step(circuit, steps, position, levels, state, held, tally):
    """Move and kick one step's nets and book the charge each supply gives."""
    step = steps[position]
    after = dict(state)
    drive = {}
    for net, kind, reference in step.moves:
        volts = levels[reference][kind]
        after[net] = volts
        if net in circuit.inputs:
            drive[net] = {}
            continue
        rising = volts > state[net]
        if volts != state[net]:
            held[net] = circuit.charged_from[net] if rising else None
        drive[net] = {held.get(net): 1.0}
        if tally is not None and rising:
            tally.swing[net] += volts - state[net]
            if volts - state[net] >= RISE_SHARE * circuit.vdd:
                tally.rises[net] += 1
    for net, kind, driver in step.kicked:
        if net in drive:
            continue
        after[net] = levels[net][kind]
        upcoming = next_drive(circuit, steps, position, net, after[net], levels)
        shares = {OLD: ((held.get(net), 1.0),), NEW: ((upcoming, 1.0),),
                  HALF: ((held.get(net), 0.5), (upcoming, 0.5))}[driver]
        drive[net] = defaultdict(float)
        for supply, share in shares:
            drive[net][supply] += share

    if tally is not None:
        for element in circuit.elements:
            change = (element.charge(after[element.first], after[element.second])
                      - element.charge(state[element.first], state[element.second]))
            if change == 0:
                continue
            for net, other, plate in ((element.first, element.second, change),
                                      (element.second, element.first, -change)):
                if net in circuit.rails:
                    shares, owner = {circuit.supply_of.get(net): 1.0}, other
                else:
                    shares, owner = drive.get(net, {held.get(net): 1.0}), net
                for supply, share in shares.items():
                    if supply is not None:
                        tally.charge[(supply, owner)] += plate * share
    return after


def run_cycle(circuit, steps, levels, state, held, tally):
    for position, step in enumerate(steps):
        for net in [move[2] for move in step.moves] + [kick[0] for kick in step.kicked]:
            if net not in levels:
                raise SwitchedError(f"no levels of {net} for step {step.name}")
        state = run_step(circuit, steps, position, levels, state, held, tally)
    return state


def start_state(circuit, levels):
    state = dict(circuit.volts)
    for net in circuit.probes:
        state[net] = levels[net][REST]
    for element in circuit.elements:
        for net in (element.first, element.second):
            if net not in state:
                raise SwitchedError(f"net {net} has no starting level")
    return state


@dataclass
class Estimate:
    counted: int
    vdd: float
    supply_volts: dict
    charge: dict            # (supply, net): C per decision
    rises: dict
    swing: dict
    sides: list

    def energy_fj(self, supply=None, net=None):
        total = 0.0
        for (which, owner), value in self.charge.items():
            if (supply is None or which == supply) and (net is None or owner == net):
                total += value * self.supply_volts[which] * 1e15
        return total

    @property
    def total_fj(self):
        return self.energy_fj()


def estimate(circuit, cycles_levels):
    """Charge per decision over the bench's counted cycles."""
    present = set(circuit.probes) | circuit.rails | circuit.inputs
    cycles = sorted(cycles_levels)
    if not cycles:
        raise SwitchedError("no counted cycles")
    sides = [winner(cycles_levels[cycle], circuit.vdd, cycle) for cycle in cycles]
    plans = {side: timeline(circuit.path, present, side) for side in set(sides)}

    # a first pass over every cycle sets the driver that holds each net
    held = {}
    for tally in (None, Tally()):
        for cycle, side in zip(cycles, sides):
            levels = cycles_levels[cycle]
            run_cycle(circuit, plans[side], levels, start_state(circuit, levels), held, tally)

    count = len(cycles)
    supply_volts = {circuit.supply_of[rail]: circuit.volts[rail] for rail in circuit.supply_of}
    return Estimate(count, circuit.vdd, supply_volts,
                    {key: value / count for key, value in tally.charge.items()},
                    {key: value / count for key, value in tally.rises.items()},
                    {key: value / count for key, value in tally.swing.items()}, sides)

# ---------------------------------------------------------------------------
# Comparison and report
# ---------------------------------------------------------------------------

def compare(estimate_fj, bench_fj, limit=LIMIT):
    """Ratio of the estimate to the bench's energy and whether it lies within the limit."""
    if not bench_fj > 0:
        raise SwitchedError(f"bench energy {bench_fj} fJ is not positive")
    if not estimate_fj > 0:
        raise SwitchedError(f"switched-capacitance energy {estimate_fj} fJ is not positive")
    ratio = estimate_fj / bench_fj
    return ratio, abs(ratio - 1) <= limit


def net_capacitance(circuit, net):
    """Wiring, gate, diffusion and load capacitance (fF) on one net, junctions at zero bias."""
    sums = defaultdict(float)
    for element in circuit.touching[net]:
        if element.part == "oxide":
            sums["gate"] += element.farads
        elif element.part == "overlap":
            sums["gate" if element.first == net else "diffusion"] += element.farads
        elif element.part == "junction":
            sums["diffusion"] += element.farads
        else:
            sums[element.part] += element.farads
    return {key: value * 1e15 for key, value in sums.items()}


def shown(value):
    """Energy (fJ) for the table, with a rounded-away remainder shown as zero."""
    return 0.0 if abs(value) < 0.005 else value


def table(circuit, result):
    order = [net for net in circuit.path if net not in circuit.inputs]
    order += [net for net in CORE_ORDER if net in circuit.probes and net not in order]
    order += sorted(net for net in circuit.probes if net not in order and net not in circuit.inputs)
    blank = f"{'':>9} {'':>8} {'':>12} {'':>8} {'':>6} {'':>8}"
    rows = [f"{'net':<8} {'wiring fF':>9} {'gate fF':>8} {'diffusion fF':>12} {'load fF':>8} {'rises':>6} "
            f"{'swing V':>8} {'core fJ':>8} {'clock fJ':>9}"]
    for net in order:
        caps = net_capacitance(circuit, net)
        rows.append(f"{net:<8} {caps.get('wiring', 0):9.3f} {caps.get('gate', 0):8.3f} "
                    f"{caps.get('diffusion', 0):12.3f} {caps.get('load', 0):8.3f} {result.rises.get(net, 0):6.2f} "
                    f"{result.swing.get(net, 0):8.3f} {shown(result.energy_fj('core', net)):8.2f} "
                    f"{shown(result.energy_fj('clock', net)):9.2f}")
    listed = set(order)
    rest = {supply: sum(result.energy_fj(supply, owner) for (which, owner) in result.charge
                        if which == supply and owner not in listed) for supply in ("core", "clock")}
    if any(shown(value) for value in rest.values()):
        rows.append(f"{'other':<8} {blank} {shown(rest['core']):8.2f} {shown(rest['clock']):9.2f}")
    rows.append(f"{'total':<8} {blank} {result.energy_fj('core'):8.2f} {result.energy_fj('clock'):9.2f}")
    return rows

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    circuit: Circuit
    estimate: Estimate
    bench: characterise.Run
    label: str


def measure(netlist, trim_ff, corner, run_dir, threshold_mv=0.0, ngspice="ngspice"):
    """Switched-capacitance energy of one extracted core and the bench's own figure from one run."""
    if corner not in CORNERS:
        raise SwitchedError(f"unknown corner {corner!r}, known: {', '.join(CORNERS)}")
    if not trim_ff >= 0:
        raise SwitchedError(f"trim stand-in {trim_ff} fF must be a capacitance")
    core = read_core(netlist)
    run_dir = Path(run_dir)
    try:
        loaded, cell = loads.loaded(netlist, run_dir / "loaded", trim_ff, {}, suffix="_switched")
    except loads.LoadError as error:
        raise SwitchedError(str(error)) from None
    bench_core = characterise.Core("core", loaded, threshold_mv)

    # The nets to probe come from the deck as the bench writes it, and the
    # deck that ran must give the same circuit. An old voltage file is removed
    # first, so that a run that writes none fails.
    planned = build(core, read_bench(characterise.deck([bench_core], corner, CORNERS[corner][1]), cell), trim_ff)
    (run_dir / "bench" / LEVELS_FILE).unlink(missing_ok=True)
    try:
        run = characterise.characterise([bench_core], run_dir / "bench", corner, ngspice=ngspice,
                                        extra=probe_lines(planned))
    except characterise.CharacteriseError as error:
        raise SwitchedError(f"bench run failed: {error}") from None
    circuit = build(core, read_bench(run.deck.read_text(), cell, run.deck), trim_ff)
    if circuit.probes != planned.probes or circuit.path != planned.path:
        raise SwitchedError(f"the deck that ran ({run.deck}) is not the one the probes were planned on")

    # device capacitances and node levels
    parameters = model_parameters(circuit.devices, corner, run_dir / "parameters", ngspice)
    attach_devices(circuit, parameters, CORNERS[corner][2] + 273.15)
    time, voltages = read_waveforms(run.deck.parent / LEVELS_FILE, circuit.probes)
    levels = {cycle: cycle_levels(time, voltages, cycle) for cycle in range(1, run.cycles)}
    return Outcome(circuit, estimate(circuit, levels), run, bench_core.label)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.core.switched",
                                     description="Energy per decision of an extracted core from its switched "
                                                 "capacitance, against the characterisation bench.")
    parser.add_argument("netlist", type=Path, metavar="EXTRACTED_NETLIST")
    parser.add_argument("--corner", default="ff_hot", choices=sorted(CORNERS))
    parser.add_argument("--trim", type=float, required=True, metavar="FF",
                        help="trim stand-in on each integration node")
    parser.add_argument("--threshold", type=float, default=0.0, metavar="MV",
                        help="threshold about which the input alternates")
    parser.add_argument("--compare", action="store_true",
                        help=f"fail when the estimate and the bench differ by more than {LIMIT:.0%}")
    parser.add_argument("--run", type=Path, default=Path("build/core/switched"))
    args = parser.parse_args(argv)

    try:
        outcome = measure(args.netlist, args.trim, args.corner, args.run / f"{args.netlist.stem}_{args.corner}",
                          args.threshold)
        bench = outcome.bench.results[outcome.label]
        ratio, within = compare(outcome.estimate.total_fj, bench.energy_fj)
    except SwitchedError as error:
        print(f"switched-capacitance energy failed: {error}", file=sys.stderr)
        return 1

    result = outcome.estimate
    print(f"{args.netlist} at {args.corner}, VDD {result.vdd:g} V, {args.trim:g} fF trim stand-in, "
          f"{result.counted} counted cycles")
    print(f"clock path {' > '.join(outcome.circuit.path)}")
    print("\n".join(table(outcome.circuit, result)))
    print(f"switched capacitance  {result.total_fj:7.1f} fJ per decision "
          f"(core {result.energy_fj('core'):.1f}, clock {result.energy_fj('clock'):.1f})")
    print(f"bench                 {bench.energy_fj:7.1f} fJ per decision "
          f"(core {bench.core_fj:.1f}, clock {bench.clock_fj:.1f})")
    print(f"ratio {ratio:.3f}, limit {1 - LIMIT:.2f} to {1 + LIMIT:.2f}: {'within' if within else 'outside'}")
    if args.compare and not within:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
