import io
import re
import sys
from pathlib import Path

import hdl21 as h

KITS = ("sky130", "sg13g2")

# SIZES
# Width and length in um, one entry per device. Every device is one finger in the
# schematic; the layout may split a width into equal fingers, which LVS merges.
SIZES = {
    "sky130": {
        "clock_n1": (0.42, 0.15), "clock_p1": (0.42, 0.15),
        "clock_n2": (0.42, 0.15), "clock_p2": (0.42, 0.15),
        "tail": (1.0, 0.15), "tail_set": (0.42, 0.15),
        "input": (2.5, 0.3),
        "trim": (0.42, 0.3),
        "latch_n": (0.6, 0.15), "latch_p": (0.42, 0.15),
        "reset": (0.42, 0.15),
        "buffer_n": (0.42, 0.15), "buffer_p": (0.42, 0.15),
        "nor_n": (0.42, 0.15), "nor_p": (0.52, 0.15),
        # The PMOS on a trim node are long, and the coarse one is drawn in 4 um fingers, whose
        # model bin leaks a third as much, so the top end holds at 1.62 V and 85 C.
        "store_fine_n": (0.42, 0.3), "store_fine_dummy_n": (0.42, 0.15),
        "store_fine_p": (0.84, 0.5), "store_fine_dummy_p": (0.42, 0.5),
        "store_coarse_n": (2.0, 0.15), "store_coarse_dummy_n": (1.0, 0.15),
        "store_coarse_p": (8.0, 0.5), "store_coarse_dummy_p": (4.0, 0.5),
        "charge_fine_n": (0.42, 0.15), "charge_fine_p": (0.42, 0.35),
        "charge_coarse_n": (1.0, 0.15), "charge_coarse_p": (6.0, 0.35),
        "trim_reset_n": (0.84, 0.15), "trim_reset_dummy_n": (0.42, 0.15),
        "trim_reset_p": (1.68, 0.7), "trim_reset_dummy_p": (0.84, 0.7),
        "logic_n": (0.42, 0.15), "logic_p": (0.42, 0.15),
        "coarse_logic_n": (1.26, 0.15), "coarse_logic_p": (1.26, 0.15),
        # PMOS that are off while CAL is low. At ff and 85 C a 0.15 um PMOS leaks about 49 nA
        # per um and a 0.2 um one 0.13 nA, which the energy row pays on every cycle.
        "quiet_logic_p": (2.0, 0.2),
        "kick_n": (0.84, 0.15), "kick_p": (2.0, 0.2),
        "decap": (97.0, 8.5),
    },
    "sg13g2": {
        "clock_n1": (0.42, 0.13), "clock_p1": (0.42, 0.13),
        "clock_n2": (0.42, 0.13), "clock_p2": (0.84, 0.13),
        "tail": (1.2, 0.13), "tail_set": (0.42, 0.13),
        "input": (3.0, 0.26),
        "trim": (0.42, 0.18),
        "latch_n": (0.7, 0.13), "latch_p": (0.42, 0.13),
        "reset": (0.42, 0.13),
        "buffer_n": (0.42, 0.13), "buffer_p": (0.42, 0.13),
        "nor_n": (0.42, 0.13), "nor_p": (0.42, 0.13),
        "store_fine_n": (0.42, 0.26), "store_fine_dummy_n": (0.42, 0.13),
        "store_fine_p": (0.42, 0.26), "store_fine_dummy_p": (0.42, 0.13),
        "store_coarse_n": (2.0, 0.13), "store_coarse_dummy_n": (1.0, 0.13),
        "store_coarse_p": (2.0, 0.13), "store_coarse_dummy_p": (1.0, 0.13),
        "charge_fine_n": (0.42, 0.13), "charge_fine_p": (0.42, 0.13),
        "charge_coarse_n": (1.0, 0.13), "charge_coarse_p": (4.0, 0.13),
        "trim_reset_n": (0.84, 0.13), "trim_reset_dummy_n": (0.42, 0.13),
        "trim_reset_p": (0.84, 0.13), "trim_reset_dummy_p": (0.42, 0.13),
        "logic_n": (0.42, 0.13), "logic_p": (0.42, 0.13),
        "coarse_logic_n": (1.26, 0.13), "coarse_logic_p": (1.26, 0.13), "quiet_logic_p": (1.26, 0.13),
        "kick_n": (0.84, 0.13), "kick_p": (1.26, 0.13),
    },
}

