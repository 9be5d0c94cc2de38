"""A leaf resistor's reference SPICE in ngspice against a hand calculation from the kit's own constants."""

import functools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from diggmid import spice
from diggmid.pdk import PdkError

LIMIT = 0.05
CORNER = "tt"
TEMPERATURES = (27.0, -40.0, 125.0)
PORTS = ("R1", "R2", "B")
CURRENT = 1e-6

XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
GENERIC_ND = "sky130_fd_pr__res_generic_nd"
SIZES = ("w", "l")

# ngspice 45 ignores the tref = 30 of the diffusion cards ("unrecognized parameter (tref) - ignored"), so
# their tc1 and tc2 count from the simulator's own TNOM. Every run's log is held to this value.
NGSPICE_TNOM = 27.0

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

DECK = """\
* {cell} of {file} at {corner}, {temp:g} C, {microamps:g} uA from R1 to R2 with B at 0 V
.lib {lib} {corner}
.temp {temp:g}
.include {path}

xdut r1 r2 0 {cell}
iforce 0 r1 dc {current:g}
vsense r2 0 dc 0

.control
op
let r_ohm = v(r1) / i(vsense)
print r_ohm
.endc
.end
"""

ANALYSIS = re.compile(rf"Doing analysis at TEMP = ({NUMBER}) and TNOM = ({NUMBER})")


class ResistanceError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    ends: tuple
    body: str
    device: str
    sizes: dict


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    segments: tuple


@dataclass(frozen=True)
class Row:
    cell: str
    temp: float
    hand: float
    simulated: float

    @property
    def error(self):
        return self.simulated / self.hand - 1


# cell netlist

def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not found:
                raise ResistanceError(f"line {number} continues no line")
            found[-1] = (found[-1][0], found[-1][1] + " " + stripped[1:].strip())
        else:
            found.append((number, stripped))
    return found


