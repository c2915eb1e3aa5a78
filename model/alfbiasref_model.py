"""Branch equations of alfbiasref, solved on characteristics taken from block simulations.

Branch P carries DT0 and R1A, branch N carries R1B and, through R2, the keyed bank:

    I1 = V / R1 + Idt0(V)                                   P1, from the gate line vg
    I2 = (V - Vos) / R1 + Ibank(vd)                         P2, from the same vg
    V - Vos - vd = Ibank(vd) * R2(vd, V - Vos - vd)         R2 carries the bank's current
    iout = Iout(vg)                                         each cascoded copy

with Vos = vp - vn, the amplifier's systematic offset at its operating point, and the chain law

    R(code) = R(63) + sum over the cleared bits k of (R(63 - 2^k) - R(63))

for each chain, which holds because every segment is bypassed by its own switch. R2 is read at its
own drop as well as at its node voltage.
"""
import bisect
import dataclasses
import math
import statistics
from dataclasses import dataclass

KELVIN = 273.15
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CODE_COUNT = 64
BITS = 6
FULL_CODE = CODE_COUNT - 1


class ModelError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + KELVIN)


class Table:
    """A characteristic sampled by a dc sweep, read between its samples only. Only a monotonic one
    can be inverted."""

    def __init__(self, name, x, y, logarithmic=False, monotonic=True):
        self.name = name
        self.logarithmic = logarithmic
        try:
            x = [float(value) for value in x]
            y = [float(value) for value in y]
        except (TypeError, ValueError):
            raise ModelError(f"{name}: not a list of numbers") from None
        if len(x) != len(y) or len(x) < 2:
            raise ModelError(f"{name}: {len(x)} abscissae and {len(y)} values")
        if not all(math.isfinite(value) for value in x + y):
            raise ModelError(f"{name}: non-finite sample")
        if any(later <= earlier for earlier, later in zip(x, x[1:])):
            raise ModelError(f"{name}: abscissae do not rise")
        steps = [later - earlier for earlier, later in zip(y, y[1:])]
        self.monotonic = all(step > 0 for step in steps) or all(step < 0 for step in steps)
        if monotonic and not self.monotonic:
            raise ModelError(f"{name}: not monotonic")
        if logarithmic and min(y) <= 0:
            raise ModelError(f"{name}: logarithmic table with a value at or below zero")
        self.x = x
        self.y = y
        self._fy = [math.log(value) for value in y] if logarithmic else y

    def _interpolate(self, xs, ys, value, what):
        if not xs[0] <= value <= xs[-1]:
            raise ModelError(f"{self.name}: {what} {value:.6g} outside {xs[0]:.6g} to {xs[-1]:.6g}")
        index = min(max(bisect.bisect_right(xs, value) - 1, 0), len(xs) - 2)
        share = (value - xs[index]) / (xs[index + 1] - xs[index])
        return ys[index] + share * (ys[index + 1] - ys[index])

    def at(self, value):
        result = self._interpolate(self.x, self._fy, value, "abscissa")
        return math.exp(result) if self.logarithmic else result

    def inverse(self, value):
        if not self.monotonic:
            raise ModelError(f"{self.name}: not monotonic, so it has no inverse")
        if self.logarithmic:
            if value <= 0:
                raise ModelError(f"{self.name}: inverse of {value:.6g}")
            value = math.log(value)
        xs, ys = self._fy, self.x
        if xs[0] > xs[-1]:
            xs, ys = xs[::-1], ys[::-1]
        return self._interpolate(xs, ys, value, "value")

    def contains(self, value):
        return self.x[0] <= value <= self.x[-1]


class Chain:
    """Resistance of one trim chain at any code from its law codes, each against a node voltage."""

    def __init__(self, name, law):
        self.name = name
        wanted = [FULL_CODE] + [FULL_CODE - (1 << bit) for bit in range(BITS)]
        missing = [code for code in wanted if code not in law]
        if missing:
            raise ModelError(f"{name}: no resistance at codes {missing}")
        self.law = law

    def resistance(self, code, volts):
        if not (isinstance(code, int) and 0 <= code <= FULL_CODE):
            raise ModelError(f"{self.name}: code {code!r}")
        full = self.law[FULL_CODE].at(volts)
        cleared = [bit for bit in range(BITS) if not code >> bit & 1]
        return full + sum(self.law[FULL_CODE - (1 << bit)].at(volts) - full for bit in cleared)


