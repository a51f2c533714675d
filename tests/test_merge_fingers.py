import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

SCHEMATIC = """\
.subckt pair VDD VSS A B OUT TAIL
XM1 OUT A TAIL VDD sg13_hv_pmos w=4u l=1u ng=2 $ two fingers
XM2A mid B TAIL VDD sg13_hv_pmos w=2u l=1u ng=1 $ repeated instance
XM2B mid B TAIL VDD sg13_hv_pmos w=2u l=1u ng=1 $ repeated instance
.ends pair
"""


def extracted(*fingers, extra=()):
    return [".subckt pair VDD VSS A B OUT TAIL", *fingers, *extra, ".ends pair"]


def devices(lines):
    """name -> (nodes, parameters) of the X lines."""
    found = {}
    for line in lines:
        if line[:1] in "Xx":
            name, nodes, model, parameters = merge_fingers.element(line)
            found[name] = (nodes, {key: merge_fingers.number(value) for key, value in parameters.items() if key != "pre_layout"})
    return found


def schematic():
    return merge_fingers.subcircuit(SCHEMATIC.splitlines(), "pair")


FINGERS = [
    "X0 OUT A TAIL VDD sg13_hv_pmos w=2e-06 l=1u ng=1 ad=1e-12 as=3e-12 pd=5e-06 ps=7e-06",
    "X1 OUT A TAIL VDD sg13_hv_pmos w=2e-06 l=1u ng=1 ad=2e-12 as=4e-12 pd=6e-06 ps=8e-06",
    "X2 mid B TAIL VDD sg13_hv_pmos w=2e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=1e-06 ps=1e-06",
    "X3 mid B TAIL VDD sg13_hv_pmos w=2e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=1e-06 ps=1e-06",
]


def test_fingers_join_with_summed_width_and_areas():
    merged = devices(merge(extracted(*FINGERS), schematic()))
    nodes, parameters = merged["X0"]
    assert nodes == ["out", "a", "tail", "vdd"]
    assert parameters["w"] == pytest.approx(4e-6)
    assert parameters["ng"] == 2
    assert parameters["ad"] == pytest.approx(3e-12)
    assert parameters["as"] == pytest.approx(7e-12)
    assert parameters["pd"] == pytest.approx(11e-6)
    assert parameters["ps"] == pytest.approx(15e-6)
    assert "X1" not in merged


def test_repeated_instances_stay_apart():
    merged = devices(merge(extracted(*FINGERS), schematic()))
    assert merged["X2"][1]["w"] == pytest.approx(2e-6)
    assert merged["X3"][1]["w"] == pytest.approx(2e-6)
    assert len(merged) == 3


def test_a_finger_drawn_source_first_gives_its_areas_to_the_other_side():
    flipped = FINGERS[1].replace("X1 OUT A TAIL", "X1 TAIL A OUT")
    nodes, parameters = devices(merge(extracted(FINGERS[0], flipped, *FINGERS[2:]), schematic()))["X0"]
    assert nodes == ["out", "a", "tail", "vdd"]
    assert parameters["ad"] == pytest.approx(1e-12 + 4e-12)
    assert parameters["as"] == pytest.approx(3e-12 + 2e-12)
    assert parameters["pd"] == pytest.approx(5e-6 + 8e-6)
    assert parameters["ps"] == pytest.approx(7e-6 + 6e-6)


def test_the_merged_device_follows_the_schematic_when_the_first_finger_is_flipped():
    flipped = FINGERS[0].replace("X0 OUT A TAIL", "X0 TAIL A OUT")
    nodes, parameters = devices(merge(extracted(flipped, *FINGERS[1:]), schematic()))["X0"]
    assert nodes == ["out", "a", "tail", "vdd"]
    assert parameters["ad"] == pytest.approx(3e-12 + 2e-12)
    assert parameters["as"] == pytest.approx(1e-12 + 4e-12)


def test_dummies_go_and_capacitors_stay():
    dummy = "X9 VDD VDD VDD VDD sg13_hv_pmos w=2e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=1e-06 ps=1e-06"
    capacitors = ["C0 OUT VSS 1.5f", "C1 OUT A 0.2f"]
    merged = merge(extracted(*FINGERS, dummy, extra=capacitors), schematic())
    assert "X9" not in devices(merged)
    assert all(line in merged for line in capacitors)


def test_a_device_of_another_length_is_kept_as_drawn():
    other = "X8 OUT A TAIL VDD sg13_hv_pmos w=1e-06 l=2u ng=1 ad=1e-12 as=1e-12 pd=1e-06 ps=1e-06"
    merged = merge(extracted(*FINGERS, other), schematic())
    assert other in merged


def test_a_missing_finger_fails():
    with pytest.raises(NetlistError, match="1 fingers"):
        merge(extracted(FINGERS[0], *FINGERS[2:]), schematic())


def test_fingers_of_the_wrong_width_fail():
    narrow = FINGERS[1].replace("w=2e-06", "w=1e-06")
    with pytest.raises(NetlistError, match="add up to 3 um, not 4 um"):
        merge(extracted(FINGERS[0], narrow, *FINGERS[2:]), schematic())


def test_a_garbled_number_fails():
    garbled = FINGERS[1].replace("ad=2e-12", "ad=2x-12")
    with pytest.raises(NetlistError, match="not a number"):
        merge(extracted(FINGERS[0], garbled, *FINGERS[2:]), schematic())


def run_script(tmp_path, extracted_text, schematic_text=SCHEMATIC):
    source, target, sheet = tmp_path / "pair.ext.spice", tmp_path / "out" / "pair.spice", tmp_path / "pair.spice"
    if extracted_text is not None:
        source.write_text(extracted_text)
    sheet.write_text(schematic_text)
    done = subprocess.run([sys.executable, str(LAYOUT / "merge_fingers.py"), "pair", str(source), str(target), str(sheet)],
                          capture_output=True, text=True)
    return done.returncode, target


def test_the_script_writes_the_merged_netlist(tmp_path):
    code, target = run_script(tmp_path, "\n".join(extracted(*FINGERS)) + "\n")
    assert code == 0
    assert len(devices(target.read_text().splitlines())) == 3


def test_a_missing_extraction_fails(tmp_path):
    code, target = run_script(tmp_path, None)
    assert code == 1 and not target.exists()


def test_an_extraction_without_the_cell_fails(tmp_path):
    code, target = run_script(tmp_path, "* empty\n")
    assert code == 1 and not target.exists()


def test_a_schematic_without_the_cell_fails(tmp_path):
    code, target = run_script(tmp_path, "\n".join(extracted(*FINGERS)) + "\n", schematic_text="* nothing\n")
    assert code == 1 and not target.exists()