def read_cell(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResistanceError(f"{path} is missing") from None
    except UnicodeDecodeError:
        raise ResistanceError(f"{path} is not a text file") from None

    try:
        lines = logical_lines(text)
    except ResistanceError as error:
        raise ResistanceError(f"{path}: {error}") from None

    cells = {}
    current = None
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ResistanceError(f"{path} line {number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise ResistanceError(f"{path} line {number}: .subckt without a name")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ResistanceError(f"{path} line {number}: .ends outside a subckt")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current[0].lower()):
                raise ResistanceError(f"{path} line {number}: '{line}' does not end {current[0]}")
            cells.setdefault(current[0].lower(), []).append(current)
            current = None
        elif current is not None:
            current[2].append((number, line))
        else:
            raise ResistanceError(f"{path} line {number}: '{line}' is not understood")
    if current is not None:
        raise ResistanceError(f"{path}: {current[0]} has no .ends")

    found = cells.get(name.lower(), [])
    if not found:
        names = ", ".join(entry[0] for entries in cells.values() for entry in entries) or "none"
        raise ResistanceError(f"{path} holds no cell {name} (cells: {names})")
    if len(found) > 1:
        raise ResistanceError(f"{path} holds cell {name} {len(found)} times")
    cell_name, ports, body = found[0]
    if tuple(port.upper() for port in ports) != PORTS:
        raise ResistanceError(f"{path}: {cell_name} has ports {' '.join(ports) or 'none'}, where "
                              f"{' '.join(PORTS)} are expected")
    segments = tuple(segment(path, number, line) for number, line in body)
    if not segments:
        raise ResistanceError(f"{path}: {cell_name} holds no resistor")
    chain(path, cell_name, segments)
    return Cell(cell_name, path, segments)


def segment(path, number, line):
    """One device line, such as 'XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4'."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    where = f"{path} line {number}"
    if words[0][0] not in "xX" or len(words) < 5 or "=" in "".join(words[:5]):
        raise ResistanceError(f"{where}: '{line}' is not understood (a resistor is 'X<name> R1 R2 B <device> L=...')")
    sizes = {}
    for word in words[5:]:
        match = re.fullmatch(rf"([A-Za-z]+)=({NUMBER})", word)
        if match is None:
            raise ResistanceError(f"{where}: '{word}' is not understood (sizes are plain numbers in um)")
        key, value = match[1].lower(), float(match[2])
        if key not in SIZES:
            raise ResistanceError(f"{where}: parameter {match[1]} is not understood (only W and L are)")
        if key in sizes:
            raise ResistanceError(f"{where}: {match[1]} is given twice")
        if not (math.isfinite(value) and value > 0):
            raise ResistanceError(f"{where}: {match[1]} = {match[2]} must be above zero")
        sizes[key] = value

    device = words[4].lower()
    fixed = re.fullmatch(rf"{XHIGH_PO}_[0-9]+p[0-9]+", device)
    needed = ("l",) if fixed else ("w", "l")
    if device not in (XHIGH_PO, GENERIC_ND) and not fixed:
        raise ResistanceError(f"{where}: there is no hand calculation of {words[4]}")
    if fixed and "w" in sizes:
        raise ResistanceError(f"{where}: {words[4]} takes no W, because its name fixes the width")
    for key in needed:
        if key not in sizes:
            raise ResistanceError(f"{where}: {words[4]} needs {key.upper()}")
    return Segment(words[0], (words[1].upper(), words[2].upper()), words[3].upper(), device, sizes)


def chain(path, cell, segments):
    """The segments must run in series from R1 to R2, every body on B."""
    for item in segments:
        if item.body != "B":
            raise ResistanceError(f"{path}: {cell} {item.name} has its body on {item.body}, not B")
        if "B" in item.ends or item.ends[0] == item.ends[1]:
            raise ResistanceError(f"{path}: {cell} {item.name} joins {' and '.join(item.ends)}")
    node, left = "R1", list(segments)
    while left:
        touching = [item for item in left if node in item.ends]
        if not touching:
            raise ResistanceError(f"{path}: {cell} stops at {node}, short of R2")
        if len(touching) > 1:
            raise ResistanceError(f"{path}: {cell} is not one chain from R1 to R2 ({len(touching)} segments "
                                  f"meet at {node})")
        item = touching[0]
        left.remove(item)
        node = item.ends[1] if item.ends[0] == node else item.ends[0]
        if node == "R2" and left:
            raise ResistanceError(f"{path}: {cell} reaches R2 before {', '.join(item.name for item in left)}")
    if node != "R2":
        raise ResistanceError(f"{path}: {cell} ends at {node}, not R2")


# kit constants

def value(text, where):
    """A plain number with an optional SPICE scale suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip(), re.I)
    if match is None:
        raise ResistanceError(f"cannot read '{text.strip()}' in {where}")
    return float(match[1]) * SUFFIXES[(match[2] or "").lower()]


class Kit:
    """The constants of the corner's parameter files and the resistor cards, read as ngspice would read them."""

    def __init__(self, pdk, corner=CORNER):
        self.pdk = pdk
        self.corner = corner
        lib = self.read(pdk.lib_file)
        section = re.search(rf"(?ms)^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", lib)
        if section is None:
            raise ResistanceError(f"{pdk.lib_file} has no section {corner}")
        self.switches = {name.lower(): value(number, f"{pdk.lib_file} .lib {corner}") for name, number in
                         re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", section[1])}
        for name in ("corner_factor", "mc_pr_switch", "mc_mm_switch"):
            if name not in self.switches:
                raise ResistanceError(f"{pdk.lib_file} .lib {corner} sets no {name}")
        # the corner's own parameter files, in the order that the section includes them
        self.parameter_files = [pdk.lib_file.parent / item for item in
                                re.findall(r"(?m)^\.include\s+\"?(\S*parameters_\w+\.spice)\"?", section[1])]
        if not self.parameter_files:
            raise ResistanceError(f"{pdk.lib_file} .lib {corner} includes no parameter file")
        self.models = self.read(pdk.resistor_file)

    def read(self, path):
        try:
            return Path(path).read_text()
        except FileNotFoundError:
            raise ResistanceError(f"kit file {path} is missing") from None

    def parameter(self, name, files=None):
        """A .param of the corner's parameter files (or of the given files), evaluated at the corner."""
        files = self.parameter_files if files is None else files
        found = []
        for path in files:
            for match in re.finditer(rf"(?mi)^(?:\.param|\+)\s+{re.escape(name)}\s*=\s*(.*?)\s*(?:;.*)?$",
                                     self.read(path)):
                found.append((path, match[1]))
        if len(found) != 1:
            shown = ", ".join(Path(path).name for path in files)
            raise ResistanceError(f"{name} is defined {len(found)} times in {shown}, where once is expected")
        path, text = found[0]
        where = f"{path} {name}"
        # the parameter files write a corner value as {nominal+corner_factor*shift}, with a Monte Carlo term after
        # it that MC_PR_SWITCH turns off
        match = re.fullmatch(rf"\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}(.*)", text, re.I)
        if match is None:
            return value(text, where)
        rest = match[3].strip()
        if rest and not re.fullmatch(r"\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*.*", rest, re.I):
            raise ResistanceError(f"cannot read '{text}' in {where}")
        if rest and self.switches["mc_pr_switch"] != 0:
            raise ResistanceError(f"{where} varies with MC_PR_SWITCH, which .lib {self.corner} turns on")
        return float(match[1]) + self.switches["corner_factor"] * float(match[2])

    def model_parameter(self, name):
        return self.parameter(name, [self.pdk.resistor_file])

    def subckt(self, name, text=None, path=None):
        text = self.models if text is None else text
        path = self.pdk.resistor_file if path is None else path
        match = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
        if match is None:
            raise ResistanceError(f"{path} has no subckt {name}")
        return match[0]

    def card(self, name, text, where):
        """The keys of a '.model NAME r ...' card, their values as written."""
        match = re.search(rf"(?mi)^\.model\s+{re.escape(name)}\s+r\b(.*)$", text)
        if match is None:
            raise ResistanceError(f"{where} has no model card {name}")
        found = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[1]))
        return {key.lower(): item for key, item in found.items()}

    def pattern(self, expression, text, where, what):
        match = re.search(expression, text, re.I | re.M)
        if match is None:
            raise ResistanceError(f"{where}: the {what} is not in the form that the hand calculation reads")
        return match

    # res_xhigh_po, from its subckt in models_resistors.spice
    @functools.cached_property
    def xhigh_po(self):
        where = f"{self.pdk.resistor_file} {XHIGH_PO}"
        text = self.subckt(XHIGH_PO)
        shortening = float(self.pattern(rf"\bleff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", text, where,
                                        "effective length")[1])
        match = self.pattern(rf"\bweff\s*=\s*\{{\s*w\s*-\s*({NUMBER})\s*\+\s*2\s*\*\s*(\w+)\s*\}}", text, where,
                             "effective width")
        narrowing, polycd = float(match[1]), self.parameter(match[2])
        crowded = rf"weff\s*-\s*({NUMBER})\s*\*\s*max\(\s*({NUMBER})\s*-\s*w\s*,\s*0\s*\)"
        head = self.pattern(rf"\brhead0\s*=\s*\{{\s*({NUMBER})\s*/\s*\(\s*{crowded}\s*\+\s*({NUMBER})\s*\)\s*\}}",
                            text, where, "head resistance")
        body = self.pattern(rf"\brbody0\s*=\s*\{{\s*(\w+)\s*\*\s*leff\s*/\s*\(\s*{crowded}\s*\)\s*\}}", text, where,
                            "body resistance")
        if (head[2], head[3]) != (body[2], body[3]):
            raise ResistanceError(f"{where}: the head and the body narrow differently below the crowding width")
        head_factor = self.pattern(r"\brhead\s*=\s*\{\s*rhead0\s*\*\s*(\w+)\s*\*\s*\(1\s*\+[^}]*MC_MM_SWITCH", text,
                                   where, "head's corner factor")[1]
        self.pattern(r"\brbody\s*=\s*\{\s*rbody0\s*\*\s*\(1\s*\+[^}]*MC_MM_SWITCH", text, where, "body's mismatch")
        if self.switches["mc_mm_switch"] != 0:
            raise ResistanceError(f".lib {self.corner} turns MC_MM_SWITCH on, so the resistors carry mismatch")

        heads = re.findall(r"(?mi)^rend[0-9]+\s+\S+\s+\S+\s+(\w+)\s+r\s*=\s*\{\s*rhead\s*\}\s*$", text)
        if len(heads) != 2 or heads[0] != heads[1]:
            raise ResistanceError(f"{where}: {len(heads)} head resistors of r = {{rhead}}, where two are expected")
        self.pattern(r"^rbody\s+t1\s+t2\s+\w+\s+r\s*=\s*\{\s*rbody\s*\*", text, where, "body resistor")
        card = self.card(heads[0], text, where)
        try:
            head_tc = tuple(value(card[key], f"{where} {heads[0]}") for key in ("tc1", "tc2", "tnom"))
        except KeyError as error:
            raise ResistanceError(f"{where}: model card {heads[0]} has no {error.args[0]}") from None

        return XhighPo(
            sheet=self.parameter(body[1]),
            shortening=shortening,
            narrowing=narrowing,
            polycd=polycd,
            crowding=float(body[2]),
            crowding_width=float(body[3]),
            head_ohm_um=float(head[1]),
            head_width=float(head[4]),
            head_factor=self.parameter(head_factor),
            head_tc=head_tc,
        )

    def fixed_width(self, device):
        """W of a fixed-width res_xhigh_po, from its wrapper in the kit's rescap model file."""
        path = self.pdk.resistor_size_file
        text = self.subckt(device, self.read(path), path)
        match = self.pattern(rf"(?m)^x\w*\s+\S+\s+\S+\s+\S+\s+{XHIGH_PO}\s+l\s*=\s*l\s+w\s*=\s*({NUMBER})\b", text,
                             f"{path} {device}", "width")
        return float(match[1])

    # res_generic_nd, from its subckt and the rndiff card in models_resistors.spice
    @functools.cached_property
    def generic_nd(self):
        where = f"{self.pdk.resistor_file} {GENERIC_ND}"
        text = self.subckt(GENERIC_ND)
        model = self.pattern(r"^r\w*\s+t1\s+t2\s+(\w+)\s+w\s*=\s*\{\s*w\s*\}\s+l\s*=\s*\{\s*l\s*\}\s*$", text, where,
                             "body resistor")[1]
        card = self.card(model, self.models, self.pdk.resistor_file)
        unknown = set(card) - {"tc1", "tc2", "rsh", "dw", "tref"}
        if unknown:
            raise ResistanceError(f"{where}: model card {model} sets {', '.join(sorted(unknown))}, which the hand "
                                  "calculation does not take")
        for key in ("tc1", "tc2", "rsh", "dw"):
            if key not in card:
                raise ResistanceError(f"{where}: model card {model} has no {key}")
        named = {}
        for key in ("tc1", "tc2", "rsh"):
            match = re.fullmatch(r"\{\s*(\w+)\s*\}", card[key])
            named[key] = match[1] if match else None
        dw = re.fullmatch(r'\{"\s*-\s*(\w+)\s*-\s*(\w+)\s*/\s*2\s*"\}', card["dw"])
        if dw is None:
            raise ResistanceError(f"{where}: dw = {card['dw']} of {model} is not in the form that the hand "
                                  "calculation reads")
        return GenericNd(
            sheet=self.parameter(named["rsh"]) if named["rsh"] else value(card["rsh"], model),
            # the card's dw is negative, so ngspice widens the body by twice its size; both terms are in metres
            dw=-(self.parameter(dw[1]) + self.model_parameter(dw[2]) / 2),
            tc1=self.model_parameter(named["tc1"]) if named["tc1"] else value(card["tc1"], model),
            tc2=self.model_parameter(named["tc2"]) if named["tc2"] else value(card["tc2"], model),
        )


