import io
import re

import pytest

from rotrim.block import comparator

DEVICES = {
    "xmclk_n1": ("n", "clock_n1"), "xmclk_p1": ("p", "clock_p1"),
    "xmclk_n2": ("n", "clock_n2"), "xmclk_p2": ("p", "clock_p2"),
    "xmtail": ("n", "tail"), "xmtailset": ("n", "tail_set"),
    "xmin_p": ("n", "input"), "xmin_n": ("n", "input"),
    "xmtrim_pa": ("n", "trim"), "xmtrim_pb": ("n", "trim"),
    "xmtrim_na": ("n", "trim"), "xmtrim_nb": ("n", "trim"),
    "xmlat_np": ("n", "latch_n"), "xmlat_nn": ("n", "latch_n"),
    "xmlat_pp": ("p", "latch_p"), "xmlat_pn": ("p", "latch_p"),
    "xmrst_lp": ("p", "reset"), "xmrst_ln": ("p", "reset"),
    "xmrst_ip": ("p", "reset"), "xmrst_in": ("p", "reset"),
    "xmbuf_np": ("n", "buffer_n"), "xmbuf_pp": ("p", "buffer_p"),
    "xmbuf_nn": ("n", "buffer_n"), "xmbuf_pn": ("p", "buffer_p"),
    "xmnor_na": ("n", "nor_n"), "xmnor_nb": ("n", "nor_n"), "xmnor_ma": ("n", "nor_n"), "xmnor_mb": ("n", "nor_n"),
    "xmnor_pa": ("p", "nor_p"), "xmnor_pb": ("p", "nor_p"), "xmnor_qa": ("p", "nor_p"), "xmnor_qb": ("p", "nor_p"),
}
for side in ("p", "n"):
    DEVICES.update({
        f"xmtreset_n{side}": ("n", "trim_reset_n"), f"xmtreset_p{side}": ("p", "trim_reset_p"),
        f"xmtreset_dn{side}": ("n", "trim_reset_dummy_n"), f"xmtreset_dp{side}": ("p", "trim_reset_dummy_p"),
        f"xmcharge_n{side}": ("n", "charge_fine_n"), f"xmcharge_p{side}": ("p", "charge_fine_p"),
        f"xmcharge_n{side}c": ("n", "charge_coarse_n"), f"xmcharge_p{side}c": ("p", "charge_coarse_p"),
        f"xmstore_n{side}": ("n", "store_fine_n"), f"xmstore_p{side}": ("p", "store_fine_p"),
        f"xmstore_dn{side}": ("n", "store_fine_dummy_n"), f"xmstore_dp{side}": ("p", "store_fine_dummy_p"),
        f"xmstore_n{side}c": ("n", "store_coarse_n"), f"xmstore_p{side}c": ("p", "store_coarse_p"),
        f"xmstore_dn{side}c": ("n", "store_coarse_dummy_n"), f"xmstore_dp{side}c": ("p", "store_coarse_dummy_p"),
        f"xmkick_{side}_na": ("n", "logic_n"), f"xmkick_{side}_nb": ("n", "logic_n"),
        f"xmkick_{side}_pa": ("p", "logic_p"), f"xmkick_{side}_pb": ("p", "logic_p"),
        f"xmkickbuf_{side}_n": ("n", "logic_n"), f"xmkickbuf_{side}_p": ("p", "quiet_logic_p"),
        f"xmkickdown_{side}_n": ("n", "kick_n"), f"xmkickdown_{side}_p": ("p", "kick_p"),
        f"xmkickup_{side}_n": ("n", "kick_n"), f"xmkickup_{side}_p": ("p", "kick_p"),
    })
for gate in ("cal", "rstinv"):
    DEVICES.update({f"xm{gate}_n": ("n", "logic_n"), f"xm{gate}_p": ("p", "logic_p")})
for gate in ("delay1", "delay2", "chargeinv", "storeinv", "coarseinv"):
    DEVICES.update({f"xm{gate}_n": ("n", "coarse_logic_n"), f"xm{gate}_p": ("p", "quiet_logic_p")})
for gate in ("pulse", "charge"):
    DEVICES.update({f"xm{gate}_na": ("n", "logic_n"), f"xm{gate}_nb": ("n", "logic_n"),
                    f"xm{gate}_pa": ("p", "logic_p"), f"xm{gate}_pb": ("p", "logic_p")})
for gate in ("store", "coarse"):
    DEVICES.update({f"xm{gate}_na": ("n", "coarse_logic_n"), f"xm{gate}_nb": ("n", "coarse_logic_n"),
                    f"xm{gate}_pa": ("p", "coarse_logic_p"), f"xm{gate}_pb": ("p", "coarse_logic_p")})

