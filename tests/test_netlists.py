# ----------------------------------------------------------------------------
# test_netlists.py  each netlist defines its own cell only
# ----------------------------------------------------------------------------
import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def definitions(path):
    with open(path) as handle:
        return SUBCKT.findall(handle.read())


def leaf_netlists():
    found = sorted(glob.glob(os.path.join(ROOT, "build", "xschem", "kaptrim_*.spice")))
    schematics = glob.glob(os.path.join(ROOT, "xschem", "kaptrim_*.sch"))
    if len(found) != len(schematics):
        pytest.fail(f"{len(found)} leaf netlists for {len(schematics)} schematics; run make netlists")
    return found


def test_each_leaf_netlist_holds_its_own_cell_only():
    for path in leaf_netlists():
        cell = os.path.basename(path)[:-len(".spice")]
        assert definitions(path) == [cell], path


def test_spice_levels_define_each_cell_once():
    names = []
    for path in sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice"))):
        names += definitions(path)
    leaves = {os.path.basename(path)[:-len(".spice")] for path in leaf_netlists()}
    assert len(names) == len(set(names))
    assert not leaves & set(names)


def test_a_child_body_is_found(tmp_path):
    path = tmp_path / "kaptrim_parent.spice"
    path.write_text(".subckt kaptrim_parent A B\nX1 A B kaptrim_child\n.ends\n.subckt kaptrim_child A B\n.ends\n")
    assert definitions(str(path)) == ["kaptrim_parent", "kaptrim_child"]
