import pytest

from benches.lib import compose

SCHEMATIC = """.subckt bias iref en ib_ota ib_cmfb ib_dac vdd vss
xmeninvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmeninvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoffn vn en_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends bias
.subckt comparator inp inn clk cal_en cmp vdd vss
xmin1 xp inp tail vss sg13_lv_nmos w=16u l=0.5u ng=8
xmin2 xn inn tail vss sg13_lv_nmos w=16u l=0.5u ng=8
.ends comparator
"""

# merged extraction: renamed devices, drain and source in either order
EXTRACTED = """.subckt bias iref en ib_ota ib_cmfb ib_dac vdd vss
Xm0 vss en_b vn vss sg13_lv_nmos w=1e-06 l=0.13u m=1
Xm1 vss en en_b vss sg13_lv_nmos w=5e-07 l=0.13u m=1
Xm2 en_b en vdd vdd sg13_lv_pmos w=1e-06 l=0.13u m=1
.ends
"""


def test_schematic_devices_found_by_their_nets():
    lines = SCHEMATIC.splitlines()
    assert compose.find_device(lines, "bias", "sg13_lv_nmos", "en", {"en_b", "vss"}) == "xmeninvn"
    assert compose.find_device(lines, "comparator", "sg13_lv_nmos", "inp", {"xp", "tail"}) == "xmin1"


def test_extracted_device_found_with_drain_and_source_swapped():
    lines = EXTRACTED.splitlines()
    assert compose.find_device(lines, "bias", "sg13_lv_nmos", "en", {"en_b", "vss"}) == "xm1"


def test_device_of_another_cell_is_not_found():
    with pytest.raises(compose.RunError):
        compose.find_device(SCHEMATIC.splitlines(), "bias", "sg13_lv_nmos", "inp", {"xp", "tail"})


def test_two_matching_devices_fail():
    lines = (SCHEMATIC + SCHEMATIC.replace(".subckt comparator", ".subckt other")).splitlines()
    lines.insert(2, "xmeninvn2 vss en en_b vss sg13_lv_nmos w=0.5u l=0.13u")
    with pytest.raises(compose.RunError):
        compose.find_device(lines, "bias", "sg13_lv_nmos", "en", {"en_b", "vss"})


def test_probes_name_the_channel_instances(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(SCHEMATIC)
    probes = compose.same_draw_probes(netlist)
    assert "let early_dvth = @n.xdut.xbias.xmeninvn.nsg13_lv_nmos[delvto] * 1e3" in probes
    assert "let late_dvth = @n.xdut.xcomparator.xmin1.nsg13_lv_nmos[delvto] * 1e3" in probes
    assert 'echo "late_dvth_mv = $&late_dvth"' in probes


FLAT = """.subckt channel inp inn outp outn fbp fbn iref en clk cal_en code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd vss
Xm0 vss en xbias_en_b vss sg13_lv_nmos w=5e-07 l=0.13u m=1
Xm1 xcomparator_tail outp xcomparator_xp vss sg13_lv_nmos w=2e-06 l=0.5u m=8
.ends
"""


def test_probes_of_the_flat_channel(tmp_path):
    netlist = tmp_path / "channel.spice"
    netlist.write_text(FLAT)
    assert compose.flat(netlist)
    probes = compose.same_draw_probes(netlist)
    assert "let early_dvth = @n.xdut.xm0.nsg13_lv_nmos[delvto] * 1e3" in probes
    assert "let late_dvth = @n.xdut.xm1.nsg13_lv_nmos[delvto] * 1e3" in probes


def test_inner_nets_renamed_for_the_flat_channel():
    line = ".ic v(xdut.xcomparator.hold)=0 v(XDUT.xcomparator.holdb)={vdd} v(outp)=0"
    assert compose.INNER_NET.sub(r"v(xdut.\1_\2)", line) == ".ic v(xdut.xcomparator_hold)=0 v(xdut.xcomparator_holdb)={vdd} v(outp)=0"
