#------------------------------------------------------------------------------
# test_headroom.py   tests of the saturation margins and gain at swing
#------------------------------------------------------------------------------

import math

import pytest

from inicasc import MeasurementError, headroom

# Devices of the show case, by full name, with their cells and margins in V
CASE_DEVICES = {
    "xcore.xota.xntaila":  ("sg13_hv_nmos", 0.110),
    "xcore.xota.xpcas2b":  ("sg13_hv_pmos", -0.050),
    "xcore.xcmfb.xlsensc": ("sg13_hv_pmos", 0.400),
    "xbias.xp2top":        ("sg13_hv_pmos", 0.550),
    "xbias.xreftl":        ("sg13_hv_nmos", 0.115),
}


@pytest.fixture
def show(case):
    return headroom.read_show(case("headroom_show.txt"))


def cells(names=CASE_DEVICES):
    return {name: CASE_DEVICES[name][0] for name in names}


# -- gain at swing -------------------------------------------------------------

def test_held_level_accepts_a_level_within_tolerance():
    assert headroom.held_level(1.003, 1.0, "pos") == pytest.approx(1.003)
    assert headroom.held_level(-0.998, -1.0, "neg") == pytest.approx(-0.998)


@pytest.mark.parametrize("vod, target", [(-1.0, 1.0), (1.0, -1.0), (0.99, 1.0), (0.5, 0.0)])
def test_held_level_rejects_a_missed_level(vod, target):
    with pytest.raises(MeasurementError, match="offset search failed"):
        headroom.held_level(vod, target, "run")


@pytest.mark.parametrize("vod", [math.nan, "1.0", None])
def test_held_level_rejects_garbled_output(vod):
    with pytest.raises(MeasurementError):
        headroom.held_level(vod, 1.0, "pos")


@pytest.mark.parametrize("positive, negative", [(76.5, 81.2), (81.2, 76.5)])
def test_worse_gain_either_order(positive, negative):
    assert headroom.worse_gain_db(positive, negative) == 76.5


@pytest.mark.parametrize("positive, negative", [(math.nan, 80.0), (80.0, None), ("80", 80.0)])
def test_worse_gain_rejects_garbled_gain(positive, negative):
    with pytest.raises(MeasurementError):
        headroom.worse_gain_db(positive, negative)


# -- show tables ---------------------------------------------------------------

def test_read_show_takes_mos_tables_only(show):
    assert len(show) == 5
    assert show["n.xcore.xota.xpcas2b."] == {"vds": 0.2, "vdss": 0.25}
    assert "n.xbias.xp2shift.nr1" not in show


def test_printed_name_is_cut_as_ngspice_cuts_it():
    assert headroom.printed_name("xcore.xcmfb.xlsensc", "sg13_hv_pmos") == "n.xcore.xcmfb.xlsensc"
    assert headroom.printed_name("xbias.xp2top", "sg13_hv_pmos") == "n.xbias.xp2top.nsg13_"
    with pytest.raises(MeasurementError, match="not a kit MOS cell"):
        headroom.printed_name("xbias.xp2shift", "rppd")


def test_margins_known_answers(show):
    found = headroom.margins(show, cells())
    for name, (_, margin) in CASE_DEVICES.items():
        assert found[name] == pytest.approx(margin, abs=1e-9)


def test_margins_take_magnitudes():
    table = {"n.xbias.xp2top.nsg13_": {"vds": -0.8, "vdss": -0.25}}
    found = headroom.margins(table, {"xbias.xp2top": "sg13_hv_pmos"})
    assert found["xbias.xp2top"] == pytest.approx(0.55)


def test_margins_need_every_device(show):
    with pytest.raises(MeasurementError, match="no device n.xbias.xsusense"):
        headroom.margins(show, {**cells(), "xbias.xsusense": "sg13_hv_nmos"})
    with pytest.raises(MeasurementError, match="no device to read"):
        headroom.margins(show, {})


def test_margins_reject_names_that_print_alike(show):
    devices = {"xcore.xcmfb.xlsensc1": "sg13_hv_pmos", "xcore.xcmfb.xlsensc2": "sg13_hv_pmos"}
    with pytest.raises(MeasurementError, match="print alike"):
        headroom.margins(show, devices)


@pytest.mark.parametrize("found", [{"a": 0.05, "b": -0.02}, {"b": -0.02, "a": 0.05}])
def test_worst_either_order(found):
    assert headroom.worst(found) == ("b", -0.02)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        headroom.worst({})


GARBLED = {
    "resistor values in a MOS table": (
        " PSP103VA: A simulator independent device loaded with OSDI\n"
        "     device n.xbias.xp2top.nsg13_\n"
        "        vds             ?????????\n"
        "       vdss                  0.25\n", "not a number"),
    "a value short": (
        " PSP103VA: A simulator independent device loaded with OSDI\n"
        "     device n.xbias.xp2top.nsg13_ n.xbias.xreftl.nsg13_\n"
        "        vds                   0.8\n", "1 values of vds for 2 devices"),
    "values before the device row": (
        " PSP103VA: A simulator independent device loaded with OSDI\n"
        "        vds                   0.8\n", "before any device row"),
    "no vdss": (
        " PSP103VA: A simulator independent device loaded with OSDI\n"
        "     device n.xbias.xp2top.nsg13_\n"
        "        vds                   0.8\n", "has no vdss"),
    "a device twice": (
        " PSP103VA: A simulator independent device loaded with OSDI\n"
        "     device n.xbias.xp2top.nsg13_ n.xbias.xp2top.nsg13_\n", "appears twice"),
    "no MOS table": (
        " r3_cmc: A simulator independent device loaded with OSDI\n"
        "     device  n.xbias.xp2shift.nr1\n"
        "        vds             ?????????\n", "no MOS device table"),
    "empty": ("", "no MOS device table"),
}


@pytest.mark.parametrize("text, message", GARBLED.values(), ids=GARBLED.keys())
def test_read_show_rejects_garbled_tables(tmp_path, text, message):
    path = tmp_path / "headroom_pos.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        headroom.read_show(path)


def test_read_show_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        headroom.read_show(tmp_path / "headroom_neg.txt")
