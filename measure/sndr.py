# ============================================================================
# sndr.py   SNDR and SFDR of a coherent sine record
# ============================================================================
"""Reads the output codes of a coherently sampled sine, one code a line,
and prints the signal-to-noise-and-distortion ratio and the spurious-free
dynamic range. No window is applied, because the tone falls exactly on its
bin."""

import argparse
import math
import os
import sys

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.codes import BITS, FULL_CODE, RecordError  # noqa: E402


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read_codes(path, samples):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise RecordError(f"{path}: {problem.strerror}") from None

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            code = int(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a code: {text!r}") from None
        if not 0 <= code <= FULL_CODE:
            raise RecordError(f"{path}:{number}: code {code} outside 0 to {FULL_CODE}")
        codes.append(code)

    if len(codes) != samples:
        raise RecordError(f"{path}: {len(codes)} codes, expected {samples}")
    return codes


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def check_tone(samples, cycles):
    if not 0 < cycles < samples // 2:
        raise RecordError(f"{cycles} cycles cannot be resolved in {samples} samples")
    if math.gcd(samples, cycles) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples repeat the same "
                          "phases, so the quantisation error is not spread")


def power_spectrum(codes):
    """Single-sided power in each bin from DC to Nyquist, DC removed."""
    values = numpy.asarray(codes, dtype=float)
    spectrum = numpy.fft.rfft(values - values.mean())
    power = numpy.abs(spectrum) ** 2
    power[1:-1] *= 2
    return power


def sndr_db(codes, cycles):
    check_tone(len(codes), cycles)
    power = power_spectrum(codes)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("no noise or distortion in the record")
    return 10 * math.log10(signal / rest)


def worst_spur(codes, cycles):
    """Largest bin other than DC and the tone, as (bin, dB below the tone)."""
    check_tone(len(codes), cycles)
    power = power_spectrum(codes)
    others = [index for index in range(1, len(power)) if index != cycles]
    spur = max(others, key=lambda index: power[index])
    if power[spur] <= 0:
        raise RecordError("no spur in the record")
    return spur, 10 * math.log10(power[cycles] / power[spur])


def enob(sndr):
    return (sndr - 1.76) / 6.02


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="one output code a line, '#' starts a comment")
    parser.add_argument("--cycles", type=int, required=True,
                        help="cycles of the tone in the record")
    parser.add_argument("--samples", type=int, default=1024,
                        help="codes that the record must hold")
    options = parser.parse_args(arguments)

    try:
        codes = read_codes(options.codes, options.samples)
        sndr = sndr_db(codes, options.cycles)
        spur, sfdr = worst_spur(codes, options.cycles)
    except RecordError as problem:
        print(f"sndr: {problem}", file=sys.stderr)
        return 1

    print(f"worst spur: bin {spur}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"enob_bits = {enob(sndr):.2f}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
