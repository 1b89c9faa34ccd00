import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "varactor_fingers.py"
spec = importlib.util.spec_from_file_location("varactor_fingers", SCRIPT)
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)


def test_switch_fingers_join_either_way_round():
    lines = [
        "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15",
        "X9 c g2 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
        "X20 b g a vss sky130_fd_pr__nfet_01v8 ad=0.10 pd=1.00 as=0.33 ps=2.33 w=2 l=0.15",
    ]
    joined = fingers.fingers_joined(lines)
    assert len(joined) == 2
    first = fingers.sizes(joined[0])
    assert joined[0].split()[1:4] == ["a", "g", "b"]
    # the second finger is turned round, so its as adds to ad
    assert float(first["w"]) == 4 and first["nf"] == "2"
    assert float(first["ad"]) == pytest.approx(0.66) and float(first["as"]) == pytest.approx(0.72)
    assert float(first["pd"]) == pytest.approx(4.66) and float(first["ps"]) == pytest.approx(5.62)
    assert fingers.sizes(joined[1])["nf"] == "1"


def test_fingers_of_other_lengths_stay_apart():
    lines = ["X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15", "X2 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.3"]
    assert len(fingers.fingers_joined(lines)) == 2


def test_unknown_size_fails():
    with pytest.raises(SystemExit):
        fingers.fingers_joined(["X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3"])
