import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import merge  # noqa: E402

SIDES = "ad=1.36p pd=8.68u as=1.36p ps=8.68u"


def test_parallel_fingers_in_either_orientation_join():
    text = "\n".join([
        ".subckt cell VDD VBP tail",
        f"X5 tail VBP VDD VDD sg13_lv_pmos {SIDES} w=4u l=0.5u pre_layout=0",
        "Cw1 VBP tail 2.4e-16",
        f"X24 VDD VBP tail VDD sg13_lv_pmos {SIDES} w=4u l=0.5u pre_layout=0",
        ".ends",
    ])
    assert merge(text).split("\n") == [
        ".subckt cell VDD VBP tail",
        f"X5 tail VBP VDD VDD sg13_lv_pmos {SIDES} w=4u l=0.5u pre_layout=0 m=2",
        "Cw1 VBP tail 2.4e-16",
        ".ends",
    ]


@pytest.mark.parametrize("other", [
    f"X2 tail VBP VDD VDD sg13_lv_pmos {SIDES} w=2u l=0.5u pre_layout=0",
    f"X2 tail VBN VDD VDD sg13_lv_pmos {SIDES} w=4u l=0.5u pre_layout=0",
    f"X2 tail VBP VSS VSS sg13_lv_nmos {SIDES} w=4u l=0.5u pre_layout=0",
    f"X2 other VBP VDD VDD sg13_lv_pmos {SIDES} w=4u l=0.5u pre_layout=0",
    "X2 tail VBP VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0",
])
def test_fingers_that_differ_stay_apart(other):
    first = f"X1 tail VBP VDD VDD sg13_lv_pmos {SIDES} w=4u l=0.5u pre_layout=0"
    assert merge(f"{first}\n{other}").split("\n") == [first, other]


def test_continuation_lines_are_joined_first():
    text = f"X1 tail VBP VDD VDD sg13_lv_pmos\n+ {SIDES} w=4u l=0.5u\nX2 tail VBP VDD VDD sg13_lv_pmos {SIDES} w=4u l=0.5u"
    assert merge(text) == f"X1 tail VBP VDD VDD sg13_lv_pmos {SIDES} w=4u l=0.5u m=2"


@pytest.mark.parametrize("line", [
    "X1 tail VBP VDD VDD sg13_lv_pmos l=0.5u",
    "X1 tail VBP VDD VDD sg13_lv_pmos w=4u l=0.5u m=2",
    "X1 tail VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2",
    "X1 tail VBP VDD VDD sg13_lv_pmos w=4u l0.5u",
])
def test_garbled_devices_fail(line):
    with pytest.raises(ValueError):
        merge(line)
