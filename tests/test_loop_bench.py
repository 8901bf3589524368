"""Loop bench checks against stand-ins whose margin follows from their equations."""

import cmath
import math
import re

import pytest

from loop_wiring import bench_wiring
from ngspice_deck import CASES, ROOT, compose, parse_figure, parse_figures, run_ngspice, with_garbled_figure

BENCH = ROOT / "benches" / "chargeamp" / "loop.sp"
STANDIN = CASES / "loop_standin.sp"

FEEDBACK_CAP = 25e-15
SENSOR_CAP = 600e-15
LOAD_CAP = 2e-12

# Take the bench's own wiring capacitors, averaged over the two halves
WIRING = bench_wiring()
WIRE_IN = 1e-15 * (WIRING["inp"] + WIRING["inn"]) / 2
WIRE_OUT = 1e-15 * (WIRING["outp"] + WIRING["outn"]) / 2

MARGIN_TOLERANCE = 0.5
FREQUENCY_TOLERANCE = 0.03

# The filters turn the phase fast, and the bench interpolates it linearly between points 6 % apart
CROSSINGS_TOLERANCE = 1.5

# Loop crossing near 180 kHz, as in the block, with a margin of about 67 deg at the best code
NOMINAL = {
    "gm": 63e-6,
    "ro": 160e6,
    "pole2": 430e3,
    "gmc": 1e-9,
    "common_k": 0.0,
    "filter_k": 0.0,
    "filter_f": 1e6,
    "filter_q": 1.0,
    "fb_corner": 150.0,
    "fb_step": 1.45,
}

# The first code whose corner of 150 Hz x 1.45^code reaches 500 Hz
BEST_CODE = 4
CODES = (BEST_CODE, 0, 15)


def conductance(code, settings):
    """Give the stand-in's feedback conductance at a code."""
    return 2 * math.pi * FEEDBACK_CAP * settings["fb_corner"] * settings["fb_step"] ** code


def loop_gain(frequency, settings, code, common=False):
    """Work out a half circuit's return ratio of the OTA's transconductance."""
    s = 2j * math.pi * frequency
    center = 2 * math.pi * settings["filter_f"]
    width = center / settings["filter_q"]
    bandpass = s * width / (s * s + s * width + center * center)
    shape = 1 / (1 + s / (2 * math.pi * settings["pole2"]))
    shape *= 1 + settings["common_k" if common else "filter_k"] * bandpass
    gain = settings["gmc"] if common else settings["gm"]
    y_in = s * (SENSOR_CAP + WIRE_IN)
    y_out = 1 / settings["ro"] + s * (LOAD_CAP + WIRE_OUT)
    y_feedback = conductance(code, settings) + s * FEEDBACK_CAP
    return gain * shape * y_feedback / (y_out * y_in + y_feedback * (y_out + y_in))


def agree(margin, unity_khz, hand, hand_khz, margin_tolerance=MARGIN_TOLERANCE):
    """Tell whether a margin and its crossing match the equations'."""
    return abs(margin - hand) <= margin_tolerance and abs(unity_khz - hand_khz) <= FREQUENCY_TOLERANCE * hand_khz


def hand_crossings(gain, per_decade=200, start=0.01, stop=1e9):
    """List (frequency, margin) at every unity crossing of a loop gain, with its phase unwrapped from start."""
    count = int(round(math.log10(stop / start) * per_decade))
    frequencies = [start * 10 ** (index / per_decade) for index in range(count + 1)]
    values = [gain(frequency) for frequency in frequencies]
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)

    # Refine each crossing by bisection in log frequency
    crossings = []
    for index in range(count):
        above = abs(values[index]) > 1
        if above == (abs(values[index + 1]) > 1):
            continue
        low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
        for _ in range(60):
            middle = (low + high) / 2
            if (abs(gain(math.exp(middle))) > 1) == above:
                low = middle
            else:
                high = middle
        frequency = math.exp((low + high) / 2)
        phase = math.degrees(cmath.phase(gain(frequency)))
        phase += 360 * round((phases[index] - phase) / 360)
        crossings.append((frequency, 180 + phase))
    return crossings


def hand_margin(settings, code, common=False):
    """Give the least margin and its crossing frequency in kHz."""
    crossings = hand_crossings(lambda frequency: loop_gain(frequency, settings, code, common))
    frequency, margin = min(crossings, key=lambda crossing: (crossing[1], crossing[0]))
    return margin, frequency / 1e3


