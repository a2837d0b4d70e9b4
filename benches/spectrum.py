#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py   SNDR and SFDR of a coherent sine record
# ----------------------------------------------------------------------------
"""SNDR and SFDR of a coherent sine record.

Reads one 10-bit code a line and prints sndr_db and sfdr_db. No window is
applied, so the record must hold a whole number of cycles of the sine. The
signal bin is the largest bin above DC. Every other bin up to Nyquist counts
as noise and distortion, and the largest of them is the spur of the SFDR.
"""

import cmath
import math
import os
import sys

FULL_SCALE = 512.0
MIN_SAMPLES = 16


class SpectrumError(ValueError):
    pass


def read_codes(text):
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            code = int(line)
        except ValueError:
            raise SpectrumError(f"line {number}: not an integer code: {line!r}") from None
        if not 0 <= code <= 1023:
            raise SpectrumError(f"line {number}: code {code} is not a 10-bit code")
        codes.append(code)
    return codes


def fft(values):
    """Radix-2 decimation in time, for a record of 2^n points."""
    count = len(values)
    bits = count.bit_length() - 1
    data = [complex(values[int(format(i, f"0{bits}b")[::-1], 2)]) for i in range(count)] \
        if bits > 0 else [complex(values[0])]
    span = 2
    while span <= count:
        step = cmath.exp(-2j * math.pi / span)
        half = span // 2
        for first in range(0, count, span):
            twiddle = 1.0
            for offset in range(half):
                even = data[first + offset]
                odd = data[first + offset + half] * twiddle
                data[first + offset] = even + odd
                data[first + offset + half] = even - odd
                twiddle *= step
        span *= 2
    return data


def power_spectrum(values):
    """One-sided power of each bin from DC to Nyquist, as amplitude^2 / 2 of a tone."""
    count = len(values)
    if count < MIN_SAMPLES:
        raise SpectrumError(f"{count} samples, at least {MIN_SAMPLES} needed")
    if count & (count - 1):
        raise SpectrumError(f"{count} samples, a power of two is needed")
    if any(not math.isfinite(v) for v in values):
        raise SpectrumError("the record holds a value that is not finite")
    spectrum = fft(values)
    powers = [2.0 * abs(spectrum[k]) ** 2 / count ** 2 for k in range(count // 2 + 1)]
    powers[0] /= 2.0
    powers[count // 2] /= 2.0
    return powers


def analyse(values):
    powers = power_spectrum(values)
    signal_bin = max(range(1, len(powers)), key=lambda k: powers[k])
    signal = powers[signal_bin]
    others = [(powers[k], k) for k in range(1, len(powers)) if k != signal_bin]
    rest = sum(power for power, _ in others)
    spur, spur_bin = max(others)
    if signal <= 0.0:
        raise SpectrumError("the record holds no signal above DC")
    if rest <= 0.0 or spur <= 0.0:
        raise SpectrumError("the record holds no noise or spur, so SNDR and SFDR are unbounded")
    sndr = 10.0 * math.log10(signal / rest)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10.0 * math.log10(signal / spur),
        "enob_bits": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10.0 * math.log10(2.0 * signal) - 20.0 * math.log10(FULL_SCALE),
        "signal_bin": signal_bin,
        "spur_bin": spur_bin,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: spectrum.py FILE (or SIGNOFF_DIR/FILE)", file=sys.stderr)
        return 2
    path = argv[1]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ and not os.path.exists(path):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        with open(path) as handle:
            codes = read_codes(handle.read())
        result = analyse(codes)
    except (OSError, SpectrumError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"# {len(codes)} samples, signal in bin {result['signal_bin']}, "
          f"largest spur in bin {result['spur_bin']}")
    print(f"signal_dbfs = {result['signal_dbfs']:.3f}")
    print(f"enob_bits = {result['enob_bits']:.3f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
