# ============================================================================
# test_layout_rules.py   known answers of the layout rule script
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
PITCH = 2.0


def python_exe():
    # the script needs the klayout module, which PYTHON_EXE carries
    return os.environ.get("PYTHON_EXE") or sys.executable


@pytest.fixture(scope="module")
def cases():
    subprocess.run([python_exe(), str(ROOT / "tests" / "make_layout_cases.py"), str(CASES)],
                   check=True)
    return CASES


def rules(path, pair=("inp", "inn"), well_net=None):
    command = [python_exe(), str(ROOT / "layout" / "rules.py"), str(path)]
    if pair:
        command += ["--plus", pair[0], "--minus", pair[1]]
    if well_net:
        command += ["--well-net", well_net]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^([\w.]+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stdout


def test_passing_layout(cases):
    status, figures, output = rules(cases / "pass.gds")
    assert status == 0, output
    assert output.rstrip().endswith("RULES PASS")
    assert float(figures["centroid_offset_um"]) < 0.001
    assert int(figures["plus_gates"]) == 4 and int(figures["minus_gates"]) == 4
    assert float(figures["lu_b_worst_um"]) == pytest.approx(5.0, abs=0.15)


@pytest.mark.parametrize("name, figure", [
    ("lu_b_far", "lu_b_violations"),
    ("lu_b_no_tie", "lu_b_violations"),
    ("metal1_wide", "metal1_space_0.3_1_violations"),
    ("metal1_very_wide", "metal1_space_10_10_violations"),
    ("metal2_wide", "metal2_space_0.39_1_violations"),
    ("metal3_wide", "metal3_space_0.39_1_violations"),
    ("metal4_wide", "metal4_space_0.39_1_violations"),
    ("metal5_wide", "metal5_space_0.39_1_violations"),
    ("metal5_very_wide", "metal5_space_10_10_violations"),
    ("topmetal2_wide", "topmetal2_space_5_50_violations"),
])
def test_rule_violation(cases, name, figure):
    status, figures, output = rules(cases / f"{name}.gds")
    assert status != 0, output
    assert output.rstrip().endswith("RULES FAIL")
    assert figures[figure] == "1", output
    others = [key for key, value in figures.items()
              if key.endswith("_violations") and key != figure and value != "0"]
    assert others == [], output


def test_latchup_distance(cases):
    _, figures, _ = rules(cases / "lu_b_far.gds")
    assert float(figures["lu_b_worst_um"]) == pytest.approx(25.5, abs=0.15)


def test_centroid_one_pitch(cases):
    status, figures, output = rules(cases / "centroid_one_pitch.gds")
    assert status != 0, output
    assert float(figures["centroid_offset_um"]) == pytest.approx(PITCH, rel=0.05)
    assert "failed: centroid_offset_um" in output


def test_missing_gate_net(cases):
    status, _, output = rules(cases / "no_inn_gate.gds")
    assert status != 0
    assert "no gate on net inn" in output


def test_cell_without_pair(cases):
    status, figures, output = rules(cases / "switch_pass.gds", pair=None)
    assert status == 0, output
    assert "centroid_offset_um" not in figures
    assert float(figures["lu_b_worst_um"]) == pytest.approx(9.0, abs=0.15)


def test_cell_without_pair_far_tie(cases):
    status, figures, output = rules(cases / "switch_far.gds", pair=None)
    assert status != 0, output
    assert figures["lu_b_violations"] == "1", output
    assert float(figures["lu_b_worst_um"]) == pytest.approx(22.0, abs=0.15)


def test_sampler_row(cases):
    status, figures, output = rules(cases / "sampler_pass.gds", pair=None)
    assert status == 0, output
    assert figures["lu_b_nplus_areas"] == "6", output
    assert float(figures["lu_b_worst_um"]) == pytest.approx(3.0, abs=0.15)


def test_sampler_row_short_strip(cases):
    status, figures, output = rules(cases / "sampler_far.gds", pair=None)
    assert status != 0, output
    assert figures["lu_b_violations"] == "1", output
    assert float(figures["lu_b_worst_um"]) == pytest.approx(21.7, abs=0.15)


def test_sampler_isolated_well(cases):
    status, figures, output = rules(cases / "sampler_isolated.gds", pair=None)
    assert status == 0, output
    assert figures["lu_b_nplus_areas"] == "6", output
    assert float(figures["lu_b_worst_um"]) == pytest.approx(3.5, abs=0.15)


def test_sampler_isolated_well_untied(cases):
    # the substrate strip lies within 20 um of the box but counts for none
    # of the N+ inside it
    status, figures, output = rules(cases / "sampler_isolated_untied.gds", pair=None)
    assert status != 0, output
    assert figures["lu_b_violations"] == "5", output
    assert figures["lu_b_worst_um"] == "inf", output


ISOLATED_BOX = "deep n-well 1 at (-1.500, 0.000) to (13.500, 6.000) um"


def test_deep_nwell_tied(cases):
    status, figures, output = rules(cases / "sampler_isolated.gds", pair=None, well_net="vdd")
    assert status == 0, output
    assert figures["deep_nwells"] == "1", output
    assert figures["deep_nwell_tie_violations"] == "0", output
    assert f"{ISOLATED_BOX}: NWell on vdd\n" in output


@pytest.mark.parametrize("name", [
    "deep_nwell_no_via",
    "deep_nwell_no_contact",
    "deep_nwell_device_label",
])
def test_deep_nwell_floating(cases, name):
    # the generators' D, S and G texts name no net of the cell
    for well_net in (None, "vdd"):
        status, figures, output = rules(cases / f"{name}.gds", pair=None, well_net=well_net)
        assert status != 0, output
        assert figures["deep_nwell_tie_violations"] == "1", output
        assert f"{ISOLATED_BOX}: NWell reaches no label\n" in output
        assert "failed: deep_nwell_tie_violations\n" in output


def test_deep_nwell_wrong_net(cases):
    status, _, output = rules(cases / "deep_nwell_vss.gds", pair=None, well_net="vdd")
    assert status != 0, output
    assert f"{ISOLATED_BOX}: NWell on vss, not vdd\n" in output

    status, _, output = rules(cases / "deep_nwell_vss.gds", pair=None)
    assert status == 0, output
    assert f"{ISOLATED_BOX}: NWell on vss\n" in output


def test_no_deep_nwell(cases):
    status, figures, output = rules(cases / "switch_pass.gds", pair=None)
    assert status == 0, output
    assert figures["deep_nwells"] == "0", output
    assert "deep n-well: none in top_switch\n" in output

    status, _, output = rules(cases / "switch_pass.gds", pair=None, well_net="vdd")
    assert status != 0, output
    assert "deep n-well: none in top_switch, but --well-net vdd asks for one" in output
    assert "failed: deep_nwells\n" in output


def test_missing_layout(tmp_path):
    status, _, output = rules(tmp_path / "absent.gds")
    assert status != 0
    assert output.rstrip().endswith("RULES FAIL")


def test_garbled_layout(cases):
    status, _, output = rules(cases / "garbled.gds")
    assert status != 0
    assert output.rstrip().endswith("RULES FAIL")
