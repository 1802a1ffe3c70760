import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from deck import check_temperature  # noqa: E402

COLD = "stdout Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"
ROOM = "stdout Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
HOT = "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000"


def test_right_temperature_passes():
    assert check_temperature(["> run", ROOM, "stdout No. of Data Rows : 212"], 27) == 1
    assert check_temperature(f"{COLD}\nsome line\n{COLD}\n", -40.0) == 2
    assert check_temperature(HOT, 105) == 1


@pytest.mark.parametrize(
    "printed, expected",
    [
        ([ROOM], -40),
        ([COLD], 27),
        ([COLD], 40),
        ([ROOM, COLD], 27),
        (f"{HOT}\n{ROOM}", 105),
    ],
)
def test_wrong_temperature_fails(printed, expected):
    with pytest.raises(RuntimeError, match="not"):
        check_temperature(printed, expected)


@pytest.mark.parametrize("printed", [[], "", ["> run", "stdout No. of Data Rows : 212"], "Doing analysis at TEMP = "])
def test_missing_temperature_fails(printed):
    with pytest.raises(RuntimeError, match="no analysis temperature"):
        check_temperature(printed, 27)
