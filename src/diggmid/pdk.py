"""Kit paths, device names, model bins and GDS layers of sky130A, read once."""

import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
GRID = 0.005
MIN_LVT_LENGTH = 0.35


class PdkError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    flavour: str
    min_length: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", "lvt", MIN_LVT_LENGTH),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", "lvt", MIN_LVT_LENGTH),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", "nvt", 0.0),
}


@dataclass(frozen=True)
class Bin:
    l_min: float
    l_max: float
    w_min: float
    w_max: float

    def holds(self, w, l):
        return self.l_min <= l <= self.l_max and self.w_min <= w <= self.w_max


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        raise PdkError(f"unknown device '{name}' (known: {', '.join(DEVICES)})") from None


@dataclass(frozen=True)
class Resistor:
    name: str
    material: str
    min_width: float
    min_length: float
    widths: tuple = ()

    def model(self, w):
        """The kit's subcircuit that Magic extracts for a body of width w."""
        if self.widths:
            return f"sky130_fd_pr__{self.name}_{w:.2f}".replace(".", "p")
        return f"sky130_fd_pr__{self.name}"


# The least W and L are those of Magic's device generator (sky130A.tcl), but for res_xhigh_po's L. Magic sees
# that body as 0.16 um shorter than poly.res and holds it to the 0.35 um of P+ poly.1a both ways, so the
# generator's 0.5 um fails Magic's DRC. Magic extracts res_xhigh_po only at the kit's fixed widths.
RESISTORS = {
    "res_xhigh_po": Resistor("res_xhigh_po", "poly", 0.35, 0.51, (0.35, 0.69, 1.41, 2.85, 5.73)),
    "res_generic_nd": Resistor("res_generic_nd", "diff", 0.42, 2.1),
}


def resistor(name):
    try:
        return RESISTORS[name]
    except KeyError:
        raise PdkError(f"unknown resistor model '{name}' (known: {', '.join(RESISTORS)})") from None


def check_resistor(name, w, l):
    model = resistor(name)
    for label, value in (("W", w), ("L", l)):
        if not on_grid(value):
            raise PdkError(f"{name} {label} = {value} um is off the {GRID * 1000:.0f} nm grid")
    if model.widths and not any(abs(w - width) < 1e-9 for width in model.widths):
        raise PdkError(f"{name} W = {w} um is none of the kit's fixed widths "
                       f"({', '.join(f'{width:g}' for width in model.widths)} um)")
    if w < model.min_width:
        raise PdkError(f"{name} W = {w} um is under the kit's least width of {model.min_width} um")
    if l < model.min_length:
        raise PdkError(f"{name} L = {l} um is under the kit's least length of {model.min_length} um")
    return model


def on_grid(value, grid=GRID):
    steps = round(value / grid)
    return abs(steps * grid - value) < 1e-9


# corner sections of the model library
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


@dataclass(frozen=True)
class Section:
    """The .param lines of one .lib section as written, and the files that it includes, in its order."""

    process: str
    res: str
    params: tuple
    includes: tuple

    @property
    def switches(self):
        return switches(self.params)


def switches(params):
    """Each .param's text by its name in lower case."""
    found = {}
    for line in params:
        for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            found[name.lower()] = text
    return found


def corner_section(lib_file, process, res="nom"):
    """The kit library's section of the process, with the parameter, cap and rescap files of the resistor corner.

    Every process section of the kit holds the nominal resistors and capacitors, so their files are swapped
    for those of the resistor corner, as signoff writes its decks. The capacitors follow the resistors.
    """
    if res not in RESCAP:
        raise PdkError(f"resistor corner '{res}' is none of {', '.join(RESCAP)}")
    lib_file = Path(lib_file)
    try:
        text = lib_file.read_text()
    except FileNotFoundError:
        raise PdkError(f"kit file {lib_file} is missing") from None
    section = re.search(rf"(?ms)^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$", text)
    if section is None:
        raise PdkError(f"{lib_file} has no section {process}")

    rescap = RESCAP[res]
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{res}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{rescap}__cap_{rescap}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    }
    params, included = [], []
    for line in section[1].splitlines():
        line = line.strip()
        if re.match(r"(?i)\.param\s", line):
            params.append(line)
        elif match := re.match(r'(?i)\.include\s+"?([^"\s]+)"?$', line):
            included.append(match[1])

    # A switch that does not read as zero counts as on, because the models would then carry mismatch.
    switch = switches(params).get("mc_mm_switch", "0")
    try:
        mismatch = float(switch) != 0
    except ValueError:
        mismatch = True
    if mismatch:
        raise PdkError(f"{lib_file} .lib {process} turns mismatch on")

    missing = [name for name in swaps if name not in included]
    if missing:
        raise PdkError(f"{lib_file} .lib {process} does not include {', '.join(missing)}")
    includes = tuple(lib_file.parent / swaps.get(name, name) for name in included)
    for path in includes:
        if not path.is_file():
            raise PdkError(f"kit file {path} is missing")
    return Section(process, res, tuple(params), includes)


