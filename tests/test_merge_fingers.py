# ============================================================================
# tests/test_merge_fingers.py   known answers of the finger joining
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

MAGIC = """\
* dco_core, extracted by Magic
.subckt dco_core outp outn tail vss
X0 outp outn tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 tail outn outp vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 fine0 bank_p fine0 vss sg13_lv_nmos ad=57f pd=0.68u as=7.7616p ps=68.8u w=0.3u l=0.13u pre_layout=0
X3 fine0 bank_n fine0 vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
X4 outp vss cap_cmim l=8.16u w=8.16u
Cw0 outp outn 2.3e-15
.ends
"""


def joined(tmp_path, text=MAGIC):
    source, target = tmp_path / "magic.spice", tmp_path / "joined.spice"
    source.write_text(text)
    merge_fingers.main(source, target)
    return target.read_text().splitlines()


def device(lines, terminals):
    found = [line.split() for line in lines if line.startswith("Xm") and line.split()[1:4] == terminals]
    assert len(found) == 1
    return dict(word.split("=") for word in found[0][6:])


def test_fingers_with_swapped_terminals_join_with_their_junctions(tmp_path):
    pair = device(joined(tmp_path), ["outp", "outn", "tail"])
    assert pair["w"] == "8u" and pair["ng"] == "2"
    assert pair["ad"] == "1.52p" and pair["as"] == "2.12p"
    assert pair["pd"] == "8.76u" and pair["ps"] == "13.06u"


def test_a_group_without_source_area_gets_a_vanishing_one(tmp_path):
    lines = joined(tmp_path)
    assert device(lines, ["fine0", "bank_n", "fine0"])["as"] == "1e-12p"
    assert device(lines, ["fine0", "bank_p", "fine0"])["as"] == "7.7616p"


def test_capacitors_and_other_devices_are_kept(tmp_path):
    lines = joined(tmp_path)
    assert "X4 outp vss cap_cmim l=8.16u w=8.16u" in lines
    assert "Cw0 outp outn 2.3e-15" in lines
    assert lines[-1] == ".ends"


def test_a_multiplied_device_is_refused(tmp_path):
    with pytest.raises(ValueError):
        joined(tmp_path, MAGIC.replace("w=0.3u l=0.13u pre_layout=0\nX3", "w=0.3u l=0.13u m=2 pre_layout=0\nX3"))
