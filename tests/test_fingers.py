import os
import subprocess
import sys

import pytest

from jalstim import fingers
from jalstim.fingers import FingerError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def merged():
    netlist, notes = fingers.merge(read("fingers_extracted.spice"), read("fingers_schematic.spice"), "pair")
    lines = netlist.splitlines()
    return {line.split()[0]: line for line in lines if line[0] in "xXcC"}, lines, notes


def values(line):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in line.split() if "=" in word}


def test_fingers_of_one_instance_become_that_instance():
    devices, _, _ = merged()
    line = devices["xa"]
    assert line.split()[1:6] == ["out", "in", "tail", "VDD", "sky130_fd_pr__pfet_g5v0d10v5"]
    # two of the four fingers are drawn the other way round, so their source
    # side counts as drain
    assert values(line) == {"w": 2, "l": 1, "ad": 0.5, "as": 1, "pd": 3, "ps": 5, "m": 4, "mult": 4}
    assert not any(name in devices for name in ("X0", "X1", "X2", "X3"))


def test_copies_count_as_fingers():
    devices, _, _ = merged()
    line = devices["xm"]
    assert line.split()[1:5] == ["tail", "BIAS", "VDD", "VDD"]
    assert values(line) == {"w": 2, "l": 4, "ad": 0.6, "as": 0.6, "pd": 4.6, "ps": 4.6, "m": 2, "mult": 2}


def test_two_instances_on_the_same_nets_take_their_own_fingers():
    schematic = read("fingers_schematic.spice").replace(
        "xa OUT IN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=4",
        "xa OUT IN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2\n"
        "xb TAIL IN OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2")
    netlist, notes = fingers.merge(read("fingers_extracted.spice"), schematic, "pair")
    devices = {line.split()[0]: line for line in netlist.splitlines() if line[0] in "xX"}
    assert values(devices["xa"])["m"] == 2 and values(devices["xb"])["m"] == 2
    assert devices["xb"].split()[1:4] == ["tail", "in", "out"]
    assert values(devices["xa"])["ad"] + values(devices["xb"])["as"] == pytest.approx(1.0)
    assert len(notes) == 1


def test_separate_units_stay_as_extracted():
    devices, _, _ = merged()
    source = {line.split()[0]: line for line in read("fingers_extracted.spice").splitlines()
              if line.startswith("X")}
    for name in ("X4", "X5", "X6"):
        assert devices[name] == source[name]
    assert not any(name.startswith("xu") for name in devices)


def test_shorted_dummy_is_dropped_and_the_rest_kept():
    devices, lines, notes = merged()
    assert "X9" not in devices
    assert devices["X11"].endswith("sky130_fd_pr__cap_mim_m3_1 l=10 w=10")
    assert devices["C0"] == "C0 out VSS 1.5f" and devices["C1"] == "C1 tail VDD 0.25f"
    assert lines[1] == ".subckt pair IN OUT BIAS VDD VSS" and lines[-1] == ".ends"
    assert len([line for line in lines if line[0] in "xX"]) == 7


def test_a_group_with_no_schematic_instance_is_kept_and_noted():
    devices, _, notes = merged()
    assert "X10" in devices
    assert len(notes) == 1 and "kept as extracted" in notes[0] and "bias" in notes[0]


def test_fingers_of_unequal_width_are_kept_and_noted():
    extracted = read("fingers_extracted.spice").replace("ps=3 w=2 l=1", "ps=3 w=2.5 l=1", 1)
    schematic = read("fingers_schematic.spice").replace("w=8 l=1 nf=4", "w=8.5 l=1 nf=4")
    netlist, notes = fingers.merge(extracted, schematic, "pair")
    assert "xa " not in netlist and all(f"X{index} " in netlist for index in range(4))
    assert len(notes) == 2


def test_a_group_of_another_width_is_kept_and_noted():
    schematic = read("fingers_schematic.spice").replace("w=8 l=1 nf=4", "w=16 l=1 nf=4")
    netlist, notes = fingers.merge(read("fingers_extracted.spice"), schematic, "pair")
    assert "xa " not in netlist and all(f"X{index} " in netlist for index in range(4))
    assert len(notes) == 2


def test_missing_subcircuit_fails():
    with pytest.raises(FingerError, match="no subcircuit"):
        fingers.merge(read("fingers_extracted.spice"), read("fingers_schematic.spice"), "other")


@pytest.mark.parametrize("old, new", [("w=2 l=1", "w=2x l=1"), ("w=2 l=1", "w2 l=1"), ("w=2 l=1", "l=1")])
def test_garbled_transistor_fails(old, new):
    extracted = read("fingers_extracted.spice").replace(old, new, 1)
    with pytest.raises(FingerError):
        fingers.merge(extracted, read("fingers_schematic.spice"), "pair")


def test_numbers_take_their_scale():
    assert fingers.number("2u") == pytest.approx(2e-6)
    assert fingers.number("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(FingerError):
        fingers.number("1meg")


def run_main(*arguments):
    return subprocess.run([sys.executable, "-m", "jalstim.fingers", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_main_writes_the_netlist(tmp_path):
    output = tmp_path / "pair.spice"
    result = run_main("pair", os.path.join(CASES, "fingers_extracted.spice"),
                      os.path.join(CASES, "fingers_schematic.spice"), str(output))
    assert result.returncode == 0
    assert "kept as extracted" in result.stderr
    assert "xa out in tail VDD" in output.read_text()


def test_main_fails_on_a_missing_file(tmp_path):
    result = run_main("pair", str(tmp_path / "none.spice"), os.path.join(CASES, "fingers_schematic.spice"),
                      str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_main_refuses_a_wrong_call():
    assert run_main("pair").returncode == 2
