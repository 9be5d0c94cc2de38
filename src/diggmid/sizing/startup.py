"""Start-up study of the bias reference: each native start-up size against start-up and its current once up."""

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from diggmid import netlist, spice
from diggmid.analysis.reference import Corner
from diggmid.layout import leaf
from diggmid.pdk import PdkError, corner_section, device
from diggmid.topology import BIAS_REF, BIAS_REF_GATE_ON_VSS, BIAS_REF_RESISTOR

# sweep of the native device, with its gate on VSS and with the turn-off branch on its gate
LENGTHS = (0.5, 0.6, 0.65, 0.7, 0.8, 0.9)
UNITS = (1, 2, 4, 6, 8)
BRANCH_UNITS = (1, 2)
NATIVE_W = 0.42

# limits
STARTED_UA = 0.5  # min of the specification's startup rows
SHARE_LIMIT = 0.01  # of the core's current, at ff_125

VDD = 1.2

# The specification pairs the capacitor corner with the resistor corner, as signoff's decks do.
SS_M40 = Corner("ss_m40", "ss", -40.0, "high")
FF_125 = Corner("ff_125", "ff", 125.0, "low")


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Ramp:
    name: str
    rise: float
    settle: float

    @property
    def stop(self):
        return self.rise + self.settle


FAST = Ramp("1 us", 1e-6, 200e-6)
SLOW = Ramp("1 ms", 1e-3, 1e-3)

# both ramps at the cold slow corner, the fast one at the hot fast corner
RUNS = ((SS_M40, FAST), (FF_125, FAST), (SS_M40, SLOW))


@dataclass(frozen=True)
class Native:
    """One native start-up size, its gate on VSS or, with branch, on the turn-off branch's SG."""

    units: int
    l: float
    w: float = NATIVE_W
    branch: bool = False

    @property
    def label(self):
        return f"{self.units} x {self.w:g}/{self.l:g}"

    @property
    def folder(self):
        return (f"ms_{self.units}x{self.w:g}x{self.l:g}" + ("_branch" if self.branch else "")).replace(".", "p")

    @property
    def topology(self):
        return BIAS_REF if self.branch else BIAS_REF_GATE_ON_VSS


def sweep():
    return ([Native(units, l) for units in UNITS for l in LENGTHS]
            + [Native(units, l, branch=True) for units in BRANCH_UNITS for l in LENGTHS])


@dataclass(frozen=True)
class Load:
    """The amplifier's MT1 diode, which takes the reference's output on the bench."""

    units: int
    w: float
    l: float
    source: str


@dataclass(frozen=True)
class Reading:
    """Currents in A at the end of one transient, each device summed over its fingers, and the turn-off
    branch's pull-up current and the start-up gate SG in V where the branch is there."""

    output: float
    startup: float
    core: float
    pullup: float | None = None
    gate: float | None = None

    @property
    def started(self):
        return started(self.output)

    @property
    def share(self):
        return share(self.startup, self.core)


@dataclass(frozen=True)
class Result:
    native: Native
    corner: Corner
    ramp: Ramp
    reading: Reading | None = None
    error: str | None = None


# decisions
def started(output):
    return output * 1e6 >= STARTED_UA


def share(startup, core):
    """The start-up device's current over the core's, as magnitudes; a core at zero gives infinity."""
    if core == 0:
        return math.inf
    return abs(startup) / abs(core)


def turned_off(reading):
    return reading.share < SHARE_LIMIT


def passing(results):
    """The native sizes that start the core in every run and stay under the share limit at ff_125.

    A size with a run that failed, or with a run missing, does not pass.
    """
    runs = {}
    for result in results:
        runs.setdefault(result.native, {})[(result.corner.name, result.ramp.name)] = result
    found = []
    for native, by_run in runs.items():
        wanted = [by_run.get((corner.name, ramp.name)) for corner, ramp in RUNS]
        if any(item is None or item.reading is None for item in wanted):
            continue
        if all(item.reading.started for item in wanted) and turned_off(by_run[(FF_125.name, FAST.name)].reading):
            found.append(native)
    return sorted(found, key=lambda item: (item.units, item.l, item.w))


# corner models
def corner_lines(lib_file, corner):
    """The .param and .include lines of the corner's process section, with its own resistor corner's files."""
    try:
        section = corner_section(lib_file, corner.process, corner.res)
    except PdkError as error:
        raise StartupError(f"corner {corner.name}: {error}") from None
    return [*section.params, *(f".include {path}" for path in section.includes)]


# deck and reading
def fingers(size, name):
    return [f"@m.xdut.x{name.lower()}_{index}.m{device(netlist.REFERENCE_MODELS[name]).model}[id]"
            for index in range(1, size.units(name) + 1)]


