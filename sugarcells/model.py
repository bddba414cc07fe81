"""Reference model of the negative beta-map converter.

The ideal map and its bound follow eqs. (4), (6) and (9) of "Circuit Implementation of an
A/D Converter Based on the Negative beta-Map with a Discrete-Time Integrator". The
differential integrator is modelled twice: in volts, by charge conservation on both
summing nodes with the left plates driven as the voltage-mapping table says, and in
domain units, as the map with a common gain factor g that the error budget and the
decoders work with. The state is centred on the middle of the domain, Vod = Vr (x - 3/2),
so the map in u = x - 3/2 reads u(n+1) = -(5/3) u(n) + 2 b(n) - 1. The two models agree
exactly for matched halves, and to second order in the mismatch between the halves.
"""

import math
from dataclasses import dataclass, field

import numpy as np

S = 3.0
BETA = 5 / 3
LENGTH = 13
THETAS = (1.2, 1.5, 1.8)

# decode_error limit, as a fraction of the domain [0, s]
DECODE_LIMIT = 2.0 ** -8

GROUPS = ("ck", "cf0", "cf1", "cs")
HALVES = ("P", "N")

# each group against Ci, eq. (16) with s = 3 and beta = 5/3
NOMINAL_RATIOS = {"ck": 8 / 3, "cf0": 2.0, "cf1": 3.0, "cs": 1.0}

# the middle of the domain, where Vod = 0
MIDDLE = S / 2


class ModelError(ValueError):
    """A model input outside what the map is defined for."""


# argument checks

def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, got {value!r}")
    return value


def check_beta(beta, name="beta"):
    beta = _finite(name, beta)
    if not 1 < beta < 2:
        raise ModelError(f"{name} {beta} is outside (1, 2)")
    return beta


def check_gain(gain):
    gain = _finite("g", gain)
    if not 0 < gain <= 1:
        raise ModelError(f"g {gain} is outside (0, 1]")
    return gain


def check_length(length):
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)):
        raise ModelError(f"L must be a whole number, got {length!r}")
    if length < 1:
        raise ModelError(f"L {length} is below 1")
    return int(length)


def check_theta(theta, allowed):
    theta = _finite("theta", theta)
    low, high = allowed
    # a few units in the last place, so that 3 (1 - 3/5) still counts as 1.2
    slack = 8 * np.spacing(max(abs(low), abs(high), 1.0))
    if not low - slack <= theta <= high + slack:
        raise ModelError(f"theta {theta} is outside the allowed range [{low:g}, {high:g}]")
    return theta


def check_bits(bits):
    """Bits as an int8 array of shape (L, ...), from a string of 0 and 1 or an array."""
    if isinstance(bits, str):
        if not bits or set(bits) - {"0", "1"}:
            raise ModelError(f"bit sequence {bits!r} holds something other than 0 and 1")
        return np.array([int(char) for char in bits], dtype=np.int8)
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError):
        raise ModelError(f"bit sequence {bits!r} is not an array") from None
    if array.ndim == 0 or array.shape[0] < 1:
        raise ModelError("bit sequence is empty, L is below 1")
    if array.dtype == bool:
        return array.astype(np.int8)
    if array.dtype.kind not in "iuf" or not np.isin(array, (0, 1)).all():
        raise ModelError("bit sequence holds something other than 0 and 1")
    return array.astype(np.int8)


# the ideal map, eqs. (4), (6) and (9)

def thresholds(beta=BETA, s=S):
    """Ends of the permissible threshold range of eq. (9), [s (1 - gamma), s gamma]."""
    beta = check_beta(beta)
    return s * (1 - 1 / beta), s / beta


def bound(length=LENGTH, beta=BETA, s=S):
    """The decode error bound s gamma^L / 2."""
    return s * check_beta(beta) ** -check_length(length) / 2


def next_state(x, bit, beta=BETA, s=S):
    """Eq. (4): x(n+1) = s (not b + beta b) - beta x."""
    return s * ((1 - bit) + beta * bit) - beta * x


