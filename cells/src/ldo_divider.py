"""Feedback and window divider, 120 equal rppd units of 2 kOhm."""

from schgen import rppd, wire

PORTS = [("VOUT", "inout"), ("FB", "out"), ("TAP_HI", "out"), ("TAP_LO", "out"), ("TAP_LIM", "out"), ("VSS", "inout")]

UNITS = 120
TAPS = {100: "FB", 97: "TAP_HI", 103: "TAP_LO", 115: "TAP_LIM"}
UNIT_NOTE = "2 kOhm unit, 120 in series give 5 uA at 1.2 V"


def node(index):
    """Net at index units above VSS."""
    if index == 0:
        return "VSS"
    if index == UNITS:
        return "VOUT"
    return TAPS.get(index, f"n{index}")


# Taps counted in units from VSS. FB is 100/120 = 5/6 of VOUT. TAP_HI at 97
# reaches 1.0 V at VOUT = 1.2371 V and TAP_LO at 103 at VOUT = 1.1650 V,
# the closest whole-unit fit to 1.236 V and 1.164 V for any count up to 240.
# TAP_LIM at 115 reaches 1.0 V at VOUT = 1.0435 V, where the in-rush limit lets go.
DEVICES = [rppd("RDB", "VSS", "VSS", 1, 7.4, note="end dummy")]
for index in range(UNITS):
    DEVICES.append(rppd(f"R{index + 1}", node(index + 1), node(index), 1, 7.4, note=UNIT_NOTE if index == 0 else ""))
DEVICES.append(rppd("RDT", "VOUT", "VOUT", 1, 7.4, note="end dummy"))

# wire loads
DEVICES += [
    wire("CWFB", "FB", "VSS", "10f", note="FB route to the error amplifier"),
    wire("CWHI", "TAP_HI", "VSS", "10f", note="route to the window"),
    wire("CWLO", "TAP_LO", "VSS", "10f", note="route to the window"),
    wire("CWLIM", "TAP_LIM", "VSS", "10f", note="route to the limit comparator"),
]
