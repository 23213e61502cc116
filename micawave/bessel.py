"""Output voltage, load current and input power of the CCDD rectifier in subthreshold, after the CCDD thesis, eq. 3.7."""

import math
import numbers
import sys

from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.special import i0e, i1e

from micawave import replica

LOG_MAX = math.log(sys.float_info.max)
QUAD_EPSREL = 1e-10
QUAD_LIMIT = 200
ROOT_XTOL = 1e-15  # of the bracket
ROOT_RTOL = 4 * sys.float_info.epsilon
SLOPE_MINIMUM_RATIO = 1e-4  # Va / VT


class ModelError(ValueError):
    """An input the subthreshold model cannot take."""


class NoSolution(ModelError):
    """A load that draws at least the largest mean current the two PMOS can deliver."""


# INPUTS

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}, not a finite number")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ModelError(f"{name} = {value:g} is not positive")
    return value


def _slope(n):
    n = _number("n", n)
    if n < 1:
        raise ModelError(f"n = {n:g} is below 1")
    return n


def _load(value):
    value = _number("load_current", value)
    if value < 0:
        raise ModelError(f"load_current = {value:g} A is negative")
    return value


def _ratio(amplitude, vt):
    x = _positive("amplitude", amplitude) / _positive("vt", vt)
    if not math.isfinite(x):
        raise ModelError(f"amplitude / vt = {amplitude:g} / {vt:g} overflows a float")
    return x


def thermal_voltage(temperature_c):
    temperature_c = _number("temperature_c", temperature_c)
    if temperature_c <= -replica.ZERO_CELSIUS:
        raise ModelError(f"temperature_c = {temperature_c:g} is not above absolute zero")
    return replica.thermal_voltage(temperature_c)


# BESSEL FUNCTIONS

def log_i0(z):
    """ln I0(z), finite for every finite z."""
    z = abs(_number("z", z))
    if z >= 1:
        return math.log(i0e(z)) + z

    # Sum I0(z) - 1 below z = 1, because ln i0e(z) + z keeps an absolute error of about eps z there,
    # which swamps the z^2 / 4 of small amplitudes.
    quarter = z * z / 4
    term = total = quarter
    k = 1
    while term > total * 2.0 ** -54:
        k += 1
        term *= quarter / (k * k)
        total += term
    return math.log1p(total)


def log_i1(z):
    """ln I1(z) for z > 0, finite for every finite z."""
    z = _positive("z", z)
    return math.log(i1e(z)) + z


# LOG-SPACE HELPERS

def _scientific(log_value):
    if log_value < LOG_MAX:
        return f"{math.exp(log_value):.10g}"
    return f"exp({log_value:.10g})"


def _headroom(load, log_source, log_share):
    """ln((capacity - load) / source) for a capacity of source exp(log_share), or NoSolution."""
    if load == 0:
        return log_share
    ratio = math.exp(min(math.log(load) - log_source - log_share, 0.0))
    if ratio >= 1:
        raise NoSolution(f"the load of {load:.10g} A reaches the capacity of "
                         f"{_scientific(log_source + log_share)} A the rectifier can deliver, "
                         f"so V_Rec has no solution")
    return log_share + math.log1p(-ratio)


def _log_sum(*logs):
    peak = max(logs)
    if peak == -math.inf:
        return -math.inf
    return peak + math.log(sum(math.exp(value - peak) for value in logs))


def _difference(log_plus, log_minus, log_scale, what, unit):
    """exp(log_scale) (exp(log_plus) - exp(log_minus)) as a float."""
    peak = max(log_plus, log_minus)
    if peak == -math.inf:
        return 0.0
    mantissa = math.exp(log_plus - peak) - math.exp(log_minus - peak)
    if mantissa == 0:
        return 0.0
    log_value = log_scale + peak + math.log(abs(mantissa))
    if log_value >= LOG_MAX:
        raise ModelError(f"the {what} of {_scientific(log_value)} {unit} overflows a float")
    return math.copysign(math.exp(log_value), mantissa)


# QUADRATURE OVER ONE PERIOD

