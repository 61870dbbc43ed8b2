# ============================================================================
# test_sndr.py   tests of the SNDR measurement
# ============================================================================

import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import sndr  # noqa: E402

SAMPLES = 1024
CYCLES = 509


def quantise(volts, vref=1.0):
    """The ideal 10-bit transfer of the converter, offset binary."""
    lsb = 2 * vref / SAMPLES
    return [min(1023, max(0, math.floor(value / lsb) + 512)) for value in volts]


def sine(amplitude, cycles=CYCLES, phase=0.3):
    time = numpy.arange(SAMPLES)
    return amplitude * numpy.sin(2 * math.pi * cycles * time / SAMPLES + phase)


def write(path, codes):
    path.write_text("# codes\n" + "\n".join(str(code) for code in codes) + "\n")
    return str(path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_full_scale_sine_gives_6_02n_plus_1_76():
    # One record of 1024 samples lies up to 0.3 dB from the textbook figure,
    # depending on where the samples fall on the sine, so the noise power is
    # averaged over sixteen start phases within one sample step.
    step = 2 * math.pi / SAMPLES
    ratios = [10 ** (-sndr.sndr_db(quantise(sine(1.0 - 1e-6, phase=(k + 0.5) * step / 16)),
                                   CYCLES) / 10) for k in range(16)]
    assert -10 * math.log10(sum(ratios) / len(ratios)) == pytest.approx(61.96, abs=0.1)


def test_one_ideal_record_lies_near_6_02n_plus_1_76():
    codes = quantise(sine(1.0 - 1e-6))
    assert sndr.sndr_db(codes, CYCLES) == pytest.approx(61.96, abs=0.35)


def test_added_noise_of_two_lsb_rms():
    # 2 LSB rms with the quantisation's 1/12 LSB^2 gives about 45 dB; half or
    # twice the noise power would move it by 3 dB
    generator = numpy.random.default_rng(7)
    lsb = 2.0 / SAMPLES
    noise = generator.normal(0.0, 2 * lsb, SAMPLES)
    codes = quantise(sine(1.0 - 1e-6) + noise)
    expected = 10 * math.log10(512 ** 2 / 2 / (numpy.var(noise / lsb) + 1 / 12))
    assert sndr.sndr_db(codes, CYCLES) == pytest.approx(expected, abs=0.3)


def test_half_scale_sine_loses_6_db():
    codes = quantise(sine(0.5))
    assert sndr.sndr_db(codes, CYCLES) == pytest.approx(61.96 - 6.02, abs=0.3)


def test_command_prints_the_figure(tmp_path, capsys):
    path = write(tmp_path / "codes.txt", quantise(sine(1.0 - 1e-6)))
    assert sndr.main([path, "--cycles", str(CYCLES)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("sndr_db = ")[1].split()[0])
    assert value == pytest.approx(sndr.sndr_db(quantise(sine(1.0 - 1e-6)), CYCLES), abs=0.01)


# ----------------------------------------------------------------------------
# Worst spur of unequal values, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("large_bin, small_bin", [(77, 201), (201, 77)])
def test_larger_spur_sets_the_sfdr(large_bin, small_bin):
    time = numpy.arange(SAMPLES)
    signal = 400 * numpy.sin(2 * math.pi * CYCLES * time / SAMPLES)
    signal += 4 * numpy.sin(2 * math.pi * large_bin * time / SAMPLES)
    signal += 1 * numpy.sin(2 * math.pi * small_bin * time / SAMPLES)
    codes = [int(round(value * 1000)) for value in signal]
    spur, sfdr = sndr.worst_spur(codes, CYCLES)
    assert spur == large_bin
    assert sfdr == pytest.approx(20 * math.log10(400 / 4), abs=0.01)


# ----------------------------------------------------------------------------
# Faults that must be caught
# ----------------------------------------------------------------------------

def test_swapped_msb_is_caught():
    codes = [code ^ 512 for code in quantise(sine(1.0 - 1e-6))]
    assert sndr.sndr_db(codes, CYCLES) < 20


def test_wrong_tone_bin_is_caught():
    codes = quantise(sine(1.0 - 1e-6))
    assert sndr.sndr_db(codes, CYCLES - 2) < 0


def test_truncated_record_fails(tmp_path, capsys):
    path = write(tmp_path / "codes.txt", quantise(sine(1.0 - 1e-6))[:700])
    assert sndr.main([path, "--cycles", str(CYCLES)]) == 1
    assert "700 codes, expected 1024" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    codes = [str(code) for code in quantise(sine(1.0 - 1e-6))]
    codes[300] = "5l2"
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(codes) + "\n")
    assert sndr.main([str(path), "--cycles", str(CYCLES)]) == 1
    assert "not a code" in capsys.readouterr().err


def test_code_out_of_range_fails(tmp_path, capsys):
    codes = quantise(sine(1.0 - 1e-6))
    codes[10] = 1024
    path = write(tmp_path / "codes.txt", codes)
    assert sndr.main([path, "--cycles", str(CYCLES)]) == 1
    assert "outside 0 to 1023" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert sndr.main([str(tmp_path / "none.txt"), "--cycles", str(CYCLES)]) == 1
    assert "sndr:" in capsys.readouterr().err


def test_tone_that_repeats_its_phases_fails():
    with pytest.raises(sndr.RecordError):
        sndr.sndr_db(quantise(sine(0.9, cycles=256)), 256)
