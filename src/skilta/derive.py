"""The budget chain of the first stage"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import equations, lookup
from .equations import BOLTZMANN, kelvin, thermal_voltage
from .spec import SpecError, unit_scale

# Specification figures that the chain predicts: its own key, unit and what it counts
FIGURES = {
    "noise.en_nv": ("en_pair_nv", "nV/rtHz", "the input pair alone"),
    "noise.en_fb_nv": ("en_fb_nv", "nV/rtHz", "the feedback resistors as ideal resistors"),
    "noise.bmin_ut": ("bmin_ut", "uT", "the input pair and the feedback resistors"),
    "hp.corner_hz": ("hp_hz", "Hz", "the feedback resistors as ideal resistors"),
    "op.itotal_ua": ("tail_ua", "uA", "the tail alone"),
}

# Reference figures, the keys they are compared with and the keys' units
REFERENCES = {"en": ("en_nv", "nV/rtHz"), "ibias": ("ibias_ua", "uA"), "i1": ("i1_ua", "uA"), "cf_max": ("cf_max_ff", "fF")}


class DeriveError(Exception):
    """A budget that has no solution; chain holds the steps worked before it."""

    def __init__(self, message, chain=None):
        super().__init__(message)
        self.chain = chain


@dataclass
class Step:
    title: str
    formulas: list
    inputs: list
    results: list
    notes: list = field(default_factory=list)


@dataclass
class Chain:
    steps: list = field(default_factory=list)
    results: dict = field(default_factory=dict)
    references: list = field(default_factory=list)
    limits: list = field(default_factory=list)

    def step(self, title, formulas, inputs, results, notes=()):
        self.steps.append(Step(title, list(formulas), list(inputs), list(results), list(notes)))


def show(value, unit):
    """Format a value in a display unit such as fF, nV/rtHz or 1/V."""
    _, scale = unit_scale(unit)
    return f"{value / scale:.4g} {unit}".rstrip()


@dataclass(frozen=True)
class Point:
    gm_id: float
    gamma: float
    cgg_id: float
    vgs: float
    table: Path


@dataclass(frozen=True)
class Tail:
    ibias: float
    tail: float
    binding: str
    en: float
    cin: float
    gain: float


def operating_point(pair, tables, temp, build=None):
    """Look up the input pair's gm/ID, gamma and Cgg per current at its chosen current density.

    build, when given, is called with the pair to build its table when the table is missing.
    """
    device = pair["device"].removeprefix("sky130_fd_pr__")
    path = Path(tables) / f"{device}_{pair['corner']}.npz"
    if not path.is_file() and build is not None:
        build(pair, tables)
    if not path.is_file():
        raise SpecError(
            f"no table {path}: run skilta lut --dev {device} --L {pair['l'] * 1e6:g} "
            f"--corners {pair['corner']} --out {tables}, or give --n"
        )
    try:
        table = lookup.Table.load(path)
    except ValueError as error:
        raise SpecError(str(error)) from None
    for name, found, wanted in (("device", table.device, device), ("corner", table.corner, pair["corner"])):
        if found != wanted:
            raise SpecError(f"{path} holds the {name} {found}, the design inputs ask for {wanted}")
    if abs(table.temp - temp) > 0.01:
        raise SpecError(f"{path} is at {table.temp:g} C, the design inputs at {temp:g} C")
    length, vds, vsb = pair["l"] * 1e6, pair["vds"], pair["vsb"]
    try:
        vgs = table.vgs_for_id_w(pair["id_w"] * 1e-6, length, vds, vsb)
        figures = {name: table.at(name, length, vgs, vds, vsb) for name in ("GM_ID", "GAMMA", "CGG", "ID")}
    except ValueError as error:
        raise SpecError(f"the input pair's bias: {error}") from None
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise SpecError(f"{path} gives {name} = {value:g} at the input pair's bias (VGS = {vgs:.4g} V)")
    return Point(figures["GM_ID"], figures["GAMMA"], figures["CGG"] / figures["ID"], vgs, path)


def run(design, n=None, tables="build/lut", build=None):
    """Work through the chain; the chain's steps so far are kept on an error."""
    chain = Chain()
    try:
        _run(chain, design, n, tables, build)
        for name, value in chain.results.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise DeriveError(f"the chain gives {name} = {value}")
    except (ValueError, DeriveError) as error:
        raise DeriveError(str(error), chain) from None
    return chain


