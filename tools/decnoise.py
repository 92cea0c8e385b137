#!/usr/bin/env python3
"""The search decision's noise, from a .noise spectrum: what t - h carries.

The search compares t (out held on Ct at the strobe) with h (out held on Ch
at phi2e's fall) of the same phase, Dt = t_h - t_stb apart. For a stationary
noise x(t) at out with one-sided density S(f) (V^2/Hz; .noise's
onoise_spectrum squared) the difference x(t) - x(t + Dt) has the variance

    var = integral_0^inf S(f) * 2 (1 - cos(2 pi f Dt)) df            (1)

a difference filter: noise slower than 1/Dt (the 1/f part, the phi1
reset's stored sample, the offset) cancels, noise faster than it counts
twice. Each cap then adds its own sampled kT/C when its switch opens, and
the comparator its input-referred noise:

    sigma_dec^2 = var + k T / Ct + k T / Ch + sigma_comp^2           (2)

This module computes (1) and (2); benches/decnoise.py runs the .noise and
prints the figures. Everything is an estimate: ngspice has no periodic noise
analysis, and its devices are silent in transient.
"""
import math

K_BOLTZMANN = 1.380649e-23


def check_spectrum(f, dens):
    """A spectrum must be two equal lists of at least 2, its frequencies
    positive and rising, its densities positive numbers: else ValueError."""
    if len(f) != len(dens) or len(f) < 2:
        raise ValueError("spectrum: frequencies and densities must be two equal lists of at least 2")
    for a, b in zip(f, f[1:]):
        if not (a > 0 and b > a):
            raise ValueError(f"spectrum: frequencies must be positive and rising ({a!r}, {b!r})")
    for d in dens:
        if not (isinstance(d, (int, float)) and math.isfinite(d) and d > 0):
            raise ValueError(f"spectrum: density not a positive number: {d!r}")


def interp_loglog(f, dens, fx):
    """Density at fx, interpolated linearly in log f and log density between
    the given points (fx inside f[0] .. f[-1])."""
    if not f[0] <= fx <= f[-1]:
        raise ValueError(f"{fx:g} Hz outside the spectrum {f[0]:g} .. {f[-1]:g} Hz")
    lo, hi = 0, len(f) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f[mid] <= fx:
            lo = mid
        else:
            hi = mid
    x0, x1 = math.log(f[lo]), math.log(f[hi])
    y0, y1 = math.log(dens[lo]), math.log(dens[hi])
    if x1 == x0:
        return dens[lo]
    return math.exp(y0 + (y1 - y0) * (math.log(fx) - x0) / (x1 - x0))


def diff_rms(f, dens, dt, points_per_period=40):
    """rms (V) of x(t) - x(t + dt) for a noise of one-sided density dens
    (V/rtHz) at the frequencies f (Hz), over f[0] .. f[-1]: equation (1).
    Below 1/(20 dt) the spectrum's own points carry the integral (the
    weight is smooth there); above it a linear grid of points_per_period
    points per period 1/dt of the weight, so that its cosine is resolved."""
    check_spectrum(f, dens)
    if not (dt > 0 and math.isfinite(dt)):
        raise ValueError(f"dt must be a positive time: {dt!r}")
    f_lin = min(1.0 / (20.0 * dt), f[-1])
    grid = [x for x in f if x < f_lin]
    step = 1.0 / (points_per_period * dt)
    n = int((f[-1] - f_lin) / step)
    grid += [x for x in (f_lin + i * step for i in range(n + 1)) if x < f[-1]]
    grid.append(f[-1])

    def g(x):
        d = interp_loglog(f, dens, x)
        return d * d * 2.0 * (1.0 - math.cos(2.0 * math.pi * x * dt))

    total = 0.0
    prev_x, prev_g = grid[0], g(grid[0])
    for x in grid[1:]:
        gx = g(x)
        total += 0.5 * (gx + prev_g) * (x - prev_x)
        prev_x, prev_g = x, gx
    return math.sqrt(total)


def band_rms(f, dens):
    """rms (V) of the density over f[0] .. f[-1] (no weighting): the plain
    output noise, for comparison."""
    check_spectrum(f, dens)
    total = 0.0
    for i in range(1, len(f)):
        # power-law segment between two points, integrated exactly
        f0, f1, s0, s1 = f[i - 1], f[i], dens[i - 1] ** 2, dens[i] ** 2
        a = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(a + 1.0) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (a + 1.0) * ((f1 / f0) ** (a + 1.0) - 1.0)
    return math.sqrt(total)


def ktc_rms(temp_c, *caps_f):
    """rms (V) of the kT/C samples of the given capacitors (F), summed in
    power: each held cap keeps its own sample when its switch opens."""
    if not caps_f:
        raise ValueError("no capacitor given")
    t_k = temp_c + 273.15
    if t_k <= 0:
        raise ValueError(f"temperature below absolute zero: {temp_c} C")
    total = 0.0
    for c in caps_f:
        if not (c > 0 and math.isfinite(c)):
            raise ValueError(f"capacitance must be positive: {c!r}")
        total += K_BOLTZMANN * t_k / c
    return math.sqrt(total)


def rss(*values):
    """Root of the sum of squares (independent noise sources)."""
    for v in values:
        if not (math.isfinite(v) and v >= 0):
            raise ValueError(f"an rms value must be a non-negative number: {v!r}")
    return math.sqrt(sum(v * v for v in values))
