# ============================================================================
# sequence.py   first conversion after a wake against its expected sequence
# ============================================================================
"""Reads the record of logic_wake, samples the logic's outputs in the middle
of every clk_run period from en_logic rising to the valid of the first
conversion, and counts the bits that differ from the sequence that the
comparator pattern must give."""

import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.codes import (BITS, RecordError, code_columns, crossings, level_at,  # noqa: E402
                           read_record, record_path, word_at)

CYCLES = BITS + 2
FIRST_CYCLE = -2


def dac_columns():
    return [f"dac_p{bit}" for bit in range(BITS - 1, -1, -1)]


def required_columns():
    return (["time", "vdd", "pattern", "en_logic", "clk_run", "sample", "cmp_en", "valid"]
            + dac_columns() + code_columns())


# ----------------------------------------------------------------------------
# Expected sequence
# ----------------------------------------------------------------------------

def expected(cycle, pattern):
    """Outputs in the given cycle of the first conversion, cycle 0 being the
    one that starts at the third rising edge of clk_run after en_logic. Cycle
    12 is cycle 0 of the next conversion, which carries the valid."""
    if 2 <= cycle <= CYCLES - 1:
        trial = CYCLES - 1 - cycle
        decided = (pattern >> (trial + 1)) << (trial + 1)
        return {"sample": 0, "cmp_en": 1, "dac_p": decided | (1 << trial), "code": 0, "valid": 0}
    if cycle == CYCLES:
        return {"sample": 1, "cmp_en": 0, "dac_p": 0, "code": pattern, "valid": 1}
    return {"sample": 1, "cmp_en": 0, "dac_p": 0, "code": 0, "valid": 0}


def checked_cycles():
    return range(FIRST_CYCLE, CYCLES + 1)


def bits_in(name):
    return BITS if name in ("dac_p", "code") else 1


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def observed(record, when):
    return {
        "sample": level_at(record, "sample", when),
        "cmp_en": level_at(record, "cmp_en", when),
        "dac_p": word_at(record, dac_columns(), when),
        "code": word_at(record, code_columns(), when),
        "valid": level_at(record, "valid", when),
    }


def mismatches(record):
    """Differing bits, and a line for each cycle that has any. A cycle that
    the record does not reach counts every bit as a mismatch."""
    pattern = int(round(record["pattern"][0]))
    enable = crossings(record, "en_logic", rising=True)
    if not enable:
        raise RecordError("en_logic never rises")
    edges = [edge for edge in crossings(record, "clk_run", rising=True) if edge > enable[0]]

    count, report = 0, []
    for cycle in checked_cycles():
        want = expected(cycle, pattern)
        first = cycle - FIRST_CYCLE
        if first + 1 >= len(edges):
            missing = sum(bits_in(name) for name in want)
            count += missing
            report.append(f"cycle {cycle}: not reached, {missing} bits")
            continue
        got = observed(record, (edges[first] + edges[first + 1]) / 2)
        for name in want:
            differ = bin(want[name] ^ got[name]).count("1")
            if differ:
                count += differ
                report.append(f"cycle {cycle}: {name} {got[name]}, expected {want[name]}")
    return count, report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file; a bare name is taken from $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    try:
        count, report = mismatches(read_record(record_path(options.record), required_columns()))
    except RecordError as problem:
        print(f"sequence: {problem}", file=sys.stderr)
        return 1

    for line in report:
        print(line)
    print(f"mismatches = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
