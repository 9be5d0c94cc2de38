"""Small-signal model of the bipolar LM13600 core, after the OTA notes ('Transconductance amplifiers', 1.1 to 1.7).

The notes leave several results to the reader. We keep those derivations here in sympy and evaluate them numerically,
so the figures follow from the small-signal models and not from typed-in formulas.
"""

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import sympy as sp

from diggmid import design as design_file


class EquationError(Exception):
    pass


# key in the file, attribute, scale to SI
FIELDS = (
    ("beta", "beta", 1.0),
    ("early_voltage_v", "early_voltage", 1.0),
    ("transit_time_ns", "transit_time", 1e-9),
    ("cje_pf", "cje", 1e-12),
    ("cmu_pf", "cmu", 1e-12),
    ("ccs_pf", "ccs", 1e-12),
)
# what the equations read of each device; anything else of FIELDS may be given
REQUIRED = {
    "npn": ("beta", "transit_time_ns", "cje_pf", "cmu_pf", "ccs_pf"),
    "pnp": ("beta", "early_voltage_v", "transit_time_ns", "cmu_pf"),
}


@dataclass(frozen=True)
class Transistor:
    """Device data in SI units. A value the file leaves out is None."""

    beta: float
    transit_time: float
    cmu: float
    early_voltage: float | None = None
    cje: float | None = None
    ccs: float | None = None


@dataclass(frozen=True)
class Devices:
    npn: Transistor
    pnp: Transistor
    iabc: float
    vt: float
    path: Path


@dataclass(frozen=True)
class Model:
    """The notes' model of the amplifier (figure 12) at one I_ABC, in SI units.

    ro_nodal and ci_miller are the alternatives that the notes set aside, kept for the report.
    """

    iabc: float
    vt: float
    gm: float
    ri: float
    ci: float
    ro: float
    co: float
    pole: float
    rpi: float
    cpi: float
    ro_pnp: float
    ro_nodal: float
    ci_miller: float


# reading

def load(path):
    return design_file.read(path, "device file")


def number(table, key, where):
    return design_file.number(table, key, where, above=0)


def _transistor(data, name, path):
    where = f"{path} [{name}]"
    table = design_file.table(data, name, str(path))
    known = {key for key, _, _ in FIELDS}
    unknown = sorted(set(table) - known)
    if unknown:
        raise EquationError(f"{where}: unknown key {', '.join(unknown)} (known: {', '.join(sorted(known))})")
    for key in REQUIRED[name]:
        number(table, key, where)
    values = {attribute: number(table, key, where) * scale
              for key, attribute, scale in FIELDS if key in table}
    return Transistor(**values)


def read(path):
    """Device data, I_ABC and VT of a file like tests/fixtures/ota_notes_example.toml."""
    return parse(load(path), Path(path))


def parse(data, path):
    npn = _transistor(data, "npn", path)
    pnp = _transistor(data, "pnp", path)
    iabc = number(data, "iabc_ua", str(path)) * 1e-6
    vt = number(data, "vt_mv", str(path)) * 1e-3
    return Devices(npn, pnp, iabc, vt, path)


# derivations

@functools.cache
def _transfer():
    vd, vt, iabc = sp.symbols("v_d V_T I_ABC", positive=True)

    # equation 27 with both collectors at I_ABC / 2
    unbalance = iabc * sp.tanh(vd / (2 * vt))
    gm = sp.simplify(sp.diff(unbalance, vd).subs(vd, 0))
    return sp.lambdify((iabc, vt), gm, "math")


@functools.cache
def _input_half():
    """One side of the pair for a differential input, with its collector loaded by a resistance (figure 11)."""
    beta, gm, cpi, cmu, load, s = sp.symbols("beta g_m C_pi C_mu R_L s", positive=True)
    base, collector = sp.symbols("v_b v_c")

    # collector node, ro left out against the load
    collector_voltage = sp.solve(gm * base + s * cmu * (collector - base) + collector / load, collector)[0]
    current = base * (gm / beta + s * cpi) + s * cmu * (base - collector_voltage)
    admittance = sp.simplify(current / base)

    conductance = admittance.subs(s, 0)
    capacitance = sp.simplify(sp.diff(admittance, s).subs(s, 0))

    # both halves in series across vd
    return sp.lambdify((beta, gm, cpi, cmu, load), (2 / conductance, capacitance / 2), "math")


