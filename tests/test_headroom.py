# ==============================================================================
# test_headroom.py    headroom of stacked devices on an extracted netlist
# ==============================================================================

import pytest

from conftest import CASES
from kotori_cells.blocks.capsense_amp import stage1
from kotori_cells.design import headroom
from kotori_cells.design.headroom import HeadroomError

WANTED = {
    "mn_tail": ("nmos", "vbn", {"tail", "vss"}, 2),
    "mn_in_p": ("nmos", "inp", {"xinput_pair_xa", "tail"}, 1),
}


def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def devices():
    return headroom.extracted_devices(case("headroom_extracted.spice"))


def test_pieces_of_a_net_fold_onto_the_net():
    assert headroom.base_net("vbn__label4xt29") == "vbn"
    assert headroom.base_net("VSS__label0xt1") == "vss"
    assert headroom.base_net("xinput_pair_xa__a_51382_884t13") == "xinput_pair_xa"
    assert headroom.base_net("tail") == "tail"


def test_devices_of_the_cell_are_read(devices):
    assert len(devices) == 5
    assert devices[0] == ("x0", "nmos", "tail", "vbn", "vss")
    assert devices[4] == ("x4", "pmos", "s1p", "vbp", "vdd")


def test_cell_without_ends_is_refused():
    with pytest.raises(HeadroomError, match="has no .ends"):
        headroom.extracted_devices(case("headroom_no_ends.spice"))


def test_missing_cell_is_refused():
    with pytest.raises(HeadroomError, match=r"holds 0 \.subckt other_cell"):
        headroom.extracted_devices(case("headroom_extracted.spice"), cell="other_cell")


def test_drain_and_source_match_in_either_order(devices):
    # x0 has its drain on TAIL, x1 its source
    found = headroom.match(devices, WANTED)
    assert found == {"mn_tail": ["x0", "x1"], "mn_in_p": ["x2"]}


def test_dummy_is_never_matched(devices):
    assert all("x3" not in instances for instances in headroom.match(devices, WANTED).values())


@pytest.mark.parametrize("fingers", [1, 3])
def test_wrong_finger_count_is_refused(devices, fingers):
    wanted = dict(WANTED, mn_tail=("nmos", "vbn", {"tail", "vss"}, fingers))
    with pytest.raises(HeadroomError, match=f"mn_tail: 2 extracted fingers .* expected {fingers}"):
        headroom.match(devices, wanted)


def test_roles_name_nets_inside_a_cell_by_instance():
    found = headroom.roles(stage1.parts(), ["mn_in_p", "mn_cas_p", "mn_tail"])
    assert found["mn_in_p"][:3] == ("nmos", "inp", {"xinput_pair_xa", "tail"})
    assert found["mn_cas_p"][:3] == ("nmos", "vcn", {"xinput_pair_xa", "s1n"})
    assert found["mn_tail"] == ("nmos", "vbn", {"tail", "vss"}, 50)


def test_unknown_role_is_refused():
    with pytest.raises(HeadroomError, match="no drawn device is named mn_nothing"):
        headroom.roles(stage1.parts(), ["mn_tail", "mn_nothing"])


def test_control_prints_each_finger():
    lines = headroom.control_lines({"mn_tail": ["x0", "x1"], "mp_source_p": ["x4"]})
    assert lines[0] == ("let headroom_mn_tail__x0 = (abs(@n.xdut.x0.nsg13_lv_nmos[vds]) "
                        "- abs(@n.xdut.x0.nsg13_lv_nmos[vdss])) * 1e3")
    assert "@n.xdut.x4.nsg13_lv_pmos[vdss]" in lines[4]
    assert [line for line in lines if line.startswith("print")] == [
        "print headroom_mn_tail__x0", "print headroom_mn_tail__x1", "print headroom_mp_source_p__x4"]


@pytest.mark.parametrize("matched", [
    {"mn_tail": ["x0", "x1"], "mn_in_p": ["x2"]},
    {"mn_tail": ["x1", "x0"], "mn_in_p": ["x2"]},
])
def test_least_over_the_fingers_in_either_order(matched):
    assert headroom.least(case("headroom_output_good.txt"), matched) == {"mn_tail": 97.0, "mn_in_p": 102.0}


@pytest.mark.parametrize("name, message", [
    ("headroom_output_twice.txt", "printed twice"),
    ("headroom_output_garbled.txt", "unparsed headroom line"),
    ("headroom_output_missing.txt", "no headroom printed for mn_tail finger x1"),
    ("headroom_output_extra.txt", "not asked for"),
])
def test_bad_output_is_refused(name, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.least(case(name), {"mn_tail": ["x0", "x1"], "mn_in_p": ["x2"]})


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(HeadroomError, match="cannot read the extracted netlist"):
        headroom.netlist_text(tmp_path / "none.spice")
