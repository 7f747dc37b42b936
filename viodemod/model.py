import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants, optimize, special

# Section, key and type of every entry of a parameter file
KEYS = (
    ("corner", "name", str),
    ("corner", "temperature_c", float),
    ("detector", "input_capacitance_ff", float),
    ("detector", "gate_capacitance_ff", float),
    ("detector", "slope_factor", float),
    ("detector", "early_voltage_v", float),
    ("detector", "carrier_amplitudes_mv", list),
    ("detector", "current_ratios", list),
    ("noise", "detector_noise_mv", float),
    ("noise", "comparator_noise_mv", float),
    ("noise", "comparator_offset_sigma_mv", float),
)
SIGNED = {"temperature_c"}


# GAIN LAW

def thermal_voltage(temperature_c):
    return constants.k * (temperature_c + constants.zero_Celsius) / constants.e


def gate_amplitude(amplitude, c_in, c_gate):
    """Carrier peak at each gate for a differential peak `amplitude` between rfp and rfn."""
    return amplitude / 2 * c_in / (c_in + c_gate)


def log_i0(x):
    x = np.abs(np.asarray(x, float))
    return np.log(special.i0e(x)) + x


def current_ratio(a_g, slope, exponent, u_t):
    """I / I_B = I0(a_g / (slope U_T)) ** exponent."""
    return np.exp(exponent * log_i0(np.asarray(a_g, float) / (slope * u_t)))


def sources_free(a_g, n, u_t):
    """Sources following the carrier, I0(a_g / (m_eff U_T)) with m_eff = n (1 + n)."""
    return current_ratio(a_g, n * (1 + n), 1.0, u_t)


def sources_held(a_g, n, u_t):
    """Sources held at the carrier, I0(a_g / (n U_T)) ** (1 / (1 + n))."""
    return current_ratio(a_g, n, 1 / (1 + n), u_t)


def log_slope(a_g, slope, exponent, u_t):
    """d ln(I) / d a_g = exponent I1(x) / (I0(x) slope U_T), x = a_g / (slope U_T)."""
    x = np.asarray(a_g, float) / (slope * u_t)
    return exponent * special.i1e(x) / special.i0e(x) / (slope * u_t)


def fit_law(a_g, ratios, u_t, exponent=None, start=(3.0, 0.5)):
    """Slope and exponent of the law that fit measured I / I_B at the given gate amplitudes.

    With `exponent` given, only the slope is fitted. Both are fitted in ln(I / I_B), so the
    small and the large amplitude weigh alike.
    """
    a_g = np.asarray(a_g, float)
    ratios = np.asarray(ratios, float)
    if a_g.shape != ratios.shape or a_g.ndim != 1:
        raise ValueError("one current ratio is needed for every amplitude")
    if np.any(ratios <= 1) or np.any(a_g <= 0):
        raise ValueError("every amplitude must be positive and raise the current above I_B")
    free = 1 if exponent is not None else 2
    if a_g.size < free:
        raise ValueError(f"{free} unknowns need at least {free} amplitudes")

    measured = np.log(ratios)
    if exponent is not None:
        def residual(p):
            return exponent * log_i0(a_g / (p[0] * u_t)) - measured
        result = optimize.least_squares(residual, [start[0]], bounds=([0.2], [50.0]))
        slope = result.x[0]
    else:
        def residual(p):
            return p[1] * log_i0(a_g / (p[0] * u_t)) - measured
        result = optimize.least_squares(residual, start, bounds=([0.2, 0.05], [50.0, 1.0]),
                                        x_scale=[1.0, 0.1], xtol=1e-12, ftol=1e-12)
        slope, exponent = result.x
    if not result.success:
        raise ValueError(f"the law did not fit: {result.message}")

    # A fit that stops at a bound, or leaves more than 1% of ln(I / I_B), has not fitted
    # the run, so it is refused.
    if np.any(result.active_mask != 0):
        raise ValueError(f"the law's fit stops at a bound (slope {slope:.3g}, exponent {exponent:.3g})")
    if np.max(np.abs(result.fun)) > 0.01 * np.max(np.abs(measured)):
        raise ValueError(f"the law leaves {np.max(np.abs(result.fun)):.3g} of ln(I / I_B) unfitted")
    return float(slope), float(exponent)


# EYE AND NOISE

def eye(a_g, mi, early_voltage, slope, exponent, u_t):
    """Difference between symbols at the comparator input, V_A x d ln(I)/d a_g x a_g x 2 MI."""
    return early_voltage * log_slope(a_g, slope, exponent, u_t) * a_g * 2 * mi


def input_noise(detector_noise, comparator_noise):
    """Noise at the decision: v(venv, vavg) from .noise and the comparator's own, in quadrature."""
    return math.hypot(detector_noise, comparator_noise)


# BIT-ERROR RATE

def q_function(x):
    return 0.5 * special.erfc(np.asarray(x, float) / math.sqrt(2))