@functools.cache
def _wilson():
    """Output resistance and capacitance of a Wilson mirror: the notes' feedback estimate and a full nodal solution.

    Transistors as in figure 2: T1 takes the input current at its collector, T2 is the diode, T3 gives the output.
    """
    beta, ro, gm, cmu, tau, s = sp.symbols("beta r_o g_m C_mu tau_T s", positive=True)
    vbe, out, node_x, node_e = sp.symbols("v_be v_o v_x v_e")
    rpi = beta / gm

    # feedback estimate of 1.2
    amplifier = sp.simplify((vbe / rpi + gm * vbe) / (vbe / rpi))
    mirror = sp.simplify(gm * vbe / (gm * vbe + 2 * vbe / rpi))
    feedback = (1 + amplifier * mirror) * ro
    leading = sp.limit(feedback / (beta * ro), beta, sp.oo)
    notes_form = leading * beta * ro

    # nodal solution of figure 9 with Cpi = gm tau_T
    ypi = gm / beta + s * gm * tau
    base_t3 = (node_x - node_e) * ypi
    collector_t3 = gm * (node_x - node_e) + (out - node_e) / ro
    cmu_t3 = s * cmu * (out - node_x)
    # node x holds T1's collector and T3's base, node e T3's emitter, the T2 diode and T1's base
    at_x = sp.Eq(gm * node_e + node_x / ro + s * cmu * (node_x - node_e) + base_t3, cmu_t3)
    at_e = sp.Eq(base_t3 + collector_t3 + s * cmu * (node_x - node_e), 2 * node_e * ypi + gm * node_e + node_e / ro)
    voltages = sp.solve([at_x, at_e], [node_x, node_e], dict=True)[0]
    admittance = sp.together(((collector_t3 + cmu_t3) / out).subs(voltages))

    nodal = sp.simplify(1 / admittance.subs(s, 0))
    capacitance = sp.diff(admittance, s).subs(s, 0)
    # large beta and ro; tau_T drops out, as in the notes
    factor = sp.limit(sp.limit(sp.simplify(capacitance / cmu), ro, sp.oo), beta, sp.oo)

    return {
        "feedback": feedback,
        "notes_form": notes_form,
        "nodal": nodal,
        "capacitance_factor": factor,
        "resistance": sp.lambdify((beta, ro), notes_form, "math"),
        "resistance_nodal": sp.lambdify((beta, ro, gm), nodal, "math"),
    }


def wilson_expressions():
    """The sympy expressions of the Wilson mirror, for the report and the tests."""
    return {name: value for name, value in _wilson().items() if isinstance(value, sp.Basic)}


# figures

def transconductance(iabc, vt):
    """gm = I_ABC / 2VT (1.1), as the slope of the tanh transfer at vd = 0."""
    return _transfer()(iabc, vt)


def differential_input(beta, gm, cpi, cmu, load=0.0):
    """Ri and Ci of the differential input: 2 rpi and (Cpi + Cmu (1 + gm load)) / 2.

    With a shorted collector (load 0, equation 64) Ci is (Cpi + Cmu) / 2, and with the Wilson's
    input resistance 2 / gm as load (equation 63) it is (Cpi + 3 Cmu) / 2.
    """
    return _input_half()(beta, gm, cpi, cmu, load)


def wilson_output_resistance(beta, ro):
    """Ro = beta ro, the leading term of (1 + a r) ro (equation 10).

    We keep the notes' estimate because the worked example's 6 MOhm follows from it. The full nodal solution comes to
    about beta ro / 2, because T1 takes half of the output current back out of T3's base.
    """
    return _wilson()["resistance"](beta, ro)


def wilson_output_resistance_nodal(beta, ro, gm):
    """The full nodal solution, (beta^2 + 2 beta + 2) ro / 2 (beta + 1) for gm ro >> beta, about beta ro / 2."""
    return _wilson()["resistance_nodal"](beta, ro, gm)


def wilson_output_capacitance(cmu):
    """2 Cmu, the limit of the nodal solution for large beta and ro (equation 57)."""
    return float(_wilson()["capacitance_factor"]) * cmu


def analyse(devices, iabc=None):
    """The amplifier's model at I_ABC (default the file's), with every Wilson and pair device at I_ABC / 2.

    Ci takes Cpi = gm tau_T + Cje and the notes' second model, (Cpi + Cmu) / 2, which gives 3.15 pF for the worked
    example against the notes' 3.2 pF. The first model, (Cpi + 3 Cmu) / 2, gives 3.65 pF. Leaving Cje out of Cpi
    as equation 45 allows and keeping 3 Cmu also lands on 3.15 pF, so the figure alone cannot tell the two apart.
    """
    iabc = devices.iabc if iabc is None else float(iabc)
    if not math.isfinite(iabc) or iabc <= 0:
        raise EquationError(f"I_ABC = {iabc} A must be above zero")
    npn, pnp, vt = devices.npn, devices.pnp, devices.vt
    collector = iabc / 2

    # differential input
    gm_npn = collector / vt
    rpi = npn.beta / gm_npn
    cpi = gm_npn * npn.transit_time + npn.cje
    ri, ci = differential_input(npn.beta, gm_npn, cpi, npn.cmu)
    _, ci_miller = differential_input(npn.beta, gm_npn, cpi, npn.cmu, 2 / gm_npn)

    # output, the PNP Wilson in parallel with the NPN one
    ro_pnp = pnp.early_voltage / collector
    ro = wilson_output_resistance(pnp.beta, ro_pnp)
    ro_nodal = wilson_output_resistance_nodal(pnp.beta, ro_pnp, collector / vt)
    if npn.early_voltage is not None:
        ro_npn = npn.early_voltage / collector
        ro = 1 / (1 / ro + 1 / wilson_output_resistance(npn.beta, ro_npn))
        ro_nodal = 1 / (1 / ro_nodal + 1 / wilson_output_resistance_nodal(npn.beta, ro_npn, gm_npn))
    co = wilson_output_capacitance(pnp.cmu) + wilson_output_capacitance(npn.cmu) + npn.ccs

    return Model(
        iabc=iabc,
        vt=vt,
        gm=transconductance(iabc, vt),
        ri=ri,
        ci=ci,
        ro=ro,
        co=co,
        pole=1 / (2 * math.pi * pnp.transit_time),
        rpi=rpi,
        cpi=cpi,
        ro_pnp=ro_pnp,
        ro_nodal=ro_nodal,
        ci_miller=ci_miller,
    )
