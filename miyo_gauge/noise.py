"""Voltage-clamp noise and stability model."""

import math
from dataclasses import dataclass
from functools import lru_cache

import sympy
from scipy import integrate, optimize

Q = 1.602176634e-19
K = 1.380649e-23


class NoiseError(ValueError):
    """A model input that cannot be used, with the quantity named."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise NoiseError(f"{name}: expected a number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name}: must be positive and finite, got {value!r}")
    return value


def _not_negative(name, value):
    value = _finite(name, value)
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"{name}: must not be negative, got {value!r}")
    return value


def _band(low, high):
    low = _not_negative("lower frequency", low)
    high = _positive("upper frequency", high)
    if high <= low:
        raise NoiseError(f"upper frequency {high:g} Hz must lie above the lower frequency {low:g} Hz")
    return low, high


@lru_cache(maxsize=1)
def _closed_form():
    frequency, low, high = sympy.symbols("f f_1 f_2", positive=True)
    floor, white, flicker = sympy.symbols("a b c", nonnegative=True)

    # floor is 2q(I_servo + I_gate) + 4kT/R_F, white and flicker carry (2 pi sum C)^2
    spectrum = floor + white * frequency**2 + flicker * frequency
    area = sympy.integrate(spectrum, (frequency, low, high))
    return sympy.lambdify((floor, white, flicker, low, high), area, "math")


@dataclass(frozen=True)
class ClampNoise:
    """Input-referred current noise of a voltage clamp, in SI units.

    S_in(f) = 2q(I_servo + I_gate) + 4kT/R_F + (2 pi f sum_C)^2 (v_n^2 + A_v/f), after
    Noise Optimization for High-Bandwidth Ion Channel Recordings, section 2.6.4. R_F is
    the servo's equivalent resistance 1/G_p where the feedback is capacitive.
    """

    sum_capacitance: float
    voltage_noise: float
    flicker: float = 0.0
    servo_current: float = 0.0
    gate_current: float = 0.0
    feedback_resistance: float = math.inf
    temperature: float = 300.0

    def __post_init__(self):
        _not_negative("sum_capacitance", self.sum_capacitance)
        _not_negative("voltage_noise", self.voltage_noise)
        _not_negative("flicker", self.flicker)
        _not_negative("servo_current", self.servo_current)
        _not_negative("gate_current", self.gate_current)
        resistance = _finite("feedback_resistance", self.feedback_resistance)
        if resistance <= 0:
            raise NoiseError(f"feedback_resistance: must be positive, got {resistance!r}")
        _positive("temperature", self.temperature)

    # terms, each in A^2/Hz
    def shot(self):
        return 2 * Q * (self.servo_current + self.gate_current)

    def thermal(self):
        return 4 * K * self.temperature / self.feedback_resistance

    def capacitive(self, frequency):
        frequency = _positive("frequency", frequency)
        return (2 * math.pi * frequency * self.sum_capacitance) ** 2 * (self.voltage_noise**2 + self.flicker / frequency)

    def terms(self, frequency):
        return {"shot": self.shot(), "thermal": self.thermal(), "capacitive": self.capacitive(frequency)}

    def spectrum(self, frequency):
        return sum(self.terms(frequency).values())

    def density(self, frequency):
        """Current noise density in A/rtHz."""
        return math.sqrt(self.spectrum(frequency))

    def dominant(self, frequency):
        """The term that is largest at a frequency."""
        return greatest(self.terms(frequency))

    # integrated noise
    def _coefficients(self):
        scale = (2 * math.pi * self.sum_capacitance) ** 2
        return self.shot() + self.thermal(), scale * self.voltage_noise**2, scale * self.flicker

    def integrated(self, low, high):
        """Noise power between two frequencies in A^2, in closed form."""
        low, high = _band(low, high)
        return float(_closed_form()(*self._coefficients(), low, high))

    def integrated_numeric(self, low, high):
        """The same power by numerical integration of the spectrum."""
        low, high = _band(low, high)

        # integrate the terms themselves, so that the coefficients of the closed form are checked too
        area, _ = integrate.quad(self.spectrum, low, high, epsabs=0, epsrel=1e-10, limit=200)
        return area

    def rms(self, low, high):
        return math.sqrt(self.integrated(low, high))


def _pick(values, choose):
    if not values:
        raise NoiseError("no values to compare")
    for key, value in values.items():
        _finite(key, value)
    return choose(values, key=values.get)


def greatest(values):
    """The key of the largest value."""
    return _pick(values, max)


def least(values):
    """The key of the smallest value."""
    return _pick(values, min)


# stability

def feedback_corner(feedback_resistance, feedback_capacitance):
    """f_c = 1/(2 pi R_F C_F), where the feedback turns from resistive to capacitive.

    In the preamplifier this is the servo's corner, a few hundred hertz, and not the
    signal bandwidth.
    """
    resistance = _positive("feedback_resistance", feedback_resistance)
    capacitance = _positive("feedback_capacitance", feedback_capacitance)
    return 1 / (2 * math.pi * resistance * capacitance)


def stability_bound(gain_bandwidth, feedback_resistance, sum_capacitance):
    """The highest f_c that keeps the resistive loop stable, sqrt(GBW / (2 pi R_F sum_C)).

    After Noise Optimization for High-Bandwidth Ion Channel Recordings, section 2.6.2. It
    bounds the servo's corner, not the loop crossover.
    """
    gbw = _positive("gain_bandwidth", gain_bandwidth)
    resistance = _positive("feedback_resistance", feedback_resistance)
    capacitance = _positive("sum_capacitance", sum_capacitance)
    return math.sqrt(gbw / (2 * math.pi * resistance * capacitance))


def servo_corner_stable(gain_bandwidth, feedback_resistance, feedback_capacitance, sum_capacitance):
    """True where f_c lies at or below the stability bound."""
    corner = feedback_corner(feedback_resistance, feedback_capacitance)
    return corner <= stability_bound(gain_bandwidth, feedback_resistance, sum_capacitance)


def feedback_factor(feedback_capacitance, sum_capacitance):
    feedback = _positive("feedback_capacitance", feedback_capacitance)
    total = _positive("sum_capacitance", sum_capacitance)
    if feedback > total:
        raise NoiseError(f"feedback_capacitance {feedback:g} F exceeds sum_capacitance {total:g} F, which includes it")
    return feedback / total


def loop_crossover(gain_bandwidth, feedback_capacitance, sum_capacitance):
    """The loop crossover beta * GBW with beta = C_F / sum_C, above which C_F no longer sets the gain.

    This is the frequency that the bw and pm rows depend on, well above the servo's f_c.
    """
    return feedback_factor(feedback_capacitance, sum_capacitance) * _positive("gain_bandwidth", gain_bandwidth)


# noise-limited bandwidths, Noise Optimization for High-Bandwidth Ion Channel Recordings, section 2.6.4

def _signal(step, snr):
    return _positive("step", step) / _positive("snr", snr)


def bandwidth_flicker(step, snr, current_flicker, lowest_frequency):
    """Where S_n = A_I/f dominates: A_I ln(B/f_min) = (dI/SNR)^2, so B = f_min exp((dI/SNR)^2 / A_I).

    The exponent is taken positive from equation 2.13, because the bandwidth lies above f_min.
    """
    signal = _signal(step, snr)
    coefficient = _positive("current_flicker", current_flicker)
    return _positive("lowest_frequency", lowest_frequency) * math.exp(signal**2 / coefficient)


def bandwidth_thermal(step, snr, resistance, temperature=300.0):
    return _signal(step, snr) ** 2 * _positive("resistance", resistance) / (4 * K * _positive("temperature", temperature))


def bandwidth_shot(step, snr, bias_current):
    return _signal(step, snr) ** 2 / (2 * Q * _positive("bias_current", bias_current))


def bandwidth_dielectric(step, snr, lossy_capacitance, loss_tangent, temperature=300.0):
    spread = 4 * math.pi * K * _positive("temperature", temperature) * _positive("lossy_capacitance", lossy_capacitance)
    return _signal(step, snr) / math.sqrt(spread * _positive("loss_tangent", loss_tangent))


def bandwidth_capacitive_flicker(step, snr, voltage_flicker, sum_capacitance):
    root = math.sqrt(2 * _positive("voltage_flicker", voltage_flicker))
    return _signal(step, snr) / (root * math.pi * _positive("sum_capacitance", sum_capacitance))


def bandwidth_capacitive_white(step, snr, voltage_noise, sum_capacitance):
    scale = 2 * math.pi * _positive("sum_capacitance", sum_capacitance) * _positive("voltage_noise", voltage_noise)
    return (_signal(step, snr) * math.sqrt(3) / scale) ** (2 / 3)


def bandwidth_numeric(spectrum, step, snr, lowest_frequency=0.0, highest_frequency=1e12):
    """The bandwidth where the integrated noise of any spectrum reaches (dI/SNR)^2, by root finding."""
    target = _signal(step, snr) ** 2
    low, high = _band(lowest_frequency, highest_frequency)

    def excess(bandwidth):
        area, _ = integrate.quad(spectrum, low, bandwidth, epsabs=0, epsrel=1e-12, limit=400)
        return area - target

    if excess(high) < 0:
        raise NoiseError(f"the noise stays under the target up to {high:g} Hz")
    return optimize.brentq(excess, low * (1 + 1e-12) + 1e-12, high, xtol=1e-12, rtol=1e-12, maxiter=200)


# pulse error

ROUNDING = 1e-9

# the pulse bench reads the step this long after the pulse ends
READ_DELAY = 2e-6


def pulse_droop(duration, time_constant, read_delay):
    """Share lost by a current pulse of the given length through a servo of time constant C_F/G_p, at the
    read time after the pulse's end, 1 - (tau/T)(1 - exp(-T/tau)) exp(-t_read/tau)."""
    duration = _positive("duration", duration)
    tau = _positive("time_constant", time_constant)
    delay = _not_negative("read_delay", read_delay)
    return 1 - (tau / duration) * (1 - math.exp(-duration / tau)) * math.exp(-delay / tau)