def noise_current(v, gm_id, gamma, cgg_id):
    """Least tail current for the noise budget, with the pair's own Cin in the noise gain."""
    return equations.pair_current_with_cin(v["vbias"], v["sensitivity"], v["bmin"], v["cf"], v["bandwidth"], v["cm"],
                                           v["cpar"], v["temperature"], gm_id, gamma, cgg_id)


def tail_current(v, gm_id, gamma, cgg_id, ibias, i1):
    """Take the greater of the noise's tail and the bandwidth floor's, and the pair's noise at it.

    Raises DeriveError when the bandwidth floor's tail, with the larger Cin that comes with it, breaks the noise budget.
    """
    temp = v["temperature"]
    tail = max(ibias, 2 * i1)
    binding = "the noise" if ibias >= 2 * i1 else "the bandwidth floor"
    en = equations.pair_noise(tail, temp, gm_id, gamma)
    cin = cgg_id * tail / 2
    gain = equations.noise_gain(v["cm"], v["cpar"] + cin, v["cf"])
    budget = equations.noise_limit(v["vbias"], v["sensitivity"], v["bmin"], v["cf"], v["bandwidth"], 1.0)
    if en * gain > budget * (1 + 1e-9):
        raise DeriveError(
            f"the bandwidth floor's tail of {tail * 1e6:.4g} uA makes Cin so large that the pair's output noise "
            f"exceeds the Bmin budget"
        )
    return Tail(ibias, tail, binding, en, cin, gain)


