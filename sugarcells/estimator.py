"""Radix B of the converter, estimated from its own bit streams.

The estimator takes conversions of the same inputs at two or more thresholds. Their true
values are never used, only the fact that each input was held while it was converted at
every threshold. A different threshold gives a different bit sequence, and the centred
radix-only decodes of those sequences agree only at the true B, so we take the B that makes the decodes
of each input agree best. Each conversion may run past its 13 bits, and every bit is used.
Offsets and a common gain g move all decodes of one input alike and do not move the estimate.

A single stream, such as the free-running chaos-generator mode, only bounds B from below:
its bits are also an exact orbit of every map with a slightly larger radix, so
radix_lower_bound gives the least B at which the states rebuilt from the bits still split
at one threshold. Noise raises that bound, because a larger radix absorbs it.
"""

from dataclasses import dataclass

import numpy as np

from sugarcells.model import LENGTH, MIDDLE, S, DECODE_LIMIT, ModelError, check_bits, decode_radix

# a radix outside this range leaves no valid threshold inside [1.2, 1.8]
SEARCH = (1.45, 1.95)


class EstimatorError(ValueError):
    """Bit streams from which no radix can be estimated."""


@dataclass(frozen=True)
class Estimate:
    radix: float
    residual: float
    inputs: int
    bits: int


def _array(stream):
    try:
        array = check_bits(stream)
    except ModelError as error:
        raise EstimatorError(str(error)) from None
    if array.ndim == 1:
        array = array[:, None]
    if array.ndim != 2:
        raise EstimatorError(f"a stream must be 1-D or (bits, conversions), got shape {array.shape}")
    return array


def _golden(cost, low, high, steps=60):
    for _ in range(steps):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if cost(first) < cost(second):
            high = second
        else:
            low = first
    return (low + high) / 2


def estimate_radix(by_threshold, minimum_inputs=3, length=LENGTH):
    """B from conversions of the same inputs at several thresholds.

    by_threshold holds one (bits, inputs) array per threshold, with column j of every array
    a conversion of the same held input. Returns an Estimate whose residual is the rms
    spread of the decodes of one input about their mean at the estimated B, in domain units.
    """
    arrays = [_array(stream) for stream in by_threshold]
    if len(arrays) < 2:
        raise EstimatorError(f"conversions at {len(arrays)} threshold given, at least 2 are needed")
    inputs = arrays[0].shape[1]
    if any(array.shape[1] != inputs for array in arrays):
        raise EstimatorError("every threshold must hold conversions of the same inputs, column by column")
    if inputs < minimum_inputs:
        raise EstimatorError(f"{inputs} inputs given, at least {minimum_inputs} are needed")
    shortest = min(array.shape[0] for array in arrays)
    if shortest < length:
        raise EstimatorError(f"a conversion of {shortest} bits is shorter than L = {length}")

    def spread(radix):
        decoded = np.array([decode_radix(array, radix) for array in arrays])
        return float(np.mean((decoded - decoded.mean(axis=0)) ** 2))

    radices = np.linspace(*SEARCH, 201)
    costs = np.array([spread(radix) for radix in radices])
    best = int(np.argmin(costs))
    if best in (0, len(radices) - 1) or costs.max() - costs.min() <= 1e-12 * max(costs.max(), 1e-30):
        raise EstimatorError("no radix in (1, 2) makes the decodes of each input agree"
                             f" (least spread at B = {radices[best]:.4f})")
    radix = _golden(spread, radices[best - 1], radices[best + 1])
    residual = np.sqrt(spread(radix))
    if residual > DECODE_LIMIT * S:
        raise EstimatorError(f"no radix in (1, 2) fits: the decodes of one input still differ by"
                             f" {residual:.4f} rms at the best B = {radix:.5f}")
    return Estimate(radix, residual, inputs, sum(array.size for array in arrays))


def rebuilt_states(bits, radix, tail):
    """States rebuilt from the bits after each bit, for every bit with `tail` bits or more after it.

    bits has shape (bits, conversions). Returns the states and their own bits, flattened.
    """
    count = bits.shape[0] - tail
    if count < 1:
        return np.empty(0), np.empty(0, dtype=np.int8)
    # backwards from the mid-domain remainder in the centred map, u(n) = (2 b(n) - 1 - u(n+1)) / B
    value = np.zeros(bits.shape[1])
    for n in range(bits.shape[0] - 1, count - 1, -1):
        value = (2.0 * bits[n] - 1.0 - value) / radix
    states = np.empty((count, bits.shape[1]))
    for n in range(count - 1, -1, -1):
        value = (2.0 * bits[n] - 1.0 - value) / radix
        states[n] = MIDDLE + value
    return states.ravel(), bits[:count].ravel()


def overlap(groups, radix, tail):
    """Least total overlap of the rebuilt states at one threshold per group.

    The overlap at a threshold is the sum of (theta - x) over the states decided 1 below it
    and (x - theta) over those decided 0 above it.
    """
    total = 0.0
    for group in groups:
        pairs = [rebuilt_states(array, radix, tail) for array in group]
        states = np.concatenate([pair[0] for pair in pairs])
        ones = np.concatenate([pair[1] for pair in pairs]) == 1
        order = np.argsort(states, kind="stable")
        states, ones = states[order], ones[order]
        zeros = ~ones

        # threshold at each rebuilt state in turn
        ones_below = np.concatenate([[0], np.cumsum(ones)[:-1]])
        ones_sum_below = np.concatenate([[0.0], np.cumsum(np.where(ones, states, 0.0))[:-1]])
        zeros_above = np.cumsum(zeros[::-1])[::-1]
        zeros_sum_above = np.cumsum(np.where(zeros, states, 0.0)[::-1])[::-1]
        cost = (ones_below * states - ones_sum_below) + (zeros_sum_above - zeros_above * states)
        total += cost.min()
    return total


def radix_lower_bound(groups, tail=LENGTH, minimum_states=100, resolution=1e-6):
    """Least B at which the rebuilt states of every group split at one threshold.

    groups holds one list of streams per threshold (strings, 1-D arrays, or (bits,
    conversions) arrays). Only bits with `tail` bits or more after them are rebuilt.
    """
    groups = [[_array(stream) for stream in group] for group in groups]
    if not groups or not all(groups):
        raise EstimatorError("no bit streams given, or a group without streams")
    states = sum(max(array.shape[0] - tail, 0) * array.shape[1] for group in groups for array in group)
    if states < minimum_states:
        raise EstimatorError(f"the streams give {states} states with {tail} bits after them,"
                             f" fewer than the {minimum_states} needed")
    for group in groups:
        decided = np.concatenate([array[:max(array.shape[0] - tail, 0)].ravel() for array in group])
        if decided.min() == decided.max():
            raise EstimatorError(f"every usable bit of a group is {decided[0]}, so no radix in (1, 2) fits")

    radices = np.linspace(*SEARCH, 201)
    split = [overlap(groups, radix, tail) <= 0.0 for radix in radices]
    if not any(split):
        raise EstimatorError("the rebuilt states split at no radix in the search, so no radix in (1, 2) fits")
    first = split.index(True)
    if first == 0:
        raise EstimatorError(f"the states already split at B = {radices[0]}, the edge of the search")
    low, high = radices[first - 1], radices[first]
    while high - low > resolution:
        middle = (low + high) / 2
        if overlap(groups, middle, tail) <= 0.0:
            high = middle
        else:
            low = middle
    return high
