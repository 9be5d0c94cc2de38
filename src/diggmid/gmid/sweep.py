"""Device sweeps in ngspice that fill the gm/ID tables."""

import json
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from diggmid import design as design_file
from diggmid import spice
from diggmid.pdk import PdkError, device

# operating-point values read from the device at every sweep point
OP_VALUES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
ECHOED = ("l", "w")
QUANTITIES = OP_VALUES + ("noise_low", "noise_high")
SCALES = ("v-sweep", "frequency")
FORMAT = 1


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    vgs: tuple
    vds: tuple
    vsb: tuple
    corners: tuple
    temperatures: tuple
    noise_frequencies: tuple


@dataclass(frozen=True)
class Sweep:
    device: str
    w: float
    lengths: tuple
    grid: Grid

    def runs(self):
        return [(corner, temp) for corner in self.grid.corners for temp in self.grid.temperatures]


def vgs_points(start, stop, step):
    count = round((stop - start) / step)
    if count < 1 or abs(start + count * step - stop) > 1e-9:
        raise TableError(f"VGS from {start} to {stop} V is not a whole number of {step} V steps")
    return tuple(round(start + index * step, 6) for index in range(count + 1))


def read_design(path, pdk):
    """Sweeps of every device in a table design file, checked against the kit's model bins."""
    design = design_file.read(path, "table design")
    where = f"table design {path}"
    entry = design_file.table(design, "grid", where)
    at = f"[grid] of {path}"
    vgs = design_file.table(entry, "vgs", at)
    grid = Grid(
        vgs=vgs_points(*(design_file.number(vgs, key, f"[grid.vgs] of {path}") for key in ("start", "stop", "step"))),
        vds=design_file.numbers(entry, "vds", at),
        vsb=design_file.numbers(entry, "vsb", at),
        corners=design_file.names(entry, "corners", at),
        temperatures=design_file.numbers(entry, "temperatures", at),
        noise_frequencies=design_file.numbers(entry, "noise_frequencies", at),
    )
    devices = design_file.tables(design, "device", where)
    if len(grid.noise_frequencies) != 2:
        raise TableError(f"table design {path} must give two noise frequencies")

    sweeps = []
    for name, entry in devices.items():
        at = f"device {name} in {path}"
        w = design_file.number(entry, "w", at, above=0)
        lengths = design_file.numbers(entry, "lengths", at)
        for length in lengths:
            pdk.check_size(name, w, length)
        sweeps.append(Sweep(name, w, lengths, grid))
    return sweeps


def instance(name):
    return f"@m.xm1.m{device(name).model}"