def encode(inputs, theta, beta=BETA, s=S, length=LENGTH, allowed=None):
    """Bits b(0) to b(L-1) of the ideal map, shape (L,) + shape of inputs."""
    beta = check_beta(beta)
    length = check_length(length)
    theta = check_theta(theta, allowed or thresholds(beta, s))
    x = np.asarray(inputs, dtype=float)
    bits = np.empty((length,) + x.shape, dtype=np.int8)
    for n in range(length):
        bits[n] = x >= theta
        x = next_state(x, bits[n], beta, s)
    return bits


def decode_eq6(bits, beta=BETA, s=S):
    """Eq. (6) summed back: one beta serves both the radix and the reference term.

    x = sum over n of (-gamma)^n gamma s (1 + (beta - 1) b(n)), plus (-gamma)^L s/2
    for the unknown remainder, taken at the middle of the domain.
    """
    bits = check_bits(bits)
    beta = check_beta(beta)
    gamma = 1 / beta
    value = np.zeros(bits.shape[1:])
    for n, bit in enumerate(bits):
        value = value + (-gamma) ** n * gamma * s * (1 + (beta - 1) * bit)
    return value + (-gamma) ** len(bits) * s / 2


def decode_radix(bits, radix, low=-1.0, high=1.0):
    """Radix-only decoder of the centred map: x = 3/2 + sum of (-1)^n B^-(n+1) (2 b(n) - 1).

    The map in u = x - 3/2 is u(n+1) = high b(n) + low (1 - b(n)) - B u(n), with the reference
    terms fixed at +1 and -1 by Cf0/Ci = 2 and Cf1/Ci = 3. Finite gain and settling scale every
    transfer, the sample included, by one factor g, which cancels, so only the radix B = g beta
    moves. The unknown remainder is taken at the middle of the domain, u = 0, so it adds nothing.
    """
    bits = check_bits(bits)
    radix = check_beta(radix, "radix B")
    value = np.zeros(bits.shape[1:])
    for n, bit in enumerate(bits):
        value = value + (-1) ** n * radix ** -(n + 1) * (low + (high - low) * bit)
    return MIDDLE + value


def decode_uncentred(bits, radix, base=3.0, step=2.0, middle=None):
    """The radix form of the uncentred map x(n+1) = base + step b(n) - B x(n), remainder at base/2.

    It equals decode_radix at B = 5/3 only. For any other B its constant term moves with B,
    so it no longer matches an integrator whose every transfer is scaled by one factor g.
    """
    bits = check_bits(bits)
    radix = check_beta(radix, "radix B")
    middle = base / 2 if middle is None else middle
    value = np.zeros(bits.shape[1:])
    for n, bit in enumerate(bits):
        value = value + (-1) ** n * radix ** -(n + 1) * (base + step * bit)
    return value + (-1 / radix) ** len(bits) * middle


def two_cycle(radix, low=-1.0, high=1.0):
    """Both points of the map's edge two-cycle (bits 1, 0, 1, ...), in domain units, bottom first.

    In u they are (B low - high) / (B^2 - 1) and (B high - low) / (B^2 - 1), that is
    -+1/(B - 1) for terms of -1 and +1, so they sit on the domain's ends at B = 5/3.
    """
    radix = check_beta(radix, "radix B")
    square = radix ** 2 - 1
    return MIDDLE + (radix * low - high) / square, MIDDLE + (radix * high - low) / square


def error_of_limit(decoded, inputs, s=S):
    """|decoded - input| as a fraction of the decode_error limit."""
    return np.abs(np.asarray(decoded) - np.asarray(inputs)) / s / DECODE_LIMIT


def best_eq6_beta(bits_by_theta, inputs, low=1.6, high=1.7):
    """The single beta with which the eq. (6) decoder errs least over every bit array given.

    A scan of 101 values, then a golden section around the best. Returns (beta, worst error
    as a fraction of the limit).
    """
    bits_by_theta = list(bits_by_theta)
    if not bits_by_theta:
        raise ModelError("no bit arrays to fit beta to")

    def worst(beta):
        return max(error_of_limit(decode_eq6(bits, beta), inputs).max() for bits in bits_by_theta)

    betas = np.linspace(low, high, 101)
    best = int(np.argmin([worst(beta) for beta in betas]))
    low, high = betas[max(best - 1, 0)], betas[min(best + 1, len(betas) - 1)]
    for _ in range(40):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if worst(first) < worst(second):
            high = second
        else:
            low = first
    beta = (low + high) / 2
    return beta, worst(beta)


