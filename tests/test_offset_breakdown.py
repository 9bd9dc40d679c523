import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import offset_breakdown  # noqa: E402

SLOPES = {"nfet_01v8_lvt": 5.456e-3, "nfet_01v8": 3.356e-3}


def test_sigma_falls_with_the_root_of_area():
    sigma = offset_breakdown.threshold_sigma("nfet_01v8_lvt", 24, 2, SLOPES)
    assert math.isclose(sigma, 5.456e-3 / math.sqrt(48))


def test_standard_nmos_draw_is_scaled_by_its_size():
    plain = 3.356e-3 / math.sqrt(4)
    assert offset_breakdown.threshold_sigma("nfet_01v8", 1, 4, SLOPES) > 1.1 * plain


def test_fingers_group_whichever_way_they_are_drawn():
    one = {"model": "nfet_01v8_lvt", "l": 2, "pins": ["fold1", "inp", "xc.x1_tail", "vss"]}
    other = {"model": "nfet_01v8_lvt", "l": 2, "pins": ["xc.x1_tail", "inp", "fold1", "vss"]}
    assert offset_breakdown.key_of("xc", one) == offset_breakdown.key_of("xc", other)


def test_schematic_and_extracted_nets_agree():
    schematic = {"model": "nfet_01v8_lvt", "l": 2, "pins": ["fold1", "inp", "xc.x1.tail", "vss"]}
    extracted = {"model": "nfet_01v8_lvt", "l": 2, "pins": ["fold1", "inp", "xc.x1_tail", "vss"]}
    assert offset_breakdown.key_of("xc", schematic) == offset_breakdown.key_of("xc", extracted)
