"""Bias distribution from the 1 uA IBIAS input."""

from schgen import mos, rppd, wire

PORTS = [("VIN", "inout"), ("IBIAS", "in"), ("NB", "out"), ("TM_EN", "in"), ("ISINK", "out"),
         ("ICMP_HI", "out"), ("ICMP_LO", "out"), ("IBFF", "in"), ("VSS", "inout")]

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

DEVICES = [
    # reference diode, 1 uA per 2/2 unit
    mos("MREF", NMOS, "IBIAS", "NB", "VSS", "VSS", 2, 2, note="1 uA unit, NB reference for every NMOS tail"),
    rppd("RNB", "IBIAS", "NB", 0.5, 3.6, note="2 kOhm between pin and NB, no DC current"),

    # feedforward driver, always on
    mos("MFF", NMOS, "IBFF", "NB", "VSS", "VSS", 4, 2, ng=2, note="two units, 2 uA from the driver diode"),

    # test-mode leg, switched in its source
    mos("MTMC", NMOS, "PB", "TM_EN", "CTM", "VSS", 40, 0.45, ng=4, note="cascode on TM_EN, keeps the leg current flat over VIN"),
    mos("MTM", NMOS, "CTM", "NB", "STM", "VSS", 8, 2, ng=4, note="four units, 4 uA into the PMOS diode"),
    mos("MTMSW", "sg13_lv_nmos", "STM", "TM_EN", "VSS", "VSS", 10, 0.13, note="source switch, drop under 1 mV"),

    # PMOS mirror to the test-mode blocks
    mos("MPD", PMOS, "PB", "PB", "VIN", "VIN", 19.7, 4, ng=2, note="2 uA per finger, long for output resistance"),
    mos("MPSINK", PMOS, "ISINK", "PB", "VIN", "VIN", 100, 4, ng=10, note="20 uA into the sink reference"),
    mos("MPHI", PMOS, "ICMP_HI", "PB", "VIN", "VIN", 40, 4, ng=4, note="8 uA comparator bias, for speed on the large pair"),
    mos("MPLO", PMOS, "ICMP_LO", "PB", "VIN", "VIN", 40, 4, ng=4, note="8 uA comparator bias, for speed on the large pair"),

    # wire loads
    wire("CWNB", "NB", "VSS", "50f", note="NB route to the amplifier and driver tails"),
    wire("CWPB", "PB", "VIN", "10f"),
    wire("CWSINK", "ISINK", "VSS", "30f", note="route to the sink"),
    wire("CWHI", "ICMP_HI", "VSS", "30f", note="route to the window"),
    wire("CWLO", "ICMP_LO", "VSS", "30f", note="route to the window"),
]
