"""Fits of the kabrel channel model's parameters to block runs, and the error bound.

The difference equations here are those of model/kabrel_channel.sv (Tustin sections on a fixed
step), so that a parameter fitted here means the same in the model. Standard library only."""

import math

import kabrel_measure as km


# --------------------------------------------------------------------------- search

def nelder_mead(cost, start, scale, iterations=600, tolerance=1e-10):
    """Minimise cost(x) from start by the Nelder-Mead simplex; scale sets the first simplex."""
    n = len(start)
    simplex = [list(start)]
    for k in range(n):
        point = list(start)
        point[k] += scale[k]
        simplex.append(point)
    values = [cost(p) for p in simplex]
    for _ in range(iterations):
        order = sorted(range(n + 1), key=lambda i: values[i])
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + 1e-30):
            break
        centre = [sum(p[k] for p in simplex[:-1]) / n for k in range(n)]
        worst = simplex[-1]
        reflected = [c + (c - w) for c, w in zip(centre, worst)]
        f_reflected = cost(reflected)
        if f_reflected < values[0]:
            expanded = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            f_expanded = cost(expanded)
            if f_expanded < f_reflected:
                simplex[-1], values[-1] = expanded, f_expanded
            else:
                simplex[-1], values[-1] = reflected, f_reflected
        elif f_reflected < values[-2]:
            simplex[-1], values[-1] = reflected, f_reflected
        else:
            contracted = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            f_contracted = cost(contracted)
            if f_contracted < values[-1]:
                simplex[-1], values[-1] = contracted, f_contracted
            else:
                best = simplex[0]
                simplex = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, q)] for q in simplex[1:]]
                values = [values[0]] + [cost(p) for p in simplex[1:]]
    best = min(range(n + 1), key=lambda i: values[i])
    return simplex[best], values[best]


# --------------------------------------------------------------------------- records

def resample(t, v, start, step, count):
    """v at start + k*step, k = 0 .. count-1, by linear interpolation; the record must cover it."""
    end = start + (count - 1) * step
    if start < t[0] - 1e-15 or end > t[-1] + 1e-15:
        raise km.MeasureError(f"resample: [{start:.4g}, {end:.4g}] s lies outside the record")
    out = []
    i = 1
    for k in range(count):
        when = start + k * step
        while i < len(t) - 1 and t[i] < when:
            i += 1
        out.append(km._interp(t, v, i, when))
    return out


# --------------------------------------------------------------------------- blocks

def hit_current(charge, step, count, edge, length):
    """The detector's trapezoid (area = charge, edges of `edge`, area-length `length`) on the grid."""
    peak = charge / length
    out = []
    for k in range(count):
        age = k * step
        if age < edge:
            out.append(peak * age / edge)
        elif age <= length:
            out.append(peak)
        elif age < length + edge:
            out.append(peak * (length + edge - age) / edge)
        else:
            out.append(0.0)
    return out


def rf_current(table, dv):
    """R_F current at an output shift, linear on the model's even grid (as the model reads it)."""
    x = (dv - table["dv_min"]) / table["dv_step"]
    points = table["current"]
    if x <= 0:
        return points[0]
    k = int(math.floor(x))
    if k >= len(points) - 1:
        return points[-1]
    return points[k] + (points[k + 1] - points[k]) * (x - k)


def csa_response(current, step, csa, table, gate_model):
    """CSA output shift for a current record, as the model computes it:
    dQ/dt = i - i_RF(v) exp(-(v - gate) / v_gate), dgate/dt = (knee / tau) sinh((v - gate) / knee),
    target = gain Q, v = target / (1 + s / (w0 Q) + s^2 / w0^2). csa holds gain (V/C), f0 (Hz)
    and q; gate_model holds v_gate (V), tau (s) and knee (V)."""
    w0 = 2 * math.pi * csa["f0"]
    a = 2 / (step * w0 * csa["q"])
    b = (2 / (step * w0)) ** 2
    v_gate, knee = gate_model["v_gate"], gate_model["knee"]
    rate = step * knee / gate_model["tau"]
    gain = csa["gain"]
    # the fits call this thousands of times: rf_current inlined, the loop's constants taken out,
    # every sum in its own order so that the record is the same to the last bit
    points = table["current"]
    last = len(points) - 1
    dv_min, dv_step = table["dv_min"], table["dv_step"]
    dv_max = dv_min + last * dv_step
    k_v, k_before, k_new = 2 - 2 * b, 1 - a + b, 1 + a + b
    sinh, exp = math.sinh, math.exp
    charge = i_before = target = target_before = v = v_before = gate = 0.0
    out = []
    append = out.append
    for i in current:
        g = gate + rate * sinh((v - gate) / knee)
        x = (v - dv_min) / dv_step
        if x <= 0:
            r = points[0]
        else:
            k = int(x)
            r = points[-1] if k >= last else points[k] + (points[k + 1] - points[k]) * (x - k)
        charge += 0.5 * (i + i_before) * step - r * exp(-(v - gate) / v_gate) * step
        t = gain * charge
        new = (t + 2 * target + target_before - k_v * v - k_before * v_before) / k_new
        if new < dv_min:
            new = dv_min
        if new > dv_max:
            new = dv_max
        i_before, target_before, target, gate, v_before, v = i, target, t, g, v, new
        append(new)
    return out