class Pdk:
    def __init__(self, root=None, kit=None):
        root = root if root is not None else os.environ.get("PDK_ROOT")
        kit = kit if kit is not None else os.environ.get("PDK", KIT)
        if not root:
            raise PdkError("PDK_ROOT is not set; point it at the folder that holds sky130A")
        if kit != KIT:
            raise PdkError(f"kit '{kit}' is not supported; diggmid draws for {KIT} only")
        self.root = Path(root)
        self.kit = kit
        self.path = self.root / kit
        if not self.path.is_dir():
            raise PdkError(f"kit folder {self.path} does not exist (PDK_ROOT={root})")

    # kit files
    @property
    def lib_file(self):
        return self._existing(self.path / "libs.tech/combined/sky130.lib.spice")

    @property
    def model_file(self):
        return self._existing(self.path / "libs.tech/combined/continuous/models_fet.spice")

    @property
    def global_file(self):
        return self._existing(self.path / "libs.tech/combined/continuous/models_global.spice")

    @property
    def resistor_file(self):
        return self._existing(self.path / "libs.tech/combined/continuous/models_resistors.spice")

    # the fixed-width wrappers, such as sky130_fd_pr__res_xhigh_po_0p35
    @property
    def resistor_size_file(self):
        return self._existing(self.path / "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice")

    @property
    def layer_file(self):
        return self._existing(self.path / "libs.tech/klayout/tech/sky130A.lyp")

    def _existing(self, path):
        if not path.is_file():
            raise PdkError(f"kit file {path} is missing")
        return path

    def corner_section(self, process, res="nom"):
        return corner_section(self.lib_file, process, res)

    @functools.cached_property
    def model_hash(self):
        return hashlib.sha256(self.model_file.read_bytes()).hexdigest()

    # GDS layers
    @functools.cached_property
    def layers(self):
        text = self.layer_file.read_text()
        found = re.findall(r"<name>\s*([\w.]+)\s+-\s+(\d+)/(\d+)\s*</name>", text)
        if not found:
            raise PdkError(f"no layers could be read from {self.layer_file}")
        return {name: (int(number), int(datatype)) for name, number, datatype in found}

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise PdkError(f"layer '{name}' is not in {self.layer_file}") from None

    # model bins
    @functools.cached_property
    def _model_text(self):
        return self.model_file.read_text()

    @functools.lru_cache(maxsize=None)
    def bins(self, name):
        dev = device(name)
        body = re.search(
            rf"^\.subckt\s+{dev.model}\s.*?^\.ends", self._model_text, re.M | re.S | re.I
        )
        if body is None:
            raise PdkError(f"{dev.model} is not in {self.model_file}")
        found = []
        for model in re.finditer(
            r"^\.model\s+\S+\s+[np]mos(.*?)(?=^\.model|\Z)", body.group(0), re.M | re.S | re.I
        ):
            values = {}
            for key in ("lmin", "lmax", "wmin", "wmax"):
                match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", model.group(1))
                if match is None:
                    raise PdkError(f"a model bin of {dev.model} has no {key}")
                values[key] = round(float(match.group(1)) * 1e6, 4)
            found.append(Bin(values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
        if not found:
            raise PdkError(f"{dev.model} has no model bins in {self.model_file}")
        return tuple(sorted(found, key=lambda b: (b.l_min, b.w_min)))

    def length_range(self, name):
        bins = self.bins(name)
        return min(b.l_min for b in bins), max(b.l_max for b in bins)

    def check_size(self, name, w, l):
        dev = device(name)
        for label, value in (("W", w), ("L", l)):
            if not on_grid(value):
                raise PdkError(f"{name} {label} = {value} um is off the {GRID * 1000:.0f} nm grid")
        if l < dev.min_length:
            raise PdkError(
                f"{name} L = {l} um is under the {dev.min_length} um that every {dev.flavour} device keeps"
            )
        if not any(b.holds(w, l) for b in self.bins(name)):
            l_low, l_high = self.length_range(name)
            raise PdkError(
                f"{name} W = {w} um, L = {l} um is outside the model bins "
                f"(L {l_low} to {l_high} um in {self.model_file.name})"
            )

    @functools.lru_cache(maxsize=None)
    def threshold_mismatch(self, name):
        """Sigma of one device's threshold times the root of its gate area (V um), as the kit's models draw it."""
        dev = device(name)
        match = re.search(rf"^\+?\s*sw_mm_vth0_{dev.model}\s*=\s*([-+0-9.eE]+)", self.global_file.read_text(), re.M)
        if match is None:
            raise PdkError(f"{self.global_file} gives no threshold mismatch of {dev.model}")
        return float(match.group(1))