def _log_mean(low, high, offset, slope, factor=None):
    """ln of (1/pi) times the integral from low to high of exp(offset + slope cos theta) factor(theta).

    The factor must lie in [0, 1]. The exponent is linear in cos theta, so its largest value over
    the interval is at an end, and it is taken out before integrating to avoid overflow.
    """
    if high <= low:
        return -math.inf
    peak = max(slope * math.cos(low), slope * math.cos(high))

    def integrand(theta):
        value = math.exp(slope * math.cos(theta) - peak)
        return value if factor is None else value * factor(theta)

    result = quad(integrand, low, high, epsabs=0, epsrel=QUAD_EPSREL, limit=QUAD_LIMIT, full_output=1)
    if len(result) > 3:
        reason = result[3].splitlines()[0].strip()
        raise ModelError(f"the quadrature from {low:.6g} to {high:.6g} rad did not converge ({reason})")
    area = result[0]
    if area <= 0:
        return -math.inf
    return offset + peak + math.log(area / math.pi)


def _crossing(x, r):
    """Phase where Va cos(theta) = V_Rec, the end of forward conduction."""
    if r >= x:
        return 0.0
    if r <= -x:
        return math.pi
    return math.acos(r / x)


def _forward(x, r):
    def factor(theta):
        return -math.expm1(r - x * math.cos(theta))
    return factor


def _reverse(x, r):
    def factor(theta):
        return -math.expm1(x * math.cos(theta) - r)
    return factor


def _log_currents(x, r, n):
    """ln of the mean forward and reverse currents over a period per I_s0, the CCDD thesis, eq. 3.3 and eq. 3.4."""
    crossing = _crossing(x, r)
    forward = _log_mean(0.0, crossing, 0.0, 2 * x / n, _forward(x, r))
    reverse = _log_mean(crossing, math.pi, r / n, x / n, _reverse(x, r))
    return forward, reverse


def _log_deficit(x, r, n):
    """ln of (capacity - load current) / (2 I_s0), with every term positive.

    The load current near capacity is the difference of two nearly equal numbers. The deficit is
    integrated on its own instead, so the output stays accurate up to the capacity.
    """
    crossing = _crossing(x, r)
    tail = x * (2 / n - 1)
    if crossing == math.pi:
        return r + log_i0(tail)
    return _log_sum(_log_mean(0.0, crossing, r, tail),
                    _log_mean(crossing, math.pi, 0.0, 2 * x / n),
                    _log_mean(crossing, math.pi, r / n, x / n, _reverse(x, r)))


# OUTPUT VOLTAGE

def _vrec_closed(x, load, log_source, vt):
    return vt * (_headroom(load, log_source, log_i0(2 * x)) - log_i0(x))


def vrec_printed(amplitude, load_current, i_s0, vt):
    """V_Rec of the CCDD thesis, eq. 3.7, exactly as printed.

    The printed form drops the factor 2 of eq. 3.5. It equals vrec_two_pmos with I_s0 halved, so
    vrec_printed(Va, I_load, 2 I_s0) is vrec_two_pmos(Va, I_load, I_s0). At a given output the
    quadrature of eq. 3.6 returns twice the load given to this form. Its capacity is
    I_s0 I0(2 Va / VT).
    """
    x = _ratio(amplitude, vt)
    return _vrec_closed(x, _load(load_current), math.log(_positive("i_s0", i_s0)), vt)


def vrec_two_pmos(amplitude, load_current, i_s0, vt):
    """V_Rec = VT ln[(2 I_s0 I0(2x) - I_load) / (2 I_s0 I0(x))] with x = Va / VT and n = 1.

    This is eq. 3.7 of the CCDD thesis with the factor 2 of eq. 3.5 kept, the form the quadrature
    of eq. 3.6 confirms. Its capacity is 2 I_s0 I0(2x).
    """
    x = _ratio(amplitude, vt)
    return _vrec_closed(x, _load(load_current), math.log(2 * _positive("i_s0", i_s0)), vt)


def vrec_slope(amplitude, load_current, i_s0, vt, n):
    """V_Rec with the slope factor n kept in the exponents of the CCDD thesis, eq. 3.3 and eq. 3.4.

    The load current falls monotonically with V_Rec towards the capacity 2 I_s0 I0(2x / n) as
    V_Rec goes to minus infinity.
    """
    x = _ratio(amplitude, vt)
    load = _load(load_current)
    i_s0 = _positive("i_s0", i_s0)
    n = _slope(n)
    # Refuse smaller amplitudes, because the quadrature resolves V_Rec / VT to about 1e-16 while
    # the open-circuit output falls as (Va / VT)^2.
    if x < SLOPE_MINIMUM_RATIO:
        raise ModelError(f"amplitude = {amplitude:g} V is below {SLOPE_MINIMUM_RATIO:g} VT, "
                         f"where the slope form cannot resolve V_Rec")
    log_source = math.log(2 * i_s0)
    goal = _headroom(load, log_source, log_i0(2 * x / n))

    # Whole period forward
    tail = log_i0(x * (2 / n - 1))
    if goal <= tail - x:
        return vt * (goal - tail)

    # Crossing inside the period
    def mismatch(r):
        return _log_deficit(x, r, n) - goal

    if mismatch(x) <= 0:
        raise ModelError(f"no output below Va = {amplitude:g} V carries the load of {load:.6g} A")
    return vt * brentq(mismatch, -x, x, xtol=ROOT_XTOL * x, rtol=ROOT_RTOL, maxiter=200)


