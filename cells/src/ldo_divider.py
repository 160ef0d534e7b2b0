"""Feedback and window divider, 180 equal rppd units of 1.33 kOhm."""

from schgen import rppd, wire

PORTS = [("VOUT", "inout"), ("FB", "out"), ("TAP_HI", "out"), ("TAP_LO", "out"), ("TAP_LIM", "out"), ("VSS", "inout")]

UNITS = 180
TAPS = {150: "FB", 146: "TAP_HI", 155: "TAP_LO", 173: "TAP_LIM"}
UNIT_NOTE = "1.33 kOhm unit, 180 in series give 5 uA at 1.2 V"


def node(index):
    """Net at index units above VSS."""
    if index == 0:
        return "VSS"
    if index == UNITS:
        return "VOUT"
    return TAPS.get(index, f"n{index}")


# Taps counted in units from VSS. FB is 150/180 = 5/6 of VOUT. A window
# comparator's edge, as the trip rows measure it, lies about 2 mV of VOUT
# above its tap's crossing (half the hysteresis, and the output stage's lean
# towards out of window), so the taps sit about 2 mV below 1.236 and 1.164 V:
# TAP_HI at 146 reaches 1.0 V at VOUT = 1.2329 V and TAP_LO at 155 at
# VOUT = 1.1613 V. TAP_LIM at 173 reaches 1.0 V at VOUT = 1.0405 V, where the
# in-rush limit lets go.
DEVICES = [rppd("RDB", "VSS", "VSS", 1, 4.9, note="end dummy")]
for index in range(UNITS):
    DEVICES.append(rppd(f"R{index + 1}", node(index + 1), node(index), 1, 4.9, note=UNIT_NOTE if index == 0 else ""))
DEVICES.append(rppd("RDT", "VOUT", "VOUT", 1, 4.9, note="end dummy"))

# wire loads
DEVICES += [
    wire("CWFB", "FB", "VSS", "10f", note="FB route to the error amplifier"),
    wire("CWHI", "TAP_HI", "VSS", "10f", note="route to the window"),
    wire("CWLO", "TAP_LO", "VSS", "10f", note="route to the window"),
    wire("CWLIM", "TAP_LIM", "VSS", "10f", note="route to the limit comparator"),
]
