# ============================================================================
# make_records.py   writes the synthetic records of the code tests
# ============================================================================
"""Writes known_codes.txt, truncated.txt and garbled.txt beside this file.
Each record has the columns that the converter decks write, three
conversions of 12 periods of 40 ns at 1.2 V, and codes chosen here."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
SUPPLY = 1.2
PERIOD = 40e-9
STEP = 5e-9

# differential input and the code that the record shows for it
CONVERSIONS = [(-0.969727, 15), (0.000977, 512), (0.969727, 1008)]

HEADER = ["time", "vdd", "vinp", "vinn", "sample", "valid"] + \
         [f"code{bit}" for bit in range(9, -1, -1)]


def rows():
    conversion_time = 12 * PERIOD
    total = conversion_time * (len(CONVERSIONS) + 1)
    count = int(round(total / STEP))
    result = []
    for index in range(count + 1):
        time = index * STEP
        slot = int(time // conversion_time)
        phase = time - slot * conversion_time
        sampling = phase < 2 * PERIOD

        # input of the conversion now sampled, code of the one before it
        current = CONVERSIONS[min(slot, len(CONVERSIONS) - 1)]
        done = slot - 1
        valid = 1 <= slot <= len(CONVERSIONS) and phase < PERIOD
        code = CONVERSIONS[done][1] if 0 <= done < len(CONVERSIONS) else 0
        differential = current[0]

        bits = [SUPPLY * ((code >> bit) & 1) for bit in range(9, -1, -1)]
        result.append([time, SUPPLY, 0.5 + differential / 2, 0.5 - differential / 2,
                       SUPPLY if sampling else 0.0, SUPPLY if valid else 0.0] + bits)
    return result


def write(name, lines):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    header = " ".join(HEADER)
    body = [" ".join(f"{value:.6e}" for value in row) for row in rows()]
    write("known_codes.txt", [header] + body)

    # cut inside a line, as a run killed while writing leaves it
    cut = len(body) * 2 // 3
    write("truncated.txt", [header] + body[:cut] + [body[cut][:40]])

    garbled = list(body)
    garbled[len(body) // 2] = garbled[len(body) // 2].replace("e", "#", 3)
    write("garbled.txt", [header] + garbled)


if __name__ == "__main__":
    main()
