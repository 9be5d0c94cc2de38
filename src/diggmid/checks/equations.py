"""The bipolar hand analysis against the worked example and table 1 of the OTA notes ('Transconductance amplifiers').

    python -m diggmid.checks.equations FILE
"""

import argparse
import math
import sys
from dataclasses import dataclass

from diggmid import design as design_file
from diggmid.analysis import bjt, distortion
from diggmid.analysis.bjt import EquationError
from diggmid.design import DesignError

LIMIT = 0.05
DISTORTION_LIMIT = 0.10
# FFT against the series at the smallest input only; at the largest the series runs a few per cent high
FFT_LIMIT = 0.01

# name, key under [expected], unit, scale from SI, attribute of the model
FIGURES = (
    ("gm", "gm_ms", "mS", 1e3, "gm"),
    ("Ri", "ri_kohm", "kOhm", 1e-3, "ri"),
    ("Ci", "ci_pf", "pF", 1e12, "ci"),
    ("Ro", "ro_mohm", "MOhm", 1e-6, "ro"),
    ("Co", "co_pf", "pF", 1e12, "co"),
    ("fp", "pole_mhz", "MHz", 1e-6, "pole"),
)
COLUMNS = ("vd_mv", "er_pct", "thd_pct")


@dataclass(frozen=True)
class Row:
    name: str
    computed: float
    notes: float
    limit: float
    unit: str = ""

    @property
    def ratio(self):
        return self.computed / self.notes

    @property
    def error(self):
        return self.ratio - 1


@dataclass(frozen=True)
class Notes:
    devices: bjt.Devices
    expected: dict
    vd: tuple
    er: tuple
    thd: tuple


@dataclass(frozen=True)
class FftPoint:
    vd: float
    fft: float
    series: float

    @property
    def difference(self):
        return self.series / self.fft - 1


def read_notes(path):
    """Device data, expected figures and table 1 column of a file like tests/fixtures/ota_notes_example.toml."""
    data = bjt.load(path)
    devices = bjt.parse(data, path)

    table = design_file.table(data, "expected", str(path))
    expected = {key: bjt.number(table, key, f"{path} [expected]") for _, key, _, _, _ in FIGURES}

    table = design_file.table(data, "distortion", str(path))
    columns = {}
    for key in COLUMNS:
        values = table.get(key)
        if not isinstance(values, list) or not values:
            raise EquationError(f"{path} [distortion] has no list {key}")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               or value == 0 for value in values):
            raise EquationError(f"{path} [distortion]: {key} holds an entry that is not a number other than zero")
        columns[key] = tuple(float(value) for value in values)
    if len({len(values) for values in columns.values()}) != 1:
        raise EquationError(f"{path} [distortion]: {', '.join(COLUMNS)} differ in length")
    if any(value < 0 for value in columns["vd_mv"] + columns["thd_pct"]):
        raise EquationError(f"{path} [distortion]: vd_mv and thd_pct must be above zero")

    vd = tuple(value * 1e-3 for value in columns["vd_mv"])
    return Notes(devices, expected, vd, columns["er_pct"], columns["thd_pct"])


def figures(notes):
    model = bjt.analyse(notes.devices)
    rows = [Row(name, getattr(model, attribute) * scale, notes.expected[key], LIMIT, unit)
            for name, key, unit, scale, attribute in FIGURES]
    for vd, thd in zip(notes.vd, notes.thd):
        computed = distortion.harmonic_distortion(vd, notes.devices.vt) * 100
        rows.append(Row(f"DTH at {vd * 1e3:g} mV", computed, thd, DISTORTION_LIMIT, "%"))
    return rows


def check(path):
    """Every figure of the file against the notes' value, as rows."""
    return figures(read_notes(path))


def fft_points(notes):
    """FFT THD of the tanh transfer and the series x^2 / 12 at the smallest and the largest input."""
    vt = notes.devices.vt
    return [FftPoint(vd, distortion.fft_thd(vd, vt), distortion.series_distortion(vd, vt))
            for vd in sorted({min(notes.vd), max(notes.vd)})]


def worst(rows):
    """The row furthest outside its limit, judged by |error| over the limit of that row."""
    if not rows:
        raise EquationError("no figure was compared")
    return max(rows, key=lambda row: abs(row.error) / row.limit)


def misses(rows):
    return [f"{row.name} misses the notes: {row.computed:.4g} {row.unit} against {row.notes:g} {row.unit}, "
            f"{row.error * 100:+.1f} % (limit {row.limit * 100:g} %)"
            for row in rows if abs(row.error) > row.limit]


