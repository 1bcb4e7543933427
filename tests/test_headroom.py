import pytest

from benches import headroom, noise_breakdown
from benches.lib import compose

NETLIST = """.subckt core inp inn outp outn fbp fbn ib_ota ib_cmfb en trim4 trim3 trim2 trim1 trim0 vdd vss
Xm0 vss bg mid vss sg13_lv_nmos w=6e-06 l=4u m=3
Xm1 bg bg mid vss sg13_lv_nmos w=6e-06 l=1u m=8
.ends
.subckt dac inp inn code5 code4 code3 code2 code1 code0 ib en cal_en vdd vss
xmunit0 drain0 line vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1
x84 ib line vss rppd w=0.5u l=48.5u b=39
.ends dac
.subckt bias iref en ib_ota ib_cmfb ib_dac vdd vss
xmeninvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends bias
.subckt comparator inp inn clk cal_en cmp vdd vss
xmin1 xp inp tail vss sg13_lv_nmos w=16u l=0.5u ng=8
.ends comparator
"""


def test_devices_of_the_four_blocks(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(NETLIST)
    found = headroom.devices(path)
    assert [(block, name) for block, name, *_ in found] == [
        ("core", "xm0"), ("core", "xm1"), ("dac", "xmunit0"), ("bias", "xmeninvn"), ("comparator", "xmin1")]
    assert found[0][7] == pytest.approx(4e-6)
    assert found[4][7] == pytest.approx(0.5e-6)


def test_a_block_without_devices_fails(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(NETLIST.replace("xmin1 xp inp tail vss sg13_lv_nmos w=16u l=0.5u ng=8\n", ""))
    with pytest.raises(compose.RunError):
        headroom.devices(path)


@pytest.mark.parametrize("order", [1, -1])
def test_lower_device_of_a_stack_has_the_larger_vgs(order):
    listed = [("core", "xm0", "sg13_lv_nmos", "vss", "bg", "mid", "6e-06", 4e-6, "3"),
              ("core", "xm1", "sg13_lv_nmos", "bg", "bg", "mid", "6e-06", 1e-6, "8")][::order]
    values = {"core.xm0": [0.05, 0.1, 1e-5, 0.55], "core.xm1": [0.5, 0.1, 1e-5, 0.5]}
    assert headroom.lower_in_stack(listed, values) == {"core.xm0"}


def test_devices_joined_only_by_a_rail_are_no_stack():
    listed = [("core", "a", "sg13_lv_nmos", "x", "g", "vss", "1u", 1e-6, "1"),
              ("core", "b", "sg13_lv_nmos", "y", "g", "vss", "1u", 1e-6, "1")]
    values = {"core.a": [0.5, 0.1, 1e-5, 0.6], "core.b": [0.5, 0.1, 1e-5, 0.5]}
    assert headroom.lower_in_stack(listed, values) == set()


def test_device_totals_leave_out_their_parts():
    names = ["n.xdut.xcore.xm3.nsg13_lv_nmos", "n.xdut.xcore.xm3.nsg13_lv_nmos_flicker",
             "n.xdut.xcore.xm3.nsg13_lv_nmos_idid", "n.xdut.xdac.x84.nr1"]
    assert noise_breakdown.device_totals(names) == ["n.xdut.xcore.xm3.nsg13_lv_nmos", "n.xdut.xdac.x84.nr1"]


def noise_values(first, second, total):
    gain = 1e4
    return {("onoise", "spectrum"): total * gain, ("inoise", "spectrum"): total,
            ("onoise", "n.xdut.xcore.xm3.nsg13_lv_nmos"): first * gain,
            ("onoise", "n.xdut.xcore.xm3.nsg13_lv_nmos_flicker"): first * gain / 2,
            ("onoise", "n.xdut.xdac.x84.nr1"): second * gain}


def test_breakdown_refers_each_device_to_the_input():
    netlist = {"xdac.x84": ("dac", ("ib", "line", "vss")), "xcore.xm3": ("core", ())}
    rows, blocks, share, total = noise_breakdown.breakdown(noise_values(3e-12, 4e-12, 5e-12), netlist)
    assert [row[:3] for row in rows] == [["dac", "xdac.x84", "ib line vss"], ["core", "xcore.xm3", ""]]
    assert rows[0][3] == pytest.approx(4e-12)
    assert blocks["core"] == pytest.approx(9e-24)
    assert share == pytest.approx(1.0)


def test_breakdown_that_does_not_add_up_fails():
    with pytest.raises(compose.RunError):
        noise_breakdown.breakdown(noise_values(3e-12, 2e-12, 5e-12), {})


FLAT = """.subckt channel inp inn outp outn fbp fbn iref en clk cal_en code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 cmp vdd vss
Xm0 vss xcore_bg xcore_mid vss sg13_lv_nmos w=6e-06 l=4u m=3
Xm1 xdac_drain0 xdac_line vdd vdd sg13_lv_pmos w=1.2e-06 l=4u m=1
Xm2 xbias_en_b en vss vss sg13_lv_nmos w=5e-07 l=0.13u m=1
Xm3 xcomparator_xp outp xcomparator_tail vss sg13_lv_nmos w=2e-06 l=0.5u m=8
x84 ib_dac xdac_line vss rppd w=0.5u l=48.5u b=39
.ends
"""


def test_devices_of_the_flat_channel_by_their_nets(tmp_path):
    path = tmp_path / "channel.spice"
    path.write_text(FLAT)
    found = headroom.devices(path)
    assert [(device[0], device[1]) for device in found] == [("core", "xm0"), ("dac", "xm1"), ("bias", "xm2"), ("comparator", "xm3")]
    assert found[0][3:6] == ("vss", "bg", "mid")
    assert found[3][-1] == "@n.xdut.xm3.nsg13_lv_nmos"
    assert noise_breakdown.instances(path)["x84"] == ("dac", ("ib_dac", "xdac_line", "vss"))


def test_a_flat_device_on_channel_nets_alone_is_the_channels(tmp_path):
    path = tmp_path / "channel.spice"
    path.write_text(FLAT.replace("Xm2 xbias_en_b en vss", "Xm2 iref en vss"))
    with pytest.raises(compose.RunError):
        headroom.devices(path)
    path.write_text(FLAT.replace(".ends", "Xm4 vss vss vss vss sg13_lv_nmos w=2e-06 l=0.5u m=12\n.ends"))
    assert headroom.devices(path)[-1][:2] == ("channel", "xm4")
