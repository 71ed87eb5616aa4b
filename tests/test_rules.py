import os
import re
import subprocess
import sys

import pytest

import rules

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "meas", "rules.py")
sys.path.insert(0, os.path.join(HERE, "cases"))
import make_gds  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    make_gds.write_cases(str(folder))
    return folder


def run(cases, *names):
    paths = [str(cases / (name + ".gds")) for name in names]
    done = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
    figures = {name: float(value) for name, value
               in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures


def measured(cases, *names):
    done, figures = run(cases, *names)
    assert done.returncode == 0, done.stderr
    return figures["lub_max_um"], figures["wide_space_margin_um"], done.stdout


# KIT LAYERS
def test_layers_read_from_the_kit():
    layers = rules.kit_layers()
    assert layers["activ_drw"] == make_gds.ACTIV
    assert layers["psd_drw"] == make_gds.PSD
    assert layers["nsd_block"] == make_gds.NSD_BLOCK
    assert layers["nwell_drw"] == make_gds.NWELL
    assert layers["pwell_block"] == make_gds.PWELL_BLOCK
    assert [layers[name] for _, name, _ in rules.WIDE_RULES] == [
        make_gds.METAL1, make_gds.METAL2, make_gds.METAL3, make_gds.METAL4, make_gds.METAL5,
        make_gds.TOPMETAL2]


def test_missing_kit_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.kit_layers(str(tmp_path))


# LU.b
@pytest.mark.parametrize("name, distance", [
    ("lub_pass", 17.0),
    ("lub_fail", 23.0),
    ("lub_near", 12.0),
    ("lub_diagonal", 16.971),
    ("lub_ring", 16.0),
    ("lub_wells", 17.0),
    ("lub_block", 17.0),
])
def test_tie_distance(cases, name, distance):
    lub, _, _ = measured(cases, name)
    assert lub == pytest.approx(distance, abs=0.01)


@pytest.mark.parametrize("names", [("lub_near", "lub_pass"), ("lub_pass", "lub_near")])
def test_farthest_layout_wins(cases, names):
    lub, _, output = measured(cases, *names)
    assert lub == pytest.approx(17.0, abs=0.01)
    assert "in " + str(cases / "lub_pass.gds") in output


# WIDE-METAL SPACING
@pytest.mark.parametrize("name, margin, layer", [
    ("metal1_pass", 0.03, "Metal1"),
    ("metal1_fail", -0.02, "Metal1"),
    ("metal2_pass", 0.02, "Metal2"),
    ("metal2_fail", -0.02, "Metal2"),
    ("metal4_pass", 0.02, "Metal4"),
    ("metal3_wide_pass", 0.1, "Metal3"),
    ("metal3_wide_fail", -0.1, "Metal3"),
    ("metal1_wide_fail", -0.1, "Metal1"),
    ("metal5_wide_pass", 0.05, "Metal5"),
    ("topmetal2_pass", 0.5, "TopMetal2"),
    ("topmetal2_fail", -1.0, "TopMetal2"),
    ("metal_below", 0.05, "Metal5"),
])
def test_wide_space_margin(cases, name, margin, layer):
    _, found, output = measured(cases, name)
    assert found == pytest.approx(margin, abs=0.002)
    assert f"worst on {layer}," in output


@pytest.mark.parametrize("names", [("metal1_pass", "metal2_fail"), ("metal2_fail", "metal1_pass")])
def test_smallest_margin_wins(cases, names):
    _, margin, output = measured(cases, *names)
    assert margin == pytest.approx(-0.02, abs=0.002)
    assert "worst on Metal2," in output


def test_lone_wide_line_gives_the_search_distance(cases):
    _, margin, output = measured(cases, "metal_lonely")
    assert margin == rules.SEARCH_UM
    assert "lower bound" in output


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("names", [
    ("missing",),
    ("garbled",),
    ("truncated",),
    ("empty",),
    ("lub_no_tie",),
    ("lub_no_nplus",),
    ("metal_none",),
    ("lub_pass", "missing"),
    ("lub_pass", "garbled"),
    (),
])
def test_bad_input_fails(cases, names):
    done, figures = run(cases, *names)
    assert done.returncode != 0
    assert not figures
    assert "error:" in done.stderr