# Devices drawn with the low threshold. Every switch on a trim or pump node passes levels near
# VTRIM, where a standard-threshold transmission gate at 1.62 V and -40 C barely conducts. The
# first clock inverter's NMOS and the SR latch's NMOS pull down on the decision's path, where
# the standard threshold is slowest at ss_cold. The energy per cycle did not rise with the change.
LOW_VT = {
    "sky130": {size + side for size in ("store_fine", "store_fine_dummy", "store_coarse", "store_coarse_dummy",
                                        "charge_fine", "charge_coarse", "trim_reset", "trim_reset_dummy")
               for side in ("_n", "_p")} | {"clock_n1", "nor_n"},
    "sg13g2": set(),
}

# CAPACITORS
# MiM width and length in um. The storage capacitor holds the trim; each pump has a
# capacitor kicked up, one kicked down and, for the coarse pump, one to VSS that sets how far
# the kick lifts the pump node.
CAPS = {
    "sky130": {
        "storage": (39.0, 39.0),
        "kick_fine": (1.0, 1.0),
        "kick_coarse": (5.9, 5.9),
        "hold_coarse": (12.8, 12.8),
    },
    "sg13g2": {
        "storage": (37.0, 37.0),
        "kick_fine": (1.0, 1.0),
        "kick_coarse": (6.6, 6.6),
        "hold_coarse": (11.7, 11.7),
    },
}

# VTRIM DECOUPLING
# Gates of the NMOS capacitor from VTRIM to VSS under the storage plates, one per row. Each
# device costs simulation time, so the gates are few and wide.
DECAP = {"sky130": 4}

PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "CAL", "FAST", "RST", "VTRIM")


class KitError(ValueError):
    pass


def _kit_package(kit):
    if kit == "sky130":
        import sky130_hdl21
        return sky130_hdl21
    if kit == "sg13g2":
        import ihp_hdl21
        return ihp_hdl21
    raise KitError(f"unknown kit '{kit}': Rotrim supports {', '.join(KITS)}")


def _mos(kind, size, low_vt=False):
    width, length = size
    params = dict(w=width * h.prefix.µ, l=length * h.prefix.µ, nf=1, family=h.MosFamily.CORE)
    if low_vt:
        params["vth"] = h.MosVth.LOW
    return h.Nmos(**params) if kind == "n" else h.Pmos(**params)


def _mim(kit, size):
    width, length = size
    if kit == "sky130":
        from sky130_hdl21 import Sky130MimParams
        from sky130_hdl21.primitives import MIM_M3
        return MIM_M3(Sky130MimParams(w=width, l=length))
    from ihp_hdl21 import IhpCapParams
    from ihp_hdl21.primitives import CAP_CMIM
    return CAP_CMIM(IhpCapParams(w=width * h.prefix.µ, l=length * h.prefix.µ))


INTERNAL = (
    "clock_bar", "clock", "tail", "int_p", "int_n", "trim_mid_p", "trim_mid_n", "lat_p", "lat_n", "inv_p", "inv_n",
    "nor_p_mid", "nor_n_mid",
    "TP", "TN", "pump_p", "pump_n", "pump_pc", "pump_nc",
    "cal_b", "rst_b", "pulse", "pulse_b", "pulse_late",
    "store", "store_b", "store_coarse", "store_coarse_b", "charge", "charge_b",
    "up_p", "up_n", "down_p", "down_n", "kick_p", "kick_p_b", "kick_n", "kick_n_b",
    "logic_store_mid", "logic_coarse_mid", "logic_down_p_mid", "logic_down_n_mid",
    "logic_pulse_mid", "logic_charge_mid",
)


