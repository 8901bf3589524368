"""Design equations of the first stage"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def kelvin(temp):
    return temp + 273.15


def thermal_voltage(temp):
    return BOLTZMANN * kelvin(temp) / CHARGE


def weak_inversion(n, temp):
    """Return gm/ID and the noise factor gamma of a device in weak inversion with slope factor n."""
    return 1 / (n * thermal_voltage(temp)), n / 2


def full_scale_cf(vbias, sensitivity, full_scale, swing):
    """Least Cf that keeps the full-scale output within the swing."""
    return vbias * sensitivity * full_scale / swing


def noise_cf(vbias, sensitivity, bmin, f0, bandwidth, temp, corner_ratio, resistors):
    """Greatest Cf at which the feedback resistors' noise in the band equals the signal of the smallest field.

    With Rf = a / (2 pi Cf f0), each resistor's output noise at f0 is 4kT a / (2 pi f0 Cf (1 + a^2)).
    Its k resistors in the noise bandwidth pi/2 BW then equal (Vbias S Bmin / Cf)^2 at this Cf.
    """
    delta_c = sensitivity * bmin
    four_kt = 4 * BOLTZMANN * kelvin(temp)
    spread = corner_ratio + 1 / corner_ratio
    return spread * 2 * math.pi * f0 * (vbias * delta_c) ** 2 / (resistors * four_kt * math.pi / 2 * bandwidth)


def noise_gain(cm, cpar, cf):
    return 1 + (cm + cpar) / cf


def band_noise(density, bandwidth):
    """Noise in the band of the first-order low-pass that sets the system bandwidth."""
    return density * math.sqrt(math.pi / 2 * bandwidth)


def noise_limit(vbias, sensitivity, bmin, cf, bandwidth, gain):
    """OTA input noise density at which the output noise in the band equals the output for Bmin."""
    signal = vbias * sensitivity * bmin / cf
    return signal / (band_noise(1.0, bandwidth) * gain)


def pair_current(en, temp, gm_id, gamma):
    """Tail current at which the input pair's thermal noise 8kT gamma / gm equals en, with gm = gm/ID Ibias / 2.

    In weak inversion (gamma = n/2, gm/ID = 1/(n UT)) this is n^2 UT 8kT / en^2.
    """
    return 16 * BOLTZMANN * kelvin(temp) * gamma / (gm_id * en**2)


def pair_noise(tail, temp, gm_id, gamma):
    """Thermal noise of the input pair, 8kT gamma / gm for the two devices, with gm = gm/ID tail / 2."""
    return math.sqrt(16 * BOLTZMANN * kelvin(temp) * gamma / (gm_id * tail))


def pair_current_with_cin(vbias, sensitivity, bmin, cf, bandwidth, cm, cpar, temp, gm_id, gamma, cgg_id):
    """Least tail current at which the pair's noise meets the Bmin budget, with the noise gain counting the pair's own Cin.

    Each input device carries half the tail and has Cin = cgg_id Ibias / 2, so the noise condition
    16kT gamma / (gm/ID Ibias) (Cf + CM + Cpar + Cin)^2 = (Vbias S Bmin)^2 / (pi/2 BW) is a quadratic in Ibias.
    Raises ValueError when no tail current meets it.
    """
    output = vbias * sensitivity * bmin / band_noise(1.0, bandwidth)
    fixed = cf + cm + cpar
    slope = cgg_id / 2
    reach = 1 / pair_current(output, temp, gm_id, gamma)
    if slope == 0:
        return fixed**2 / reach
    middle = reach - 2 * fixed * slope
    if middle < 2 * fixed * slope:
        best = fixed / slope
        raise ValueError(
            f"no tail current meets the noise budget: the least noise, with a tail of {best * 1e6:.3g} uA, where Cin equals "
            f"Cf + CM + Cpar, is {math.sqrt(4 * fixed * slope / reach):.3g} times the budget"
        )
    return 2 * fixed**2 / (middle + math.sqrt(middle**2 - (2 * fixed * slope) ** 2))


def bandwidth_current(f0, cc, cm, cpar, cf, gm_id, loop_ratio, cgg_id=0.0):
    """Least current of one input device for a loop unity gain of loop_ratio f0.

    The loop gain is gm1 / (w CC) times the feedback factor Cf / (Cf + CM + Cpar + Cin), the inverse of the
    noise gain, so gm1 >= loop_ratio w0 CC (Cf + CM + Cpar + Cin) / Cf with gm1 = gm/ID I1 and Cin = cgg_id I1.
    Raises ValueError when the device's own Cin grows faster than its gm.
    """
    scale = loop_ratio * 2 * math.pi * f0 * cc / (cf * gm_id)
    if scale * cgg_id >= 1:
        raise ValueError(
            f"no current meets the bandwidth floor: the device's fT is under {loop_ratio:g} f0 CC / Cf"
        )
    return scale * (cf + cm + cpar) / (1 - scale * cgg_id)


def feedback_resistance(cf, f0, corner_ratio):
    """Feedback resistance that puts the high-pass corner at f0 / corner_ratio."""
    return corner_ratio / (2 * math.pi * cf * f0)


def resistor_noise(resistance, cf, f0, temp):
    """Output noise density of one feedback resistor in parallel with Cf, at f0."""
    four_kt = 4 * BOLTZMANN * kelvin(temp)
    return math.sqrt(four_kt * resistance / (1 + (2 * math.pi * f0 * resistance * cf) ** 2))


def bmin(vnoise, cf, vbias, sensitivity, gain=1.0):
    """Smallest field whose output equals the noise vnoise in the band, G being the gain after the stage."""
    return vnoise * cf / (gain * vbias * sensitivity)
