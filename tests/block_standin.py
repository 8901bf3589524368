"""Tabled stand-in of the chargeamp block."""

import math
from string import Template

from ngspice_deck import CASES, ROOT, compose, run_ngspice

TEMPLATE = CASES / "chargeamp_standin.sp"
FEEDBACK_CAP = 25e-15
SUPPLY = 3.3
CODES = 16


def siemens(hz):
    """Give the conductance that puts a half's corner at hz."""
    return 2 * math.pi * FEEDBACK_CAP * hz


def pwl_pairs(conductances):
    """List one conductance per code as pwl pairs, with the code's vg of a tenth of a volt a step."""
    assert len(conductances) == CODES
    return ", ".join(f"{0.1 * code:.1f}, {value:.12e}" for code, value in enumerate(conductances))


def write_standin(
    folder, half_p, half_n, offset_p=0.0, cm_offset=0.0, supply_current=0.0, cm_current=0.0, level_gain=0.0,
    false_code=-1, false_vg=0.0, false_current=0.0, tune_follow=0.0, tune_supply=0.0,
):
    """Fill the template with the tables in siemens, the level dependence in 1/V and the DC settings.

    The stand-in's vg steps by 0.1 V a code. At false_code it moves by false_vg in volts and the supply draws false_current
    more in amperes, and vg follows vcm by tune_follow and vdd by tune_supply.
    """
    text = Template(TEMPLATE.read_text()).substitute(
        table_p=pwl_pairs(half_p),
        table_n=pwl_pairs(half_n),
        offset_p=f"{offset_p:g}",
        cm_offset=f"{cm_offset:g}",
        supply_current=f"{supply_current:g}",
        cm_current=f"{cm_current:g}",
        level_gain=f"{level_gain:g}",
        false_code=f"{false_code:g}",
        false_vg=f"{false_vg:g}",
        false_current=f"{false_current:g}",
        tune_follow=f"{tune_follow:g}",
        tune_supply=f"{tune_supply:g}",
    )
    standin = folder / "chargeamp_standin.sp"
    standin.write_text(text)
    return standin


def run_bench(bench, folder, half_p, half_n, extra="", parameters=None, root=ROOT, **settings):
    """Run a bench of the block on the stand-in and return its output."""
    standin = write_standin(folder, half_p, half_n, **settings)
    deck = compose(bench, {"vdd": SUPPLY, **(parameters or {})}, f".include {standin}\n{extra}")

    # Point the shared fragment's include at this checkout, as the sign-off tool does
    return run_ngspice(deck.replace("$ROOT", str(root)), folder)