CAPACITORS = {"xcstore_p": "storage", "xcstore_n": "storage"}
for side in ("p", "n"):
    CAPACITORS.update({f"xckup_{side}": "kick_fine", f"xckdown_{side}": "kick_fine",
                       f"xckup_{side}c": "kick_coarse", f"xckdown_{side}c": "kick_coarse",
                       f"xchold_{side}c": "hold_coarse"})

DECAPS = {f"xmdecap_{index}": ("n", "decap") for index in range(4)}

MODELS = {
    "sky130": {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8", "c": "sky130_fd_pr__cap_mim_m3_1"},
    "sg13g2": {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos", "c": "cap_cmim"},
}


def emitted(kit):
    stream = io.StringIO()
    comparator.netlist(kit, stream)
    text = stream.getvalue().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            model = next(word for word in words if word.startswith(("sky130_", "sg13_", "cap_")))
            width = re.search(r"\bw='?([0-9.]+)(u?)", line)
            length = re.search(r"\bl='?([0-9.]+)(u?)", line)
            devices[words[0]] = (model, float(width.group(1)), float(length.group(1)), width.group(2) + length.group(2))
    return text, devices


@pytest.mark.parametrize("kit", comparator.KITS)
def test_every_device_name_model_and_size(kit):
    text, devices = emitted(kit)
    transistors = DEVICES | (DECAPS if kit == "sky130" else {})
    assert set(devices) == set(transistors) | set(CAPACITORS)
    for name, (kind, size) in transistors.items():
        model, width, length, units = devices[name]
        low = kit == "sky130" and size in comparator.LOW_VT[kit]
        assert model == MODELS[kit][kind] + ("_lvt" if low else ""), name
        assert (width, length) == comparator.SIZES[kit][size], name
        # SKY130 models carry scale=1u, so sizes are plain numbers there
        assert units == ("" if kit == "sky130" else "uu"), name
    for name, size in CAPACITORS.items():
        model, width, length, _ = devices[name]
        assert model == MODELS[kit]["c"], name
        assert (width, length) == comparator.CAPS[kit][size], name
    assert "nfet_20v0" not in text and "sg13_hv" not in text


def test_every_switch_on_a_trim_or_pump_node_has_the_low_threshold():
    _, devices = emitted("sky130")
    for name in ("xmstore_np", "xmstore_ppc", "xmtreset_nn", "xmcharge_pnc", "xmstore_dpn"):
        assert devices[name][0].endswith("_lvt"), name
    for name in ("xmin_p", "xmtrim_pa", "xmlat_np", "xmkick_p_na"):
        assert not devices[name][0].endswith("_lvt"), name


def test_decision_path_pull_downs_have_the_low_threshold():
    _, devices = emitted("sky130")
    for name in ("xmclk_n1", "xmnor_na", "xmnor_nb", "xmnor_ma", "xmnor_mb"):
        assert devices[name][0] == "sky130_fd_pr__nfet_01v8_lvt", name
    for name in ("xmclk_n2", "xmclk_p1", "xmbuf_np", "xmtail", "xmnor_pa"):
        assert not devices[name][0].endswith("_lvt"), name


def test_trim_node_pmos_switches_are_long_on_sky130():
    # At 1.62 V and 85 C with VTRIM at 1.05 V the top end leaves these gates 0.34 V beyond off,
    # where a 0.35 um low-threshold PMOS leaks tens of pA per um.
    _, devices = emitted("sky130")
    for name, length in (("xmstore_pp", 0.5), ("xmstore_dpp", 0.5), ("xmstore_ppc", 0.5), ("xmstore_dppc", 0.5),
                         ("xmtreset_pp", 0.7), ("xmtreset_dpp", 0.7)):
        assert devices[name][2] == length, name


def test_vtrim_capacitor_is_gate_on_vtrim_over_grounded_channel():
    text, devices = emitted("sky130")
    for name in DECAPS:
        assert re.search(rf"^{name}\s+VSS\s+VTRIM\s+VSS\s+VSS\s", text, re.MULTILINE), name
    area = sum(devices[name][1] * devices[name][2] for name in DECAPS)
    assert area == pytest.approx(3298.0)


def test_storage_capacitor_holds_the_trim_node_against_vtrim():
    text, _ = emitted("sky130")
    assert re.search(r"^xcstore_p\s+TP\s+VTRIM\s", text, re.MULTILINE)
    assert re.search(r"^xcstore_n\s+TN\s+VTRIM\s", text, re.MULTILINE)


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
