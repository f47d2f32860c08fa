"""Fitting the asalna_lna model: rational admittances, the cubic term and the input-referred noise.

Each admittance is fitted on its own by scikit-rf's vector fitting, from few poles up, until
it meets the fit tolerance. The result must fit the module's sections (four real poles and
six complex pairs a transfer), have stable poles, and keep a non-negative real part at the
ports wherever the transistors' has one; a small negative dip is lifted by a shunt conductance,
and a larger one, which the fits show only far above the sweep, is removed by fitting the
residues again on the same poles with the real part held non-negative.
"""

import warnings
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize, nnls
from skrf import Frequency, Network
from skrf.vectorFitting import VectorFitting

from .errors import MeasError

W0 = 2 * np.pi * 1e9
REAL_SLOTS = 4
PAIR_SLOTS = 6
# orders tried, (real, complex pairs), smallest first
ORDERS = ((0, 2), (1, 2), (1, 3), (2, 3), (2, 4), (1, 5), (2, 5), (3, 5), (4, 5), (2, 6), (4, 6))
# fit error, rms over the sweep against the largest value
TOLERANCE = 2e-3
# passivity is checked up to this frequency
PASSIVE_CHECK_HZ = 300e9
# a dip below zero conductance of at most this share of the port's admittance is lifted
LIFT_LIMIT = 0.02
# where the real part is checked, and the share of the port's admittance that a refit keeps above zero there
PASSIVE_GRID = np.concatenate([[1e3], np.geomspace(1e6, PASSIVE_CHECK_HZ, 4000)])
MARGIN = 1e-6


@dataclass
class Rational:
    """y(s) = d + c s + sum r/(s/W0 - a) + sum 2 Re{ r/(s/W0 - p) }, poles normalised to W0."""

    d: float = 0.0
    c: float = 0.0
    real_poles: list = field(default_factory=list)
    real_residues: list = field(default_factory=list)
    pair_poles: list = field(default_factory=list)
    pair_residues: list = field(default_factory=list)
    error: float = 0.0
    lifted: float = 0.0

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        sn = s / W0
        value = self.d + self.c * s + 0j * sn
        for pole, residue in zip(self.real_poles, self.real_residues):
            value = value + residue / (sn - pole)
        for pole, residue in zip(self.pair_poles, self.pair_residues):
            value = value + residue / (sn - pole) + np.conj(residue) / (sn - np.conj(pole))
        return value

    def parameters(self, name, proportional):
        """The module's parameters for this transfer, inert sections included."""
        values = {f"{name}_d": self.d}
        if proportional:
            values[f"{name}_c"] = self.c
        for slot in range(REAL_SLOTS):
            used = slot < len(self.real_poles)
            values[f"{name}_a{slot + 1}"] = self.real_poles[slot].real if used else -1.0
            values[f"{name}_r{slot + 1}"] = self.real_residues[slot].real if used else 0.0
        for slot in range(PAIR_SLOTS):
            used = slot < len(self.pair_poles)
            pole = self.pair_poles[slot] if used else complex(-1.0, 1.0)
            residue = self.pair_residues[slot] if used else 0j
            values[f"{name}_s{slot + 1}"] = pole.real
            values[f"{name}_w{slot + 1}"] = pole.imag
            values[f"{name}_rr{slot + 1}"] = residue.real
            values[f"{name}_ri{slot + 1}"] = residue.imag
        return values


