"""Gaussian estimate of the channel's wrong frames per frame from measured excursions.

A hit frame is missed when the noise at the pulse's tip keeps the shaper output short of the
discriminator's rising trip; an empty frame gets a false edge when the noise carries the output
past that trip. The excursion of a frame is the deepest point of sh_out below VREF in it (mV),
measured on transistors, where devices are silent. The noise is taken as one Gaussian sample of
sigma_noise per frame at that deepest point; this is an estimate, not a count.

The trip is the threshold (VTH sits `threshold_mv` below VREF) less the channel offset in the
offset bench's sense: offset_mv = VREF - (VTH at DOUT's rise) at rest, positive when the baseline
sits nearer the threshold. Its nominal value carries half the hysteresis and the shaper's own
baseline, so a hit needs an excursion of threshold_mv - offset_mv.
"""

import math


class MarginError(Exception):
    """Input that cannot give an estimate."""


def _finite(name, value):
    if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
        raise MarginError(f"{name} is not a finite number: {value!r}")
    return float(value)


def tail(z):
    """P(X > z) for a standard normal X."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def errors_per_frame(excursions_mv, hits, needed_mv, sigma_noise_mv):
    """Expected wrong frames per frame: misses in hit frames plus false edges in empty ones."""
    if len(excursions_mv) != len(hits) or not hits:
        raise MarginError(f"{len(excursions_mv)} excursions against {len(hits)} frames")
    if any(bit not in (0, 1) for bit in hits):
        raise MarginError("a frame is neither a hit (1) nor empty (0)")
    sigma = _finite("sigma_noise_mv", sigma_noise_mv)
    if sigma <= 0:
        raise MarginError("sigma_noise_mv must be positive")
    needed = _finite("needed_mv", needed_mv)
    total = 0.0
    for depth, hit in zip(excursions_mv, hits):
        depth = _finite("an excursion", depth)
        total += tail((depth - needed) / sigma) if hit else tail((needed - depth) / sigma)
    return total / len(hits)


def both_ways(excursions_mv, hits, threshold_mv, offset_mean_mv, offset_sigma_mv, sigma_noise_mv,
              k=3.0):
    """Errors per frame with the offset at its mean plus and minus k sigma: 'toward' moves the
    baseline k sigma nearer the threshold (hits fire more easily, empty frames less so), 'away'
    moves it k sigma further. Returns both, the needed excursions, and the larger rate."""
    sigma_off = _finite("offset_sigma_mv", offset_sigma_mv)
    if sigma_off < 0:
        raise MarginError("offset_sigma_mv must not be negative")
    mean = _finite("offset_mean_mv", offset_mean_mv)
    threshold = _finite("threshold_mv", threshold_mv)
    out = {}
    for name, sign in (("toward", 1.0), ("away", -1.0)):
        needed = threshold - (mean + sign * k * sigma_off)
        out[f"needed_{name}_mv"] = needed
        out[name] = errors_per_frame(excursions_mv, hits, needed, sigma_noise_mv)
    out["worst"] = max(out["toward"], out["away"])
    return out


def sigma_interval(samples, z=1.959964):
    """Sample sigma (n - 1) and its two-sided 95% interval from the chi-square distribution with
    n - 1 degrees of freedom, by the Wilson-Hilferty approximation of its quantiles."""
    values = [_finite("a sample", x) for x in samples]
    n = len(values)
    if n < 3:
        raise MarginError(f"{n} samples give no interval")
    mean = sum(values) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values) / (n - 1))
    if sigma == 0:
        raise MarginError("every sample is equal: the mismatch was not applied")
    dof = n - 1

    def chi2_quantile(zq):
        a = 2.0 / (9.0 * dof)
        return dof * (1 - a + zq * math.sqrt(a)) ** 3

    low = sigma * math.sqrt(dof / chi2_quantile(z))
    high = sigma * math.sqrt(dof / chi2_quantile(-z))
    return {"mean": mean, "sigma": sigma, "low": low, "high": high, "n": n}
