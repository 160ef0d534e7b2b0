"""Continuous-time window comparator with a DVDD output."""

from schgen import mos, wire

PORTS = [("VIN", "inout"), ("INP", "in"), ("INN", "in"), ("ICMP", "in"), ("TM_EN", "in"), ("OUT", "out"),
         ("DVDD", "inout"), ("VSS", "inout")]

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
LVN = "sg13_lv_nmos"
LVP = "sg13_lv_pmos"

DEVICES = [
    # bias, 2 uA from ldo_bias
    mos("MBIAS", NMOS, "ICMP", "ICMP", "VSS", "VSS", 2, 2, note="2 uA diode"),
    mos("MTAIL", NMOS, "TAIL", "ICMP", "VSS", "VSS", 2, 2, note="2 uA tail"),
    mos("MOFF", NMOS, "ICMP", "TM_B", "VSS", "VSS", 1, 0.5, note="holds the bias at VSS with TM_EN low"),

    # input pair and loads with positive feedback
    mos("MINP", NMOS, "P1", "INP", "TAIL", "VSS", 42, 4.2, note="weak inversion near 1.0 V common mode, 176 um2, about 1 mV of trip sigma at VOUT"),
    mos("MINN", NMOS, "P2", "INN", "TAIL", "VSS", 42, 4.2, note="matches MINP"),
    mos("MD1", PMOS, "P1", "P1", "VIN", "VIN", 42, 4.2, note="diode load, as large as the pair"),
    mos("MD2", PMOS, "P2", "P2", "VIN", "VIN", 42, 4.2, note="diode load, as large as the pair"),
    mos("MX1", PMOS, "P1", "P2", "VIN", "VIN", 42, 4.2, note="cross-coupled, equal to the diode; the hysteresis comes from the latch delay on a slow ramp"),
    mos("MX2", PMOS, "P2", "P1", "VIN", "VIN", 42, 4.2, note="cross-coupled, equal to the diode; the hysteresis comes from the latch delay on a slow ramp"),

    # second stage, differential to single-ended
    mos("MO1", PMOS, "Q", "P2", "VIN", "VIN", 42, 4.2, note="copies the INN side"),
    mos("MO2", PMOS, "B", "P1", "VIN", "VIN", 42, 4.2, note="copies the INP side"),
    mos("MQ", NMOS, "Q", "Q", "VSS", "VSS", 8.4, 4.2, note="mirror diode, long for match"),
    # MB is half of MQ: with P1 and P2 equal, as when VIN is too low for the
    # loads to carry the tail, B rises and the comparator reads out of window.
    # Once the latch has switched, P1 and P2 are far apart and the ratio moves
    # the trip by little.
    mos("MB", NMOS, "B", "Q", "VSS", "VSS", 4.2, 4.2, note="half of MQ, so equal inputs read out of window"),

    # Open-drain output to the DVDD domain. The pull-up on X is mirrored from
    # ICMP, so a comparator that has lost its bias lets the weak pull-down win
    # and reads as out of window in test mode.
    mos("MOD", NMOS, "X", "B", "VSS", "VSS", 2, 0.45, note="pulls X down when INP is above INN"),
    mos("MPUREF", NMOS, "PU", "ICMP", "VSS", "VSS", 1, 2, note="1 uA pull-up reference, gone with the bias"),
    mos("MPUD", LVP, "PU", "PU", "DVDD", "DVDD", 1, 1, note="pull-up mirror diode"),
    mos("MPU", LVP, "X", "PU", "DVDD", "DVDD", 1, 1, note="1 uA pull-up on X"),
    mos("MKEEP", NMOS, "X", "DVDD", "VSS", "VSS", 0.3, 20, note="weak pull-down, well under the 1 uA pull-up at every corner"),

    # OUT = not X, held low when TM_EN is low
    mos("MTMP", LVP, "TM_B", "TM_EN", "DVDD", "DVDD", 1, 0.13, note="minimum inverter"),
    mos("MTMN", LVN, "TM_B", "TM_EN", "VSS", "VSS", 0.5, 0.13, note="minimum inverter"),
    mos("MNORP1", LVP, "NOR", "TM_B", "DVDD", "DVDD", 2, 0.13, note="NOR series pair, twice the width"),
    mos("MNORP2", LVP, "OUT", "X", "NOR", "DVDD", 2, 0.13, note="NOR series pair, twice the width"),
    mos("MNORN1", LVN, "OUT", "TM_B", "VSS", "VSS", 0.5, 0.13, note="minimum"),
    mos("MNORN2", LVN, "OUT", "X", "VSS", "VSS", 0.5, 0.13, note="minimum"),

    # wire loads
    wire("CWP1", "P1", "VIN", "5f"),
    wire("CWP2", "P2", "VIN", "5f"),
    wire("CWX", "X", "VSS", "10f"),
]
