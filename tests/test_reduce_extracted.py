import os
import subprocess
import sys

import pytest

import reduce_extracted
from reduce_extracted import NetlistError, reduce

SCRIPT = os.path.join(os.path.dirname(reduce_extracted.__file__), "reduce_extracted.py")

NETLIST = """* block, extracted
.subckt block vdd vss a b
X0 a g vss vss sg13_lv_nmos ad=0.1p as=0.1p w=1u l=1u pre_layout=0
X1 vss vss vss vss sg13_lv_nmos ad=0.1p as=0.1p w=1u l=1u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.1p as=0.1p w=1u l=1u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.2p as=0.1p w=1u l=1u pre_layout=0
X4 b g vdd vdd sg13_lv_pmos ad=0.1p as=0.1p
+ w=2u l=1u m=2
X5 b g vdd vdd sg13_lv_pmos ad=0.1p as=0.1p w=2u l=1u
X6 g vss cap_cmim l=10u w=10u
C0 a vss 1.5f
X7 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u
.ends block
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X"]


def test_shorted_dummies_go_and_equal_devices_merge():
    text, dropped = reduce(NETLIST)
    assert dropped == 2
    found = {words[0]: words for words in devices(text)}
    assert sorted(found) == ["X0", "X3", "X4", "X6"]
    assert found["X0"][-1] == "m=2"
    assert "m=2" not in found["X3"] and "ad=0.2p" in found["X3"]
    assert found["X4"][-1] == "m=3"
    assert "C0 a vss 1.5f" in text


def test_order_of_the_equal_devices_does_not_matter():
    lines = NETLIST.splitlines()
    swapped = "\n".join([lines[0], lines[1], lines[4], lines[3], lines[2]] + lines[5:]) + "\n"
    def unnamed(text):
        return sorted(tuple(words[1:]) for words in devices(text))
    assert unnamed(reduce(swapped)[0]) == unnamed(reduce(NETLIST)[0])


def test_terminal_order_keeps_devices_apart():
    text, _ = reduce(".subckt s a b g vss\nX0 a g b vss sg13_lv_nmos w=1u l=1u\nX1 b g a vss sg13_lv_nmos w=1u l=1u\n.ends s\n")
    assert len(devices(text)) == 2


@pytest.mark.parametrize("text", [
    "",
    "X0 a g vss vss sg13_lv_nmos w=1u l=1u\n",
    ".subckt s a\nX0 a g vss vss sg13_lv_nmos w=1u l=1u\n",
    ".subckt s a\nX0 a g vss vss sg13_lv_nmos w=1u 1u\n.ends s\n",
    ".subckt s a\nX0 a g vss vss sg13_lv_nmos w=1u m=two\n.ends s\n",
    "+ w=1u\n.subckt s a\n.ends s\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        reduce(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_script_writes_the_reduced_netlist(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(NETLIST)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.spice")])
    assert result.returncode == 0
    assert len(devices((tmp_path / "out.spice").read_text())) == 4