def check_sweep(frequency, values, what):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 20:
        raise MeasError(f"{what}: {len(np.atleast_1d(frequency))} frequency points, at least 20 needed")
    if values.shape != frequency.shape:
        raise MeasError(f"{what}: {values.size} values for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasError(f"{what}: the sweep holds a NaN or infinite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasError(f"{what}: frequencies must be positive and rising")
    if not np.any(np.abs(values) > 0):
        raise MeasError(f"{what}: the response is zero everywhere")
    return frequency, values


def vector_fit(frequency, values, n_real, n_pairs, proportional):
    network = Network(frequency=Frequency.from_f(frequency, unit="Hz"), s=values.reshape(-1, 1, 1), z0=50)
    fitter = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(
            n_poles_real=n_real, n_poles_cmplx=n_pairs, fit_constant=True, fit_proportional=proportional
        )
    poles = np.asarray(fitter.poles) / W0
    residues = np.asarray(fitter.residues)[0] / W0
    real = np.abs(poles.imag) == 0
    rational = Rational(
        d=float(np.real(fitter.constant_coeff[0])),
        c=float(np.real(fitter.proportional_coeff[0])) if proportional else 0.0,
        real_poles=list(poles[real].real),
        real_residues=list(residues[real].real),
        pair_poles=list(poles[~real]),
        pair_residues=list(residues[~real]),
    )
    rational.error = float(np.sqrt(np.mean(np.abs(rational(frequency) - values) ** 2)) / np.abs(values).max())
    return rational


def fit_rational(frequency, values, what, proportional=False, port=False):
    """Fit one transfer with the fewest poles that meet the tolerance.

    port=True also asks that its real part stay non-negative from DC to PASSIVE_CHECK_HZ, as
    the transistors' does in the sweep; an order whose fit dips below is passed over, and a
    dip of at most LIFT_LIMIT of the port's largest admittance is lifted by a shunt conductance.
    Where every fit within the tolerance dips further, each is refitted passive on its own poles
    (passive_refit), and the refit closest to the sweep is kept if it is within the tolerance.
    """
    frequency, values = check_sweep(frequency, values, what)
    if port and values.real.min() < 0:
        raise MeasError(f"{what}: the transistors' port conductance is negative, so the port is not passive")
    best = None
    dipping = []
    for n_real, n_pairs in ORDERS:
        rational = vector_fit(frequency, values, n_real, n_pairs, proportional)
        if len(rational.real_poles) > REAL_SLOTS or len(rational.pair_poles) > PAIR_SLOTS:
            continue
        poles = np.concatenate([np.asarray(rational.real_poles, dtype=complex), np.asarray(rational.pair_poles)])
        if np.any(poles.real >= 0):
            continue
        if best is None or rational.error < best.error:
            best = rational
        if rational.error > TOLERANCE:
            continue
        if not port:
            return rational
        dip = port_dip(rational)
        if -dip <= LIFT_LIMIT * np.abs(values).max():
            if dip < 0:
                rational.d -= dip
                rational.lifted = -dip
            return rational
        dipping.append(rational)
    if best is None:
        raise MeasError(f"{what}: no stable fit fits the module's {REAL_SLOTS} real and {PAIR_SLOTS} complex sections")
    if best.error > TOLERANCE:
        raise MeasError(f"{what}: best fit is {best.error:.3g} off, the tolerance is {TOLERANCE:g}")
    # every fit within the tolerance dips: each one's poles refitted passive, the closest kept
    refits = [refit for rational in dipping if (refit := passive_refit(rational, frequency, values, proportional))]
    refits = [refit for refit in refits if refit.error <= TOLERANCE]
    if refits:
        return min(refits, key=lambda refit: refit.error)
    raise MeasError(f"{what}: every fit within the tolerance dips below zero conductance by more than {LIFT_LIMIT:.0%}")


def passive_refit(rational, frequency, values, proportional):
    """The same poles with d, c and the residues fitted again to the sweep by least squares, with
    the real part held non-negative from DC to PASSIVE_CHECK_HZ and at infinite frequency; None
    where the solver finds no such fit. A fit whose real part dips only far above the sweep (the
    transistors' is known to 30 GHz) keeps its poles and gives up a little in-band error."""
    def basis(f):
        sn = 2j * np.pi * np.asarray(f, dtype=float) / W0
        columns = [np.ones_like(sn)]
        if proportional:
            columns.append(sn * W0)
        columns += [1 / (sn - pole) for pole in rational.real_poles]
        for pole in rational.pair_poles:
            columns += [1 / (sn - pole) + 1 / (sn - np.conj(pole)), 1j / (sn - pole) - 1j / (sn - np.conj(pole))]
        return np.stack(columns, axis=1)

    fitted = basis(frequency)
    scale = np.abs(fitted).max(axis=0)
    fitted = fitted / scale
    rows = np.concatenate([fitted.real, fitted.imag])
    target = np.concatenate([values.real, values.imag])
    bound = basis(PASSIVE_GRID).real / scale
    x0 = np.linalg.lstsq(rows, target, rcond=None)[0]
    size = np.abs(target).max()
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        found = minimize(lambda x: np.sum((rows @ x - target) ** 2) / size**2, x0,
                         jac=lambda x: 2 * rows.T @ (rows @ x - target) / size**2,
                         constraints=[{"type": "ineq", "fun": lambda x: bound @ x / size - MARGIN, "jac": lambda x: bound / size},
                                      {"type": "ineq", "fun": lambda x: np.array([x[0] / size]),
                                       "jac": lambda x: np.eye(len(x))[:1] / size}],
                         method="SLSQP", options={"maxiter": 500, "ftol": 1e-14})
    x = found.x / scale
    passive = Rational(d=float(x[0]), real_poles=list(rational.real_poles), pair_poles=list(rational.pair_poles))
    k = 1
    if proportional:
        passive.c = float(x[1])
        k = 2
    passive.real_residues = [float(value) for value in x[k:k + len(rational.real_poles)]]
    k += len(rational.real_poles)
    passive.pair_residues = [complex(x[k + 2 * i], x[k + 2 * i + 1]) for i in range(len(rational.pair_poles))]
    if not found.success or port_dip(passive) < 0:
        return None
    passive.error = float(np.sqrt(np.mean(np.abs(passive(frequency) - values) ** 2)) / np.abs(values).max())
    return passive


def port_dip(rational):
    """Least real part from DC to PASSIVE_CHECK_HZ, and at infinite frequency, where it tends to d."""
    return float(min(rational(PASSIVE_GRID).real.min(), rational.d))


def cubic_term(amplitudes, fundamental, product):
    """a3 of u = v (1 + a3 v^2) from two-tone runs at two levels below compression.

    amplitudes are each level's peak voltage a tone at the model's input node, fundamental and
    product the output phasors of the lower tone and of 2 f1 - f2. For a cubic with a tone of
    amplitude A the product over the fundamental is 3/4 |a3| A^2 / (1 + 9/4 a3 A^2). The
    highest level gives a3; the lower one must show the product's slope of 3 to within 1 dB,
    and the sign follows the fundamental's gain from the lower level to the higher.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamental = np.asarray(fundamental, dtype=complex)
    product = np.asarray(product, dtype=complex)
    if not (len(amplitudes) == len(fundamental) == len(product) >= 2):
        raise MeasError("cubic term: two or more levels with a fundamental and a product each are needed")
    if not (np.all(amplitudes > 0) and np.all(np.diff(amplitudes) > 0)):
        raise MeasError("cubic term: the levels must be positive and rising")
    if not (np.all(np.abs(fundamental) > 0) and np.all(np.abs(product) > 0)):
        raise MeasError("cubic term: a fundamental or a product is zero")
    ratio = np.abs(product) / np.abs(fundamental)
    step = 20 * np.log10(ratio[-1] / ratio[0]) - 40 * np.log10(amplitudes[-1] / amplitudes[0])
    if abs(step) > 1.0:
        raise MeasError(f"cubic term: the product's slope is {step:+.2f} dB off a cube over the levels")
    gain = np.abs(fundamental) / amplitudes
    sign = 1.0 if gain[-1] > gain[0] else -1.0
    amplitude = amplitudes[-1]
    # r = 3/4 |a| A^2 / (1 + sign 9/4 |a| A^2), solved for |a|
    return sign * ratio[-1] / (amplitude**2 * (0.75 - sign * 2.25 * ratio[-1]))


@dataclass
class Noise:
    """S(Rs, f) = en_w + en_f x^2 + en_l / (x^2 + 0.01) + in_w (Rs + rcor)^2, x = f/1 GHz, V^2/Hz."""

    en_w: float
    en_f: float
    en_l: float
    in_w: float
    rcor: float

    def __call__(self, rs, frequency):
        x = np.asarray(frequency) / 1e9
        return self.en_w + self.en_f * x**2 + self.en_l / (x**2 + 0.01) + self.in_w * (rs + self.rcor) ** 2

    def parameters(self):
        return {"en_w": self.en_w, "en_f": self.en_f, "en_l": self.en_l, "in_w": self.in_w, "rcor": self.rcor}


def fit_noise(frequency, spectra):
    """Fit the noise sources to the amplifier's source-referred noise at several source resistances.

    spectra maps a source resistance to its noise density in V^2/Hz, less the source's own. For
    each correlation resistance on a grid, the densities are fitted by non-negative least squares
    (relative error), and the grid point with the least residual is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(spectra) < 3:
        raise MeasError(f"noise fit: {len(spectra)} source resistances, three are needed")
    points = []
    for rs, spectrum in sorted(spectra.items()):
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != frequency.shape or not np.all(np.isfinite(spectrum)):
            raise MeasError(f"noise fit: the {rs:g} ohm spectrum does not match the frequencies")
        if spectrum.min() <= 0:
            raise MeasError(f"noise fit: the {rs:g} ohm spectrum is not positive")
        points += [(rs, f, value) for f, value in zip(frequency, spectrum)]
    rs, f, value = (np.array(column) for column in zip(*points))
    x = f / 1e9
    best = None
    for rcor in np.linspace(-200.0, 200.0, 801):
        columns = np.stack([np.ones_like(x), x**2, 1 / (x**2 + 0.01), (rs + rcor) ** 2], axis=1) / value[:, None]
        solution, residual = nnls(columns, np.ones_like(value))
        if best is None or residual < best[0]:
            best = (residual, rcor, solution)
    _, rcor, (en_w, en_f, en_l, in_w) = best
    if in_w <= 0:
        raise MeasError("noise fit: no noise current found (the spectra do not grow with Rs)")
    return Noise(en_w=en_w, en_f=en_f, en_l=en_l, in_w=in_w, rcor=rcor)


def model_card(name, module, y11, y21, y22, a3, noise):
    """The .model line, one parameter a continuation line."""
    values = {}
    values.update(y11.parameters("y11", proportional=True))
    values.update(y21.parameters("y21", proportional=False))
    values.update(y22.parameters("y22", proportional=True))
    values["a3"] = a3
    values.update(noise.parameters())
    for key, value in values.items():
        if not np.isfinite(value):
            raise MeasError(f"model card: {key} is not finite")
    lines = [f".model {name} {module}"]
    lines += [f"+ {key}={value:.12g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
