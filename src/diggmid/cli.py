import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import sys
import time
from pathlib import Path

from diggmid import design as design_file
from diggmid import netlist, usable_cores
from diggmid.analysis.ota import Kit, analyse, margin_lines, margins
from diggmid.analysis.reference import Analysis, ReferenceError, resistor_kits
from diggmid.checks import layout as layout_check
from diggmid.checks import equations, headroom, junctions, offset, prediction, reference_prediction, resistance
from diggmid.checks import same_figures
from diggmid.gmid import sweep
from diggmid.gmid.table import Table, TableError
from diggmid.layout import arrays, block, leaf, pitch, resistor, tiler
from diggmid.design import DesignError
from diggmid.pdk import Pdk, PdkError
from diggmid.sizing import reference as reference_sizing
from diggmid.sizing import reference_study
from diggmid.sizing import search, sized, startup, study, targets
from diggmid.topology import BIAS_REF, BIAS_REF_RESISTOR, topology
from diggmid.values import ValuesError


# argument checks
# These raise SystemExit themselves rather than ArgumentTypeError, so that a bad value ends in the same
# one-line "diggmid: ..." message as every other refusal, without argparse's usage block.
def above_zero(option):
    # A subnormal value is refused as well. Scaled to amperes it can round to zero, and the diode lookup then
    # takes the logarithm of zero.
    def convert(text):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= sys.float_info.min):
            raise SystemExit(f"diggmid: {option} must be a number above zero, not {text}")
        return value

    return convert


def at_least_one(option):
    def convert(text):
        try:
            value = int(text)
        except ValueError:
            value = 0
        if value < 1:
            raise SystemExit(f"diggmid: {option} must be a whole number of at least 1, not {text}")
        return value

    return convert


def build_leaves(args):
    cells = design_file.tables(design_file.read(args.design), "leaf", f"design file {args.design}")
    pdk = Pdk()
    out = Path(args.out)
    for name, entry in cells.items():
        if args.cells and name not in args.cells:
            continue
        try:
            layout, cell, record = leaf.draw(name, entry["device"], float(entry["w"]), float(entry["l"]), pdk)
        except KeyError as error:
            raise SystemExit(f"diggmid: leaf cell {name} has no {error.args[0]}") from None
        leaf.write(record, layout, cell, out / "gds" / f"{name}.gds", out / "cells" / f"{name}.json")
        netlist.write_leaf(record, leaf.diffusion(record), out / "spice" / f"{name}.spice")
        print(f"{name}: {record.device} W={record.w} L={record.l} pitch {record.pitch[0]} x {record.pitch[1]} um")


def build_pitch_cells(args):
    try:
        pitch.build(args.design, args.out)
    except pitch.PitchError as error:
        raise SystemExit(f"diggmid: {error}") from None


def build_resistors(args):
    try:
        resistor.build(args.design, args.out)
    except resistor.ResistorError as error:
        raise SystemExit(f"diggmid: {error}") from None


def build_arrays(args):
    try:
        drawn = arrays.build(args.design, Path(args.out), Pdk(), args.cells or None)
    except tiler.TilerError as error:
        raise SystemExit(f"diggmid: {error}") from None
    for item in drawn:
        placement = item.placement
        x0, y0, x1, y1 = placement.bbox
        if item.topology is None:
            print(f"{item.name}: {placement.segments} x {placement.device} W={placement.w:g} L={placement.l:g} in "
                  f"series and {len(placement.dummies)} dummies, pitch {placement.pitch:g} um, "
                  f"{x1 - x0:.3f} x {y1 - y0:.3f} um")
            continue
        print(f"{item.name}: {len(placement.units)} units of {placement.model} W={placement.w} L={placement.l}, "
              f"rows {' / '.join(placement.pattern)}, {x1 - x0:.3f} x {y1 - y0:.3f} um")


def build_block(args):
    design = design_file.read(args.design, "sized design")
    try:
        drawn, record = block.draw(design, Pdk())
    except KeyError as error:
        raise SystemExit(f"diggmid: the sized design {args.design} has no {error.args[0]}") from None
    except tiler.TilerError as error:
        raise SystemExit(f"diggmid: block: {error}") from None
    block.write(drawn, record, Path(args.out), args.design)
    x0, y0, x1, y1 = record.bbox
    placed = ", ".join(f"{name} at ({x:.2f}, {y:.2f})" for name, (x, y) in record.arrays.items())
    print(f"{record.name}: {x1 - x0:.3f} x {y1 - y0:.3f} um, {(x1 - x0) * (y1 - y0):.0f} um2; {placed}")


