import itertools
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RAILS = {"VDD": 1, "VSS": 0}

# Every static CMOS gate output of the block. A pump or trim node is left out, because its
# switches pass levels and leave it floating on purpose.
OUTPUTS = (
    "clock_bar", "clock", "inv_p", "inv_n", "OUTP", "OUTN",
    "cal_b", "rst_b", "pulse", "pulse_b", "pulse_late", "store_b", "store", "store_coarse_b", "store_coarse",
    "charge", "charge_b", "kick_p_b", "kick_p", "down_p", "up_n", "kick_n_b", "kick_n", "down_n", "up_p",
)


def transistors(text):
    """{name: (kind, drain, gate, source)} of every MOS in a netlist's text."""
    text = text.replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        if not line.startswith("x") or "cap_mim" in line or "cap_cmim" in line:
            continue
        words = line.split()
        model = next((word for word in words if re.search(r"(nfet|pfet|nmos|pmos)", word)), None)
        if model is None or words.index(model) != 5:
            raise ValueError(f"cannot read the device line {line!r}")
        kind = "n" if re.search(r"nfet|nmos", model) else "p"
        found[words[0]] = (kind, words[1], words[2], words[3])
    if not found:
        raise ValueError("no transistor in the netlist")
    return found


def network(devices, output):
    """The devices channel-connected to `output`, through nodes other than rails and outputs."""
    nodes, members = {output}, set()
    changed = True
    while changed:
        changed = False
        for name, (_, drain, _, source) in devices.items():
            if name not in members and (drain in nodes or source in nodes):
                members.add(name)
                changed = True
                for node in (drain, source):
                    if node not in RAILS and node not in OUTPUTS:
                        nodes.add(node)
    return members


def reaches(devices, members, levels, output, rail):
    on = [devices[name] for name in members
          if levels[devices[name][2]] == (1 if devices[name][0] == "n" else 0)]
    seen, frontier = {output}, [output]
    while frontier:
        node = frontier.pop()
        for _, drain, _, source in on:
            for here, there in ((drain, source), (source, drain)):
                if here == node and there not in seen:
                    if there == rail:
                        return True
                    if there not in RAILS:
                        seen.add(there)
                        frontier.append(there)
    return False


def undriven(text):
    """(output, inputs) of every gate state that drives its output to neither or both rails."""
    devices = transistors(text)
    faults = []
    for output in OUTPUTS:
        members = network(devices, output)
        if not members:
            faults.append((output, "no devices"))
            continue
        inputs = sorted({devices[name][2] for name in members} - set(RAILS))
        for values in itertools.product((0, 1), repeat=len(inputs)):
            levels = dict(RAILS, **dict(zip(inputs, values)))
            high = reaches(devices, members, levels, output, "VDD")
            low = reaches(devices, members, levels, output, "VSS")
            if high == low:
                faults.append((output, dict(zip(inputs, values))))
    return faults


def netlist(kit):
    return (ROOT / "cells" / kit / "comparator.spice").read_text()


def without(text, device):
    text, count = re.subn(rf"(?m)^{device}\n(\+.*\n)+", "", text)
    assert count == 1, device
    return text


def regated(text, device, gate):
    text, count = re.subn(rf"(?m)^({device}\n\+ \S+ )\S+", rf"\g<1>{gate}", text)
    assert count == 1, device
    return text


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_gate_drives_its_output_in_every_state(kit):
    assert undriven(netlist(kit)) == []


def test_missing_pull_up_leaves_the_output_floating():
    # The store NAND without its pulse_late PMOS floats store_b while pulse is high and
    # pulse_late still low.
    faults = undriven(without(netlist("sky130"), "xmstore_pb"))
    assert faults == [("store_b", {"pulse": 1, "pulse_late": 0})]


def test_pull_up_always_on_fights_the_pull_down():
    faults = undriven(regated(netlist("sky130"), "xmdelay1_p", "VSS"))
    assert faults == [("pulse_b", {"pulse": 1})]


def test_removed_gate_is_named():
    text = netlist("sky130")
    for device in ("xmcal_n", "xmcal_p"):
        text = without(text, device)
    assert ("cal_b", "no devices") in undriven(text)


@pytest.mark.parametrize("text", ["", "xmbroken\n+ a b c\n+ sky130_fd_pr__nfet_01v8 w=1 l=1\n"])
def test_unreadable_netlist_fails(text):
    with pytest.raises(ValueError):
        undriven(text)
