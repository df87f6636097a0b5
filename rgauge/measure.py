"""Waveform measurements"""
import numpy as np


class MeasureError(ValueError):
    """A measurement that has no answer in the waveform."""


def crossings(time, signal, level, edge="rise"):
    """Times at which signal crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    before, after = signal[:-1], signal[1:]
    if edge == "rise":
        mask = (before < 0) & (after >= 0)
    elif edge == "fall":
        mask = (before > 0) & (after <= 0)
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    index = np.nonzero(mask)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instant):
    """Signal at one instant, by linear interpolation inside the record."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:g} s lies outside the record")
    return float(np.interp(instant, time, np.asarray(signal, dtype=float)))


def held_values(time, signal, hold_starts, delay):
    """Held value a fixed delay after each hold edge."""
    return [value_at(time, signal, start + delay) for start in hold_starts]


def steps(time, signal, instants):
    """Differences of a staircase sampled at consecutive instants."""
    samples = np.array([value_at(time, signal, instant) for instant in instants])
    if samples.size < 2:
        raise MeasureError("a step needs two or more instants")
    return np.diff(samples)


def ratio_cx(held_zero, held_ref, held_sense, cr, coff):
    """Cx from the three phase results, Cx = Coff + Cr (X - Z) / (R - Z)."""
    span = held_ref - held_zero
    if span == 0:
        raise MeasureError("reference and zero phases give the same result")
    return coff + cr * (held_sense - held_zero) / span


def worst(values):
    """Value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def parse_figures(text):
    """name = number lines of an ngspice log, last value of each name."""
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip().split()
        if not name or not value or " " in name:
            continue
        try:
            figures[name] = float(value[0])
        except ValueError:
            continue
    return figures