def draw_picture(args):
    if not Path(args.gds).is_file():
        raise SystemExit(f"diggmid: GDS file {args.gds} is missing; make cells writes it")
    block.picture(Path(args.gds), Path(args.out))
    print(f"picture: wrote {args.out}")


def write_reference_netlists(sized_path, load_path, schematic_folder, load_folder):
    """The sized reference's schematic and its bench load, MT1 of the amplifier; returns the size and both paths."""
    chosen, unit_w = reference_sizing.read(sized_path)
    units, load_w, load_l = reference_sizing.read_load(load_path)
    reference_path = Path(schematic_folder) / "bias_ref.spice"
    bench_load = Path(load_folder) / "bias_ref_load.spice"
    netlist.write_reference(chosen, unit_w, BIAS_REF, BIAS_REF_RESISTOR, leaf.DIFFUSION, sized_path, reference_path)
    netlist.write_load(units, load_w, load_l, load_path, bench_load)
    return chosen, units, reference_path, bench_load


def schematic_reference(args):
    try:
        load_path = reference_sizing.read_targets(args.design).load
        chosen, units, reference_path, load_path = write_reference_netlists(
            args.sized, load_path, Path(args.out) / "schematic", Path(args.out) / "spice")
    except ReferenceError as error:
        raise SystemExit(f"diggmid: {error}") from None
    print(f"bias_ref: k = {chosen.k}, {chosen.segments} segments of {chosen.resistor}, wrote {reference_path} "
          f"and its load of {units} MT1 fingers, {load_path}")


def schematic(args):
    if reference_sizing.is_reference_sized(args.sized):
        return schematic_reference(args)
    chosen = sized.read(args.sized)
    widths = sized.unit_widths(args.sized, Pdk())
    # the cascoded design's subcircuit is also named ota, so that the same benches place it
    cascoded = chosen.cascode is not None
    path = Path(args.out) / "schematic" / ("ota_cascode.spice" if cascoded else "ota.spice")
    netlist.write_ota(chosen, widths, topology("ota_cascode" if cascoded else "ota"), leaf.DIFFUSION, args.sized,
                      path)
    fingers = ", ".join(sorted({f"{value:g}" for value in widths.values()}, key=float))
    count = sum(chosen.units(name) * chosen.series(name) for name, _, _ in chosen.devices)
    print(f"ota: {count} unit fingers ({fingers} um wide), t = {chosen.t:.3g}, wrote {path}")


def check_layout(args):
    if args.gds:
        return layout_check.run(args.gds, Pdk())
    return layout_check.run_design(args.sized, args.gds_folder, Pdk(), cells_folder=args.cells_folder,
                                   block=args.block or None)


def check_prediction(args):
    pdk = Pdk()
    chosen = sized.read(args.sized)
    widths = sized.unit_widths(args.sized, pdk)
    wanted = targets.read(args.design)
    kit = Kit.load(args.tables, pdk)
    comparisons = prediction.compare(chosen, widths, wanted, kit, pdk.lib_file, args.out, args.jobs)
    print(f"prediction: {args.sized} at I_ABC = {wanted.iabc * 1e6:g} uA, gm in the EKV form and input noise at "
          f"10 kHz from the tables, against ngspice (runs in {args.out})")
    print(prediction.report(comparisons))
    missed = prediction.misses(comparisons)
    if missed:
        raise SystemExit("diggmid: " + "\ndiggmid: ".join(missed))
    print("prediction: every corner inside the limits")


def check_resistance(args):
    rows = resistance.check(args.spice, args.cell, Pdk(), Path(args.out))
    print(f"resistance: {args.cell} of {args.spice} at {resistance.CORNER}, "
          f"{resistance.CURRENT * 1e6:g} uA from R1 to R2 with B at 0 V, against the hand calculation "
          f"(runs in {args.out})")
    print(resistance.report(rows))
    missed = resistance.misses(rows)
    if missed:
        raise SystemExit("diggmid: " + "\ndiggmid: ".join(missed))
    print(f"resistance: every temperature within {resistance.LIMIT * 100:g} %")