def run_loop(folder, **changes):
    """Run the bench on the stand-ins and return its output."""
    settings = dict(NOMINAL, **changes)
    deck = compose(BENCH, dict(settings, vdd=3.3), STANDIN.read_text())

    # Point the shared fragment's include at this checkout, as the sign-off tool does
    return run_ngspice(deck.replace("$ROOT", str(ROOT)), folder)


def crossing_counts(stdout, kind="differential"):
    """Read the number of crossings the bench found at each code."""
    found = re.findall(rf"^loop: code \d+ {kind}: (\S+) crossings", stdout, re.M)
    return [int(float(count)) for count in found]


def test_margin_matches_hand_calculation(tmp_path):
    stdout = run_loop(tmp_path)
    margins = parse_figures(stdout, "pm_deg")
    unity = parse_figures(stdout, "ugf_khz")
    assert parse_figure(stdout, "best_code") == BEST_CODE
    assert len(margins) == len(unity) == 3
    for code, margin, unity_khz in zip(CODES, margins, unity):
        hand, hand_khz = hand_margin(NOMINAL, code)
        print(f"code {code}: bench {margin:.2f} deg at {unity_khz:.1f} kHz, equations {hand:.2f} deg at {hand_khz:.1f} kHz")
        assert agree(margin, unity_khz, hand, hand_khz)

        # Show that the tolerances refuse a factor of 2 in gain and a swapped phase
        for factor in (2, 0.5):
            other, other_khz = hand_margin(dict(NOMINAL, gm=factor * NOMINAL["gm"]), code)
            print(f"    gm times {factor}: {other:.2f} deg at {other_khz:.1f} kHz")
            assert not agree(other, other_khz, hand, hand_khz)
        assert not agree(360 - margin, unity_khz, hand, hand_khz)

    # Keep the codes apart, so that the codes reach the assembled tune cell
    assert abs(margins[2] - margins[0]) > 10


def hand_peak(settings, code, per_decade=40, start=0.01, stop=1e9):
    """Give the common-mode loop's peak gain in dB and its frequency in kHz, on the bench's own grid."""
    count = int(round(math.log10(stop / start) * per_decade))
    frequencies = [start * 10 ** (index / per_decade) for index in range(count + 1)]
    gains = [abs(loop_gain(frequency, settings, code, common=True)) for frequency in frequencies]
    peak = max(range(len(gains)), key=gains.__getitem__)
    return 20 * math.log10(gains[peak]), frequencies[peak] / 1e3


def peak_frequencies(stdout):
    """Read the frequency of each code's common-mode peak."""
    return [float(value) for value in re.findall(r"^loop: code \d+ common mode peak \S+ dB at (\S+) kHz", stdout, re.M)]


def test_common_mode_below_unity(tmp_path):
    # Bump the common-mode gain at 100 Hz, which lifts the peak there at codes 4 and 15 and leaves it at the start at code 0
    bump = {"common_k": 5.0, "filter_f": 100.0, "filter_q": 4.0}
    settings = dict(NOMINAL, **bump)
    stdout = run_loop(tmp_path, **bump)
    peaks = parse_figures(stdout, "cm_peak_db")
    frequencies = peak_frequencies(stdout)
    assert len(peaks) == len(frequencies) == 3
    places = set()
    for code, peak, peak_khz in zip(CODES, peaks, frequencies):
        hand, hand_khz = hand_peak(settings, code)
        start = 20 * math.log10(abs(loop_gain(0.01, settings, code, common=True)))
        print(f"code {code}: common-mode peak {peak:.2f} dB at {peak_khz:.3g} kHz, equations {hand:.2f} dB at {hand_khz:.3g} kHz, start {start:.2f} dB")
        assert abs(peak - hand) <= 0.05
        assert abs(peak_khz - hand_khz) <= 0.01 * hand_khz
        places.add("start" if hand_khz < 1e-4 else "later")
    assert places == {"start", "later"}
    assert stdout.count("common mode stays below unity gain") == 3
    with pytest.raises(ValueError):
        parse_figures(stdout, "cm_pm_deg")


