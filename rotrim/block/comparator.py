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
        "clock_n2": (0.42, 0.15), "clock_p2": (0.84, 0.15),
        "tail": (1.2, 0.15),
        "input": (3.0, 0.3),
        "trim": (0.5, 0.3),
        "latch_n": (0.7, 0.15), "latch_p": (0.42, 0.15),
        "reset": (0.42, 0.15),
        "buffer_n1": (0.42, 0.15), "buffer_p1": (0.42, 0.15),
        "buffer_n2": (0.42, 0.15), "buffer_p2": (0.42, 0.15),
        "nand_n": (0.42, 0.15), "nand_p": (0.42, 0.15),
    },
    "sg13g2": {
        "clock_n1": (0.42, 0.13), "clock_p1": (0.42, 0.13),
        "clock_n2": (0.42, 0.13), "clock_p2": (0.84, 0.13),
        "tail": (1.2, 0.13),
        "input": (3.0, 0.26),
        "trim": (0.5, 0.26),
        "latch_n": (0.7, 0.13), "latch_p": (0.42, 0.13),
        "reset": (0.42, 0.13),
        "buffer_n1": (0.42, 0.13), "buffer_p1": (0.42, 0.13),
        "buffer_n2": (0.42, 0.13), "buffer_p2": (0.42, 0.13),
        "nand_n": (0.42, 0.13), "nand_p": (0.42, 0.13),
    },
}

PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "TP", "TN")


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


def _mos(kind, size):
    width, length = size
    params = dict(w=width * h.prefix.µ, l=length * h.prefix.µ, nf=1, family=h.MosFamily.CORE)
    return h.Nmos(**params) if kind == "n" else h.Pmos(**params)


def build(kit):
    """A fresh, uncompiled comparator module with the sizes of `kit`."""
    if kit not in SIZES:
        _kit_package(kit)
    sizes = SIZES[kit]
    module = h.Module(name="comparator")
    net = {}
    for name in PORTS:
        direction = h.Output if name.startswith("OUT") else h.Input
        if name in ("VDD", "VSS"):
            direction = h.Inout
        net[name] = module.add(direction(name=name))
    for name in ("clock_bar", "clock", "tail", "int_p", "int_n", "lat_p", "lat_n", "inv_p", "inv_n", "buf_p", "buf_n",
                 "nand_p_mid", "nand_n_mid"):
        net[name] = module.add(h.Signal(name=name))

    def nmos(name, size, d, g, s):
        module.add(_mos("n", sizes[size])(d=net[d], g=net[g], s=net[s], b=net["VSS"]), name=name)

    def pmos(name, size, d, g, s):
        module.add(_mos("p", sizes[size])(d=net[d], g=net[g], s=net[s], b=net["VDD"]), name=name)

    # CLOCK BUFFER
    nmos("mclk_n1", "clock_n1", "clock_bar", "CLK", "VSS")
    pmos("mclk_p1", "clock_p1", "clock_bar", "CLK", "VDD")
    nmos("mclk_n2", "clock_n2", "clock", "clock_bar", "VSS")
    pmos("mclk_p2", "clock_p2", "clock", "clock_bar", "VDD")

    # TAIL, INPUT AND TRIM PAIRS
    nmos("mtail", "tail", "tail", "clock", "VSS")
    nmos("min_p", "input", "int_p", "INP", "tail")
    nmos("min_n", "input", "int_n", "INN", "tail")
    nmos("mtrim_p", "trim", "int_p", "TP", "tail")
    nmos("mtrim_n", "trim", "int_n", "TN", "tail")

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
    # Two inverters keep the SR latch off the latch nodes. A NAND input loaded straight onto
    # lat_p or lat_n has a gate charge that follows the decision it holds, which gave the
    # trip point about 14 mV of hysteresis; each inverter here starts every evaluation from
    # the same state, because reset lifts both latch nodes.
    nmos("mbuf_n1p", "buffer_n1", "inv_p", "lat_p", "VSS")
    pmos("mbuf_p1p", "buffer_p1", "inv_p", "lat_p", "VDD")
    nmos("mbuf_n2p", "buffer_n2", "buf_p", "inv_p", "VSS")
    pmos("mbuf_p2p", "buffer_p2", "buf_p", "inv_p", "VDD")
    nmos("mbuf_n1n", "buffer_n1", "inv_n", "lat_n", "VSS")
    pmos("mbuf_p1n", "buffer_p1", "inv_n", "lat_n", "VDD")
    nmos("mbuf_n2n", "buffer_n2", "buf_n", "inv_n", "VSS")
    pmos("mbuf_p2n", "buffer_p2", "buf_n", "inv_n", "VDD")

    # SR LATCH
    # buf_p falls when INP wins, which sets OUTP. The falling input drives the transistor
    # next to the output, so the late input sees the short path.
    pmos("mnand_pa", "nand_p", "OUTP", "buf_p", "VDD")
    pmos("mnand_pb", "nand_p", "OUTP", "OUTN", "VDD")
    nmos("mnand_na", "nand_n", "OUTP", "buf_p", "nand_p_mid")
    nmos("mnand_nb", "nand_n", "nand_p_mid", "OUTN", "VSS")
    pmos("mnand_qa", "nand_p", "OUTN", "buf_n", "VDD")
    pmos("mnand_qb", "nand_p", "OUTN", "OUTP", "VDD")
    nmos("mnand_ma", "nand_n", "OUTN", "buf_n", "nand_n_mid")
    nmos("mnand_mb", "nand_n", "nand_n_mid", "OUTP", "VSS")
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
