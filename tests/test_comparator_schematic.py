import io
import re

import pytest

from rotrim.block import comparator

DEVICES = {
    "xmclk_n1": ("n", "clock_n1"), "xmclk_p1": ("p", "clock_p1"),
    "xmclk_n2": ("n", "clock_n2"), "xmclk_p2": ("p", "clock_p2"),
    "xmtail": ("n", "tail"),
    "xmin_p": ("n", "input"), "xmin_n": ("n", "input"),
    "xmtrim_p": ("n", "trim"), "xmtrim_n": ("n", "trim"),
    "xmlat_np": ("n", "latch_n"), "xmlat_nn": ("n", "latch_n"),
    "xmlat_pp": ("p", "latch_p"), "xmlat_pn": ("p", "latch_p"),
    "xmrst_lp": ("p", "reset"), "xmrst_ln": ("p", "reset"),
    "xmrst_ip": ("p", "reset"), "xmrst_in": ("p", "reset"),
    "xmbuf_n1p": ("n", "buffer_n1"), "xmbuf_p1p": ("p", "buffer_p1"),
    "xmbuf_n2p": ("n", "buffer_n2"), "xmbuf_p2p": ("p", "buffer_p2"),
    "xmbuf_n1n": ("n", "buffer_n1"), "xmbuf_p1n": ("p", "buffer_p1"),
    "xmbuf_n2n": ("n", "buffer_n2"), "xmbuf_p2n": ("p", "buffer_p2"),
    "xmnand_pa": ("p", "nand_p"), "xmnand_pb": ("p", "nand_p"),
    "xmnand_na": ("n", "nand_n"), "xmnand_nb": ("n", "nand_n"),
    "xmnand_qa": ("p", "nand_p"), "xmnand_qb": ("p", "nand_p"),
    "xmnand_ma": ("n", "nand_n"), "xmnand_mb": ("n", "nand_n"),
}

MODELS = {
    "sky130": {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"},
    "sg13g2": {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"},
}


def emitted(kit):
    stream = io.StringIO()
    comparator.netlist(kit, stream)
    text = stream.getvalue().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            model = next(word for word in words if word.startswith(("sky130_", "sg13_")))
            width = re.search(r"\bw='?([0-9.]+)(u?)", line)
            length = re.search(r"\bl='?([0-9.]+)(u?)", line)
            devices[words[0]] = (model, float(width.group(1)), float(length.group(1)), width.group(2) + length.group(2))
    return text, devices


@pytest.mark.parametrize("kit", comparator.KITS)
def test_every_device_name_model_and_size(kit):
    text, devices = emitted(kit)
    assert set(devices) == set(DEVICES)
    for name, (kind, size) in DEVICES.items():
        model, width, length, units = devices[name]
        assert model == MODELS[kit][kind], name
        assert (width, length) == comparator.SIZES[kit][size], name
        # SKY130 models carry scale=1u, so sizes are plain numbers there
        assert units == ("" if kit == "sky130" else "uu"), name
    assert "nfet_20v0" not in text and "sg13_hv" not in text


@pytest.mark.parametrize("kit", comparator.KITS)
def test_ports(kit):
    text, _ = emitted(kit)
    header = re.search(r"\.SUBCKT comparator\s+((?:\S+\s+)+?)\*", text).group(1).split()
    assert header == list(comparator.PORTS)


def test_fresh_module_per_kit():
    first = comparator.compile_for("sky130")
    second = comparator.compile_for("sg13g2")
    assert first is not second
    _, devices = emitted("sky130")
    assert devices["xmin_p"][0] == "sky130_fd_pr__nfet_01v8"


def test_unknown_kit_is_refused():
    with pytest.raises(comparator.KitError, match="unknown kit 'nokit'"):
        comparator.compile_for("nokit")


@pytest.mark.parametrize("kit", comparator.KITS)
def test_committed_netlist_is_current(kit):
    stream = io.StringIO()
    comparator.netlist(kit, stream)
    with open(f"cells/{kit}/comparator.spice") as committed:
        assert committed.read() == stream.getvalue()