class DropChain:
    """A chain characterised at several drops across it. Its current, not its resistance, is read
    linearly between them, which leaves a leak into the switches' junctions exact."""

    def __init__(self, name, chains):
        self.name = name
        self.drops = sorted(chains)
        if len(self.drops) < 2:
            raise ModelError(f"{name}: {len(self.drops)} drops, at least two are needed")
        if self.drops[0] <= 0:
            raise ModelError(f"{name}: drop {self.drops[0]} at or below zero")
        self.chains = chains

    def resistance(self, code, volts, drop):
        if not self.drops[0] <= drop <= self.drops[-1]:
            raise ModelError(f"{self.name}: drop {drop:.6g} outside {self.drops[0]:.6g} to {self.drops[-1]:.6g}")
        index = min(bisect.bisect_right(self.drops, drop) - 1, len(self.drops) - 2)
        low, high = self.drops[index], self.drops[index + 1]
        share = (drop - low) / (high - low)
        below = low / self.chains[low].resistance(code, volts)
        above = high / self.chains[high].resistance(code, volts)
        return drop / (below + share * (above - below))


@dataclass
class Blocks:
    """Block characteristics at one temperature and supply."""
    temp: float
    dtmos: Table          # DT0 current against vp
    banks: dict           # bank code to the keyed bank's current against vd
    r1: Chain             # R1A and R1B against the node voltage
    r2: DropChain         # R2 against vd and its drop
    p1: Table             # P1 current against vg
    p2: Table             # P2 current against vg
    out1: Table           # output currents against vg
    out2: Table
    offset: Table         # vp - vn against P1 current

    # mismatch terms, zero in the nominal circuit
    dtmos_shift: float = 0.0      # DT0's voltage at a given current
    bank_shift: float = 0.0       # the bank's voltage at a given current
    r1a_scale: float = 1.0
    r1b_scale: float = 1.0
    r2_scale: float = 1.0
    p2_scale: float = 1.0         # P2 against P1 at one gate voltage
    out1_scale: float = 1.0       # each copy against its table
    out2_scale: float = 1.0
    offset_shift: float = 0.0     # random amplifier offset, vp - vn


@dataclass
class Point:
    current: float
    vp: float
    vn: float
    vd: float
    vg: float
    iout1: float
    iout2: float


def _residual(blocks, bank, mag, volts):
    """R2's voltage error for a trial vp, with every branch current that follows from it."""
    r1a = blocks.r1.resistance(mag, volts) * blocks.r1a_scale
    current1 = volts / r1a + blocks.dtmos.at(volts - blocks.dtmos_shift)
    gate = blocks.p1.inverse(current1)
    current2 = blocks.p2.at(gate) * blocks.p2_scale
    vn = volts - blocks.offset.at(current1) - blocks.offset_shift
    bank_current = current2 - vn / (blocks.r1.resistance(mag, vn) * blocks.r1b_scale)
    vd = blocks.banks[bank].inverse(bank_current) + blocks.bank_shift
    drop = vn - vd
    error = drop - bank_current * blocks.r2.resistance(mag, vd, drop) * blocks.r2_scale
    return error, Point(current1, volts, vn, vd, gate, blocks.out1.at(gate) * blocks.out1_scale,
                        blocks.out2.at(gate) * blocks.out2_scale)


def operating_point(blocks, bank, mag, tolerance=1e-9):
    """The operating point with the most current, found by a scan down vp and bisection."""
    if bank not in blocks.banks:
        raise ModelError(f"no bank table for code {bank!r}")
    grid = blocks.dtmos.x
    previous = None
    for volts in reversed(grid):
        try:
            error = _residual(blocks, bank, mag, volts)[0]
        except ModelError:
            previous = None
            continue
        if previous is not None and (error <= 0) != (previous[1] <= 0):
            low, high = volts, previous[0]
            low_error = error
            while high - low > tolerance:
                middle = (low + high) / 2
                middle_error = _residual(blocks, bank, mag, middle)[0]
                if (middle_error <= 0) == (low_error <= 0):
                    low, low_error = middle, middle_error
                else:
                    high = middle
            return _residual(blocks, bank, mag, (low + high) / 2)[1]
        previous = (volts, error)
    raise ModelError(f"no operating point at bank {bank}, code {mag}, {blocks.temp} C")