def shaper_response(v_in, step, gain, tau_hp, f0, q):
    """Shaper output change (volts, negative-going) for an input change record:
    -G * s tau_hp / (1 + s tau_hp) / (1 + s / (w0 Q) + s^2 / w0^2), Tustin."""
    c = 2 * tau_hp / step
    w0 = 2 * math.pi * f0
    a = 2 / (step * w0 * q)
    b = (2 / (step * w0)) ** 2
    x_before = hp = hp_before = lp = lp_before = 0.0
    out = []
    for x in v_in:
        h = (c * (x - x_before) - (1 - c) * hp) / (1 + c)
        y = (h + 2 * hp + hp_before - (2 - 2 * b) * lp - (1 - a + b) * lp_before) / (1 + a + b)
        x_before, hp_before, hp, lp_before, lp = x, hp, h, lp, y
        out.append(-gain * y)
    return out


def noise_filter_gain(tau_a, tau_b, tau_c, frequency):
    """|s tau_a / ((1 + s tau_a)(1 + s tau_b)(1 + s tau_c))| at a frequency."""
    s = 2j * math.pi * frequency
    return abs(s * tau_a / ((1 + s * tau_a) * (1 + s * tau_b) * (1 + s * tau_c)))


def noise_unit_variance(tau_a, tau_b, tau_c, step, count=40000):
    """Variance of the model's noise filter for unit white samples (sum of its impulse response
    squared), Tustin sections as in the model."""
    c_a, c_b, c_c = (2 * tau / step for tau in (tau_a, tau_b, tau_c))
    w_before = s1 = s2 = s3 = 0.0
    total = 0.0
    for k in range(count):
        w = 1.0 if k == 0 else 0.0
        x1 = (c_a * (w - w_before) - (1 - c_a) * s1) / (1 + c_a)
        x2 = (x1 + s1 - (1 - c_b) * s2) / (1 + c_b)
        x3 = (x2 + s2 - (1 - c_c) * s3) / (1 + c_c)
        w_before, s1, s2, s3 = w, x1, x2, x3
        total += x3 * x3
    return total


# --------------------------------------------------------------------------- fits

def fit_csa(current, measured, step, table, gate_model, gain0):
    """Charge gain (V/C), f0 and Q of the closed loop that best match a CSA output record after
    one hit; returns them with the rms error over the largest excursion."""
    scale = max(abs(v) for v in measured)
    if scale <= 0:
        raise km.MeasureError("fit_csa: the CSA output does not move")
    start = {"gain": gain0, "f0": 150e6, "q": 0.6}

    def unpack(x):
        return {name: start[name] * math.exp(e) for name, e in zip(("gain", "f0", "q"), x)}

    def cost(x):
        csa = unpack(x)
        if not 0.05 < csa["q"] < 3:
            return 1e9
        model = csa_response(current, step, csa, table, gate_model)
        return sum((m - v) ** 2 for m, v in zip(model, measured)) / len(measured) / scale ** 2

    best, value = nelder_mead(cost, [0.0, 0.0, 0.0], [0.1, 0.3, 0.3], iterations=800)
    best, value = nelder_mead(cost, best, [0.02, 0.05, 0.05], iterations=800)
    return unpack(best), math.sqrt(value)


def fit_gate(current, measured, step, csa, table, start=(0.05, 500e-9, 0.05)):
    """The voltage that R_F's gate coupling takes off the discharge's exponent, the small-signal
    time constant of the gate's return and the knee above which the return speeds up, that best
    match a CSA output record over a burst of hits and the quiet after it; returns them with the
    rms error over the largest excursion."""
    scale = max(abs(v) for v in measured)
    if scale <= 0:
        raise km.MeasureError("fit_gate: the CSA output does not move")

    def unpack(x):
        return {"v_gate": start[0] * math.exp(x[0]), "tau": start[1] * math.exp(x[1]),
                "knee": start[2] * math.exp(x[2])}

    def cost(x):
        model = unpack(x)
        if not 0.005 < model["knee"] < 1 or model["tau"] < 20 * step:
            return 1e9
        response = csa_response(current, step, csa, table, model)
        return sum((m - v) ** 2 for m, v in zip(response, measured)) / len(measured) / scale ** 2

    best, value = nelder_mead(cost, [0.0, 0.0, 0.0], [0.5, 0.7, 0.7], iterations=250, tolerance=1e-7)
    best, value = nelder_mead(cost, best, [0.1, 0.1, 0.2], iterations=250, tolerance=1e-7)
    return unpack(best), math.sqrt(value)