def _run(chain, design, n, tables, build):
    v = design.values
    temp = v["temperature"]
    ut = thermal_voltage(temp)
    kt = BOLTZMANN * kelvin(temp)
    resistors = v["feedback_resistors"]
    result = chain.results
    result["temp_c"] = temp

    # Slope factor
    pair = design.pair
    if n is not None:
        gm_id, gamma = equations.weak_inversion(n, temp)
        cgg_id = 0.0
        result["n_source"] = "command line"
        chain.step(
            "Slope factor",
            ["gm/ID = 1 / (n UT), gamma = n / 2 (weak inversion)"],
            [("n", n, ""), ("T", temp, "C"), ("UT", ut, "mV")],
            [("gm/ID", gm_id, "1/V"), ("gamma", gamma, "")],
            ["n is taken from the command line, and the input pair's Cin is not counted"],
        )
    elif pair is not None:
        point = operating_point(pair, tables, temp, build)
        gm_id, gamma, cgg_id = point.gm_id, point.gamma, point.cgg_id
        n = 1 / (ut * gm_id)
        result["n_source"] = f"tables {point.table}"
        result["vgs"] = point.vgs
        chain.step(
            "Slope factor",
            ["gm/ID, gamma and Cgg/ID from the tables at the pair's current density", "n = 1 / (UT gm/ID)"],
            [("device", pair["device"], None), ("corner", pair["corner"], None), ("L", pair["l"], "um"),
             ("ID/W", pair["id_w"], "nA/um"), ("VDS", pair["vds"], "V"), ("VSB", pair["vsb"], "V"), ("UT", ut, "mV")],
            [("VGS", point.vgs, "V"), ("gm/ID", gm_id, "1/V"), ("gamma", gamma, ""), ("Cgg/ID", cgg_id, "fF/uA"),
             ("n", n, "")],
            [f"n comes from gm/ID in {point.table}, and gamma is the kit model's thermal-noise factor"],
        )
    else:
        raise SpecError(f"{design.path} has no [input_pair] to look up in the tables, so give --n")
    result.update(n=n, gm_id=gm_id, gamma=gamma, cgg_id_ff_ua=cgg_id * 1e9)

    # Feedback capacitance
    cf_min = equations.full_scale_cf(v["vbias"], v["sensitivity"], v["full_scale"], v["swing"])
    chain.step(
        "Least Cf for the full scale",
        ["Cf >= Vbias S Bfs / swing"],
        [("Vbias", v["vbias"], "V"), ("S", v["sensitivity"], "aF/uT"), ("Bfs", v["full_scale"], "uT"),
         ("swing", v["swing"], "V")],
        [("Cf min", cf_min, "fF")],
    )
    cf_max = equations.noise_cf(v["vbias"], v["sensitivity"], v["bmin"], v["f0"], v["bandwidth"], temp,
                                v["corner_ratio"], resistors)
    inside = cf_min <= v["cf"] <= cf_max
    chain.step(
        "Greatest Cf for the feedback resistors' noise",
        ["Cf <= (a + 1/a) 2 pi f0 (Vbias S Bmin)^2 / (k 4kT pi/2 BW), with Rf = a / (2 pi Cf f0)"],
        [("Vbias", v["vbias"], "V"), ("S", v["sensitivity"], "aF/uT"), ("Bmin", v["bmin"], "uT"),
         ("a", v["corner_ratio"], ""), ("k", resistors, ""), ("f0", v["f0"], "kHz"), ("BW", v["bandwidth"], "Hz"),
         ("kT", kt, "J")],
        [("Cf max", cf_max, "fF")],
        ["at Cf max the k resistors' noise in the band equals the signal of Bmin",
         f"Cf = {show(v['cf'], 'fF')} is {'inside' if inside else 'outside'} this range"],
    )
    result.update(cf_min_ff=cf_min * 1e15, cf_max_ff=cf_max * 1e15, cf_inside=inside)

    # Tail current for the noise, with the pair's Cin in the noise gain
    ibias = noise_current(v, gm_id, gamma, cgg_id)
    cin = cgg_id * ibias / 2
    chain.step(
        "Input capacitance of the pair",
        ["Cin = Cgg/ID Ibias / 2, solved together with the noise gain and Ibias below"],
        [("Cgg/ID", cgg_id, "fF/uA")],
        [("Cin", cin, "fF")],
    )
    gain = equations.noise_gain(v["cm"], v["cpar"] + cin, v["cf"])
    chain.step(
        "Noise gain",
        ["NG = 1 + (CM + Cpar + Cin) / Cf"],
        [("CM", v["cm"], "fF"), ("Cpar", v["cpar"], "fF"), ("Cin", cin, "fF"), ("Cf", v["cf"], "fF")],
        [("NG", gain, "")],
    )
    en = equations.noise_limit(v["vbias"], v["sensitivity"], v["bmin"], v["cf"], v["bandwidth"], gain)
    chain.step(
        "White-noise limit",
        ["En = Vbias S Bmin / (Cf sqrt(pi/2 BW) NG)"],
        [("Vbias", v["vbias"], "V"), ("S", v["sensitivity"], "aF/uT"), ("Bmin", v["bmin"], "uT"),
         ("Cf", v["cf"], "fF"), ("BW", v["bandwidth"], "Hz"), ("NG", gain, "")],
        [("En", en, "nV/rtHz")],
    )
    chain.step(
        "Tail current for the noise",
        ["Ibias = 16kT gamma / (gm/ID En^2), which is n^2 UT 8kT / En^2 in weak inversion"],
        [("kT", kt, "J"), ("gamma", gamma, ""), ("gm/ID", gm_id, "1/V"), ("En", en, "nV/rtHz")],
        [("Ibias", equations.pair_current(en, temp, gm_id, gamma), "uA")],
    )
    result.update(cin_ff=cin * 1e15, noise_gain=gain, en_nv=en * 1e9, ibias_ua=ibias * 1e6)

    # Bandwidth floor of one input device
    i1 = equations.bandwidth_current(v["f0"], v["cc"], v["cm"], v["cpar"], v["cf"], gm_id, v["loop_ratio"], cgg_id)
    chain.step(
        "Bandwidth floor",
        ["I1 = b w0 CC (Cf + CM + Cpar + Cin1) / (Cf gm/ID), Cin1 = Cgg/ID I1"],
        [("b", v["loop_ratio"], ""), ("f0", v["f0"], "kHz"), ("CC", v["cc"], "pF"), ("CM", v["cm"], "fF"),
         ("Cpar", v["cpar"], "fF"), ("Cf", v["cf"], "fF"), ("gm/ID", gm_id, "1/V"), ("Cgg/ID", cgg_id, "fF/uA")],
        [("Cin1", cgg_id * i1, "fF"), ("I1", i1, "uA")],
        ["the loop's unity gain is gm1 / (w CC) over the noise gain"],
    )
    result["i1_ua"] = i1 * 1e6

    # Tail current of the stage and the pair's noise at it
    stage = tail_current(v, gm_id, gamma, cgg_id, ibias, i1)
    inputs = [("Ibias", ibias, "uA"), ("2 I1", 2 * i1, "uA"), ("kT", kt, "J"), ("gamma", gamma, ""),
              ("gm/ID", gm_id, "1/V"), ("Cgg/ID", cgg_id, "fF/uA"), ("CM", v["cm"], "fF"), ("Cpar", v["cpar"], "fF"),
              ("Cf", v["cf"], "fF")]
    outputs = [("tail", stage.tail, "uA"), ("en", stage.en, "nV/rtHz"), ("Cin", stage.cin, "fF"), ("NG", stage.gain, "")]
    formulas = ["tail = max(Ibias, 2 I1)", "en = sqrt(16kT gamma / (gm/ID tail)), Cin = Cgg/ID tail / 2, NG as above"]
    if pair is not None and cgg_id:
        width = stage.tail / 2 / pair["id_w"]
        inputs.append(("ID/W", pair["id_w"], "nA/um"))
        outputs.append(("W", width, "um"))
        formulas.append("W = tail / 2 / (ID/W), for each input device")
        result["w_um"] = width * 1e6
    chain.step("Tail current", formulas, inputs, outputs, [f"{stage.binding} sets the tail"])
    result.update(tail_ua=stage.tail * 1e6, binding=stage.binding, en_pair_nv=stage.en * 1e9)

    # The same budget with shot noise, which the kit's model undercuts in weak inversion
    if pair is not None:
        shot_noise(chain, v, n, gm_id, cgg_id, i1, stage)

    # Feedback resistor
    rf = equations.feedback_resistance(v["cf"], v["f0"], v["corner_ratio"])
    corner = v["f0"] / v["corner_ratio"]
    chain.step(
        "Feedback resistor",
        ["Rf = a / (2 pi Cf f0), G = 1 / Rf, corner = f0 / a"],
        [("a", v["corner_ratio"], ""), ("Cf", v["cf"], "fF"), ("f0", v["f0"], "kHz")],
        [("Rf", rf, "GOhm"), ("G", 1 / rf, "pS"), ("corner", corner, "Hz")],
    )
    result.update(rf_gohm=rf * 1e-9, g_ps=1e12 / rf, hp_hz=corner)

    # Noise of the feedback resistors, at the output and at the sensor
    vrf = equations.resistor_noise(rf, v["cf"], v["f0"], temp)
    en_fb = math.sqrt(resistors) * vrf * v["cf"] / v["cm"]
    chain.step(
        "Feedback resistors' noise",
        ["Vrf = sqrt(4kT Rf / (1 + (w0 Rf Cf)^2)) at the output for each resistor",
         "en_fb = sqrt(k) Vrf Cf / CM, at the sensor"],
        [("kT", kt, "J"), ("Rf", rf, "GOhm"), ("Cf", v["cf"], "fF"), ("f0", v["f0"], "kHz"), ("k", resistors, ""),
         ("CM", v["cm"], "fF")],
        [("Vrf", vrf, "nV/rtHz"), ("en_fb", en_fb, "nV/rtHz")],
    )
    result.update(vrf_nv=vrf * 1e9, en_fb_nv=en_fb * 1e9)

    # Smallest field from the output noise
    ota = stage.en * stage.gain
    fields = {}
    for name, vout in (("pair", ota), ("resistors", math.sqrt(resistors) * vrf),
                       ("total", math.sqrt(ota**2 + resistors * vrf**2))):
        fields[name] = equations.bmin(equations.band_noise(vout, v["bandwidth"]), v["cf"], v["vbias"], v["sensitivity"])
    chain.step(
        "Smallest field",
        ["Bmin = Vnoise Cf / (G Vbias S), G = 1, Vnoise = Vout sqrt(pi/2 BW)",
         "Vout = en NG for the pair alone, sqrt(k) Vrf for the resistors alone, sqrt((en NG)^2 + k Vrf^2) for both"],
        [("en", stage.en, "nV/rtHz"), ("NG", stage.gain, ""), ("k", resistors, ""), ("Vrf", vrf, "nV/rtHz"),
         ("BW", v["bandwidth"], "Hz"), ("Cf", v["cf"], "fF"), ("Vbias", v["vbias"], "V"), ("S", v["sensitivity"], "aF/uT")],
        [("Bmin pair", fields["pair"], "uT"), ("Bmin resistors", fields["resistors"], "uT"), ("Bmin", fields["total"], "uT")],
    )
    result.update(bmin_ota_ut=fields["pair"] * 1e6, bmin_fb_ut=fields["resistors"] * 1e6, bmin_ut=fields["total"] * 1e6)

    if design.reference:
        chain.references = compare_references(design.reference, result)
    if design.limits:
        chain.limits = compare_limits(design.limits, result)


