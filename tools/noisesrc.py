#!/usr/bin/env python3
"""Seeded noise sources for transient runs, sized from a .noise spectrum.

ngspice's devices are silent in transient, and its trnoise source can't be
seeded, so the noisy records (benches/wakenoise.py, outside CI) inject their
noise as piecewise-linear voltage sources written here from a fixed seed:

  shaped(f, dens, ...)  a waveform whose one-sided density follows dens
                        (V/rtHz at the frequencies f): white Gaussian
                        samples (numpy's PCG64 from the seed), shaped in
                        frequency by dens / sqrt(2 dt) (a white sequence of
                        unit variance at step dt has the one-sided density
                        2 dt), held flat above f_flat and cut above f_cut
  steps(...)            one Gaussian value per period, held from t_on to
                        t_off of that period and 0 elsewhere: a sampled
                        noise (kT/C of a held cap, a comparator's input
                        noise) that appears when a switch opens

The input-referred density of the phi2 network (.noise's inoise_spectrum)
rises without bound above the loop's crossover, where the gain from the
input falls, so the shaped source holds it flat above f_flat (below the
crossover) and cuts it above f_cut (../known-traps: injected as it is, it
would pass the wider phi1 reset loop and be stored there).
"""
import math

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decnoise  # noqa: E402  (the spectrum's checks)


def _check(f, dens):
    """The spectrum's checks, as tools/decnoise.py makes them."""
    decnoise.check_spectrum(f, dens)


def density_on(freqs, f, dens, f_flat, f_cut):
    """The source's density at freqs (numpy array): dens interpolated in
    log-log, its first value below f[0], its value at f_flat from f_flat to
    f_cut, and 0 at 0 Hz and above f_cut."""
    _check(f, dens)
    if not (f[0] <= f_flat <= f[-1] and f_flat <= f_cut):
        raise ValueError(f"f_flat {f_flat:g} must lie in the spectrum and below f_cut {f_cut:g}")
    lf, ld = np.log(np.asarray(f, float)), np.log(np.asarray(dens, float))
    fx = np.clip(np.asarray(freqs, float), f[0], f_flat)
    out = np.exp(np.interp(np.log(fx), lf, ld))
    out[np.asarray(freqs) <= 0] = 0.0
    out[np.asarray(freqs) > f_cut] = 0.0
    return out


def shaped(f, dens, seed, t_stop, dt, f_flat, f_cut):
    """(times, values): a noise waveform from 0 to t_stop at step dt whose
    density follows dens (see density_on), from the seed."""
    if not (dt > 0 and t_stop > 10 * dt):
        raise ValueError(f"need 0 < dt and t_stop > 10 dt (dt {dt!r}, t_stop {t_stop!r})")
    if not (isinstance(seed, int) and seed >= 0):
        raise ValueError(f"the seed must be a non-negative integer: {seed!r}")
    n = int(math.ceil(t_stop / dt)) + 1
    nfft = 1 << (n - 1).bit_length()
    rng = np.random.Generator(np.random.PCG64(seed))
    w = np.fft.rfft(rng.standard_normal(nfft))
    freqs = np.fft.rfftfreq(nfft, dt)
    h = density_on(freqs, f, dens, f_flat, f_cut) / math.sqrt(2.0 * dt)
    v = np.fft.irfft(w * h, nfft)[:n]
    return np.arange(n) * dt, v


def steps(seed, sigma, n_periods, period, t_on, t_off, edge=0.1e-9):
    """(times, values): in period k (0 .. n_periods - 1) a Gaussian value of
    rms sigma from k period + t_on to k period + t_off (edges of `edge`),
    0 elsewhere; t_off may pass the period's end (it is held into the next
    period, t_off - period < t_on)."""
    if not (sigma >= 0 and math.isfinite(sigma)):
        raise ValueError(f"sigma must be a non-negative number: {sigma!r}")
    if not (0 <= t_on < t_off and t_off - period < t_on and edge > 0 and n_periods > 0):
        raise ValueError("steps: need 0 <= t_on < t_off < period + t_on and n_periods > 0")
    if not (isinstance(seed, int) and seed >= 0):
        raise ValueError(f"the seed must be a non-negative integer: {seed!r}")
    rng = np.random.Generator(np.random.PCG64(seed))
    vals = rng.standard_normal(n_periods) * sigma
    t, v = [0.0], [0.0]
    for k in range(n_periods):
        a, b = k * period + t_on, k * period + t_off
        t += [a, a + edge, b, b + edge]
        v += [0.0, vals[k], vals[k], 0.0]
    return np.array(t), np.array(v)


def pwl(name, plus, minus, times, values):
    """An ngspice PWL voltage source, one pair a continuation line."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("pwl: times and values must be two equal lists of at least 2")
    lines = [f"{name} {plus} {minus} PWL("]
    for t, v in zip(times, values):
        lines.append(f"+ {t:.6e} {v:.6e}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def diff_rms_of(times, values, dt_pair):
    """rms of v(t) - v(t + dt_pair) over a waveform of uniform step: the
    statistic of t - h, read from a run (its mean taken out)."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) < 3:
        raise ValueError("a waveform of at least 3 points is needed")
    step = times[1] - times[0]
    if step <= 0 or not np.allclose(np.diff(times), step, rtol=1e-6, atol=1e-15):
        raise ValueError("the waveform's step must be uniform and positive")
    k = int(round(dt_pair / step))
    if not 0 < k < len(values) - 1:
        raise ValueError(f"dt_pair {dt_pair!r} is not inside the waveform")
    d = values[k:] - values[:-k]
    return float(np.sqrt(np.mean((d - d.mean()) ** 2)))
