import math


def irr_db(gain_error, phase_error_rad):
    """Image rejection in dB from the I/Q gain and phase error, 4 / ((dA/A)^2 + tan^2(dphi)).

    The dissertation (chapter II, section 2.2, equation 3) writes the inverse ratio, image over
    wanted; here the rejection is positive."""
    epsilon = gain_error ** 2 + math.tan(phase_error_rad) ** 2
    if epsilon == 0:
        return math.inf
    return 10 * math.log10(4 / epsilon)


def single_quadrature(lo_gain, lo_phase_rad, mixer_gain, mixer_phase_rad=0.0):
    """Overall gain and phase error of a single-quadrature down-converter (equation 4)."""
    gain = lo_gain + mixer_gain
    phase = math.atan(math.tan(lo_phase_rad) + math.tan(mixer_phase_rad))
    return gain, phase


def double_quadrature(rf_gain, rf_phase_rad, lo_gain, lo_phase_rad, mixer_gain, mixer_phase_rad=0.0):
    """Overall gain and phase error of the double-quadrature down-converter (equation 6).

    RF and LO errors multiply, so only the mixer's own error stays first order."""
    gain = rf_gain * lo_gain + mixer_gain
    phase = math.atan(math.tan(rf_phase_rad) * math.tan(lo_phase_rad) + math.tan(mixer_phase_rad))
    return gain, phase


def epsilon_for(irr):
    """Total error |epsilon| that leaves the given rejection in dB."""
    return 2 * 10 ** (-irr / 20)