# constants of the sky130_fd_pr__res_xhigh_po subckt in continuous/models_resistors.spice, but for the two of
# the corner's parameter files
@dataclass(frozen=True)
class XhighPo:
    sheet: float  # sw_sky130_fd_pr__res_xhigh_po_rs of parameters_res_nom.spice, Ohm/sq
    shortening: float  # 0.0592 of leff = l - 0.0592, um
    narrowing: float  # 0.056 of weff = w - 0.056 + 2 sw_polycd, um
    polycd: float  # sw_polycd of parameters_fet_tt.spice
    crowding: float  # 0.0672 of the crowding term 0.0672 max(0.69 - w, 0) in rhead0 and rbody0
    crowding_width: float  # its 0.69 um
    head_ohm_um: float  # 188.2 of rhead0 = 188.2 / (... + 1.41), Ohm um
    head_width: float  # its 1.41 um
    head_factor: float  # sw_poly_head_res of parameters_res_nom.spice
    head_tc: tuple  # tc1, tc2 and tnom of the reshead card

    def ohms(self, w, l, temp):
        # sw_polycd is added to the width in um as the card writes it; it is zero at tt
        width = w - self.narrowing + 2 * self.polycd
        # below 0.69 um the card narrows the current path further for current crowding
        crowded = width - self.crowding * max(self.crowding_width - w, 0.0)
        body = self.sheet * (l - self.shortening) / crowded
        head = self.head_ohm_um / (crowded + self.head_width) * self.head_factor

        # The body's r is an expression of its own voltage, and ngspice 45 applies no tc1 or tc2 to such a
        # resistor, so the body stays flat whatever the resbody card says. The heads are plain values and follow
        # their card. The body's voltage and substrate terms move it by under 1e-4 at the few tens of mV of
        # this check and are left out.
        tc1, tc2, tnom = self.head_tc
        rise = temp - tnom
        return body + 2 * head * (1 + tc1 * rise + tc2 * rise ** 2)


