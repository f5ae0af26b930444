import pytest

from iscorr import IscorrError, kit

OUTPUT_PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]


# corner table

def test_corner_table_from_the_limits_file():
    table = kit.corners()
    assert list(table) == ["typ", "slow", "fast"]
    assert [corner.process for corner in table.values()] == ["tt", "ss", "ff"]
    assert [corner.column for corner in table.values()] == ["typ", "min", "max"]
    assert [corner.iovdd for corner in table.values()] == [3.3, 3.0, 3.6]


def test_corner_header_names_the_process_and_supplies():
    header = kit.corner("slow").header()
    assert "cornerMOShv.lib mos_ss" in header
    assert "cornerDIO.lib dio_ss" in header
    assert ".param iovdd=3\n" in header
    assert ".temp 125\n" in header


def test_unknown_corner_lists_the_corners():
    with pytest.raises(IscorrError) as error:
        kit.corner("tt")
    assert str(error.value) == "unknown corner tt; the corners are typ, slow, fast"


def test_parse_corners():
    assert [corner.name for corner in kit.parse_corners("fast, typ")] == ["fast", "typ"]
    with pytest.raises(IscorrError, match="no corner given; the corners are typ, slow, fast"):
        kit.parse_corners(" , ")


def test_limits_file_without_corners(tmp_path):
    limits = tmp_path / "iscorr.limits.toml"
    limits.write_text('kind = "models"\n\n[[spec]]\nname = "Out4mA_rise"\nmax = 5\n')
    with pytest.raises(IscorrError, match=r"holds no \[\[corner\]\]"):
        kit.corners(limits)


def test_garbled_limits_file(tmp_path):
    limits = tmp_path / "iscorr.limits.toml"
    limits.write_text('[[corner]\nname = "typ"\n')
    with pytest.raises(IscorrError) as error:
        kit.corners(limits)
    assert str(error.value).startswith(f"{limits}: ")
    assert "\n" not in str(error.value)


def test_corner_missing_a_value(tmp_path):
    limits = tmp_path / "iscorr.limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(IscorrError, match="corner typ needs name, process, vdd, temp and params.iovdd"):
        kit.corners(limits)


# pads of the kit

def test_pads_read_from_the_kit_netlist():
    table = kit.pads()
    assert table["sg13g2_IOPadOut16mA"] == OUTPUT_PORTS
    assert table["sg13g2_IOPadTriOut16mA"] == ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]
    assert "sg13g2_IOPadVdd" not in table
    assert "sg13g2_IOPadAnalog" not in table
    assert set(kit.MODEL_TYPES) <= set(table)


def test_unknown_pad_lists_the_kit_pads():
    with pytest.raises(IscorrError) as error:
        kit.pad("nokit_pad")
    message = str(error.value)
    assert message.startswith("unknown pad nokit_pad; the kit's pads are ")
    assert all(name in message for name in kit.pads())
    assert "\n" not in message


def test_pad_not_built_yet_names_the_built_ones():
    with pytest.raises(IscorrError) as error:
        kit.built_pad("sg13g2_IOPadOut30mA")
    assert str(error.value) == ("pad sg13g2_IOPadOut30mA is not modelled yet; "
                                "iscorr models sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA")
    assert kit.built_pad("sg13g2_IOPadOut16mA") == ("sg13g2_IOPadOut16mA", OUTPUT_PORTS)


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(IscorrError, match=f"no ihp-sg13g2 kit under {tmp_path / 'nokit'}"):
        kit.pads()


def test_pdk_root_not_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(IscorrError, match="PDK_ROOT is not set"):
        kit.io_netlist()


# pending corners

def test_left_out_corners_from_the_pending_file(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        "# parts of the plan not built yet\n"
        "iscorr-plan:corners:sg13g2_IOPadOut16mA/slow   slow column misses the fall bound\n"
        "iscorr-plan:corners:sg13g2_IOPadOut16mA/fast\tfast column misses the low-level bound\n"
        "iscorr-plan:corners:sg13g2_IOPadOut4mA/typ     typical column misses the rise bound\n"
        "iscorr-plan:pads:sg13g2_IOPadOut30mA           pad not built yet\n"
        "# iscorr-plan:corners:sg13g2_IOPadOut16mA/typ  typical column passes again\n")
    assert kit.pending_reasons("sg13g2_IOPadOut16mA", "corners", pending) == {
        "slow": "slow column misses the fall bound", "fast": "fast column misses the low-level bound"}
    assert set(kit.pending_reasons("sg13g2_IOPadOut4mA", "corners", pending)) == {"typ"}
    assert kit.pending_reasons("sg13g2_IOPadOut16mA", "corners", tmp_path / "absent") == {}
