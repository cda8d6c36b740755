import numpy as np
import pytest

from tunvik import mismatch

CELLS = """
* two cells
.subckt inner a b vdd vss
Nn b a vss vss nmos_slvt l=20n nfin=2  $ pull-down
Np b a vdd vdd pmos_slvt l=20n
+ nfin=3
.ends inner
.subckt outer in out vdd vss params: size=2
Nfirst mid in vss vss nmos_slvt l=20n nfin={size}
Rwire mid mid2 10
Xinner mid2 out vdd vss inner
.ends outer
"""


def test_subcircuits_join_continuations_and_drop_comments():
    cells = mismatch.subcircuits(CELLS)
    assert sorted(cells) == ["inner", "outer"]
    assert cells["inner"].ports == ["a", "b", "vdd", "vss"]
    assert cells["inner"].body[1] == "Np b a vdd vdd pmos_slvt l=20n nfin=3"
    assert "$" not in cells["inner"].body[0]
    assert cells["outer"].parameters == "params: size=2"


def test_every_device_gets_its_own_offset_and_only_devices():
    cells = mismatch.subcircuits(CELLS)
    text, offsets = mismatch.varied_copy(cells, "outer", "outer_a", 3, 0.02, {"inner": "inner_a"})
    assert list(offsets) == ["Nfirst"]
    assert "Rwire mid mid2 10\n" in text
    assert "Xinner mid2 out vdd vss inner_a" in text
    assert text.startswith(".subckt outer_a in out vdd vss params: size=2\n")
    assert text.rstrip().endswith(".ends outer_a")
    assert "Nfirst mid in vss vss nmos_slvt l=20n nfin={size} delvtrand=" in text


def test_offsets_follow_the_seed_and_the_copy_name():
    cells = mismatch.subcircuits(CELLS)
    _, first = mismatch.varied_copy(cells, "inner", "inner_a", 5)
    _, again = mismatch.varied_copy(cells, "inner", "inner_a", 5)
    _, other_seed = mismatch.varied_copy(cells, "inner", "inner_a", 6)
    _, other_copy = mismatch.varied_copy(cells, "inner", "inner_b", 5)
    assert first == again
    assert first != other_seed
    assert first != other_copy


def test_sigma_of_many_draws():
    cells = mismatch.subcircuits(".subckt many a vss\n" + "".join(
        "N%d a a vss vss nmos_slvt l=20n nfin=1\n" % index for index in range(4000)) + ".ends many\n")
    _, offsets = mismatch.varied_copy(cells, "many", "many_a", 1, 0.02)
    values = np.array(list(offsets.values()))
    assert np.std(values) == pytest.approx(0.02, rel=0.05)
    assert abs(np.mean(values)) < 0.002


def test_wrapper_places_the_cell_unchanged():
    cells = mismatch.subcircuits(CELLS)
    text = mismatch.wrapper(cells, "inner", "inner_0")
    assert text == ".subckt inner_0 a b vdd vss\nXinner a b vdd vss inner\n.ends inner_0\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.wrapper(cells, "nokit_cell", "copy")


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nN1 x x 0 0 nmos_slvt l=20n nfin=1\n", "never closed"),
    (".ends a\n", "no open"),
    ("+ nfin=1\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.subcircuits(text)


def test_missing_cell_child_or_seed_fails():
    cells = mismatch.subcircuits(CELLS)
    with pytest.raises(mismatch.MismatchError):
        mismatch.varied_copy(cells, "nokit_cell", "copy", 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.varied_copy(cells, "outer", "copy", 1, children={"absent": "absent_a"})
    with pytest.raises(mismatch.MismatchError):
        mismatch.varied_copy(cells, "inner", "copy", -1)
    already = mismatch.subcircuits(".subckt d a vss\nN1 a a vss vss nmos_slvt l=20n nfin=1 delvtrand=0.01\n.ends d\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.varied_copy(already, "d", "d_a", 1)


def test_dropped_instances_are_left_out():
    cells = mismatch.subcircuits(CELLS)
    text, offsets = mismatch.varied_copy(cells, "outer", "outer_a", 3, 0.0, drop={"inner"})
    assert "Xinner" not in text
    assert "Rwire mid mid2 10" in text
    assert list(offsets) == ["Nfirst"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.varied_copy(cells, "inner", "inner_a", 3, drop={"outer"})