def check_junctions(args):
    extracted_folder = Path(args.extracted_folder or f"build/signoff/{args.config}/netlists")
    comparisons, failures = [], []
    for cell in args.cells:
        try:
            comparisons.append(junctions.check(cell, args.schematic_folder, extracted_folder))
        except junctions.JunctionError as error:
            failures.append(str(error))
    print(f"junctions: drain and source junctions of the schematics in {args.schematic_folder} against "
          f"{extracted_folder}, net by net, within {junctions.LIMIT * 100:g} % of the extracted figure")
    if comparisons:
        print(junctions.report(comparisons))
    failures += junctions.misses(comparisons)
    if failures:
        raise SystemExit("diggmid: " + "\ndiggmid: ".join(failures))
    print(f"junctions: every drain and source net of {', '.join(args.cells)} within {junctions.LIMIT * 100:g} %")


def build_tables(args):
    pdk = Pdk()
    try:
        sweeps = sweep.read_design(args.design, pdk)
        sweep.build(sweeps, args.out, pdk, args.jobs, force=args.force, log=lambda line: print(line, flush=True))
    except sweep.TableError as error:
        raise SystemExit(f"diggmid: {error}") from None


def lookup(args):
    pdk = Pdk()
    try:
        table = Table.load(args.device, args.tables, pdk)
    except sweep.TableError as error:
        raise SystemExit(f"diggmid: {error}") from None
    try:
        for name, value, axis, unit in (("L", args.l, table.lengths, "um"), ("VDS", args.vds, table.vds, "V"),
                                         ("VSB", args.vsb, table.vsb, "V")):
            table.inside(name, value, axis, unit)
    except sweep.TableError as error:
        raise SystemExit(f"diggmid: {error}") from None

    w = args.w if args.w is not None else table.w
    units = w / table.w
    target = f"ID = {args.id * 1e6:g} uA" if args.id is not None else f"gm/ID = {args.gmid:g} /V"
    print(f"{args.device} W = {w:g} um ({units:g} units of {table.w:g} um), L = {args.l:g} um, "
          f"VDS = {args.vds:g} V, VSB = {args.vsb:g} V, {target}")
    print(f"{'corner':<7}{'temp':>6}{'VGS':>8}{'gm/ID':>8}{'ID':>9}{'gm':>9}{'gm/gds':>8}{'fT':>9}"
          f"{'in 10k':>9}{'in 1M':>9}")
    print(f"{'':<7}{'C':>6}{'V':>8}{'/V':>8}{'uA':>9}{'uS':>9}{'':>8}{'MHz':>9}{'pA/rtHz':>18}")
    for corner in table.corners:
        for temp in table.temperatures:
            try:
                if args.id is not None:
                    point = table.by_current_density(args.id / w, corner, temp, args.l, args.vds, args.vsb)
                else:
                    point = table.by_gmid(args.gmid, corner, temp, args.l, args.vds, args.vsb)
                noise = [f"{value * math.sqrt(units) * 1e12:9.4f}" for value in (point.noise_low, point.noise_high)]
            except sweep.TableError as error:
                raise SystemExit(f"diggmid: {error}") from None
            print(f"{corner:<7}{temp:>6g}{point.vgs:8.3f}{point.gmid:8.2f}{point.id * units * 1e6:9.4f}"
                  f"{point.gm * units * 1e6:9.3f}{point.gain:8.1f}{point.ft / 1e6:9.2f}{''.join(noise)}")


def reference_analysis(design_path, tables, pdk):
    wanted = reference_sizing.read_targets(design_path)
    units, _, load_l = reference_sizing.read_load(wanted.load)
    kit = Kit.load(tables, pdk)
    return wanted, kit, Analysis(kit, resistor_kits(pdk, wanted.corners), load_units=units, load_l=load_l)


def size_reference(args):
    pdk = Pdk()
    try:
        wanted, kit, analysis = reference_analysis(args.design, args.tables, pdk)
        result = reference_sizing.search(analysis, wanted, kit.unit_w, args.jobs)
    except (ReferenceError, TableError) as error:
        raise SystemExit(f"diggmid: {error}") from None
    reference_sizing.write(result, kit.unit_w, pdk.model_hash, Path(args.out))
    chosen = result.size
    print(f"size: {result.candidates} candidates judged, {result.inside} with an operating point at every corner")
    print(f"size: k = {chosen.k}, MN1 {chosen.core_units} units at L = {chosen.core_l:g} um, PMOS "
          f"{chosen.mirror_units} units at L = {chosen.mirror_l:g} um, {chosen.segments} segments of "
          f"{chosen.resistor} {chosen.segment_w:g}/{chosen.segment_l:g}, corner ratio {result.ratio:.3f}")
    print(f"{'corner':<8}{'iout':>8}{'core':>8}{'R':>8}{'spread':>8}")
    print(f"{'':<8}{'uA':>8}{'uA':>8}{'kOhm':>8}{'%':>8}")
    for point in result.points:
        print(f"{point.corner:<8}{point.output_ua:8.3f}{point.core * 1e6:8.3f}{point.resistance / 1e3:8.1f}"
              f"{point.spread * 100:8.2f}")
    print(f"size: wrote {args.out}")