def shot_noise(chain, v, n, gm_id, cgg_id, i1, stage):
    """Work the tail out again with gamma = n/2, the shot noise of a device in weak inversion, and give its en."""
    gamma = n / 2
    result = chain.results
    inputs = [("n", n, ""), ("gm/ID", gm_id, "1/V"), ("Cgg/ID", cgg_id, "fF/uA"), ("2 I1", 2 * i1, "uA"),
              ("model's tail", stage.tail, "uA")]
    at_model = equations.pair_noise(stage.tail, v["temperature"], gm_id, gamma)
    result.update(gamma_shot=gamma, en_shot_model_tail_nv=at_model * 1e9)
    formulas = ["gamma = n / 2, then Ibias, tail and en as above",
                "en at the model's tail = sqrt(16kT gamma / (gm/ID tail))"]
    try:
        shot = tail_current(v, gm_id, gamma, cgg_id, noise_current(v, gm_id, gamma, cgg_id), i1)
    except (ValueError, DeriveError) as error:
        result.update(tail_shot_ua=None, en_shot_nv=None)
        chain.step("Tail current at shot noise", formulas, inputs,
                   [("gamma", gamma, ""), ("en at the model's tail", at_model, "nV/rtHz")],
                   [f"with gamma = n/2 {error}"])
        return
    result.update(tail_shot_ua=shot.tail * 1e6, en_shot_nv=shot.en * 1e9)
    chain.step("Tail current at shot noise", formulas, inputs,
               [("gamma", gamma, ""), ("Ibias", shot.ibias, "uA"), ("tail", shot.tail, "uA"), ("en", shot.en, "nV/rtHz"),
                ("en at the model's tail", at_model, "nV/rtHz")],
               [f"{shot.binding} sets the tail with gamma = n/2"])