def deck(size, corner, ramp, models, reference, load, branch=False):
    """A transient from every node at 0 V through the VDD ramp, read at its end; with branch, the turn-off
    branch's pull-up MSP and the start-up gate SG are read too."""
    startup, core = fingers(size, "MS"), fingers(size, "MN1")
    pullup = fingers(size, "MSP") if branch else []
    probes = [f"meas tran iout find i(vsense) at={ramp.stop:g}"]
    probes += [f"meas tran ms_id_{index} find {probe} at={ramp.stop:g}" for index, probe in enumerate(startup, 1)]
    probes += [f"meas tran mn1_id_{index} find {probe} at={ramp.stop:g}" for index, probe in enumerate(core, 1)]
    probes += [f"meas tran msp_id_{index} find {probe} at={ramp.stop:g}" for index, probe in enumerate(pullup, 1)]
    if branch:
        probes.append(f"meas tran sg_v find v(xdut.SG) at={ramp.stop:g}")
    lines = [
        f"* start-up of bias_ref at {corner.name} ({corner.process}, {corner.temp:g} C, resistors {corner.res}), "
        f"VDD ramp of {ramp.name}, {size.startup_units} x {size.startup_w:g}/{size.startup_l:g} native"
        + (f", turn-off branch of MSP {size.pullup_units} x {size.pullup_w:g}/{size.pullup_l:g} and MSN "
           f"{size.pulldown_units} core fingers" if branch else ", gate on VSS"),
        *models,
        f".temp {corner.temp:g}",
        f".include {Path(reference).resolve()}",
        f".include {Path(load).resolve()}",
        "xdut vdd 0 iabc bias_ref",
        "vsense iabc iload dc 0",
        "xload iload 0 bias_ref_load",
        f"vdd vdd 0 pwl(0 0 {ramp.rise:g} {VDD:g})",
        "",
        ".control",
        # Device currents are not kept in a transient unless they are saved by name.
        f"save all {' '.join(startup + core + pullup)}",
        f"tran {ramp.stop / 2000:g} {ramp.stop:g} 0 {min(ramp.rise / 10, ramp.stop / 500):g} uic",
        *probes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_run(log, units, core_units, where, pullup_units=None):
    """The reading of one run's log; failure text, a missing value or a garbled one fails it.

    With pullup_units, the run has the turn-off branch, and its pull-up fingers and SG are read too.
    """
    found = spice.failures(log)
    if found:
        raise StartupError(f"{where}: ngspice reported {found[0]}")
    try:
        output = spice.printed(log, "iout")
        startup = sum(spice.printed(log, f"ms_id_{index}") for index in range(1, units + 1))
        core = sum(spice.printed(log, f"mn1_id_{index}") for index in range(1, core_units + 1))
        if pullup_units is None:
            return Reading(output=output, startup=startup, core=core)
        pullup = sum(spice.printed(log, f"msp_id_{index}") for index in range(1, pullup_units + 1))
        gate = spice.printed(log, "sg_v")
    except spice.SpiceError as error:
        raise StartupError(f"{where}: {error}") from None
    return Reading(output=output, startup=startup, core=core, pullup=pullup, gate=gate)


def simulate(size, corner, ramp, models, reference, load, folder, branch=False):
    try:
        run = spice.run(deck(size, corner, ramp, models, reference, load, branch), folder, name="startup")
    except spice.SpiceError as error:
        raise StartupError(f"{corner.name}, ramp of {ramp.name}: {error}") from None
    return read_run(run.log, size.startup_units, size.core_units, f"{corner.name}, ramp of {ramp.name} ({folder})",
                    size.pullup_units if branch else None)


def ramp_folder(ramp):
    return f"ramp_{ramp.name.replace(' ', '')}"


def study(size, unit_w, load, lib_file, folder, natives=None, runs=RUNS, jobs=1):
    """Every native size at every run; a run that fails is kept with its error."""
    folder = Path(folder)
    natives = sweep() if natives is None else natives
    load_path = folder / "bias_ref_load.spice"
    netlist.write_load(load.units, load.w, load.l, load.source, load_path)
    models = {corner.name: corner_lines(lib_file, corner) for corner, _ in runs}

    work = []
    for native in natives:
        sized = replace(size, startup_units=native.units, startup_w=native.w, startup_l=native.l)
        reference = folder / native.folder / "bias_ref.spice"
        what = f"{native.label} native" + (" with the turn-off branch" if native.branch else ", gate on VSS")
        netlist.write_reference(sized, unit_w, native.topology, BIAS_REF_RESISTOR, leaf.DIFFUSION, what, reference)
        for corner, ramp in runs:
            work.append((native, sized, reference, corner, ramp))

    def one(item):
        native, sized, reference, corner, ramp = item
        place = folder / native.folder / f"{corner.name}_{ramp_folder(ramp)}"
        try:
            reading = simulate(sized, corner, ramp, models[corner.name], reference, load_path, place, native.branch)
        except StartupError as error:
            return Result(native, corner, ramp, error=str(error))
        return Result(native, corner, ramp, reading=reading)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, work))


