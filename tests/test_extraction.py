from pathlib import Path

import pytest

from klavo import dac_steps, extraction

CASES = Path(__file__).parent / "cases"


def merged_devices(tmp_path):
    target = tmp_path / "merged.spice"
    assert extraction.main([str(CASES / "extraction_fingers.spice"), str(target)]) == 0
    lines = target.read_text().splitlines()
    return lines, {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_become_one_device(tmp_path):
    lines, devices = merged_devices(tmp_path)
    assert sorted(devices) == ["X0", "X2", "X3", "X4", "X5"]
    assert devices["X0"].startswith("X0 a g vss vss sg13_lv_nmos ")
    assert "w=2e-06" in devices["X0"] and "ng=2" in devices["X0"]
    assert lines[-1] == ".ends klavo_case" and "Cw0 a b 1.5e-15" in lines


def test_reversed_finger_adds_its_areas_to_the_right_side(tmp_path):
    _, devices = merged_devices(tmp_path)
    # X1 runs from vss to a, so its as (0.2p) is on a and its ad (0.3p) on vss
    assert "ad=4e-13" in devices["X0"] and "as=7e-13" in devices["X0"]
    assert "pd=4e-06" in devices["X0"] and "ps=7e-06" in devices["X0"]


def test_other_widths_gates_and_capacitors_stay(tmp_path):
    _, devices = merged_devices(tmp_path)
    assert "w=2e-06" in devices["X3"] and "ng=1" in devices["X3"]
    assert "ng=1" in devices["X2"]
    assert devices["X5"] == "X5 a vss cap_cmim l=12.9u w=12.9u"


def test_a_netlist_with_fingers_already_merged_is_refused(tmp_path):
    source = tmp_path / "given.spice"
    source.write_text("* x, extracted by Magic\n.subckt x a g vss\n"
                      "X0 a g vss vss sg13_lv_nmos w=2u l=1u ng=2\n.ends x\n")
    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 1


def dac_log(path, lsb, prefix_lsb, bump=0.0):
    lines = []
    for prefix, unit in (("", lsb), ("low_", prefix_lsb)):
        for code in range(128):
            value = 2 * unit + code * unit + (bump if prefix == "" and code >= 64 else 0.0)
            lines.append(f"{prefix}itune_code{code}_na = {value}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_dac_steps_finds_the_step_that_moved(tmp_path):
    schematic = dac_log(tmp_path / "schematic.log", 62.5, 15.625)
    drawn = dac_log(tmp_path / "drawn.log", 62.5, 15.625, bump=6.25)
    band0, low = dac_steps.compare(schematic, drawn)
    assert "code 63 to 64" in band0 and "+0.0991 LSB" in band0
    assert "largest difference +0.0000 LSB" in low


def test_dac_steps_refuses_a_log_with_codes_missing(tmp_path):
    schematic = dac_log(tmp_path / "schematic.log", 62.5, 15.625)
    short = tmp_path / "short.log"
    short.write_text("\n".join(schematic.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(dac_steps.StepsError):
        dac_steps.compare(schematic, short)
    assert dac_steps.main([str(schematic), str(short)]) == 1


def test_a_finger_without_its_areas_is_refused(tmp_path):
    source = tmp_path / "given.spice"
    source.write_text("* x, extracted by Magic\n.subckt x a g vss\n"
                      "X0 a g vss vss sg13_lv_nmos w=2u l=1u\n.ends x\n")
    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 1


def merged_segments(tmp_path):
    target = tmp_path / "merged.spice"
    assert extraction.main([str(CASES / "extraction_segments.spice"), str(target)]) == 0
    lines = target.read_text().splitlines()
    devices = {line.split()[0]: line for line in lines if line.startswith("X")}
    wires = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Cw")}
    return lines, devices, wires


def test_series_segments_become_one_device_with_their_joints(tmp_path):
    _, devices, _ = merged_segments(tmp_path)
    assert sorted(devices) == ["X0", "X3", "X4", "X5"]
    assert devices["X0"] == "X0 a b vss rppd l=102.5520u w=0.5u b=0"


def test_a_joint_on_a_port_stays_two_devices(tmp_path):
    _, devices, _ = merged_segments(tmp_path)
    assert devices["X3"] == "X3 c p vss rppd l=34u w=0.5u b=0"
    assert devices["X4"] == "X4 p vss vss rppd l=34u w=0.5u b=0"


def test_joint_capacitors_go_to_the_ends_by_place(tmp_path):
    lines, _, wires = merged_segments(tmp_path)
    # j1 is a third of the way from a: 2 fF of its 3 fF to c lands on a, 1 fF on b
    assert wires[("a", "c")] == pytest.approx(2e-15)
    assert wires[("b", "c")] == pytest.approx(1e-15)
    # j1 (a third along) to j2 (two thirds along) joins a and b by 2/3 * 2/3 + 1/3 * 1/3 of it
    assert wires[("a", "b")] == pytest.approx(0.5e-15 + 1e-15 * 5 / 9)
    # a floating net keeps its node
    assert wires[("a", "f")] + wires[("b", "f")] == pytest.approx(1.5e-15)
    assert "Rfloat0 f 0 1e15" in lines


def test_a_chain_of_an_unknown_width_is_refused(tmp_path):
    source = tmp_path / "given.spice"
    source.write_text("* x, extracted by Magic\n.subckt x a b g vss\n"
                      "X0 a j vss rppd l=10u w=1u b=0\nX1 j b vss rppd l=10u w=1u b=0\n"
                      "X2 a g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=3u pre_layout=0\n.ends x\n")
    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 1