# the voltage mapping

@dataclass(frozen=True)
class Mapping:
    """Pin voltages of the differential integrator and what each left plate samples.

    One domain unit is Vr = VREFP - VREFN of differential output, centred on the middle of
    the domain, so Vod = Vr (x - 3/2), and the single-ended input reads x = (AIN - VREFN) / Vr.
    The right plates of the input capacitors rest at vsum, the level of the summing nodes,
    when they are not on them.
    """

    vcm: float = 0.9
    vr: float = 0.2
    vsum: float = 0.5

    @property
    def vrefp(self):
        return self.vcm + self.vr / 2

    @property
    def vrefn(self):
        return self.vcm - self.vr / 2

    def threshold_pins(self, theta):
        """VTHP and VTHN, centred on VCM, with VTHP - VTHN = (theta - 3/2) Vr."""
        half = (theta - MIDDLE) * self.vr / 2
        return self.vcm + half, self.vcm - half

    def ain(self, x):
        return self.vrefn + np.asarray(x) * self.vr

    def units(self, ain):
        return (np.asarray(ain) - self.vrefn) / self.vr

    def left_plate(self, group, half, bit=0, sampling=False, ain=None, outputs=None):
        """Level on a left plate in the phase before a transfer (phiB, or phiC for the sample).

        outputs is (P output, N output), which Ck samples crosswise in the bit clocks. In the
        sampling clock Ck samples VCM, Cf0 and Cf1 their levels for b = 0, Cs of P samples AIN
        and Cs of N stays at VCM, so that phiT is a bit transfer with b = 0 plus the input.
        """
        p = half == "P"
        if group == "cs":
            return ain if sampling and p else self.vcm
        if group == "cf1":
            return self.vrefn if p else self.vrefp
        if group == "cf0":
            if sampling or not bit:
                return self.vcm
            return self.vrefp if p else self.vrefn
        if group == "ck":
            if sampling:
                return self.vcm
            return outputs[1] if p else outputs[0]
        raise ModelError(f"no capacitor group {group!r}")

    def transfer_plate(self, group, half):
        """Level on a left plate on phiA: VREFN (P) or VREFP (N) for Cf0, VCM for the rest."""
        if group not in GROUPS:
            raise ModelError(f"no capacitor group {group!r}")
        if group == "cf0":
            return self.vrefn if half == "P" else self.vrefp
        return self.vcm

    def output_limit(self, output_range):
        """Largest |Vod| / Vr that keeps both outputs inside output_range (volts, per output)."""
        low, high = output_range
        return 2 * min(high - self.vcm, self.vcm - low) / self.vr


def _ratios(ratios):
    """Ratios to Ci for both halves, {"P": {...}, "N": {...}}, each with every group."""
    ratios = ratios or {}
    result = {}
    for half in HALVES:
        given = dict(ratios.get(half, {}))
        unknown = set(given) - set(GROUPS) - {"ci"}
        if unknown:
            raise ModelError(f"half {half}: no capacitor group {sorted(unknown)[0]!r}")
        merged = {**NOMINAL_RATIOS, "ci": 1.0, **given}
        for name, value in merged.items():
            if _finite(f"{half} {name}", value) <= 0:
                raise ModelError(f"half {half}: ratio {name} must be positive, got {value!r}")
        result[half] = merged
    return result


def feedback_factor(ratios=None):
    """Ci over everything on the summing node in a transfer, the mean of both halves."""
    ratios = _ratios(ratios)
    total = np.mean([sum(ratios[half][group] for group in GROUPS) for half in HALVES])
    return 1 / (1 + total)


def gain_factor(open_loop_gain, ratios=None):
    """g = 1 / (1 + 1/(A f)) for an OTA of open-loop gain A."""
    gain = _finite("open-loop gain", open_loop_gain)
    if gain <= 0:
        raise ModelError(f"open-loop gain {gain} must be positive")
    return 1 / (1 + 1 / (gain * feedback_factor(ratios)))


# the integrator in domain units