def check_prediction_reference(args):
    pdk = Pdk()
    out = Path(args.out)
    try:
        wanted, _, analysis = reference_analysis(args.design, args.tables, pdk)
        chosen, _, reference_path, load_path = write_reference_netlists(args.sized, wanted.load, out, out)
        comparisons = reference_prediction.run(analysis, chosen, wanted.corners, pdk.lib_file, reference_path,
                                               load_path, out, args.jobs)
    except (ReferenceError, TableError, reference_prediction.PredictionError) as error:
        raise SystemExit(f"diggmid: {error}") from None
    print(f"prediction: {args.sized}, output current and its noise at 10 kHz by hand from the tables, against "
          f"ngspice on the schematic (runs in {out})")
    print(reference_prediction.report(comparisons))
    missed = reference_prediction.misses(comparisons)
    if missed:
        raise SystemExit("diggmid: " + "; ".join(missed))
    print("prediction: every corner inside its limits")


def study_reference(args):
    pdk = Pdk()
    try:
        wanted, _, analysis = reference_analysis(args.design, args.tables, pdk)
        chosen, _ = reference_sizing.read(args.sized)
        found = {model: reference_study.curves(analysis, size_of, wanted.segments)
                 for model, size_of in reference_study.attempts(args.sized, chosen).items()}
    except (ReferenceError, TableError) as error:
        raise SystemExit(f"diggmid: {error}") from None
    reference_study.plot(args.plot, found)
    print(f"study: the output current of each attempt of {args.sized} by hand from the tables; plot in {args.plot}")
    print(reference_study.table(found))


def size(args):
    if reference_sizing.is_reference(design_file.read(args.design)):
        return size_reference(args)
    pdk = Pdk()
    wanted = targets.read(args.design)
    kit = Kit.load(args.tables, pdk)
    result = search.search(kit, wanted, log=lambda line: print(line, flush=True))
    sized.write(result, kit.unit_w, pdk.model_hash, Path(args.out), design=args.design)
    chosen = result.size
    inside = (f"{result.feasible} inside every row" if result.size.cascode is None else
              f"{result.feasible} cores inside every row with simple mirrors, {result.tried} given cascodes")
    print(f"size: {result.candidates} candidates judged ({result.admitted_out} more turned away by the tiler's "
          f"centring, the PMOS area or the gate area), {inside}, {result.seconds:.1f} s of CPU")
    print("size: refused first by " + ", ".join(f"{row} {count}" for row, count in sorted(result.refused.items())))
    print(f"size: pair {chosen.pair} units at L = {chosen.pair_l:g} um, tail {chosen.tail.first}:{chosen.tail.second} "
          f"(t = {chosen.t:.3g}) at L = {chosen.tail.l:g} um, PMOS mirrors {chosen.mirror_a.first} units at "
          f"L = {chosen.mirror_a.l:g} um, NMOS mirror {chosen.mirror_c.first} units at L = {chosen.mirror_c.l:g} um")
    if chosen.cascode is not None:
        cascode = chosen.cascode
        print(f"size: PMOS cascodes {cascode.a.first} units at L = {cascode.a.l:g} um, NMOS cascodes "
              f"{cascode.c.first} units at L = {cascode.c.l:g} um, MK1 {cascode.copy_units} units "
              f"(I_ABC / {chosen.tail.first / cascode.copy_units:g} a leg), stacks of {cascode.p_series} (PMOS) "
              f"and {cascode.n_series} (NMOS) fingers at L = {cascode.bias_l:g} um")
    print(f"{'corner':<8}{'gm':>7}{'EKV':>7}{'ratio':>7}{'noise':>7}{'offset':>7}{'THD':>7}{'IDD':>6}"
          f"{'sat 1u':>8}{'sat 10u':>8}")
    print(f"{'':<8}{'uS':>7}{'uS':>7}{'dB':>7}{'nV':>7}{'mV':>7}{'%':>7}{'uA':>6}{'mV':>8}{'mV':>8}")
    for corner, item in result.figures.items():
        print(f"{corner:<8}{item.gm_us:7.2f}{item.gm_closed_us:7.2f}{item.gm_ratio_db:7.1f}{item.noise_nv:7.1f}"
              f"{item.offset_mv:7.2f}{item.thd_pct:7.3f}{item.supply_ua:6.2f}{item.margin_v * 1e3:8.0f}"
              f"{item.margin_high_v * 1e3:8.0f}")
    print(f"size: wrote {args.out}")


