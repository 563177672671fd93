"""Converter measurements on a record of output codes: SNDR of a coherent sine, INL and DNL of a slow ramp."""

import math
from pathlib import Path

import numpy as np

CODES = 1024


class MeasureError(Exception):
    pass


def read_conversions(path):
    """One conversion a line, 'code loops late' as integers; lines starting with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: three fields expected, not {len(fields)}: {text!r}")
        try:
            code, loops, late = (int(field) for field in fields)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not an integer: {text!r}") from error
        if not 0 <= code < CODES or loops < 0 or late not in (0, 1):
            raise MeasureError(f"{path}:{number}: out of range: {text!r}")
        rows.append((code, loops, late))
    if not rows:
        raise MeasureError(f"{path}: no conversions")
    codes, loops, late = (np.array(column) for column in zip(*rows))
    return codes, loops, late


def sndr_db(codes, cycles):
    """SNDR of a coherent sine record, signal in one bin, everything else but DC as noise and distortion."""
    record = np.asarray(codes, dtype=float)
    count = len(record)
    if count < 16 or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{count} samples and {cycles} cycles are no coherent record")
    power = np.abs(np.fft.fft(record - record.mean())) ** 2
    signal = power[cycles] + power[count - cycles]
    rest = power.sum() - power[0] - signal
    if rest <= 0:
        raise MeasureError("no noise in the record, so the SNDR is undefined")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(codes):
    """One-sided power spectrum of a record in dB against a full-scale sine, with frequency in cycles a sample."""
    record = np.asarray(codes, dtype=float)
    if record.size < 16:
        raise MeasureError("too short a record for a spectrum")
    count = record.size
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2 * 2 / count ** 2
    full_scale = (CODES / 2) ** 2 / 2
    return np.arange(power.size) / count, 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def transitions(codes, points_per_lsb):
    """Transition levels 1 to 1023 in LSB from the code density of a uniform ramp."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)
    if len(counts) != CODES or counts[0] == 0 or counts[-1] == 0:
        raise MeasureError("the ramp must reach both end codes")
    if points_per_lsb <= 0:
        raise MeasureError("points_per_lsb must be positive")
    return np.cumsum(counts)[:-1] / points_per_lsb


def ramp_inl_dnl(codes, points_per_lsb):
    """Endpoint INL at transitions 1 to 1023 and DNL of codes 1 to 1022, in LSB of the fitted width."""
    levels = transitions(codes, points_per_lsb)
    width = (levels[-1] - levels[0]) / (CODES - 2)
    if width <= 0:
        raise MeasureError("the ramp spans no code")
    ideal = levels[0] + width * np.arange(CODES - 1)
    inl = (levels - ideal) / width
    dnl = np.diff(levels) / width - 1
    return inl, dnl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def mean_loops(loops):
    loops = np.asarray(loops, dtype=float)
    if loops.size == 0:
        raise MeasureError("no conversions")
    return float(loops.mean())