def build(kit):
    """A fresh, uncompiled comparator module with the sizes of `kit`."""
    if kit not in SIZES:
        _kit_package(kit)
    sizes = SIZES[kit]
    caps = CAPS[kit]
    module = h.Module(name="comparator")
    net = {}
    for name in PORTS:
        direction = h.Output if name.startswith("OUT") else h.Input
        if name in ("VDD", "VSS"):
            direction = h.Inout
        net[name] = module.add(direction(name=name))
    for name in INTERNAL:
        net[name] = module.add(h.Signal(name=name))

    def nmos(name, size, d, g, s):
        device = _mos("n", sizes[size], size in LOW_VT[kit])
        module.add(device(d=net[d], g=net[g], s=net[s], b=net["VSS"]), name=name)

    def pmos(name, size, d, g, s):
        device = _mos("p", sizes[size], size in LOW_VT[kit])
        module.add(device(d=net[d], g=net[g], s=net[s], b=net["VDD"]), name=name)

    def cap(name, size, top, bottom):
        module.add(_mim(kit, caps[size])(p=net[top], n=net[bottom]), name=name)

    # CLOCK BUFFER
    nmos("mclk_n1", "clock_n1", "clock_bar", "CLK", "VSS")
    pmos("mclk_p1", "clock_p1", "clock_bar", "CLK", "VDD")
    nmos("mclk_n2", "clock_n2", "clock", "clock_bar", "VSS")
    pmos("mclk_p2", "clock_p2", "clock", "clock_bar", "VDD")

    # TAIL, INPUT AND TRIM PAIRS
    nmos("mtail", "tail", "tail", "clock", "VSS")
    # While CLK is low the tail floats, and the input pair charges it to a level set by the
    # larger input, which the next evaluation starts from. That moved the trip point by up to
    # 0.32 mV after a large input, so a switch holds the tail at VTRIM in reset.
    nmos("mtailset", "tail_set", "tail", "clock_bar", "VTRIM")
    nmos("min_p", "input", "int_p", "INP", "tail")
    nmos("min_n", "input", "int_n", "INN", "tail")
    # Each trim device is two gates in series, because one gate column of the layout holds
    # less gate length than the trim gain needs.
    nmos("mtrim_pa", "trim", "int_p", "TP", "trim_mid_p")
    nmos("mtrim_pb", "trim", "trim_mid_p", "TP", "tail")
    nmos("mtrim_na", "trim", "int_n", "TN", "trim_mid_n")
    nmos("mtrim_nb", "trim", "trim_mid_n", "TN", "tail")

    # LATCH
    nmos("mlat_np", "latch_n", "lat_p", "lat_n", "int_p")
    nmos("mlat_nn", "latch_n", "lat_n", "lat_p", "int_n")
    pmos("mlat_pp", "latch_p", "lat_p", "lat_n", "VDD")
    pmos("mlat_pn", "latch_p", "lat_n", "lat_p", "VDD")

    # RESET
    pmos("mrst_lp", "reset", "lat_p", "clock", "VDD")
    pmos("mrst_ln", "reset", "lat_n", "clock", "VDD")
    pmos("mrst_ip", "reset", "int_p", "clock", "VDD")
    pmos("mrst_in", "reset", "int_n", "clock", "VDD")

    # LATCH BUFFERS
    # An inverter keeps the SR latch off each latch node. A latch gate loaded straight onto
    # lat_p or lat_n has a charge that follows the decision it holds, which gave the trip
    # point about 14 mV of hysteresis; the inverter starts every evaluation from the same
    # state, because reset lifts both latch nodes.
    nmos("mbuf_np", "buffer_n", "inv_p", "lat_p", "VSS")
    pmos("mbuf_pp", "buffer_p", "inv_p", "lat_p", "VDD")
    nmos("mbuf_nn", "buffer_n", "inv_n", "lat_n", "VSS")
    pmos("mbuf_pn", "buffer_p", "inv_n", "lat_n", "VDD")

    # SR LATCH
    # NOR gates, set by the inverter output that rises: inv_p rises when INP wins and sets OUTP.
    # The later output rises through two PMOS in series, which took 0.8 ns of the 2.88 ns
    # decision at ss_cold with 0.42 um devices, so they are wider than the NMOS.
    nmos("mnor_na", "nor_n", "OUTN", "inv_p", "VSS")
    nmos("mnor_nb", "nor_n", "OUTN", "OUTP", "VSS")
    pmos("mnor_pa", "nor_p", "OUTN", "inv_p", "nor_p_mid")
    pmos("mnor_pb", "nor_p", "nor_p_mid", "OUTP", "VDD")
    nmos("mnor_ma", "nor_n", "OUTP", "inv_n", "VSS")
    nmos("mnor_mb", "nor_n", "OUTP", "OUTN", "VSS")
    pmos("mnor_qa", "nor_p", "OUTP", "inv_n", "nor_n_mid")
    pmos("mnor_qb", "nor_p", "nor_n_mid", "OUTN", "VDD")

    # TRIM NODES
    # The storage capacitors return to VTRIM, not VSS. VTRIM follows the input's common mode,
    # so the stored trim moves with it and the trim pair keeps the input pair's bias when the
    # common mode moves after calibration.
    cap("cstore_p", "storage", "TP", "VTRIM")
    cap("cstore_n", "storage", "TN", "VTRIM")
    for side in ("p", "n"):
        node = "T" + side.upper()
        nmos(f"mtreset_n{side}", "trim_reset_n", node, "RST", "VTRIM")
        pmos(f"mtreset_p{side}", "trim_reset_p", node, "rst_b", "VTRIM")
        nmos(f"mtreset_dn{side}", "trim_reset_dummy_n", node, "rst_b", node)
        pmos(f"mtreset_dp{side}", "trim_reset_dummy_p", node, "RST", node)

    # VTRIM DECOUPLING
    # The tail switch and the pumps' precharge draw charge from VTRIM on every clock edge.
    # Through the reference's output resistance that moved VTRIM while the core decided and left
    # 2 mV of residual offset in a sample trimmed near an end, so about 25 pF of gate holds it.
    if kit in DECAP:
        for index in range(DECAP[kit]):
            nmos(f"mdecap_{index}", "decap", "VSS", "VTRIM", "VSS")

    # PUMPS
    # Each trim node has a fine and a coarse pump node, charged to VTRIM and then kicked up
    # or down by its capacitors before it shares its charge with the trim node. The kick on
    # the coarse pump is a sixth of the supply, which sets the ends of the trim range; the
    # fine pump's kick is larger, so its steps stay nearly equal across the range.
    for side in ("p", "n"):
        node = "T" + side.upper()
        fine = f"pump_{side}"
        coarse = f"pump_{side}c"
        cap(f"ckup_{side}", "kick_fine", fine, f"up_{side}")
        cap(f"ckdown_{side}", "kick_fine", fine, f"down_{side}")
        cap(f"ckup_{side}c", "kick_coarse", coarse, f"up_{side}")
        cap(f"ckdown_{side}c", "kick_coarse", coarse, f"down_{side}")
        cap(f"chold_{side}c", "hold_coarse", coarse, "VSS")
        nmos(f"mcharge_n{side}", "charge_fine_n", fine, "charge", "VTRIM")
        pmos(f"mcharge_p{side}", "charge_fine_p", fine, "charge_b", "VTRIM")
        nmos(f"mcharge_n{side}c", "charge_coarse_n", coarse, "charge", "VTRIM")
        pmos(f"mcharge_p{side}c", "charge_coarse_p", coarse, "charge_b", "VTRIM")
        nmos(f"mstore_n{side}", "store_fine_n", node, "store", fine)
        pmos(f"mstore_p{side}", "store_fine_p", node, "store_b", fine)
        nmos(f"mstore_dn{side}", "store_fine_dummy_n", node, "store_b", node)
        pmos(f"mstore_dp{side}", "store_fine_dummy_p", node, "store", node)
        nmos(f"mstore_n{side}c", "store_coarse_n", node, "store_coarse", coarse)
        pmos(f"mstore_p{side}c", "store_coarse_p", node, "store_coarse_b", coarse)
        nmos(f"mstore_dn{side}c", "store_coarse_dummy_n", node, "store_coarse_b", node)
        pmos(f"mstore_dp{side}c", "store_coarse_dummy_p", node, "store_coarse", node)

    # PUMP LOGIC
    # pulse is high while CAL is high and the core resets; pulse_late follows it by two
    # inverters. The pump nodes charge while neither is high, the storage switches close
    # while both are, and the kicks follow pulse_late, so a kick is undone only after the
    # storage switches have opened. With minimum gates the coarse switches closed 4.5 ns into
    # the 5 ns reset phase at ss_cold, so the delay inverters, the store NAND and the
    # inverters that drive the switches are three times as wide, and so are the PMOS of the
    # kick buffers. The gates on the clock and on OUTP and OUTN stay minimum, because those
    # nets toggle while CAL is low.
    def inverter(name, size_n, size_p, out, inp):
        nmos(f"{name}_n", size_n, out, inp, "VSS")
        pmos(f"{name}_p", size_p, out, inp, "VDD")

    def nand(name, size_n, size_p, out, a, b, mid):
        nmos(f"{name}_na", size_n, out, a, mid)
        nmos(f"{name}_nb", size_n, mid, b, "VSS")
        pmos(f"{name}_pa", size_p, out, a, "VDD")
        pmos(f"{name}_pb", size_p, out, b, "VDD")

    def nor(name, size_n, size_p, out, a, b, mid):
        nmos(f"{name}_na", size_n, out, a, "VSS")
        nmos(f"{name}_nb", size_n, out, b, "VSS")
        pmos(f"{name}_pa", size_p, out, a, mid)
        pmos(f"{name}_pb", size_p, mid, b, "VDD")

    inverter("mcal", "logic_n", "logic_p", "cal_b", "CAL")
    inverter("mrstinv", "logic_n", "logic_p", "rst_b", "RST")
    nor("mpulse", "logic_n", "logic_p", "pulse", "clock", "cal_b", "logic_pulse_mid")
    inverter("mdelay1", "coarse_logic_n", "quiet_logic_p", "pulse_b", "pulse")
    inverter("mdelay2", "coarse_logic_n", "quiet_logic_p", "pulse_late", "pulse_b")
    nand("mstore", "coarse_logic_n", "coarse_logic_p", "store_b", "pulse", "pulse_late", "logic_store_mid")
    # The coarse storage switches load store_coarse and store_coarse_b with tens of fF of gate.
    # Driven by minimum gates, a trial with 12 um switches reached only half the top end at
    # 1.62 V, so these gates are three times the logic's width.
    inverter("mstoreinv", "coarse_logic_n", "quiet_logic_p", "store", "store_b")
    nmos("mcoarse_na", "coarse_logic_n", "store_coarse_b", "store", "logic_coarse_mid")
    nmos("mcoarse_nb", "coarse_logic_n", "logic_coarse_mid", "FAST", "VSS")
    pmos("mcoarse_pa", "coarse_logic_p", "store_coarse_b", "store", "VDD")
    pmos("mcoarse_pb", "coarse_logic_p", "store_coarse_b", "FAST", "VDD")
    inverter("mcoarseinv", "coarse_logic_n", "quiet_logic_p", "store_coarse", "store_coarse_b")
    nor("mcharge", "logic_n", "logic_p", "charge", "pulse", "pulse_late", "logic_charge_mid")
    inverter("mchargeinv", "coarse_logic_n", "quiet_logic_p", "charge_b", "charge")

    # KICKS
    # OUTP high means the P side is the stronger, so TP is kicked down and TN up. The outputs
    # see only minimum gates, because they toggle on every decision.
    nand("mkick_p", "logic_n", "logic_p", "kick_p_b", "pulse_late", "OUTP", "logic_down_p_mid")
    inverter("mkickbuf_p", "logic_n", "quiet_logic_p", "kick_p", "kick_p_b")
    inverter("mkickdown_p", "kick_n", "kick_p", "down_p", "kick_p")
    inverter("mkickup_n", "kick_n", "kick_p", "up_n", "kick_p_b")
    nand("mkick_n", "logic_n", "logic_p", "kick_n_b", "pulse_late", "OUTN", "logic_down_n_mid")
    inverter("mkickbuf_n", "logic_n", "quiet_logic_p", "kick_n", "kick_n_b")
    inverter("mkickdown_n", "kick_n", "kick_p", "down_n", "kick_n")
    inverter("mkickup_p", "kick_n", "kick_p", "up_p", "kick_n_b")
    return module


def compile_for(kit):
    """A fresh comparator module compiled to the devices of `kit`."""
    package = _kit_package(kit)
    module = build(kit)
    package.compile(module)
    return module


def netlist(kit, stream):
    text = io.StringIO()
    h.netlist(compile_for(kit), text, fmt="spice")
    text = text.getvalue()
    if kit == "sky130":
        # The SKY130 model library sets scale=1u, so sizes are written in plain um.
        text = re.sub(r"\b([wl])='([0-9.]+)u'", r"\1=\2", text)
    stream.write(f"* comparator for {kit}, generated by rotrim.block.comparator (make netlist); do not edit\n")
    stream.write(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kits = argv or list(KITS)
    for kit in kits:
        path = Path("cells") / kit / "comparator.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w") as stream:
            netlist(kit, stream)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