def hand_analysis(args):
    pdk = Pdk()
    wanted = targets.read(args.design)
    corner = next((item for item in wanted.corners if item.name == args.corner), None)
    if corner is None:
        raise targets.SizingError(f"corner {args.corner} is not in the specification "
                                  f"({', '.join(item.name for item in wanted.corners)})")
    chosen = sized.read(args.sized)
    kit = Kit.load(args.tables, pdk)

    iabc = args.iabc_ua * 1e-6 if args.iabc_ua is not None else wanted.iabc
    try:
        result = analyse(chosen, kit, corner, iabc, wanted.conditions, amplitude=wanted.amplitude, closed_form=True)
    except sweep.TableError as error:
        raise SystemExit(f"diggmid: at I_ABC = {iabc * 1e6:g} uA, {error}") from None
    print(f"OTA of {args.sized} at {corner.name} ({corner.process}, {corner.temp:g} C), I_ABC = {iabc * 1e6:g} uA, "
          f"t = {chosen.t:.3g}")
    print(f"{'device':<7}{'W':>7}{'L':>6}{'VGS':>7}{'VDS':>7}{'VSB':>7}{'ID':>8}{'gm/ID':>7}{'VDSAT':>7}"
          f"{'margin':>8}{'noise':>7}")
    print(f"{'':<7}{'um':>7}{'um':>6}{'V':>7}{'V':>7}{'V':>7}{'uA':>8}{'/V':>7}{'V':>7}{'V':>8}{'%':>7}")
    for name, _, _ in chosen.devices:
        item = result.bias[name]
        share = result.noise_shares.get(name)
        print(f"{name:<7}{item.w:7.1f}{item.l:6.2f}{item.vgs:7.3f}{item.vds:7.3f}{item.vsb:7.3f}{item.id * 1e6:8.3f}"
              f"{item.gmid:7.1f}{item.vdsat:7.3f}{item.margin:8.3f}"
              + (f"{share * 100:7.1f}" if share is not None else f"{'-':>7}"))
    print(f"gm {result.gm * 1e6:.2f} uS (EKV form {result.gm_closed * 1e6:.2f} uS), input noise at 10 kHz "
          f"{result.noise * 1e9:.1f} nV/rtHz, offset sigma {result.offset * 1e3:.2f} mV (systematic "
          f"{result.systematic_offset * 1e3:.2f} mV), THD at "
          f"{wanted.amplitude * 1e3:g} mV peak {result.thd:.3f} %, supply {result.supply * 1e6:.2f} uA")
    print("offset shares: " + ", ".join(f"{role} {value * 100:.0f} %" for role, value in result.offset_shares.items()))
    if chosen.cascode is not None:
        print(f"output resistance {result.output_resistance * 1e-6:.1f} MOhm")
    currents = (wanted.iabc, wanted.iabc_high)
    print(f"saturation margins (VDS - VDSAT, mV) at I_ABC = {wanted.iabc * 1e6:g} and {wanted.iabc_high * 1e6:g} uA "
          f"at every corner of the specification:")
    print("\n".join(margin_lines(chosen, margins(chosen, kit, wanted.corners, currents, wanted.conditions),
                                 wanted.corners, currents)))