# report
def revision():
    """The commit of this code's checkout, marked when it holds uncommitted changes."""
    here = Path(__file__).parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                                check=True, cwd=here).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, cwd=here).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def table(results):
    """One row a run; runs with the turn-off branch add its pull-up current and the start-up gate SG."""
    branch = any(result.native.branch for result in results)
    head = "| Native MS | Corner | Ramp | Output (uA) | Started | MS (nA) | MS (% of core) |"
    rule = "|---|---|---|---:|---|---:|---:|"
    if branch:
        head += " MSP (nA) | SG (mV) |"
        rule += "---:|---:|"
    lines = [head, rule]
    for result in results:
        start = f"| {result.native.label} | {result.corner.name} | {result.ramp.name} |"
        if result.reading is None:
            lines.append(f"{start} failed | - | - | - |" + (" - | - |" if branch else ""))
            continue
        reading = result.reading
        percent = f"{reading.share * 100:.3g}" if reading.started else "-"
        line = (f"{start} {reading.output * 1e6:.3f} | {'yes' if reading.started else 'no'} | "
                f"{reading.startup * 1e9:.3g} | {percent} |")
        if branch:
            line += f" {abs(reading.pullup) * 1e9:.3g} | {reading.gate * 1e3:.3g} |"
        lines.append(line)
    return "\n".join(lines)


def verdict(results, branch=False):
    found = passing(results)
    where = " with the turn-off branch" if branch else " with the gate on VSS"
    if found:
        return (f"These sizes{where} start the core at ss_m40 on both ramps and stay under "
                f"{SHARE_LIMIT * 100:g} % of the core's current at ff_125: "
                + ", ".join(native.label for native in found) + ".")
    text = (f"No single size{where} both starts the core at ss_m40 on both ramps and stays under "
            f"{SHARE_LIMIT * 100:g} % of the core's current at ff_125.")
    if not branch:
        text += " A branch that turns the native device off once the core runs is needed."
    return text


def report(results, source, load, command, size, elapsed=None):
    """The study's page: the sweep with the gate on VSS, then the sweep with the turn-off branch of size."""
    failed = [result for result in results if result.reading is None]
    bare = [result for result in results if not result.native.branch]
    branch = [result for result in results if result.native.branch]
    lines = [
        "# Start-up of the bias reference",
        "",
        f"Generated by `{command}` at {revision()}.",
        "",
        f"Each native start-up size was placed in the schematic of {source} (no mismatch), with the output into "
        f"the amplifier's MT1 diode ({load.units} fingers of {load.w:g}/{load.l:g} from {load.source}). Every "
        f"transient starts with every node at 0 V (`uic`), VDD is ramped from 0 to {VDD:g} V, and the currents "
        f"are read {FAST.settle * 1e6:g} us after a {FAST.name} ramp or {SLOW.settle * 1e3:g} ms after a "
        f"{SLOW.name} ramp. The core counts as started when the output reaches {STARTED_UA:g} uA, the min of the "
        "startup rows. MS is the drain current of every start-up finger, and the core's current is MN1's. The "
        "share is left out where the core did not start.",
    ]
    if bare:
        lines += ["", "## Gate on VSS", "", "MS's gate sits on VSS, so once the core runs its gate-source voltage "
                  "is minus the NMOS gate line NG.", "", table(bare), "", verdict(bare)]
    if branch:
        lines += [
            "", "## With the turn-off branch", "",
            f"MS's gate sits on SG, which MSP ({size.pullup_units} x {size.pullup_w:g}/{size.pullup_l:g} "
            f"pfet_01v8_lvt, gate on NG) pulls up while NG is low and MSN ({size.pulldown_units} of the core's "
            f"unit fingers at L = {size.core_l:g} um, gate on NG) pulls down once the core runs. MSP is the branch's "
            "own current from VDD, and SG is read at the end of each run.",
            "", table(branch), "", verdict(branch, branch=True)]
    if failed:
        lines += ["", "These runs failed to simulate:", ""]
        lines += [f"- {result.native.label}{' with the branch' if result.native.branch else ''}, {result.error}"
                  for result in failed]
    if elapsed is not None:
        lines += ["", f"The {len(results)} runs took {elapsed:.0f} s."]
    return "\n".join(lines) + "\n"