# constants of the sky130_fd_pr__res_generic_nd subckt and its rndiff card in continuous/models_resistors.spice
@dataclass(frozen=True)
class GenericNd:
    sheet: float  # rsh = {sw_rdn}, sw_rdn of parameters_res_nom.spice, Ohm/sq
    dw: float  # dw = -sw_activecd - nfom_dw/2, sw_activecd of parameters_fet_tt.spice and nfom_dw of the models, m
    tc1: float  # tc1 = {tc1rsn} of the models
    tc2: float  # tc2 = {tc2rsn}

    def ohms(self, w, l, temp):
        # ngspice's semiconductor resistor is rsh (L - 2 short) / (W - 2 narrow) with dw as the narrowing, and
        # the card has no contact term
        width = w - 2 * self.dw * 1e6
        rise = temp - NGSPICE_TNOM
        return self.sheet * l / width * (1 + self.tc1 * rise + self.tc2 * rise ** 2)


def hand(cell, kit, temp):
    """The cell's resistance at a temperature, summed over its segments."""
    total = 0.0
    for item in cell.segments:
        if item.device == GENERIC_ND:
            total += kit.generic_nd.ohms(item.sizes["w"], item.sizes["l"], temp)
        else:
            w = item.sizes["w"] if item.device == XHIGH_PO else kit.fixed_width(item.device)
            total += kit.xhigh_po.ohms(w, item.sizes["l"], temp)
    return total