def compare_references(reference, result):
    """Set the chain's figures against those of the reference, within its tolerance."""
    rows = []
    tolerance = reference["tolerance"]
    for key, (name, unit) in REFERENCES.items():
        expected = reference[key] / unit_scale(unit)[1]
        deviation = (result[name] - expected) / expected
        rows.append({"name": name, "unit": unit, "derived": result[name], "reference": expected,
                     "deviation_pct": 100 * deviation, "within": abs(deviation) <= tolerance / 100})
    return rows


def compare_limits(path, result):
    """Set the predicted figures against every row of the specification that judges them once, without samples."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, UnicodeDecodeError) as error:
        raise SpecError(f"specification {path} can't be read: {error}") from None
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SpecError(f"specification {path}: spec is not a list of rows")
    compared = []
    for number, row in enumerate(rows, 1):
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise SpecError(f"specification {path}: row {number} lacks a name or a figure")
        if row["figure"] not in FIGURES or "samples" in row:
            continue
        key, unit, counts = FIGURES[row["figure"]]
        if row.get("unit") != unit:
            raise SpecError(f"specification {path}: row {row['name']} is in {row.get('unit')}, expected {unit}")
        for kind in ("min", "max"):
            if kind not in row:
                continue
            limit = row[kind]
            if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
                raise SpecError(f"specification {path}: row {row['name']} has {kind} = {limit!r}, not a finite number")
            value = result[key]
            inside = value >= limit if kind == "min" else value <= limit
            compared.append({"row": row["name"], "figure": row["figure"], "kind": kind, "limit": limit,
                             "unit": unit, "derived": value, "counts": counts, "inside": inside,
                             "stretch": bool(row.get("stretch", False))})
    return compared


def _listing(entries):
    return ", ".join(f"{name} = {value if unit is None else show(value, unit)}" for name, value, unit in entries)


def report(chain, design):
    """Lines of the chain for a reader: each step's formula, inputs and results, then the comparisons."""
    lines = [f"skilta derive: {design.path}"]
    for number, step in enumerate(chain.steps, 1):
        lines += ["", f"{number}. {step.title}"]
        lines += [f"   {formula}" for formula in step.formulas]
        lines.append(f"   with {_listing(step.inputs)}")
        lines.append(f"   gives {_listing(step.results)}")
        lines += [f"   {note}" for note in step.notes]

    if chain.references:
        tolerance = design.reference["tolerance"]
        lines += ["", f"Against {design.reference['source']}, within {tolerance:g} %:"]
        for row in chain.references:
            verdict = "within" if row["within"] else f"misses by more than {tolerance:g} %"
            lines.append(f"   {row['name']:<10} {row['derived']:.4g} {row['unit']} against {row['reference']:.4g} {row['unit']}: "
                         f"{row['deviation_pct']:+.1f} %, {verdict}")
    if chain.limits:
        lines += ["", f"Against the rows of {design.limits} that judge these figures once:"]
        for row in chain.limits:
            bound = "at least" if row["kind"] == "min" else "at most"
            kind = "stretch" if row["stretch"] else "binding"
            lines.append(f"   {row['row']} ({kind}), {row['figure']} {bound} {row['limit']:g} {row['unit']}: "
                         f"{row['derived']:.4g} from {row['counts']}, {'inside' if row['inside'] else 'outside'}")
    return lines