def disagreement_pct(model, circuit):
    """Largest relative difference of the model's currents from the circuit's, in percent."""
    if len(model) != len(circuit) or not model:
        raise ModelError(f"{len(model)} model and {len(circuit)} circuit currents")
    worst = 0.0
    for predicted, measured in zip(model, circuit):
        if not (math.isfinite(predicted) and math.isfinite(measured)) or measured <= 0:
            raise ModelError(f"cannot compare {predicted} with {measured}")
        worst = max(worst, abs(predicted / measured - 1) * 100)
    return worst


MISMATCH_TERMS = {
    # term: (field, nominal, step)
    "dtmos_dt0": ("dtmos_shift", 0.0, 1e-3),
    "dtmos_bank": ("bank_shift", 0.0, 1e-3),
    "resistor_r1a": ("r1a_scale", 1.0, 1e-2),
    "resistor_r1b": ("r1b_scale", 1.0, 1e-2),
    "resistor_r2": ("r2_scale", 1.0, 1e-2),
    "mirror_p2": ("p2_scale", 1.0, 1e-2),
    "mirror_out1": ("out1_scale", 1.0, 1e-2),
    "amplifier_offset": ("offset_shift", 0.0, 1e-3),
}


def sensitivities(blocks, bank, mag):
    """Relative change of output 1 for a unit of each mismatch term, by a central difference."""
    result = {}
    for term, (name, nominal, step) in MISMATCH_TERMS.items():
        currents = []
        for sign in (1, -1):
            shifted = dataclasses.replace(blocks, **{name: nominal + sign * step})
            currents.append(operating_point(shifted, bank, mag).iout1)
        centre = operating_point(blocks, bank, mag).iout1
        result[term] = (currents[0] - currents[1]) / (2 * step) / centre
    return result


def root_sum_square(terms):
    """Root of the sum of squares of independent terms."""
    values = list(terms)
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError("root sum square of nothing or of a non-finite term")
    return math.sqrt(sum(value * value for value in values))


def sample_sigma(values):
    """Sample standard deviation, with n - 1 degrees of freedom."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ModelError(f"sigma of {len(values)} values, or of a non-finite one")
    return statistics.stdev(values)


def instance_errors(slopes, deviations):
    """Relative output error of each instance: the sum over its terms of slope times its own deviation.

    Terms drawn from one instance keep their correlation this way, which a root sum square of
    separate sigmas would drop."""
    if not deviations:
        raise ModelError("no mismatch terms")
    missing = [term for term in deviations if term not in slopes]
    if missing:
        raise ModelError(f"no sensitivity for {missing}")
    counts = {len(values) for values in deviations.values()}
    if len(counts) != 1:
        raise ModelError(f"terms with {sorted(counts)} instances")
    count = counts.pop()
    return [sum(slopes[term] * deviations[term][index] for term in deviations) for index in range(count)]


def independent_sum(slopes, deviations):
    """Root sum square of each term's slope times its own sigma, as if no two terms were correlated."""
    return root_sum_square(slopes[term] * sample_sigma(values) for term, values in deviations.items())


def chi_square_cdf(value, freedom):
    """Chi-square distribution function, the regularised lower incomplete gamma function by its series."""
    if value <= 0:
        return 0.0
    shape, half = freedom / 2, value / 2
    term = math.exp(shape * math.log(half) - half - math.lgamma(shape + 1))
    total, index = term, 0
    while term > 1e-17 * total:
        index += 1
        term *= half / (shape + index)
        total += term
    return min(total, 1.0)


def chi_square_quantile(probability, freedom):
    """Quantile of the chi-square distribution, by bisection on its distribution function."""
    if not 0 < probability < 1 or freedom < 1:
        raise ModelError(f"chi-square quantile {probability} at {freedom} degrees of freedom")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    while high - low > 1e-10 * high:
        middle = (low + high) / 2
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bounds(sigma, samples, confidence=0.95):
    """Lower and upper confidence bounds of a sigma estimated from samples of a normal spread."""
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


def trimmed_worst(half_step, supply, copy_sigma, noise):
    """Trimmed worst case in %: half a step and the supply term in full, the random part at three sigma."""
    return half_step + supply + 3 * root_sum_square([copy_sigma, noise])