def fit_shaper(v_in, measured, step, start=(20.0, 1e-9, 300e6, 0.6)):
    """Gain, tau_hp, f0 and Q that best match a shaper output record; returns them with the
    rms error over the record's largest excursion."""
    scale = max(abs(v) for v in measured)
    if scale <= 0:
        raise km.MeasureError("fit_shaper: the shaper output does not move")

    def unpack(x):
        return [s * math.exp(e) for s, e in zip(start, x)]

    def cost(x):
        gain, tau_hp, f0, q = unpack(x)
        if not 0.2 < q < 5:
            return 1e9
        model = shaper_response(v_in, step, gain, tau_hp, f0, q)
        return sum((m - v) ** 2 for m, v in zip(model, measured)) / len(measured) / scale ** 2

    best, value = nelder_mead(cost, [0.0] * 4, [0.2, 0.3, 0.3, 0.2], iterations=1500)
    best, value = nelder_mead(cost, best, [0.05, 0.05, 0.05, 0.05], iterations=1500)
    return unpack(best) + [math.sqrt(value)]


def fit_noise(frequency, density, floor=1e-2):
    """Gain and three time constants of the noise filter that best match the output noise
    density (V/sqrt(Hz)) in log, over the band that carries the variance: where the power per
    logarithmic interval, f S(f), is above floor times its largest."""
    power = [d * d for d in density]
    top = max(power)
    if top <= 0:
        raise km.MeasureError("fit_noise: the noise spectrum is zero")
    per_log = [f * p for f, p in zip(frequency, power)]
    points = [(f, p) for f, p, w in zip(frequency, power, per_log) if w >= floor * max(per_log)]
    if len(points) < 8:
        raise km.MeasureError("fit_noise: too few points in the noise band")
    f_peak = max(points, key=lambda item: item[1])[0]
    tau0 = 1 / (2 * math.pi * f_peak)
    start = [0.0, math.log(3 * tau0), math.log(tau0 / 2), math.log(tau0 / 4)]

    def cost(x):
        amplitude = math.exp(x[0])
        taus = [math.exp(v) for v in x[1:]]
        total = 0.0
        for f, p in points:
            model = (amplitude * noise_filter_gain(*taus, f)) ** 2 * top
            total += (math.log(model) - math.log(p)) ** 2
        return total / len(points)

    best, value = nelder_mead(cost, start, [0.5, 0.5, 0.5, 0.5], iterations=2000)
    best, value = nelder_mead(cost, best, [0.1, 0.1, 0.1, 0.1], iterations=2000)
    taus = sorted((math.exp(v) for v in best[1:]), reverse=True)
    # log10 error in dB of power: 10 * ln-error / ln(10)
    return taus, 10 * math.sqrt(value) / math.log(10)


def fit_delay(overdrives, delays, trip, start):
    """Preamp pole tau and transport delay of the discriminator from its delays at several
    overdrives: delay = t_d + tau * ln((trip + vod - start) / vod), least squares.
    trip and start are VTH - sh at the firing trip and at rest."""
    if len(overdrives) != len(delays) or len(delays) < 2:
        raise km.MeasureError("fit_delay: needs delays at two overdrives or more")
    xs = []
    for vod in overdrives:
        if vod <= 0 or trip + vod - start <= vod:
            raise km.MeasureError(f"fit_delay: overdrive {vod} against trip {trip} and start {start}")
        xs.append(math.log((trip + vod - start) / vod))
    n = len(xs)
    mx, my = sum(xs) / n, sum(delays) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx <= 0:
        raise km.MeasureError("fit_delay: the overdrives give no spread")
    tau = sum((x - mx) * (y - my) for x, y in zip(xs, delays)) / sxx
    t_d = my - tau * mx
    residual = math.sqrt(sum((t_d + tau * x - y) ** 2 for x, y in zip(xs, delays)) / n)
    return tau, t_d, residual


# --------------------------------------------------------------------------- statistics

def poisson_upper(count, confidence=0.95):
    """One-sided upper bound on a Poisson mean after `count` events: the mean at which
    P(X <= count) = 1 - confidence (3.00 for no event at 95%). Exact up to 1000 events, the
    Wilson-Hilferty form of the chi-square quantile above (well under 0.1% off there)."""
    if count < 0 or int(count) != count:
        raise km.MeasureError(f"poisson_upper: count {count} is not a whole number")
    if confidence != 0.95:
        raise km.MeasureError("poisson_upper: only the 95% bound is provided")
    count = int(count)
    if count > 1000:
        n = count + 1
        return n * (1 - 1 / (9 * n) + 1.6448536269514722 / (3 * math.sqrt(n))) ** 3
    target = math.log(1 - confidence)

    def log_cdf(mean):
        logs = [-mean + k * math.log(mean) - math.lgamma(k + 1) for k in range(count + 1)]
        top = max(logs)
        return top + math.log(sum(math.exp(v - top) for v in logs))

    low, high = float(count), float(count) + 10 * math.sqrt(count + 1) + 10
    while log_cdf(high) > target:
        high *= 2
    for _ in range(100):
        middle = 0.5 * (low + high)
        if log_cdf(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sample_sigma(values):
    """Sample standard deviation; fails on fewer than two samples or on samples all equal."""
    if len(values) < 2:
        raise km.MeasureError("sigma needs two samples or more")
    if max(values) == min(values):
        raise km.MeasureError("every mismatch sample is equal: no mismatch was applied")
    mean = sum(values) / len(values)
    spread = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, spread
