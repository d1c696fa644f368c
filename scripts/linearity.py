import math

import numpy as np

from ngspice_run import MeasurementError


# RECORDS
def read_record(path, expected):
    """Sampling instants (s) and codes from a model bench output of 'time_ns code' lines."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    if len(lines) != expected:
        raise MeasurementError(f"{path} holds {len(lines)} conversions, {expected} expected")
    times, codes = [], []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not 2")
        try:
            times.append(float(fields[0]) * 1e-9)
            codes.append(int(fields[1]))
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not a time and a code")
    return np.array(times), np.array(codes)


def checked_codes(codes, bits):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("the record holds no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError("the record holds codes that are not integers")
    if codes.min() < 0 or codes.max() >= 1 << bits:
        raise MeasurementError(f"a code lies outside 0 to {(1 << bits) - 1}")
    return codes


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


# CODE DENSITY
def code_density(codes, start, step, bits=8, vref=1.0, least_hits=64):
    """DNL, endpoint INL, offset and gain error from a linear ramp, in LSB.

    The ramp starts at start and moves by step a sample, and it must run past both ends of the
    range, so the end codes are over-range bins and only the inner codes are measured. DNL is
    each inner code's hits against their mean. Transition k lies where the ramp has passed
    every hit below code k, and INL is taken at the transitions against the line through the
    first and the last.
    """
    codes = checked_codes(codes, bits)
    levels = 1 << bits
    hits = np.bincount(codes, minlength=levels)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the ramp does not run past both ends of the range")
    inner = hits[1:-1]
    if inner.mean() < least_hits:
        raise MeasurementError(f"the ramp gives {inner.mean():.1f} hits a code, {least_hits} needed")

    dnl = inner / inner.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))

    lsb = vref / levels
    transitions = start + step * (np.cumsum(hits)[:-1] - 0.5)
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": abs(worst(dnl)),
        "inl_lsb": abs(worst(inl)),
        "dnl_worst": worst(dnl),
        "inl_worst": worst(inl),
        "offset_lsb": transitions[0] / lsb - 1,
        "gain_error_lsb": (transitions[-1] - transitions[0]) / lsb - (levels - 2),
        "hits": float(inner.mean()),
    }


# SINE
def coherent_cycles(length, wanted):
    """The prime nearest above wanted that gives a coherent record of length samples."""
    cycles = max(int(wanted), 2)
    while not (is_prime(cycles) and math.gcd(cycles, length) == 1):
        cycles += 1
    if cycles >= length // 2:
        raise MeasurementError(f"no coherent cycle count below Nyquist for {length} samples")
    return cycles


def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def sndr(samples, cycles):
    """SNDR in dB of a coherent sine of the given cycle count, every bin but DC as noise."""
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if samples.ndim != 1 or length < 64:
        raise MeasurementError(f"a sine record of {length} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the sine record holds a value that is not finite")
    if not 0 < cycles < length / 2 or math.gcd(cycles, length) != 1:
        raise MeasurementError(f"{cycles} cycles in {length} samples is not a coherent record")

    # Single-sided power: every bin below Nyquist counts twice, Nyquist itself once.
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power = 2 * spectrum
    if length % 2 == 0:
        power[-1] = spectrum[-1]
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or signal < power[1:].max():
        raise MeasurementError(f"bin {cycles} is not the largest tone of the record")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02