def deck(sweep, corner, temp, lib_file, lengths=None):
    """One ngspice deck that sweeps every L, VDS and VSB of a device at one corner and temperature."""
    dev = device(sweep.device)
    lengths = lengths if lengths is not None else sweep.lengths
    grid = sweep.grid
    probe = instance(sweep.device)
    saved = " ".join(f"{probe}[{value}]" for value in OP_VALUES + ECHOED)
    low, high = grid.noise_frequencies
    points = " ".join(f"{value:g}" for value in grid.vgs)

    # the PMOS is driven by the same sources turned round, so every bias in the table is a magnitude
    if dev.polarity == "n":
        sources = ["vgs g 0 dc 0 ac 1", "vds dd 0 dc 0", "vsense dd d dc 0", "vsb 0 b dc 0"]
    else:
        sources = ["vgs 0 g dc 0 ac 1", "vds 0 dd dc 0", "vsense d dd dc 0", "vsb b 0 dc 0"]

    lines = [
        f"* gm/ID sweep of {dev.model} W = {sweep.w} um at {corner}, {temp:g} C",
        f".lib {lib_file} {corner}",
        f".param length={lengths[0]:g} width={sweep.w:g}",
        f".temp {temp:g}",
        f"xm1 d g 0 b {dev.model} l={{length}} w={{width}}",
        *sources,
        "hsense sense 0 vsense 1",
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"foreach length {' '.join(f'{value:g}' for value in lengths)}",
        # alter of l keeps the old model bin and threshold shift; alterparam and reset rebuild both
        "  alterparam length = $length",
        "  reset",
        f"  foreach vds {' '.join(f'{value:g}' for value in grid.vds)}",
        "    alter vds dc = $vds",
        f"    foreach vsb {' '.join(f'{value:g}' for value in grid.vsb)}",
        "      alter vsb dc = $vsb",
        # a save list also limits what noise writes, so it only stands around the dc sweep
        f"      save v(d) v(b) {saved}",
        f"      dc vgs {grid.vgs[0]:g} {grid.vgs[-1]:g} {grid.vgs[1] - grid.vgs[0]:g}",
        f"      wrdata dc.txt v(d) v(b) {saved}",
        "      destroy all",
        "      delete all",
        f"      foreach vgs {points}",
        "        alter vgs dc = $vgs",
        f"        noise v(sense) vgs lin 2 {low:g} {high:g}",
        # noise leaves the integrated plot current; the spectrum sits in the one before it
        "        setplot previous",
        "        wrdata noise.txt onoise_spectrum",
        "        destroy all",
        "      end",
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_rows(path):
    """Numeric rows of a wrdata file, without the header line that each append writes."""
    if not path.is_file():
        raise TableError(f"sweep output {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] in SCALES:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path} line {number} cannot be read: {line.strip()}") from None
    return np.array(rows) if rows else np.zeros((0, 0))


def parse(folder, sweep, lengths=None):
    """Arrays of shape (L, VDS, VSB, VGS) for every quantity of one run, checked point by point."""
    dev = device(sweep.device)
    lengths = lengths if lengths is not None else sweep.lengths
    grid = sweep.grid
    shape = (len(lengths), len(grid.vds), len(grid.vsb), len(grid.vgs))
    points = int(np.prod(shape))

    dc = read_rows(folder / "dc.txt")
    columns = 3 + len(OP_VALUES) + len(ECHOED)
    if dc.shape != (points, columns):
        raise TableError(f"{folder / 'dc.txt'} holds {dc.shape[0]} rows of {dc.shape[1] if dc.size else 0} "
                         f"values where {points} rows of {columns} were expected")
    noise = read_rows(folder / "noise.txt")
    if noise.shape != (2 * points, 2):
        raise TableError(f"{folder / 'noise.txt'} holds {noise.shape[0]} rows where {2 * points} were expected")

    sign = 1.0 if dev.polarity == "n" else -1.0
    vgs, vd, vb = dc[:, 0], dc[:, 1], dc[:, 2]
    values = dict(zip(OP_VALUES + ECHOED, dc[:, 3:].T))

    # every point must echo the bias, L and W that were asked for
    expected = np.meshgrid(np.array(lengths), np.array(grid.vds), np.array(grid.vsb), np.array(grid.vgs), indexing="ij")
    asked = {name: axis.reshape(-1) for name, axis in zip(("l", "vds", "vsb", "vgs"), expected)}
    echoed = {
        "l": values["l"] * 1e6,
        "vds": sign * vd,
        "vsb": -sign * vb,
        "vgs": vgs,
    }
    for name, tolerance in (("l", 1e-4), ("vds", 1e-6), ("vsb", 1e-6), ("vgs", 1e-6)):
        wrong = np.flatnonzero(np.abs(echoed[name] - asked[name]) > tolerance)
        if wrong.size:
            index = wrong[0]
            raise TableError(
                f"{folder}: point {index} echoes {name} = {echoed[name][index]:.6g} where {asked[name][index]:.6g} "
                f"was asked; ngspice ran another point than the table expects"
            )
    widths = values["w"] * 1e6
    if np.any(np.abs(widths - sweep.w) > 1e-4):
        raise TableError(f"{folder}: a point echoes W = {widths[np.argmax(np.abs(widths - sweep.w))]:.6g} um "
                         f"where {sweep.w} um was asked")

    frequencies = noise[:, 0].reshape(points, 2)
    if not np.allclose(frequencies, grid.noise_frequencies, rtol=1e-6):
        raise TableError(f"{folder / 'noise.txt'} holds other frequencies than {grid.noise_frequencies}")
    spectrum = noise[:, 1].reshape(points, 2)

    for name in OP_VALUES:
        if not np.all(np.isfinite(values[name])):
            raise TableError(f"{folder / 'dc.txt'}: {name} is not a number at some points")

    table = {name: values[name].reshape(shape) for name in OP_VALUES}
    table["id"] = np.abs(table["id"])
    # BSIM4 gives dQg/dVs and dQg/dVd; the table keeps them as positive capacitances
    table["cgs"] = -table["cgs"]
    table["cgd"] = -table["cgd"]
    table["noise_low"] = spectrum[:, 0].reshape(shape)
    table["noise_high"] = spectrum[:, 1].reshape(shape)
    return table


def run_one(sweep, corner, temp, folder, lib_file, seed):
    started = time.monotonic()
    for name in ("dc.txt", "noise.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    spice.run(deck(sweep, corner, temp, lib_file), folder, name="sweep", seed=seed)
    return parse(folder, sweep), time.monotonic() - started


def table_path(out, name):
    return Path(out) / f"{name}.npz", Path(out) / f"{name}.json"


def describe(sweep, pdk):
    return {
        "format": FORMAT,
        "device": sweep.device,
        "w": sweep.w,
        "lengths": list(sweep.lengths),
        "grid": asdict(sweep.grid),
        "model_file": str(pdk.model_file),
        "model_hash": pdk.model_hash,
        "quantities": list(QUANTITIES),
    }


def is_current(sweep, out, pdk):
    data, meta = table_path(out, sweep.device)
    if not data.is_file() or not meta.is_file():
        return False
    try:
        stored = json.loads(meta.read_text())
    except json.JSONDecodeError:
        return False
    wanted = json.loads(json.dumps(describe(sweep, pdk)))
    return all(stored.get(key) == value for key, value in wanted.items())


def build(sweeps, out, pdk, jobs, force=False, log=print):
    """Sweep every device that is missing or stale, one ngspice process per device, corner and temperature."""
    out = Path(out)
    todo = [sweep for sweep in sweeps if force or not is_current(sweep, out, pdk)]
    for sweep in sweeps:
        if sweep not in todo:
            log(f"tables: {sweep.device} is current (model hash {pdk.model_hash[:12]})")
    if not todo:
        return 0

    runs = [(sweep, corner, temp) for sweep in todo for corner, temp in sweep.runs()]
    started = time.monotonic()
    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {}
        for seed, (sweep, corner, temp) in enumerate(runs, 1):
            folder = out / "runs" / sweep.device / f"{corner}_{temp:g}C"
            future = pool.submit(run_one, sweep, corner, temp, folder, pdk.lib_file, seed)
            futures[future] = (sweep, corner, temp)
        for done, future in enumerate(as_completed(futures), 1):
            sweep, corner, temp = futures[future]
            label = f"{sweep.device} {corner} {temp:g} C"
            try:
                table, seconds = future.result()
            except (spice.SpiceError, TableError, PdkError) as error:
                failed.append(f"{label}: {error}")
                log(f"tables: [{done}/{len(runs)}] {label} failed")
                continue
            results[(sweep.device, corner, temp)] = table
            log(f"tables: [{done}/{len(runs)}] {label} in {seconds:.0f} s, "
                f"{time.monotonic() - started:.0f} s so far")
    if failed:
        raise TableError("sweeps failed:\n  " + "\n  ".join(failed))

    out.mkdir(parents=True, exist_ok=True)
    for sweep in todo:
        arrays = {}
        for name in QUANTITIES:
            arrays[name] = np.stack([
                np.stack([results[(sweep.device, corner, temp)][name] for temp in sweep.grid.temperatures])
                for corner in sweep.grid.corners
            ])
        data, meta = table_path(out, sweep.device)
        np.savez_compressed(data, **arrays)
        record = describe(sweep, pdk)
        record["undefined_points"] = {name: int(np.sum(~np.isfinite(arrays[name]))) for name in QUANTITIES}
        meta.write_text(json.dumps(record, indent=1) + "\n")
        for name, count in record["undefined_points"].items():
            if count:
                log(f"tables: {sweep.device} {name} is not a number at {count} of {arrays[name].size} points; "
                    f"lookups there stop")
        log(f"tables: wrote {data} ({len(sweep.runs())} runs)")
    log(f"tables: {len(runs)} ngspice processes on {jobs} workers in {time.monotonic() - started:.0f} s")
    return len(runs)