def design_window(args):
    pdk = Pdk()
    wanted = targets.read(args.design)
    chosen = sized.read(args.sized)
    widths = sized.unit_widths(args.sized, pdk)
    kit = Kit.load(args.tables, pdk)
    names = [corner.name for corner in wanted.corners]
    sigmas, measured_on = study.bench_values(args.values, "offset", names, wanted.spec_rows)
    samples = offset.summary(Path(args.values).parent / "offset", names, wanted.rows["offset"].samples, sigmas)

    # the top of the gm sweep at the cold slow corner, where the tail has the least room
    corner = next((item for item in wanted.corners if item.process == "ss" and item.temp == -40), None)
    if corner is None:
        raise targets.SizingError("the specification has no ss corner at -40 C for the headroom run")
    subckt = netlist.ota_subckt(chosen, widths, topology("ota_cascode" if chosen.cascode else "ota"),
                                leaf.DIFFUSION)
    predicted, simulated = headroom.compare(chosen, kit, subckt, corner, pdk.lib_file, wanted.iabc_high,
                                            wanted.conditions, Path(args.runs) / "headroom")
    systematic = offset.systematic(subckt, wanted.corners, pdk.lib_file, wanted.iabc, wanted.conditions,
                                   Path(args.runs) / "offset", jobs=usable_cores())
    offsets = {name: study.OffsetFigures(sigma=samples[name][1], mean=samples[name][0], systematic=systematic[name])
               for name in names}

    # every device's margin over the gm sweep's currents, by hand and in ngspice
    points = [(item, iabc) for iabc in (wanted.iabc_low, wanted.iabc, wanted.iabc_high) for item in wanted.corners]

    def point(where):
        item, iabc = where
        folder = Path(args.runs) / "margins" / f"{item.name}_{iabc * 1e6:g}uA"
        return (item.name, iabc), headroom.compare(chosen, kit, subckt, item, pdk.lib_file, iabc, wanted.conditions,
                                                   folder)

    with ThreadPoolExecutor(max_workers=usable_cores()) as pool:
        compared = dict(pool.map(point, points))
    study.write(chosen, kit, wanted, args.sized, sized.design_table(args.sized), args.out,
                (corner, predicted, simulated), offsets, args.values, measured_on, compared=compared,
                design_path=args.design)


def startup_study(args):
    pdk = Pdk()
    try:
        size, unit_w = reference_sizing.read(args.sized)
        load = startup.Load(*reference_sizing.read_load(args.ota), args.ota)
    except ReferenceError as error:
        raise SystemExit(f"diggmid: {error}") from None

    began = time.monotonic()
    results = startup.study(size, unit_w, load, pdk.lib_file, args.out, jobs=args.jobs)
    elapsed = time.monotonic() - began

    command = f"diggmid startup-study --sized {args.sized} --ota {args.ota} --out {args.out}"
    text = startup.report(results, args.sized, load, command, size, elapsed)
    path = Path(args.out) / "startup_study.md"
    path.write_text(text)
    print(text, end="")
    failed = sum(result.reading is None for result in results)
    if failed:
        raise SystemExit(f"diggmid: {failed} of {len(results)} start-up runs failed to simulate; see {path}")


def compare_values(args):
    known = targets.row_names(design_file.read(args.spec, "specification"), args.spec)
    old = same_figures.read_values(args.old, known)
    new = same_figures.read_values(args.new, known)
    summaries = same_figures.compare(old, new, args.row, args.min, args.within)
    print(same_figures.report(summaries, args.min, args.unit, args.old_name, args.new_name), end="")
    crossed = sum(item.crossed for item in summaries)
    if crossed:
        raise SystemExit(f"diggmid: {crossed} samples meet {args.min:g} {args.unit} in one run and miss it in the other")
    beyond = sum(item.beyond for item in summaries)
    if beyond:
        raise SystemExit(f"diggmid: {beyond} samples that meet {args.min:g} {args.unit} in both runs moved by more "
                         f"than {args.within:g} of their value")