def gain_error(dc_gain_db, beta):
    """Closed-loop error 1/(1 + A beta) of a finite OTA gain."""
    gain = 10 ** (_finite("dc_gain_db", dc_gain_db) / 20)
    return 1 / (1 + gain * _positive("beta", beta))


def wiring_error(wiring_capacitance, feedback_capacitance):
    """Share added by the wiring beside C_F, from in to fb and out."""
    return _not_negative("wiring_capacitance", wiring_capacitance) / _positive("feedback_capacitance", feedback_capacitance)


def pulse_budget(duration, time_constant, dc_gain_db, beta, wiring_capacitance, feedback_capacitance, shares, limit,
                 read_delay=READ_DELAY):
    """Each error of the pulse row against its share at the bench's read time, and their sum against the row's
    limit (fractions)."""
    errors = {
        "droop": pulse_droop(duration, time_constant, read_delay),
        "gain": gain_error(dc_gain_db, beta),
        "wiring": wiring_error(wiring_capacitance, feedback_capacitance),
    }
    for name in errors:
        if name not in shares:
            raise NoiseError(f"shares.{name}: missing")
        _positive(f"shares.{name}", shares[name])
    limit = _positive("limit", limit)
    if sum(shares.values()) > limit:
        raise NoiseError(f"the shares add up to {sum(shares.values()):.4%}, above the limit of {limit:.4%}")
    total = sum(errors.values())

    # allow for rounding only, so that 0.75 fF on 0.15 pF meets a share of 0.5 %
    failing = [name for name, error in errors.items() if error > shares[name] * (1 + ROUNDING)]
    return {"errors": errors, "total": total, "failing": failing, "met": not failing and total <= limit * (1 + ROUNDING)}


