# ============================================================================
# density.py   DNL, INL and missing codes from a ramp's code density
# ============================================================================
"""Reads the codes of a slow ramp that runs a little beyond both ends of the
range, and gives the DNL and INL of every inner code from its share of the
hits. The record holds the line 'code', one code a line, and 'end N' with
the number of codes."""

import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.codes import BITS, FULL_CODE, RecordError, record_path  # noqa: E402

MIN_HITS = 16


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def read_codes(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines or lines[0][1] != "code":
        raise RecordError(f"{path}: the first line must be 'code'")

    codes = []
    end = None
    for number, text in lines[1:]:
        if end is not None:
            raise RecordError(f"{path}:{number}: line after the end line")
        fields = text.split()
        if fields[0] == "end":
            if len(fields) != 2 or not fields[1].isdigit():
                raise RecordError(f"{path}:{number}: end line '{text}' is not 'end N'")
            end = int(fields[1])
            continue
        if len(fields) != 1 or not fields[0].isdigit():
            raise RecordError(f"{path}:{number}: '{text}' is not a code")
        code = int(fields[0])
        if code > FULL_CODE:
            raise RecordError(f"{path}:{number}: code {code} above {FULL_CODE}")
        codes.append(code)

    if end is None:
        raise RecordError(f"{path}: cut short, no end line after {len(codes)} codes")
    if end != len(codes):
        raise RecordError(f"{path}: {len(codes)} codes, the end line gives {end}")
    return codes


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def histogram(codes):
    hits = [0] * (FULL_CODE + 1)
    for code in codes:
        hits[code] += 1
    return hits


def linearity(hits):
    """DNL and INL of codes 1 to 1022, in LSB, as lists indexed by code
    (the end codes hold None). The INL of a code is that of its upper
    transition, on the line through the first and last transitions."""
    if len(hits) != FULL_CODE + 1:
        raise RecordError(f"{len(hits)} histogram bins, expected {FULL_CODE + 1}")
    if hits[0] == 0 or hits[FULL_CODE] == 0:
        raise RecordError("the ramp does not reach both end codes, so the outer transitions are unknown")
    inner = hits[1:FULL_CODE]
    mean = sum(inner) / len(inner)
    if mean < MIN_HITS:
        raise RecordError(f"{mean:.1f} hits a code, fewer than {MIN_HITS}")

    dnl = [None] * (FULL_CODE + 1)
    inl = [None] * (FULL_CODE + 1)
    total = 0.0
    for code in range(1, FULL_CODE):
        dnl[code] = hits[code] / mean - 1.0
        total += dnl[code]
        inl[code] = total
    return dnl, inl


def worst(values, largest):
    """(value, code) of the largest or smallest of the values given."""
    known = [(value, code) for code, value in enumerate(values) if value is not None]
    if not known:
        raise RecordError("no value to judge")
    pick = max if largest else min
    return pick(known, key=lambda pair: pair[0])


def missing_codes(hits):
    return [code for code, count in enumerate(hits) if count == 0]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="code record; a bare name is taken from $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    try:
        codes = read_codes(record_path(options.record))
        hits = histogram(codes)
        dnl, inl = linearity(hits)
    except RecordError as problem:
        print(f"density: {problem}", file=sys.stderr)
        return 1

    missing = missing_codes(hits)
    figures = [("dnl_max", worst(dnl, True)), ("dnl_min", worst(dnl, False)),
               ("inl_max", worst(inl, True)), ("inl_min", worst(inl, False))]
    print(f"{len(codes)} codes, {sum(hits[1:FULL_CODE]) / (FULL_CODE - 1):.1f} hits a code "
          f"on average, {BITS} bits")
    for name, (value, code) in figures:
        print(f"{name} at code {code}")
    print("missing codes: " + (" ".join(str(code) for code in missing) if missing else "none"))
    for name, (value, code) in figures:
        print(f"{name} = {value:.4f}")
    print(f"missing_codes = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
