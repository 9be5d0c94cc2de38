"""The kit's resistor constants at one corner, read as ngspice reads them, and a cell's resistance by hand."""

import functools
import re
from dataclasses import dataclass
from pathlib import Path

XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
GENERIC_ND = "sky130_fd_pr__res_generic_nd"

# ngspice 45 ignores the tref = 30 of the diffusion cards ("unrecognized parameter (tref) - ignored"), so
# their tc1 and tc2 count from the simulator's own TNOM. Every run's log is held to this value.
NGSPICE_TNOM = 27.0

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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


# kit constants

def value(text, where):
    """A plain number with an optional SPICE scale suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip(), re.I)
    if match is None:
        raise ResistanceError(f"cannot read '{text.strip()}' in {where}")
    return float(match[1]) * SUFFIXES[(match[2] or "").lower()]


class Kit:
    """The constants of the corner's parameter files and the resistor cards, read as ngspice would read them.

    The parameter files are those of the process's section with the resistor corner's own files swapped in.
    The diffusion's width takes the process's active CD, so the fet parameters count as well as the resistor's.
    """

    def __init__(self, pdk, process, res="nom"):
        self.pdk = pdk
        self.process = process
        section = pdk.corner_section(process, res)
        where = f"{pdk.lib_file} .lib {process}"
        self.switches = {name: value(text, where) for name, text in section.switches.items()}
        for name in ("corner_factor", "mc_pr_switch"):
            if name not in self.switches:
                raise ResistanceError(f"{where} sets no {name}")
        self.parameter_files = [path for path in section.includes if path.name.startswith("parameters_")]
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
            raise ResistanceError(f"{where} varies with MC_PR_SWITCH, which .lib {self.process} turns on")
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
    sheet: float  # sw_sky130_fd_pr__res_xhigh_po_rs of parameters_res_<res>.spice, Ohm/sq
    shortening: float  # 0.0592 of leff = l - 0.0592, um
    narrowing: float  # 0.056 of weff = w - 0.056 + 2 sw_polycd, um
    polycd: float  # sw_polycd of parameters_fet_<process>.spice
    crowding: float  # 0.0672 of the crowding term 0.0672 max(0.69 - w, 0) in rhead0 and rbody0
    crowding_width: float  # its 0.69 um
    head_ohm_um: float  # 188.2 of rhead0 = 188.2 / (... + 1.41), Ohm um
    head_width: float  # its 1.41 um
    head_factor: float  # sw_poly_head_res of parameters_res_<res>.spice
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
        # the resistance check and are left out.
        tc1, tc2, tnom = self.head_tc
        rise = temp - tnom
        return body + 2 * head * (1 + tc1 * rise + tc2 * rise ** 2)


# constants of the sky130_fd_pr__res_generic_nd subckt and its rndiff card in continuous/models_resistors.spice
@dataclass(frozen=True)
class GenericNd:
    sheet: float  # rsh = {sw_rdn}, sw_rdn of parameters_res_<res>.spice, Ohm/sq
    # dw = -sw_activecd - nfom_dw/2, sw_activecd of parameters_fet_<process>.spice and nfom_dw of the models, m
    dw: float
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