def fft_misses(points):
    smallest = min(points, key=lambda point: point.vd)
    if abs(smallest.difference) > FFT_LIMIT:
        return [f"the series DTH at {smallest.vd * 1e3:g} mV is {smallest.difference * 100:+.2f} % off the FFT "
                f"(limit {FFT_LIMIT * 100:g} %)"]
    return []


def report(rows):
    lines = [f"{'figure':<16}{'computed':>10}{'notes':>10}{'unit':>6}{'ratio':>8}{'error':>8}{'limit':>7}"]
    for row in rows:
        lines.append(f"{row.name:<16}{row.computed:10.4g}{row.notes:10.4g}{row.unit:>6}{row.ratio:8.3f}"
                     f"{row.error * 100:+7.1f}%{row.limit * 100:6.0f}%")
    item = worst(rows)
    lines.append(f"worst: {item.name}, {item.error * 100:+.1f} % (limit {item.limit * 100:g} %)")
    return "\n".join(lines)


def fft_report(points):
    lines = []
    for point in points:
        lines.append(f"THD at {point.vd * 1e3:g} mV: FFT {point.fft * 100:.4g} %, series {point.series * 100:.4g} %, "
                     f"series {point.difference * 100:+.2f} % against the FFT")
    return "\n".join(lines)


def error_report(notes):
    """Er of the pair beside the notes' column, for reading only: DTH carries the same ratio."""
    lines = []
    for vd, er in zip(notes.vd, notes.er):
        exact = distortion.relative_error(vd, notes.devices.vt) * 100
        series = distortion.series_error(vd, notes.devices.vt) * 100
        lines.append(f"Er at {vd * 1e3:g} mV: {exact:+.3g} % (series {series:+.3g} %), notes {er:+g} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check-equations",
                                     description="the bipolar hand analysis against the OTA notes' worked example")
    parser.add_argument("file")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        notes = read_notes(args.file)
        rows = figures(notes)
        points = fft_points(notes)
        model = bjt.analyse(notes.devices)
    except (EquationError, DesignError) as error:
        print(f"check-equations: {error}", file=sys.stderr)
        return 1
    except OverflowError:
        print(f"check-equations: the model of {args.file} overflows at its I_ABC", file=sys.stderr)
        return 1

    print(f"equations: {args.file} at I_ABC = {notes.devices.iabc * 1e6:g} uA, VT = {notes.devices.vt * 1e3:g} mV")
    print(report(rows))
    print(error_report(notes))
    print(fft_report(points))
    print(f"Ro of the full nodal solution: {model.ro_nodal * 1e-6:.3g} MOhm, {model.ro_nodal / model.ro:.2f} of the "
          "notes' beta ro")
    missed = misses(rows) + fft_misses(points)
    if missed:
        print("check-equations: " + "\ncheck-equations: ".join(missed), file=sys.stderr)
        return 1
    print("equations: every figure inside its limit")
    return 0


def describe(model):
    lines = [
        f"gm  {model.gm * 1e3:10.4g} mS",
        f"Ri  {model.ri * 1e-3:10.4g} kOhm",
        f"Ci  {model.ci * 1e12:10.4g} pF    ((Cpi + 3 Cmu) / 2 = {model.ci_miller * 1e12:.4g} pF)",
        f"Ro  {model.ro * 1e-6:10.4g} MOhm  (full nodal solution {model.ro_nodal * 1e-6:.4g} MOhm)",
        f"Co  {model.co * 1e12:10.4g} pF",
        f"fp  {model.pole * 1e-6:10.4g} MHz",
    ]
    return "\n".join(lines)


def analyse_main(argv=None):
    parser = argparse.ArgumentParser(prog="analyse-bjt", description="the bipolar LM13600 core's model from a device file")
    parser.add_argument("file")
    parser.add_argument("--iabc-ua", type=float, help="bias current in uA (default the file's)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if args.iabc_ua is not None and not (math.isfinite(args.iabc_ua) and args.iabc_ua > 0):
        print(f"analyse-bjt: --iabc-ua must be a number above zero, not {args.iabc_ua:g}", file=sys.stderr)
        return 1
    try:
        devices = bjt.read(args.file)
        iabc = devices.iabc if args.iabc_ua is None else args.iabc_ua * 1e-6
        model = bjt.analyse(devices, iabc)
    except (EquationError, DesignError) as error:
        print(f"analyse-bjt: {error}", file=sys.stderr)
        return 1
    except OverflowError:
        print(f"analyse-bjt: the model overflows at I_ABC = {iabc * 1e6:g} uA", file=sys.stderr)
        return 1
    print(f"LM13600 core from {args.file} at I_ABC = {model.iabc * 1e6:g} uA, VT = {model.vt * 1e3:g} mV")
    print(describe(model))
    return 0


if __name__ == "__main__":
    sys.exit(main())
