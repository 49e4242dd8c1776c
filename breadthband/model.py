"""The behavioural two-port of model/breadthband.va, its response and its fit."""

import math
from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.optimize import least_squares, lsq_linear

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

# the band and the skirts that the bandpass is fitted over
FIT_HZ = (3.0e9, 5.0e9)

# sweep points whose gain has fallen further than this are past the cubic's reach
CUBIC_COMPRESSION_DB = 2.0

# largest parallel inductance of the input network: 100 nH is 2.5 kohm at 4 GHz, under
# 2 % of the source's conductance, so an input with no resonance in the band is fitted there
L_IN_MAX = 100e-9


class FitError(ValueError):
    """The data cannot be fitted, or the fit lands outside the model's range."""


@dataclass
class Parameters:
    """Parameters of model/breadthband.va, in its own units."""

    r_in: float         # ohm
    c_in: float         # F
    l_in: float         # H
    f_centre: float     # Hz
    q_tank: float
    coupling: float
    gm: float           # S
    c3: float           # 1/V^2
    r_out: float        # ohm
    c_out: float        # F
    noise_current: float    # A/sqrt(Hz)

    def model_card(self, name="breadthband_fit"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} breadthband {values}"

    def as_dict(self):
        return asdict(self)


# response

def input_admittance(freq, r_in, c_in, l_in):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / r_in + 1j * omega * c_in + 1 / (1j * omega * l_in)


def output_admittance(freq, r_out, c_out):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1 / r_out + 1j * omega * c_out