# ngspice

def deck(cell, lib_file, temp):
    # the title names the file alone, so that no folder name in it can read as ngspice's failure text
    return DECK.format(cell=cell.name, path=Path(cell.path).resolve(), file=Path(cell.path).name, corner=CORNER,
                       temp=temp, lib=lib_file, current=CURRENT, microamps=CURRENT * 1e6)


def read_log(log, temp):
    """The resistance that a run printed, held to the temperature and TNOM that the log reports."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("Doing analysis at")]
    if not lines:
        raise ResistanceError("the ngspice log names no analysis temperature")
    for line in lines:
        match = ANALYSIS.fullmatch(line)
        if match is None:
            raise ResistanceError(f"cannot read '{line}'")
        if not math.isclose(float(match[1]), temp, abs_tol=1e-6):
            raise ResistanceError(f"ngspice ran at {match[1]} C, where {temp:g} C was asked for")
        if not math.isclose(float(match[2]), NGSPICE_TNOM, abs_tol=1e-6):
            raise ResistanceError(f"ngspice ran with TNOM = {match[2]} C, where the hand calculation takes "
                                  f"{NGSPICE_TNOM:g} C")
    try:
        ohms = spice.printed(log, "r_ohm")
    except spice.SpiceError as error:
        raise ResistanceError(str(error)) from None
    if ohms <= 0:
        raise ResistanceError(f"ngspice gives r_ohm = {ohms:g}, not above zero")
    return ohms


def simulate(cell, lib_file, folder, temperatures):
    def one(temp):
        try:
            run = spice.run(deck(cell, lib_file, temp), Path(folder) / cell.name / f"t{temp:g}", name="resistance")
            return read_log(run.log, temp)
        except (spice.SpiceError, ResistanceError) as error:
            raise ResistanceError(f"{cell.name} at {temp:g} C: {error}") from None

    with ThreadPoolExecutor(max_workers=len(temperatures)) as pool:
        return dict(zip(temperatures, pool.map(one, temperatures)))


# comparison

def compare(cell, temp, hand_ohms, simulated_ohms):
    for label, ohms in (("hand", hand_ohms), ("ngspice", simulated_ohms)):
        if not (math.isfinite(ohms) and ohms > 0):
            raise ResistanceError(f"{cell} at {temp:g} C: the {label} resistance {ohms:g} Ohm is not above zero")
    return Row(cell, temp, hand_ohms, simulated_ohms)


def misses(rows):
    return [f"resistance of {row.cell} at {row.temp:g} C misses: ngspice {row.simulated:.6g} Ohm against "
            f"{row.hand:.6g} Ohm by hand, {row.error * 100:+.2f} % (limit {LIMIT * 100:g} %)"
            for row in rows if abs(row.error) > LIMIT]


def report(rows):
    lines = [f"{'cell':<18}{'temp':>6}{'hand':>12}{'ngspice':>12}{'error':>9}",
             f"{'':<18}{'C':>6}{'Ohm':>12}{'Ohm':>12}{'%':>9}"]
    for row in rows:
        lines.append(f"{row.cell:<18}{row.temp:>6g}{row.hand:12.1f}{row.simulated:12.1f}{row.error * 100:+9.4f}")
    return "\n".join(lines)


def check(path, name, pdk, folder, temperatures=TEMPERATURES):
    """Read the cell, work out every temperature by hand, then run ngspice; kit and netlist faults stop first."""
    cell = read_cell(path, name)
    try:
        kit = Kit(pdk)
        hands = {temp: hand(cell, kit, temp) for temp in temperatures}
    except PdkError as error:
        raise ResistanceError(str(error)) from None
    simulated = simulate(cell, pdk.lib_file, folder, temperatures)
    return [compare(cell.name, temp, hands[temp], simulated[temp]) for temp in temperatures]
