import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import merge  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def merged_text(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge.main([str(CASE), str(output)]) == 0
    return output.read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[tuple(words[1:6])] = dict(word.split("=", 1) for word in words[6:])
    return found


def test_fingers_of_one_device_join_whatever_their_orientation(tmp_path):
    pair = devices(merged_text(tmp_path))[("OUT", "IN", "SOURCE", "SOURCE", "sg13_hv_pmos")]
    assert float(pair["w"]) == pytest.approx(30e-6)
    assert pair["ng"] == "3"
    assert pair["l"] == "0.8u"


def test_turned_fingers_give_their_junctions_to_the_right_terminal(tmp_path):
    pair = devices(merged_text(tmp_path))[("OUT", "IN", "SOURCE", "SOURCE", "sg13_hv_pmos")]
    assert float(pair["ad"]) == pytest.approx(5.7e-12)
    assert float(pair["as"]) == pytest.approx(8.7e-12)
    assert float(pair["pd"]) == pytest.approx(31.14e-6)
    assert float(pair["ps"]) == pytest.approx(51.74e-6)


def test_other_devices_stay_apart(tmp_path):
    found = devices(merged_text(tmp_path))
    assert len(found) == 3
    assert found[("SOURCE", "VDD", "VDD", "VDD", "sg13_hv_pmos")]["ng"] == "1"
    assert ("VSS", "IN", "VSS", "VSS", "sg13_hv_nmos") in found


def test_every_other_line_is_kept(tmp_path):
    text = merged_text(tmp_path)
    assert "XC1 OUT VSS cap_cmim w=10u l=10u" in text
    assert "Cw0 OUT IN 6.2753e-16" in text
    assert "Cw1 SOURCE VSS 1.5e-15" in text
    assert ".subckt pair VDD OUT IN SOURCE VSS" in text
    assert text.rstrip().endswith(".ends")


def test_a_file_without_a_subcircuit_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 a b c d sg13_hv_pmos w=1u l=1u\n")
    result = subprocess.run([sys.executable, str(Path(merge.__file__)), str(garbled), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no subcircuit" in result.stderr


def test_a_device_without_a_width_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt broken a b c\nX0 a b c c sg13_hv_pmos l=1u ad=1p as=1p pd=1u ps=1u\n.ends\n")
    with pytest.raises(SystemExit, match="X0 has no w"):
        merge.main([str(broken), str(tmp_path / "out.spice")])
