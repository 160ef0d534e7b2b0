"""Test load sink from VOUT, 0.1 mA or 5 mA."""

from schgen import mos, wire

PORTS = [("VOUT", "inout"), ("ISINK", "in"), ("TM_EN", "in"), ("SINK_HI", "in"), ("DVDD", "inout"), ("VSS", "inout")]

NMOS = "sg13_hv_nmos"
LVN = "sg13_lv_nmos"
LVP = "sg13_lv_pmos"

DEVICES = [
    # reference, 20 uA per 5/1 finger
    mos("MREF", NMOS, "ISINK", "ISINK", "SREF", "VSS", 5, 2, note="20 uA per 5/2 finger, long for a flat copy at VOUT"),
    mos("MREFSW", LVN, "SREF", "TM_EN", "VSS", "VSS", 1, 0.13, note="copies the leg switch drop"),

    # legs, gates held at the reference in test mode
    mos("MLO", NMOS, "VOUT", "ISINK", "SLO", "VSS", 25, 2, ng=5, note="5 fingers, 0.1 mA"),
    mos("MLOSW", LVN, "SLO", "TM_EN", "VSS", "VSS", 5, 0.13, note="1 um of switch per finger"),
    mos("MHI", NMOS, "VOUT", "ISINK", "SHI", "VSS", 1225, 2, ng=245, note="245 fingers, 4.9 mA"),
    mos("MHISW", LVN, "SHI", "HI_EN", "VSS", "VSS", 245, 0.13, ng=25, note="1 um of switch per finger, 15 mV at 4.9 mA"),

    # gate pull-down when test mode is off
    mos("MOFF", NMOS, "ISINK", "TM_B", "VSS", "VSS", 1, 0.5, note="holds the leg gates at VSS"),
    mos("MTMP", LVP, "TM_B", "TM_EN", "DVDD", "DVDD", 1, 0.13, note="minimum inverter"),
    mos("MTMN", LVN, "TM_B", "TM_EN", "VSS", "VSS", 0.5, 0.13, note="minimum inverter"),

    # SINK_HI buffer
    mos("MBUF1P", LVP, "HI_B", "SINK_HI", "DVDD", "DVDD", 2, 0.13, note="first buffer stage, fan-out 8"),
    mos("MBUF1N", LVN, "HI_B", "SINK_HI", "VSS", "VSS", 1, 0.13, note="half the PMOS"),
    mos("MBUF2P", LVP, "HI_EN", "HI_B", "DVDD", "DVDD", 16, 0.13, ng=2, note="drives 0.5 pF of switch gate in a few ns"),
    mos("MBUF2N", LVN, "HI_EN", "HI_B", "VSS", "VSS", 8, 0.13, ng=1, note="half the PMOS"),

    # wire loads
    wire("CWREF", "ISINK", "VSS", "100f", note="gate line along the leg array"),
    wire("CWHI", "SHI", "VSS", "100f", note="source rail of the large leg"),
    wire("CWEN", "HI_EN", "VSS", "50f", note="switch gate line"),
]