# the reference design, Noise Optimization for High-Bandwidth Ion Channel Recordings, section 3.7

REFERENCE = {"voltage_noise": 5.1e-9, "sum_capacitance": 1.2e-12, "bandwidth": 1e6, "floor": 10e-15, "measured": 24e-12}


def reference():
    """Capacitive and total rms noise of the reference design from 0 Hz to its bandwidth."""
    capacitive = ClampNoise(REFERENCE["sum_capacitance"], REFERENCE["voltage_noise"])
    bandwidth = REFERENCE["bandwidth"]
    capacitive_rms = capacitive.rms(0.0, bandwidth)
    total_rms = math.sqrt(capacitive_rms**2 + REFERENCE["floor"] ** 2 * bandwidth)
    return {"capacitive": capacitive_rms, "total": total_rms, "measured": REFERENCE["measured"]}


def reference_report():
    figures = reference()
    lines = [
        "Reference design of Noise Optimization for High-Bandwidth Ion Channel Recordings, section 3.7:",
        f"  v_n = {REFERENCE['voltage_noise'] * 1e9:.1f} nV/rtHz, sum C = {REFERENCE['sum_capacitance'] * 1e12:.1f} pF, "
        f"B = {REFERENCE['bandwidth'] / 1e6:g} MHz, white floor {REFERENCE['floor'] * 1e15:.0f} fA/rtHz",
        f"  capacitive part alone  {figures['capacitive'] * 1e12:5.1f} pA rms",
        f"  with the white floor   {figures['total'] * 1e12:5.1f} pA rms",
        f"  measured               {figures['measured'] * 1e12:5.0f} pA rms",
        "This is a comparison only. It gates nothing.",
    ]
    return "\n".join(lines)
