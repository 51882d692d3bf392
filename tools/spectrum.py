"""SINAD, SFDR, ENOB and THD of a coherently sampled sine record, with no window."""

import cmath
import math


HARMONICS = range(2, 11)


class SpectrumError(ValueError):
    pass


def fft(values):
    """Radix-2 DFT of a record whose length is a power of two."""
    count = len(values)
    if count == 1:
        return [complex(values[0])]
    even = fft(values[0::2])
    odd = fft(values[1::2])
    result = [0j] * count
    for k in range(count // 2):
        twiddle = cmath.exp(-2j * math.pi * k / count) * odd[k]
        result[k] = even[k] + twiddle
        result[k + count // 2] = even[k] - twiddle
    return result


def power_bins(record):
    """One-sided power in bins 0 to N/2, where a full-scale sine of amplitude A gives A^2/2."""
    count = len(record)
    if count < 8 or count & (count - 1):
        raise SpectrumError(f"a record of {count} points is not a power of two of at least 8")
    values = [float(value) for value in record]
    if not all(math.isfinite(value) for value in values):
        raise SpectrumError("the record holds a value that is not a number")
    spectrum = fft(values)
    powers = [abs(spectrum[k]) ** 2 / count**2 for k in range(count // 2 + 1)]
    for k in range(1, count // 2):
        powers[k] *= 2
    return powers


def check_coherent(count, cycles):
    if not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} periods in {count} points is not a coherent record")


def analyse(record, cycles):
    """Figures of a record holding exactly cycles periods of a sine.

    The signal is bin cycles alone, so cycles and the record length must share no factor. DC is
    left out, and every other bin up to N/2 counts as noise and distortion.
    """
    count = len(record)
    check_coherent(count, cycles)
    powers = power_bins(record)
    signal = powers[cycles]
    rest = [power for k, power in enumerate(powers) if k not in (0, cycles)]
    noise = sum(rest)
    spur = max(rest)
    if signal <= 0:
        raise SpectrumError("the record holds no signal at its sine's bin")
    if signal <= spur:
        raise SpectrumError("the largest bin is not the sine's")
    if noise <= 0:
        raise SpectrumError("the record holds no noise, so SINAD is unbounded")
    sinad = 10 * math.log10(signal / noise)
    return {
        "sinad_db": sinad,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sinad - 1.76) / 6.02,
    }


def harmonic_bins(count, cycles):
    """Bins of harmonics 2 to 10 of the sine at bin cycles, folded into 0 to N/2 as sampling does.

    Two harmonics that fold onto the same bin add there, so that bin is listed and counted once.
    """
    check_coherent(count, cycles)
    bins = set()
    for harmonic in HARMONICS:
        folded = harmonic * cycles % count
        folded = min(folded, count - folded)

        # A harmonic on DC or on the sine's own bin cannot be told from the offset or the signal,
        # so we refuse the record instead of leaving that harmonic out. Of the coherent records,
        # only those of 8 points fold one there.
        if folded in (0, cycles):
            raise SpectrumError(f"harmonic {harmonic} of bin {cycles} folds onto bin {folded} "
                                f"in {count} points")
        bins.add(folded)
    return sorted(bins)


def thd(record, cycles):
    """Power of harmonics 2 to 10 over the signal power, in dB."""
    bins = harmonic_bins(len(record), cycles)
    powers = power_bins(record)
    signal = powers[cycles]
    if signal <= 0:
        raise SpectrumError("the record holds no signal at its sine's bin")
    distortion = sum(powers[k] for k in bins)
    if distortion <= 0:
        raise SpectrumError("the record holds no power at its harmonics, so THD is unbounded")
    return 10 * math.log10(distortion / signal)


def coherent_sine(count, cycles, amplitude, offset):
    """Sample levels of a sine of cycles periods in count points."""
    return [offset + amplitude * math.sin(2 * math.pi * cycles * index / count) for index in range(count)]
