"""The pixel standby bench's generator: the derived subcircuits with split supplies, the committed deck
and the errors on a cell it cannot split."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_pixcfg_standby as gen  # noqa: E402
from gen_energy import logical_lines, subckt  # noqa: E402

TEXT = gen.CELL.read_text()

STAGE = {"Xm": "VDDPAIRS", "Xs": "VDDPAIRS",
         "Xmb0": "VDDDRIVERS", "Xmb1": "VDDDRIVERS", "Xsb0": "VDDDRIVERS", "Xsb1": "VDDDRIVERS"}
PIXEL = {"Xin0": "VDDDRIVERS", "Xin1": "VDDDRIVERS", "Xen": "VDDGATES"}
PIXEL.update({f"Xo{k}": "VDDGATES" for k in range(8)})
PIXEL.update({f"Xb{k}": "VDDPAIRS VDDDRIVERS" for k in range(8)})


def instances(lines):
    return {line.split()[0]: line.split() for line in lines[1:-1] if line.strip() and not line.startswith("*")}


def replaced(old, new, text=TEXT):
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("cell, derive, expected", [
    ("fb_pixcfg_stage", gen.stage_parts, STAGE),
    ("fb_pixcfg", gen.pixel_parts, PIXEL)])
def test_every_instance_is_on_its_part_supply(cell, derive, expected):
    original = instances(subckt(TEXT, cell))
    derived = instances(derive(TEXT))
    assert sorted(derived) == sorted(original) == sorted(expected)
    for name, words in derived.items():
        assert "VDD" not in words
        supplies = [w for w in words[1:-1] if w.startswith("VDD")]
        assert " ".join(supplies) == expected[name]
        kept = [w for w in words[1:-1] if not w.startswith("VDD")]
        assert kept == [w for w in original[name][1:-1] if w != "VDD"]


def test_only_the_stages_take_the_derived_stage():
    derived = instances(gen.pixel_parts(TEXT))
    for name, words in derived.items():
        assert (words[-1] == "fb_pixcfg_stage_parts") == name.startswith("Xb")


def test_headers_carry_the_part_supplies():
    assert gen.stage_parts(TEXT)[0].split()[-3:] == ["VDDPAIRS", "VDDDRIVERS", "VSS"]
    assert gen.pixel_parts(TEXT)[0].split()[-4:] == ["VDDPAIRS", "VDDDRIVERS", "VDDGATES", "VSS"]


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "pixcfg_standby.sp").read_text() == gen.deck(TEXT)


def test_deck_uses_the_real_leaf_cells():
    lines = logical_lines(gen.deck(TEXT))
    assert ".include ../spice/fb_pixcfg.spice" in lines
    defined = {line.split()[1] for line in lines if line.startswith(".subckt")}
    assert defined == {"fb_pixcfg_stage_parts", "fb_pixcfg_parts"}


def test_sin_is_steady_while_phi1_is_high():
    changes = gen.stimulus()
    rises = [t for t, level in changes["PHI1"] if level][:len(gen.PATTERN)]
    falls = [t for t, level in changes["PHI1"] if not level]
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        level = [bit for t, bit in changes["SIN"] if t < rise][-1]
        assert level == gen.PATTERN[::-1][k]
        assert not [t for t, _ in changes["SIN"] if rise - gen.EDGE <= t <= fall + gen.EDGE]


@pytest.mark.parametrize("derive, old, new", [
    (gen.pixel_parts, "MASK  VDD VSS fb_pixcfg_nand2", "MASK  VDD VSS fb_pixcfg_nand3"),
    (gen.stage_parts, "Xsb1 SB Q   VDD VSS fb_pixcfg_inv", "Xsb1 SB Q   VDD VSS fb_pixcfg_keeper"),
    (gen.pixel_parts, "Xin0 SIN  SINB VDD VSS fb_pixcfg_inv", "Rin0 SIN  SINB 1meg")])
def test_an_instance_of_no_part_raises(derive, old, new):
    with pytest.raises(ValueError):
        derive(replaced(old, new))


@pytest.mark.parametrize("derive, name", [
    (gen.stage_parts, "fb_pixcfg_stage"),
    (gen.pixel_parts, "fb_pixcfg"),
    (gen.pixel_parts, "fb_pixcfg_nor2"),
    (gen.stage_parts, "fb_pixcfg_pair")])
def test_a_missing_subcircuit_raises(derive, name):
    text = replaced(f".subckt {name} ", f".subckt {name}_old ")
    with pytest.raises(ValueError):
        derive(text)


def test_an_instance_without_vdd_raises():
    with pytest.raises(ValueError):
        gen.pixel_parts(replaced("Xen  CFGEN CFGENB VDD VSS", "Xen  CFGEN CFGENB VDDA VSS"))


def test_a_missing_enable_inverter_raises():
    with pytest.raises(ValueError):
        gen.pixel_parts(replaced("Xen  CFGEN", "Xenable CFGEN"))