def test_common_mode_margin(tmp_path):
    stdout = run_loop(tmp_path, gmc=NOMINAL["gm"])
    margins = parse_figures(stdout, "cm_pm_deg")
    unity = parse_figures(stdout, "cm_ugf_khz")
    for code, margin, unity_khz in zip(CODES, margins, unity):
        hand, hand_khz = hand_margin(dict(NOMINAL, gmc=NOMINAL["gm"]), code, common=True)
        print(f"code {code}: common-mode margin {margin:.2f} deg at {unity_khz:.1f} kHz, equations {hand:.2f} deg at {hand_khz:.1f} kHz")
        assert agree(margin, unity_khz, hand, hand_khz)


def pole_for_margin(target, code=BEST_CODE):
    """Find the second pole that gives a margin at one code, by bisection."""
    low, high = 50e3, 5e6
    for _ in range(40):
        middle = math.sqrt(low * high)
        if hand_margin(dict(NOMINAL, pole2=middle), code)[0] < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@pytest.mark.parametrize("target", [54.0, 56.0])
def test_limit_edges(tmp_path, target):
    pole = pole_for_margin(target)
    stdout = run_loop(tmp_path, pole2=pole)
    margin = parse_figures(stdout, "pm_deg")[0]
    print(f"second pole at {pole / 1e3:.1f} kHz: equations {target:.2f} deg, bench {margin:.2f} deg at code {BEST_CODE}")
    assert abs(margin - target) <= MARGIN_TOLERANCE
    assert (margin >= 55) == (target > 55)


# A dip under the main crossing puts the least margin first; a bump above it puts it last
@pytest.mark.parametrize(
    "shape, least_at",
    [({"filter_k": -0.95, "filter_f": 40e3, "filter_q": 0.7}, 0), ({"filter_k": 3.0, "filter_f": 400e3, "filter_q": 4.0}, 2)],
    ids=["dip", "bump"],
)
def test_least_margin_over_crossings(tmp_path, shape, least_at):
    settings = dict(NOMINAL, **shape)
    crossings = hand_crossings(lambda frequency: loop_gain(frequency, settings, BEST_CODE))
    stdout = run_loop(tmp_path, **shape)
    margin = parse_figures(stdout, "pm_deg")[0]
    unity_khz = parse_figures(stdout, "ugf_khz")[0]
    listed = ", ".join(f"{margin_hand:.1f} deg at {frequency / 1e3:.1f} kHz" for frequency, margin_hand in crossings)
    print(f"equations: {listed}; bench {margin:.2f} deg at {unity_khz:.1f} kHz")
    assert len(crossings) == 3
    assert crossing_counts(stdout)[0] == 3
    frequency, hand = crossings[least_at]
    assert hand == min(margin_hand for _, margin_hand in crossings)
    assert agree(margin, unity_khz, hand, frequency / 1e3, CROSSINGS_TOLERANCE)


@pytest.mark.parametrize(
    "changes, reason",
    [({"gm": 1e-9}, "no crossing"), ({"gm": -NOMINAL["gm"]}, "positive feedback")],
    ids=["no crossing", "positive feedback"],
)
def test_undecided_margin_voids_run(tmp_path, changes, reason):
    with pytest.raises(RuntimeError, match="exited with 1"):
        run_loop(tmp_path, **changes)
    log = (tmp_path / "run.log").read_text()
    print(f"{reason}: {[line for line in log.splitlines() if line.startswith('loop:')]}")
    assert "the run is void" in log
    with pytest.raises(ValueError):
        parse_figures(log, "pm_deg")


@pytest.mark.parametrize("garbled", ["nan", "7.0e+01,0.0e+00", "", "70.1 deg"])
def test_garbled_margin_fails(tmp_path, garbled):
    stdout = run_loop(tmp_path)
    assert len(parse_figures(stdout, "pm_deg")) == 3
    text = with_garbled_figure(stdout, "pm_deg", garbled)
    print(f"pm_deg printed as '{garbled}'")
    with pytest.raises(ValueError):
        parse_figures(text, "pm_deg")


def test_missing_margin_fails(tmp_path):
    stdout = run_loop(tmp_path)
    text = "\n".join(line for line in stdout.splitlines() if not line.startswith("pm_deg"))
    print("every pm_deg line removed")
    with pytest.raises(ValueError, match="no 'pm_deg = ' line"):
        parse_figures(text, "pm_deg")
