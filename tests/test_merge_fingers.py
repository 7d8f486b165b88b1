import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("merge_fingers", HERE.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# Three fingers of one switch, the middle one with drain and source swapped as
# Magic writes a shared diffusion, a device of another length on the same nets,
# and a capacitor.
FINGERS = [
    ".subckt cell top gate in vss",
    "X0 top gate in vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
    "X1 in gate top vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
    "X2 top gate in vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.10p ps=1.00u w=2u l=0.13u pre_layout=0",
    "X3 top gate in vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0",
    "Cw0 top vss 1.5e-15",
    ".ends cell",
]


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_become_one_device_with_summed_junctions():
    merged = merge_fingers.merge(FINGERS)
    switch = [line for line in merged if line.startswith("X0 ")]
    assert len(switch) == 1
    found = params(switch[0])
    assert found["ng"] == "3"
    assert float(found["w"]) == pytest.approx(6e-6)
    # X1's drain is X0's source, so its ad counts as source area
    assert float(found["ad"]) == pytest.approx(0.38e-12 + 0.38e-12 + 0.38e-12)
    assert float(found["as"]) == pytest.approx(0.68e-12 + 0.38e-12 + 0.10e-12)
    assert float(found["ps"]) == pytest.approx(4.68e-6 + 2.38e-6 + 1.00e-6)
    assert switch[0].split()[1:6] == ["top", "gate", "in", "vss", "sg13_lv_nmos"]


def test_other_length_and_capacitors_kept_apart():
    merged = merge_fingers.merge(FINGERS)
    assert any(line.startswith("X3 ") and "ng=" not in line for line in merged)
    assert "Cw0 top vss 1.5e-15" in merged
    assert merged[0] == ".subckt cell top gate in vss" and merged[-1] == ".ends cell"


def test_order_of_fingers_does_not_matter():
    forward = merge_fingers.merge(FINGERS)
    backward = merge_fingers.merge([FINGERS[0], FINGERS[2], FINGERS[1], *FINGERS[3:]])
    first = params(next(line for line in forward if "ng=3" in line))
    second = params(next(line for line in backward if "ng=3" in line))
    for key in ("w", "ng"):
        assert float(first[key]) == pytest.approx(float(second[key]))
    # drain and source follow the first finger met, which is X1 in the second order
    assert float(second["ad"]) == pytest.approx(float(first["as"]))
    assert float(second["pd"]) == pytest.approx(float(first["ps"]))


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([FINGERS[0], "X0 top gate in vss sg13_lv_nmos ad=0.38p pd=2.38u w=2u l=0.13u", FINGERS[-1]])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([FINGERS[0], "X0 top gate in vss sg13_lv_nmos ad=0.38p pd=2.38u as=x ps=1u w=2u l=0.13u"])


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(str(empty), str(tmp_path / "out.spice"))


def test_merged_file_written(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(FINGERS) + "\n")
    target = tmp_path / "merged.spice"
    merge_fingers.main(str(source), str(target))
    text = target.read_text()
    assert text.startswith("* merged from")
    assert sum(line.startswith("X") for line in text.splitlines()) == 2