BIPOLAR = {"check-equations": equations.main, "analyse-bjt": equations.analyse_main}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="diggmid")
    commands = parser.add_subparsers(dest="command", required=True)

    leaves = commands.add_parser("leaf", help="draw the leaf cells of a design and write their netlists")
    leaves.add_argument("--design", default="designs/ota.toml")
    leaves.add_argument("--out", default="build")
    leaves.add_argument("cells", nargs="*")
    leaves.set_defaults(run=build_leaves)

    pitches = commands.add_parser("pitch", help="place every leaf of a design two by two at its own pitch")
    pitches.add_argument("--design", default="designs/leaf_sizes.toml")
    pitches.add_argument("--out", default="build")
    pitches.set_defaults(run=build_pitch_cells)

    resistors = commands.add_parser("resistor", help="draw every resistor segment of a design, alone and two in series")
    resistors.add_argument("--design", default="designs/bias_ref.toml")
    resistors.add_argument("--out", default="build")
    resistors.set_defaults(run=build_resistors)

    tiled = commands.add_parser("array", help="tile the arrays of a sized design and write their netlists")
    tiled.add_argument("--design", default="designs/ota.sized.toml")
    tiled.add_argument("--out", default="build")
    tiled.add_argument("cells", nargs="*")
    tiled.set_defaults(run=build_arrays)

    blocks = commands.add_parser("block", help="place and route the amplifier or the reference from the sized "
                                               "design's arrays")
    blocks.add_argument("--design", default="designs/ota.sized.toml")
    blocks.add_argument("--out", default="build")
    blocks.set_defaults(run=build_block)

    commands.add_parser("check-equations", help="the bipolar hand analysis against the OTA notes' worked example",
                        add_help=False)
    commands.add_parser("analyse-bjt", help="the bipolar LM13600 core's model from a device file", add_help=False)

    pictures = commands.add_parser("picture", help="draw a cell's GDS as a PNG for the documents")
    pictures.add_argument("--gds", default="build/gds/ota.gds")
    pictures.add_argument("--out", default="docs/arrays/ota.png")
    pictures.set_defaults(run=draw_picture)

    schematics = commands.add_parser("schematic", help="write the schematic of the amplifier or the reference from its "
                                                       "sized design, without dummies, to OUT/schematic")
    schematics.add_argument("--sized", default="designs/ota.sized.toml")
    schematics.add_argument("--design", default="designs/bias_ref.toml",
                            help="the reference's design file, which names the amplifier of its load")
    schematics.add_argument("--out", default="build")
    schematics.set_defaults(run=schematic)

    checks = commands.add_parser("check-layout",
                                 help="guard ring, gate centroids and unit counts of every array, read from its GDS")
    checks.add_argument("gds", nargs="*", help="GDS files of pairs to check alone (default: every array of --sized)")
    checks.add_argument("--sized", default="designs/ota.sized.toml")
    checks.add_argument("--gds-folder", default="build/gds")
    checks.add_argument("--cells-folder", default="build/cells", help="placement records of the arrays")
    checks.add_argument("--block", default="ota",
                        help="the block whose GDS holds the arrays, checked there too; empty for arrays alone")
    checks.set_defaults(run=check_layout)

    predictions = commands.add_parser("check-prediction",
                                      help="predicted gm and noise of the sized design against ngspice at every corner")
    predictions.add_argument("--design", default="designs/ota.toml")
    predictions.add_argument("--sized", default="designs/ota.sized.toml")
    predictions.add_argument("--tables", default="build/tables")
    predictions.add_argument("--out", default="build/prediction")
    predictions.add_argument("--jobs", type=at_least_one("--jobs"), default=usable_cores(),
                                help="ngspice processes at once")
    predictions.set_defaults(run=check_prediction)

    curves = commands.add_parser("study-ref", help="the reference's current against temperature for each attempt")
    curves.add_argument("--design", default="designs/bias_ref.toml")
    curves.add_argument("--sized", default="designs/bias_ref.sized.toml")
    curves.add_argument("--tables", default="build/tables")
    curves.add_argument("--plot", default="docs/bias-ref/current.png")
    curves.set_defaults(run=study_reference)

    references = commands.add_parser("check-prediction-ref",
                                     help="the reference's predicted output current and noise against ngspice")
    references.add_argument("--design", default="designs/bias_ref.toml")
    references.add_argument("--sized", default="designs/bias_ref.sized.toml")
    references.add_argument("--tables", default="build/tables")
    references.add_argument("--out", default="build/prediction_ref")
    references.add_argument("--jobs", type=at_least_one("--jobs"), default=usable_cores(),
                            help="ngspice processes at once")
    references.set_defaults(run=check_prediction_reference)

    resistors = commands.add_parser("check-resistance",
                                    help="a leaf resistor in ngspice against the hand calculation at three temperatures")
    resistors.add_argument("--spice", required=True, help="the cell's reference SPICE")
    resistors.add_argument("--cell", required=True)
    resistors.add_argument("--out", default="build/resistance", help="folder of the ngspice runs")
    resistors.set_defaults(run=check_resistance)

    junction_checks = commands.add_parser("check-junctions",
                                          help="the schematics' drain and source junction areas and perimeters "
                                               "against signoff's extracted netlists, net by net")
    junction_checks.add_argument("cells", nargs="+", metavar="CELL")
    junction_checks.add_argument("--config", required=True, help="the signoff configuration, such as ota or bias_ref")
    junction_checks.add_argument("--schematic-folder", default="build/spice", help="folder of CELL.spice as drawn")
    junction_checks.add_argument("--extracted-folder",
                                 help="folder of the extracted CELL.spice (default build/signoff/CONFIG/netlists)")
    junction_checks.set_defaults(run=check_junctions)

    tables = commands.add_parser("tables", help="sweep the devices in ngspice and write the gm/ID tables")
    tables.add_argument("--design", default="designs/tables.toml")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--jobs", type=at_least_one("--jobs"), default=usable_cores(),
                           help="ngspice processes at once")
    tables.add_argument("--force", action="store_true", help="sweep again even when the tables are current")
    tables.set_defaults(run=build_tables)

    looks = commands.add_parser("lookup", help="a device's operating point at every corner, from the gm/ID tables")
    looks.add_argument("device")
    looks.add_argument("--l", type=float, required=True, help="length in um")
    looks.add_argument("--w", type=above_zero("--w"), help="width in um (default the table's unit width)")
    looks.add_argument("--vds", type=float, required=True)
    looks.add_argument("--vsb", type=float, default=0.0)
    target = looks.add_mutually_exclusive_group(required=True)
    target.add_argument("--id", type=above_zero("--id"), help="drain current in A")
    target.add_argument("--gmid", type=above_zero("--gmid"), help="gm/ID in 1/V")
    looks.add_argument("--tables", default="build/tables")
    looks.set_defaults(run=lookup)

    sizes = commands.add_parser("size", help="search the sizes of the OTA or the bias reference and write the sized design")
    sizes.add_argument("--design", default="designs/ota.toml")
    sizes.add_argument("--tables", default="build/tables")
    sizes.add_argument("--out", default="build/ota.sized.toml")
    sizes.add_argument("--jobs", type=at_least_one("--jobs"), default=usable_cores(),
                       help="processes that judge the reference's candidates at once (the OTA's search takes one)")
    sizes.set_defaults(run=size)

    hands = commands.add_parser("analyse", help="hand analysis of the sized OTA at one corner, from the tables")
    hands.add_argument("--design", default="designs/ota.toml")
    hands.add_argument("--sized", default="designs/ota.sized.toml")
    hands.add_argument("--tables", default="build/tables")
    hands.add_argument("--corner", default="tt_27")
    hands.add_argument("--iabc-ua", type=above_zero("--iabc-ua"), help="bias current in uA (default the design's)")
    hands.set_defaults(run=hand_analysis)

    studies = commands.add_parser("study", help="the design-window study of the sized OTA, as a document with plots")
    studies.add_argument("--design", default="designs/ota.toml")
    studies.add_argument("--sized", default="designs/ota.sized.toml")
    studies.add_argument("--tables", default="build/tables")
    studies.add_argument("--out", default="docs/ota-sizing.md")
    studies.add_argument("--values", default="build/signoff/ota/spec/values.csv",
                         help="the figures of the last signoff run, for the offset bench's sigma")
    studies.add_argument("--runs", default="build/study", help="folder of the study's own ngspice runs")
    studies.set_defaults(run=design_window)

    starts = commands.add_parser("startup-study",
                                 help="start-up transients of the reference over a sweep of native start-up sizes")
    starts.add_argument("--sized", required=True, help="the sized reference")
    starts.add_argument("--ota", default="designs/ota.sized.toml",
                        help="the sized amplifier, whose MT1 diode loads the output")
    starts.add_argument("--out", default="build/startup", help="folder of the runs and of startup_study.md")
    starts.add_argument("--jobs", type=at_least_one("--jobs"), default=usable_cores(),
                        help="ngspice processes at once")
    starts.set_defaults(run=startup_study)

    compares = commands.add_parser("compare-values",
                                   help="two signoff runs of the same rows, sample by sample, against a least limit")
    compares.add_argument("--old", required=True, help="values.csv of the first run")
    compares.add_argument("--new", required=True, help="values.csv of the second run")
    compares.add_argument("--spec", required=True, metavar="LIMITS",
                          help="the specification's limits file, whose rows are the only ones a run may hold")
    compares.add_argument("--row", action="append", required=True, help="a row to compare (repeat for more)")
    compares.add_argument("--min", type=float, required=True, help="the rows' least limit")
    compares.add_argument("--within", type=float, default=None,
                          help="the greatest relative change allowed where a sample meets the limit in both runs "
                               "(default: none judged)")
    compares.add_argument("--unit", default="", help="the rows' unit, for the table")
    compares.add_argument("--old-name", default="first run", help="the first run's name in the table")
    compares.add_argument("--new-name", default="second run", help="the second run's name in the table")
    compares.set_defaults(run=compare_values)

    # the bipolar example has its own argument parsers, so their commands pass the rest on untouched
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in BIPOLAR:
        return BIPOLAR[argv[0]](argv[1:])

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except PdkError as error:
        print(f"diggmid: {error}", file=sys.stderr)
        return 1
    except (DesignError, targets.SizingError, sweep.TableError, prediction.PredictionError, headroom.HeadroomError,
            offset.OffsetError, resistance.ResistanceError, startup.StartupError, ReferenceError,
            same_figures.CompareError, ValuesError) as error:
        raise SystemExit(f"diggmid: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