def vrec_resistive(amplitude, rload, i_s0, vt, n=1.0):
    """V_Rec across a load resistance, the fixed point V = f(V / R_L) of the CCDD thesis, eq. 3.7.

    f is vrec_two_pmos for n = 1 and vrec_slope otherwise.
    """
    x = _ratio(amplitude, vt)
    rload = _positive("rload", rload)
    i_s0 = _positive("i_s0", i_s0)
    n = _slope(n)
    log_capacity = math.log(2 * i_s0) + log_i0(2 * x / n)
    if n == 1:
        v_open = vrec_two_pmos(amplitude, 0.0, i_s0, vt)
        log_shortfall = log_i0(x) - log_i0(2 * x)

        def deficit(r):
            return r + log_shortfall
    else:
        v_open = vrec_slope(amplitude, 0.0, i_s0, vt, n)
        log_full = log_i0(2 * x / n)

        def deficit(r):
            return _log_deficit(x, r, n) - log_full

    # A resistive load always has a solution in (0, V_open), so NoSolution comes from a current load alone.
    def excess(v):
        drawn = math.exp(math.log(v) - math.log(rload) - log_capacity) if v > 0 else 0.0
        return -math.expm1(deficit(v / vt)) - drawn

    if v_open <= 0 or excess(0.0) <= 0:
        raise ModelError(f"the open-circuit output at Va = {amplitude:g} V is below the resolution of a float")
    # Return V_open when R_L draws less there than the resolution of the capacity, because the root
    # lies within that resolution of V_open.
    if excess(v_open) >= 0:
        return v_open
    return brentq(excess, 0.0, v_open, xtol=ROOT_XTOL * v_open, rtol=ROOT_RTOL, maxiter=200)


# LOAD CURRENT AND INPUT POWER

def load_current(amplitude, vrec, i_s0, vt, n=1.0):
    """Mean output current of both PMOS at V_Rec, the quadrature of the CCDD thesis, eq. 3.6."""
    x = _ratio(amplitude, vt)
    r = _number("vrec", vrec) / vt
    i_s0 = _positive("i_s0", i_s0)
    n = _slope(n)
    forward, reverse = _log_currents(x, r, n)
    return _difference(forward, reverse, math.log(2 * i_s0), "load current", "A")


def input_power(amplitude, vrec, i_s0, vt, n=1.0):
    """Mean power both PMOS draw from the RF source, by quadrature over one period.

    The integrand changes sign at the crossing and at a quarter period, so each piece is
    integrated on its own with a factor in [0, 1].
    """
    x = _ratio(amplitude, vt)
    r = _number("vrec", vrec) / vt
    i_s0 = _positive("i_s0", i_s0)
    n = _slope(n)
    crossing = _crossing(x, r)
    quarter = math.pi / 2
    forward = _forward(x, r)
    reverse = _reverse(x, r)

    def weighted(factor, sign):
        return lambda theta: factor(theta) * max(sign * math.cos(theta), 0.0)

    # Forward current out, reverse current back
    plus = _log_sum(_log_mean(0.0, min(crossing, quarter), 0.0, 2 * x / n, weighted(forward, 1)),
                    _log_mean(max(crossing, quarter), math.pi, r / n, x / n, weighted(reverse, -1)))
    minus = _log_sum(_log_mean(quarter, crossing, 0.0, 2 * x / n, weighted(forward, -1)),
                     _log_mean(crossing, quarter, r / n, x / n, weighted(reverse, 1)))
    return _difference(plus, minus, math.log(2 * i_s0 * x * vt), "input power", "W")


def input_power_closed(amplitude, vrec, i_s0, vt):
    """2 I_s0 Va [I1(2x) - exp(V_Rec / VT) I1(x)], the input power of both PMOS for n = 1."""
    x = _ratio(amplitude, vt)
    r = _number("vrec", vrec) / vt
    i_s0 = _positive("i_s0", i_s0)
    return _difference(log_i1(2 * x), r + log_i1(x), math.log(2 * i_s0 * x * vt), "input power", "W")