def bit_error_rate(eye_height, offset, sigma):
    """Balanced data; `offset` adds to vavg - venv at the decision, so it favours a 1."""
    half = eye_height / 2
    return float((q_function((half + offset) / sigma) + q_function((half - offset) / sigma)) / 2)


def mean_bit_error_rate(eye_height, offset_sigma, sigma):
    """Rate averaged over chips whose offset is Gaussian, Q(eye / 2 / sqrt(sigma^2 + offset_sigma^2))."""
    return float(q_function(eye_height / 2 / math.hypot(sigma, offset_sigma)))


def simulated_errors(eye_height, offset, sigma, bits, seed, chunk=1 << 20):
    """Errors in a record of random bits with Gaussian noise at every decision."""
    generator = np.random.default_rng(seed)
    errors = 0
    remaining = int(bits)
    while remaining > 0:
        size = min(chunk, remaining)
        data = generator.integers(0, 2, size)
        level = np.where(data == 1, eye_height / 2, -eye_height / 2) + offset
        decided = level + generator.normal(0.0, sigma, size) > 0
        errors += int(np.count_nonzero(decided != (data == 1)))
        remaining -= size
    return errors


def error_band(rate, bits, width=5.0):
    """Range of error counts within `width` binomial sigmas of bits x rate."""
    mean = rate * bits
    spread = width * math.sqrt(bits * rate * (1 - rate))
    return max(0.0, mean - spread), mean + spread


# PARAMETERS

def _number(path, section, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: [{section}] {key} is not a finite number ({value!r})")
    if key not in SIGNED and value <= 0:
        raise ValueError(f"{path}: [{section}] {key} must be positive ({value!r})")
    return float(value)


def read_parameters(path):
    """Every key of a model parameter file (TOML), checked; none has a default."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such model parameter file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable TOML ({error})") from None

    values = {}
    for section, key, kind in KEYS:
        if not isinstance(table.get(section), dict) or key not in table[section]:
            raise KeyError(f"{path}: no [{section}] {key}")
        value = table[section][key]
        if kind is str:
            if not isinstance(value, str) or not value:
                raise ValueError(f"{path}: [{section}] {key} is not a name ({value!r})")
        elif kind is list:
            if not isinstance(value, list) or not value:
                raise ValueError(f"{path}: [{section}] {key} is not a list of numbers ({value!r})")
            value = [_number(path, section, key, item) for item in value]
        else:
            value = _number(path, section, key, value)
        values[key] = value

    if len(values["carrier_amplitudes_mv"]) != len(values["current_ratios"]):
        raise ValueError(f"{path}: [detector] current_ratios needs one value for every carrier amplitude")
    return values


# MODEL

@dataclass(frozen=True)
class Model:
    corner: str
    u_t: float
    c_in: float
    c_gate: float
    n: float
    early_voltage: float
    slope: float
    exponent: float
    detector_noise: float
    comparator_noise: float
    offset_sigma: float

    @classmethod
    def from_file(cls, path, exponent=None):
        """Model of one corner, its law fitted to the detector run that the file records."""
        values = read_parameters(path)
        u_t = thermal_voltage(values["temperature_c"])
        c_in = values["input_capacitance_ff"] * 1e-15
        c_gate = values["gate_capacitance_ff"] * 1e-15
        a_g = gate_amplitude(np.array(values["carrier_amplitudes_mv"]) * 1e-3, c_in, c_gate)
        try:
            slope, exponent = fit_law(a_g, values["current_ratios"], u_t, exponent)
        except ValueError as error:
            raise ValueError(f"{path}: [detector] current_ratios: {error}") from None
        return cls(values["name"], u_t, c_in, c_gate, values["slope_factor"],
                   values["early_voltage_v"], slope, exponent,
                   values["detector_noise_mv"] * 1e-3, values["comparator_noise_mv"] * 1e-3,
                   values["comparator_offset_sigma_mv"] * 1e-3)

    def gate_amplitude(self, amplitude):
        return gate_amplitude(amplitude, self.c_in, self.c_gate)

    def current_ratio(self, amplitude):
        return current_ratio(self.gate_amplitude(amplitude), self.slope, self.exponent, self.u_t)

    def bounds(self, amplitude):
        """I / I_B with the sources held and with them free, the two ends of the law."""
        a_g = self.gate_amplitude(amplitude)
        return sources_held(a_g, self.n, self.u_t), sources_free(a_g, self.n, self.u_t)

    def eye(self, amplitude, mi):
        return eye(self.gate_amplitude(amplitude), mi, self.early_voltage, self.slope,
                   self.exponent, self.u_t)

    def gain_per_pct(self, amplitude):
        return self.eye(amplitude, 0.01)

    @property
    def sigma(self):
        return input_noise(self.detector_noise, self.comparator_noise)

    def bit_error_rate(self, amplitude, mi, offset=0.0):
        return bit_error_rate(self.eye(amplitude, mi), offset, self.sigma)

    def mean_bit_error_rate(self, amplitude, mi):
        return mean_bit_error_rate(self.eye(amplitude, mi), self.offset_sigma, self.sigma)