@dataclass(frozen=True)
class Converter:
    """The differential integrator as a map in domain units, vectorised over inputs.

    Each transfer solves the same charge equations as run_volts, in units of Vr, for the
    differential output u = Vod / Vr and the common mode c of the summing nodes. For matched
    halves it reduces to u(n+1) = g ((1 + 1/A - ck) u(n) + cf0 (1 + b(n)) - cf1 + ctot vos/Vr)
    with g = 1 / (1 + 1/(A f)), so the radix is B = g (ck - 1 - 1/A) and the reference terms
    are g (cf0 - cf1) for b = 0 and g (2 cf0 - cf1) for b = 1. With mismatched halves the
    common mode that the single-ended sample puts on the summing nodes also reaches u.

    gain is a further common factor on every transfer (linear settling, say), taken on top
    of the open-loop gain A. gain_curve, when given, is 1/A as a function of Vod in volts,
    taken at the level that each transfer settles to, in place of 1/open_loop_gain.
    sample_error (offset, slope) adds offset + slope x to u(0), in domain units, for an
    error of the sample that the charge equations do not hold. Offsets and noise are in
    volts: ota_offset at the OTA's input, noise added to Vod after each transfer,
    comparator_noise at each decision. States are given back in domain units, x = 3/2 + u.
    """

    ratios: dict = field(default_factory=dict)
    gain: float = 1.0
    open_loop_gain: float = math.inf
    gain_curve: object = None
    sample_error: tuple = (0.0, 0.0)
    ota_offset: float = 0.0
    threshold_offset: float = 0.0
    noise: float = 0.0
    comparator_noise: float = 0.0
    output_range: tuple = (-math.inf, math.inf)
    mapping: Mapping = Mapping()
    seed: int = 1

    def __post_init__(self):
        object.__setattr__(self, "ratios", _ratios(self.ratios))
        check_gain(self.gain)
        if _finite("open-loop gain", min(self.open_loop_gain, 1e300)) <= 0:
            raise ModelError(f"open-loop gain {self.open_loop_gain} must be positive")
        if self.gain_curve is not None and not callable(self.gain_curve):
            raise ModelError(f"gain_curve must be a function of Vod, got {self.gain_curve!r}")
        try:
            offset, slope = self.sample_error
        except (TypeError, ValueError):
            raise ModelError(f"sample_error must be (offset, slope), got {self.sample_error!r}") from None
        _finite("sample_error offset", offset)
        _finite("sample_error slope", slope)
        for name in ("noise", "comparator_noise"):
            if _finite(name, getattr(self, name)) < 0:
                raise ModelError(f"{name} {getattr(self, name)} must not be negative")
        check_beta(self.radix, "radix B")

    def mean(self, group):
        return (self.ratios["P"][group] + self.ratios["N"][group]) / 2

    @property
    def inverse_gain(self):
        return 0.0 if math.isinf(self.open_loop_gain) else 1 / self.open_loop_gain

    def _settled(self):
        total = sum(self.mean(group) for group in GROUPS)
        return self.gain / (1 + (1 + total) * self.inverse_gain)

    @property
    def radix(self):
        """B of the matched-half map with the mean ratios and open_loop_gain."""
        return self._settled() * (self.mean("ck") - 1 - self.inverse_gain)

    @property
    def reference_terms(self):
        """(low, high): the u-form map's terms for b = 0 and b = 1, matched halves, mean ratios."""
        cf0, cf1 = self.mean("cf0"), self.mean("cf1")
        return self._settled() * (cf0 - cf1), self._settled() * (2 * cf0 - cf1)

    def _left_charge(self, half, u, bits, sampling, x_in):
        """Charge that one half's left plates deliver on phiA, sum of C (level before - level on phiA).

        In units of a unit Ci times Vr. Ck samples the opposite output, -sign u/2 against VCM,
        Cf1 swings sign/2 and Cf0 sign (1 + b)/2 the other way, and Cs of P moves x - 1/2 on phiT.
        """
        ratio = self.ratios[half]
        sign = 1 if half == "P" else -1
        charge = sign * (ratio["cf0"] * (1 + bits) - ratio["cf1"]) / 2
        if sampling:
            if half == "P":
                charge = charge + ratio["cs"] * (x_in - 0.5)
        else:
            charge = charge - sign * ratio["ck"] * u / 2
        return ratio["ci"] * charge

    def _solve(self, right_p, right_n, lam, vos):
        a_p, a_n = self._area["P"], self._area["N"]
        ci_p, ci_n = self.ratios["P"]["ci"], self.ratios["N"]["ci"]
        u_next = -2 * (a_n * right_p - a_p * right_n - a_p * a_n * vos) / (
            a_n * ci_p + a_p * ci_n + 2 * a_p * a_n * lam)
        common_next = (right_p - a_p * vos / 2 + (ci_p + a_p * lam) * u_next / 2) / a_p
        return u_next, common_next

    @property
    def _area(self):
        return {half: self.ratios[half]["ci"] * (1 + sum(self.ratios[half][group] for group in GROUPS))
                for half in HALVES}

    def _inverse(self, u):
        if self.gain_curve is None:
            return self.inverse_gain
        return np.asarray(self.gain_curve(np.asarray(u) * self.mapping.vr), dtype=float)

    def _transfer(self, u, common, bits, sampling, x_in, rng, lam_before):
        vos = self.ota_offset / self.mapping.vr
        held = {}
        for half in HALVES:
            if sampling:
                # Ci leaves its reset with its plates at VSUM and VCM, the charge it holds at u = 0,
                # so the first transfer puts no common-mode step on the summing nodes
                held[half] = 0.0
            else:
                sign = 1 if half == "P" else -1
                difference = vos - lam_before * u
                held[half] = self.ratios[half]["ci"] * (common + sign * (difference - u) / 2)
        right_p = held["P"] - self._left_charge("P", u, bits, sampling, x_in)
        right_n = held["N"] - self._left_charge("N", u, bits, sampling, x_in)

        lam = self.inverse_gain
        u_next, common_next = self._solve(right_p, right_n, lam, vos)
        if self.gain_curve is not None:
            # 1/A at the level the transfer settles to, by fixed-point passes; each pass shrinks
            # the error by about Ctot/Ci |Vod| d(1/A)/dVod, well below 0.1 for any gain we meet
            for _ in range(8):
                lam = self._inverse(u_next)
                u_next, common_next = self._solve(right_p, right_n, lam, vos)

        u_next = self.gain * u_next
        if self.noise:
            u_next = u_next + rng.normal(0.0, self.noise / self.mapping.vr, np.shape(u_next))
        limit = self.mapping.output_limit(self.output_range)
        return np.clip(u_next, -limit, limit), common_next, lam

    def _decide(self, u, theta, rng):
        level = theta - MIDDLE + self.threshold_offset / self.mapping.vr
        if self.comparator_noise:
            level = level + rng.normal(0.0, self.comparator_noise / self.mapping.vr, np.shape(u))
        return (u >= level).astype(np.int8)

    def trajectory(self, inputs, theta, length=LENGTH, allowed=None, start=None):
        """Bits and states of a conversion, each of shape (length,) + shape of inputs.

        states[n] is x(n) = 3/2 + u(n), the value that bit n was decided on, and x(0) comes
        from the sample transfer. With start given (an array of x(0)) the sample transfer is
        skipped and the map runs free from there, as the chaos generator does.
        """
        length = check_length(length)
        theta = check_theta(theta, allowed or thresholds(BETA, S))
        rng = np.random.default_rng(self.seed)
        x_in = np.asarray(inputs, dtype=float)
        if start is None:
            u, common, lam = self._transfer(np.zeros_like(x_in), np.zeros_like(x_in), 0, True, x_in, rng, 0.0)
            offset, slope = self.sample_error
            u = u + offset + slope * x_in
        else:
            u = np.asarray(start, dtype=float) - MIDDLE + 0 * x_in
            common, lam = np.zeros_like(x_in), self._inverse(u)
        bits = np.empty((length,) + u.shape, dtype=np.int8)
        states = np.empty((length,) + u.shape)
        for n in range(length):
            states[n] = MIDDLE + u
            bits[n] = self._decide(u, theta, rng)
            if n + 1 < length:
                u, common, lam = self._transfer(u, common, bits[n], False, None, rng, lam)
        return bits, states

    def convert(self, inputs, theta, length=LENGTH, allowed=None):
        """Bits of conversions of the inputs (domain units), shape (length,) + shape of inputs."""
        return self.trajectory(inputs, theta, length, allowed)[0]

    def decode(self, bits, radix=None):
        """Radix-only decode with this converter's radix, or with the one given."""
        return decode_radix(bits, self.radix if radix is None else radix)