def pair_transfer(freq, f_centre, q_tank, coupling):
    """Second tank's voltage per unit drive into the first, two equal tanks coupled by a capacitance."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w_centre = 2 * np.pi * f_centre

    mutual = s * coupling / w_centre
    tank = s / w_centre + 1 / q_tank + w_centre / s + mutual
    return mutual / (tank * tank - mutual * mutual)


def s_parameters(freq, p):
    """S11, S21 and S22 of the model between 50 ohm ports (S12 is zero)."""
    z_in = 1 / input_admittance(freq, p.r_in, p.c_in, p.l_in)
    y_out = output_admittance(freq, p.r_out, p.c_out)
    pair = pair_transfer(freq, p.f_centre, p.q_tank, p.coupling)

    s11 = (z_in - Z0) / (z_in + Z0)
    s21 = 2 * z_in / (z_in + Z0) * (-p.gm * pair) / (y_out + 1 / Z0)
    s22 = (1 - Z0 * y_out) / (1 + Z0 * y_out)
    return s11, s21, s22


# input and output networks

def admittance_from_reflection(reflection):
    reflection = np.asarray(reflection, dtype=complex)
    return (1 - reflection) / (1 + reflection) / Z0


def fit_input_network(freq, s11):
    """Parallel R, C and L to ground, least squares on the input admittance.

    The admittance 1/R + jwC + 1/(jwL) is linear in 1/R, C and 1/L, so the
    fit is a linear solve, with the real and imaginary parts separate. L is
    held at L_IN_MAX or below, and a negative C is refused.
    """
    freq, s11 = _checked(freq, s11, "S11")
    admittance = admittance_from_reflection(s11)
    omega = 2 * np.pi * freq

    conductance = float(np.mean(admittance.real))

    # columns scaled to the band's middle, since w and 1/w differ by twenty decades
    middle = math.sqrt(omega[0] * omega[-1])
    basis = np.column_stack([omega / middle, -middle / omega])
    lower = [-np.inf, 1 / (L_IN_MAX * middle)]
    susceptance_c, susceptance_l = lsq_linear(basis, admittance.imag, bounds=(lower, np.inf)).x
    capacitance = float(susceptance_c / middle)
    inverse_inductance = float(susceptance_l * middle)
    if not (conductance > 0 and capacitance > 0 and inverse_inductance > 0):
        raise FitError(
            f"input network out of range: G {conductance:.4g} S, C {capacitance:.4g} F, "
            f"1/L {inverse_inductance:.4g} 1/H")
    return 1 / conductance, capacitance, 1 / inverse_inductance


def fit_output_network(freq, s22):
    """Parallel R and C to ground, least squares on the output admittance."""
    freq, s22 = _checked(freq, s22, "S22")
    admittance = admittance_from_reflection(s22)
    omega = 2 * np.pi * freq

    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega * omega))
    if not conductance > 0:
        raise FitError(f"output conductance {conductance:.4g} S is not positive")

    # an inductive output is held at zero capacitance, the nearest the model reaches
    return 1 / conductance, max(capacitance, 0.0)


# coupled pair

def fit_pair(freq, s21, r_in, c_in, l_in, r_out, c_out):
    """Centre, Q, coupling and transconductance, least squares on |S21| in dB.

    The input and output networks are fitted first and held.  A grid of
    fixed starts is tried and the best kept, because a weakly coupled and a
    strongly coupled pair can both pass near the same band edges.
    """
    freq, s21 = _checked(freq, s21, "S21")
    magnitude_db = 20 * np.log10(np.abs(s21))
    z_in = 1 / input_admittance(freq, r_in, c_in, l_in)
    ports = np.abs(2 * z_in / (z_in + Z0) / (output_admittance(freq, r_out, c_out) + 1 / Z0))

    def residual(x):
        f_centre, q_tank, coupling, gm = np.exp(x)
        pair = pair_transfer(freq, f_centre, q_tank, coupling)
        return 20 * np.log10(gm * ports * np.abs(pair)) - magnitude_db

    peak = int(np.argmax(magnitude_db))
    lower = np.log([0.3 * freq.min(), 0.3, 1e-3, 1e-6])
    upper = np.log([3 * freq.max(), 100, 10, 1e3])

    best = None
    for share in (0.8, 0.9, 1.0, 1.1):
        for q_tank in (2.0, 6.0):
            for coupling in (0.05, 0.2, 0.5):
                start = np.array([share * freq[peak], q_tank, coupling, 1.0])
                start[3] = 10 ** (magnitude_db[peak] / 20) / (
                    ports[peak] * abs(pair_transfer(freq[peak], *start[:3])))
                x0 = np.clip(np.log(start), lower + 1e-9, upper - 1e-9)
                result = least_squares(residual, x0, bounds=(lower, upper),
                                       xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
                if best is None or result.cost < best.cost:
                    best = result

    f_centre, q_tank, coupling, gm = np.exp(best.x)
    rms_db = float(np.sqrt(np.mean(best.fun ** 2)))
    return dict(f_centre=float(f_centre), q_tank=float(q_tank), coupling=float(coupling),
                gm=float(gm)), rms_db


# cubic

def fit_cubic(input_amplitude, output_amplitude, max_compression_db=CUBIC_COMPRESSION_DB):
    """Third-order coefficient c3 of y = g (x - c3 x^3) from a single-tone sweep.

    For a tone of amplitude A the fundamental of the output is
    g A (1 - 3/4 c3 A^2), so the gain is a straight line in A^2.  Points
    compressed by more than max_compression_db below the first are left out.
    """
    amplitude = np.asarray(input_amplitude, dtype=float)
    output = np.asarray(output_amplitude, dtype=float)
    if amplitude.shape != output.shape or amplitude.ndim != 1:
        raise FitError("input and output amplitudes must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(output))):
        raise FitError("non-finite amplitude in the sweep")
    if np.any(amplitude <= 0) or np.any(output <= 0):
        raise FitError("amplitudes must be positive")
    if np.any(np.diff(amplitude) <= 0):
        raise FitError("input amplitudes do not rise from step to step")

    gain = output / amplitude
    kept = 20 * np.log10(gain / gain[0]) >= -max_compression_db
    if np.count_nonzero(kept) < 3:
        raise FitError(f"{np.count_nonzero(kept)} sweep points within {max_compression_db:g} dB "
                       "of the small-signal gain, at least 3 needed")

    slope, small_signal = np.polyfit(amplitude[kept] ** 2, gain[kept], 1)
    if not small_signal > 0:
        raise FitError(f"small-signal gain {small_signal:.4g} is not positive")
    c3 = -slope / (0.75 * small_signal)
    if c3 < 0:
        raise FitError(f"the gain expands with level (c3 = {c3:.4g} 1/V^2), which the model cannot follow")
    return float(small_signal), float(c3)


def iip3_amplitude(c3):
    """Input amplitude at which the extrapolated third-order products equal the tones."""
    return math.sqrt(4 / (3 * c3))


# noise

def noise_current_for(nf_db, source_ohm=Z0):
    """Shunt noise current at the input that gives the noise figure nf_db.

    It sits at the same node as the source's own noise current, so the
    noise factor is 1 + i^2 R / (4 k T0), whatever the input network.
    """
    factor = 10 ** (nf_db / 10)
    if not factor >= 1:
        raise FitError(f"noise figure {nf_db:.4g} dB is below 0 dB")
    return math.sqrt((factor - 1) * 4 * BOLTZMANN * T0 / source_ohm)


# whole fit

def fit(freq, s11, s21, s22, nf_db, input_amplitude, output_amplitude, band_hz):
    freq = np.asarray(freq, dtype=float)
    match = (freq >= band_hz[0]) & (freq <= band_hz[1])
    span = (freq >= FIT_HZ[0]) & (freq <= FIT_HZ[1])
    if np.count_nonzero(match) < 8 or np.count_nonzero(span) < 16:
        raise FitError(f"too few frequency points: {np.count_nonzero(match)} in the band, "
                       f"{np.count_nonzero(span)} from {FIT_HZ[0]:g} to {FIT_HZ[1]:g} Hz")

    r_in, c_in, l_in = fit_input_network(freq[match], np.asarray(s11)[match])
    r_out, c_out = fit_output_network(freq[match], np.asarray(s22)[match])
    pair, rms_db = fit_pair(freq[span], np.asarray(s21)[span], r_in, c_in, l_in, r_out, c_out)
    _, c3 = fit_cubic(input_amplitude, output_amplitude)

    parameters = Parameters(r_in=r_in, c_in=c_in, l_in=l_in, c3=c3, r_out=r_out, c_out=c_out,
                            noise_current=noise_current_for(nf_db), **pair)
    return parameters, rms_db


def _checked(freq, values, label):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.shape != values.shape or freq.ndim != 1:
        raise FitError(f"frequency and {label} must be one-dimensional and of equal length")
    if freq.size < 4:
        raise FitError(f"{freq.size} frequency points of {label}, at least 4 needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError(f"non-finite value in {label}")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise FitError(f"frequencies of {label} must be positive and rise")
    return freq, values
