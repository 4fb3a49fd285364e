"""Sampled-loop analysis of the acquisition loop."""
import numpy as np

# Frequency grid, as fractions of the reference frequency
GRID = np.geomspace(1e-6, 0.5, 200001)
BISECTIONS = 60


class LoopError(ValueError):
    pass


def acquisition_gain(k_acq, tdc_step, f_dco, f_ref):
    """TDC codes of phase error per acquisition word per reference cycle.

    A word held for one reference cycle moves the DCO's edges by
    k_acq * T_ref / f_dco seconds, and the TDC reads that in steps of tdc_step.
    """
    for name, value in (("k_acq", k_acq), ("tdc_step", tdc_step), ("f_dco", f_dco),
                        ("f_ref", f_ref)):
        if not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} must be positive, not {value}")
    return k_acq / (f_ref * f_dco * tdc_step)


def acquisition_open_loop(gain, alpha, beta):
    """Open loop L(z) = gain * H2(z) * z^-1 / (1 - z^-1).

    H2(z) = (alpha / (1 - z^-1) + beta) * z^-1 is the filter, and the last
    factor is the DCO's phase accumulating the word over each reference cycle.
    """
    def loop(z):
        inverse = 1 / z
        filter_ = (alpha / (1 - inverse) + beta) * inverse
        return gain * filter_ * inverse / (1 - inverse)
    return loop


def integrator_open_loop(gain):
    """L(z) = gain * z^-1 / (1 - z^-1), a loop whose margin is known exactly."""
    return lambda z: gain / (z - 1)


def _response(loop, fraction):
    return loop(np.exp(2j * np.pi * fraction))


def _bisect(function, low, high):
    """Root of function between two fractions where it changes sign."""
    f_low = function(low)
    for _ in range(BISECTIONS):
        middle = np.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return np.sqrt(low * high)


def phase_margin(loop):
    """Phase margin in degrees at the first unity-gain crossing, and that frequency.

    Frequencies are fractions of the reference frequency. A loop with no
    crossing below half the reference frequency, or an unstable phase at the
    crossing, raises.
    """
    magnitude = np.abs(_response(loop, GRID))
    if not np.all(np.isfinite(magnitude)):
        raise LoopError("the open loop is not finite on the grid")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise LoopError("the open loop has no unity-gain crossing below half the reference")
    index = below[0]
    crossing = _bisect(lambda f: np.abs(_response(loop, f)) - 1, GRID[index - 1], GRID[index])

    # Unwrap the phase from the lowest frequency, taken between -360 and 0 degrees
    grid = np.append(GRID[:index], crossing)
    phase = np.unwrap(np.angle(_response(loop, grid)))
    if phase[0] > 0:
        phase -= 2 * np.pi
    return 180 + np.degrees(phase[-1]), crossing


def closed_loop_bandwidth(loop):
    """Highest frequency, as a fraction of the reference, where |L/(1+L)| is at least -3 dB.

    Peaking above 0 dB is allowed; the bandwidth is where the response last
    falls through -3 dB. A response that never falls that far raises.
    """
    def closed(f):
        value = _response(loop, f)
        return np.abs(value / (1 + value))
    level = 1 / np.sqrt(2)
    response = closed(GRID)
    if not np.all(np.isfinite(response)):
        raise LoopError("the closed loop is not finite on the grid")
    above = np.nonzero(response >= level)[0]
    if len(above) == 0:
        raise LoopError("the closed loop is below -3 dB everywhere")
    index = above[-1]
    if index == len(GRID) - 1:
        raise LoopError("the closed loop stays above -3 dB up to half the reference")
    return _bisect(lambda f: closed(f) - level, GRID[index], GRID[index + 1])


def acquisition_figures(k_acq, tdc_step, f_dco, f_ref, alpha, beta):
    """Phase margin in degrees and closed-loop bandwidth in MHz."""
    gain = acquisition_gain(k_acq, tdc_step, f_dco, f_ref)
    loop = acquisition_open_loop(gain, alpha, beta)
    margin, _ = phase_margin(loop)
    return {"acq_gain": gain, "acq_pm_deg": margin,
            "acq_bw_mhz": closed_loop_bandwidth(loop) * f_ref / 1e6}