# the integrator in volts

@dataclass(frozen=True)
class VoltState:
    """Both halves after one transfer, in volts."""

    out_p: float
    out_n: float
    sum_p: float
    sum_n: float
    cm_charge: float
    delivered: dict = field(default_factory=dict)

    @property
    def vod(self):
        return self.out_p - self.out_n

    @property
    def output_cm(self):
        return (self.out_p + self.out_n) / 2

    @property
    def sum_cm(self):
        return (self.sum_p + self.sum_n) / 2


def run_volts(ain, theta, length=LENGTH, ratios=None, mapping=Mapping(), open_loop_gain=math.inf,
              ota_offset=0.0, allowed=None):
    """One conversion of the differential integrator, in volts.

    Each transfer solves charge conservation on both summing nodes (Ci and every input
    capacitor's right plate), the OTA's differential gain with its input offset, and an
    ideal common-mode feedback that holds the output common mode at VCM. Ci starts with
    its summing plate at VSUM and its output plate at VCM, as its reset in the sampling
    clock leaves it. Each left plate moves from its level in phiB (phiC for the sample) to
    its level in phiA, as Mapping gives them. Returns (bits, states), where states[n] is the
    VoltState that bit n was decided on.
    """
    length = check_length(length)
    theta = check_theta(theta, allowed or thresholds(BETA, S))
    ratios = _ratios(ratios)
    vthp, vthn = mapping.threshold_pins(theta)
    inverse_gain = 0.0 if math.isinf(open_loop_gain) else 1 / open_loop_gain

    charge = {half: ratios[half]["ci"] * (mapping.vsum - mapping.vcm) for half in HALVES}
    outputs = (mapping.vcm, mapping.vcm)
    bits, states = [], []
    bit = 0
    for n in range(length):
        sampling = n == 0
        levels = {(group, half): mapping.left_plate(group, half, bit, sampling, ain, outputs)
                  for group in GROUPS for half in HALVES}
        transfer = {(group, half): mapping.transfer_plate(group, half) for group in GROUPS for half in HALVES}
        swing = {key: ratios[key[1]]["ci"] * ratios[key[1]][key[0]] * (levels[key] - transfer[key])
                 for key in levels}

        # unknowns: out_p, out_n, sum_p, sum_n
        matrix = np.zeros((4, 4))
        rhs = np.zeros(4)
        for row, half in enumerate(HALVES):
            ci = ratios[half]["ci"]
            total = sum(ci * ratios[half][group] for group in GROUPS)
            matrix[row, row] = -ci
            matrix[row, 2 + row] = ci + total
            rhs[row] = charge[half] + total * mapping.vsum - sum(swing[group, half] for group in GROUPS)
        matrix[2] = [inverse_gain, -inverse_gain, 1.0, -1.0]
        rhs[2] = ota_offset
        matrix[3] = [1.0, 1.0, 0.0, 0.0]
        rhs[3] = 2 * mapping.vcm
        out_p, out_n, sum_p, sum_n = np.linalg.solve(matrix, rhs)

        charge = {"P": ratios["P"]["ci"] * (sum_p - out_p), "N": ratios["N"]["ci"] * (sum_n - out_n)}
        outputs = (out_p, out_n)
        # the halves' swings against each other drive Vod, their sum the summing nodes' common mode
        ci_mean = (ratios["P"]["ci"] + ratios["N"]["ci"]) / 2
        delivered = {group: (swing[group, "P"] - swing[group, "N"]) / (ci_mean * mapping.vr) for group in GROUPS}
        cm_charge = sum(swing.values())
        state = VoltState(out_p, out_n, sum_p, sum_n, cm_charge, delivered)
        bit = int(state.vod >= vthp - vthn)
        bits.append(bit)
        states.append(state)
    return np.array(bits, dtype=np.int8), states
