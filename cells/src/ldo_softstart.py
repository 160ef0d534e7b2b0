"""Soft start on the amplifier's reference and the in-rush limit on stage two."""

from schgen import mos, rhigh, cmim

PORTS = [("VIN", "inout"), ("VREF", "in"), ("VREF_SS", "out"), ("TAP_LIM", "in"), ("SL", "inout"), ("NB", "in"),
         ("VSS", "inout")]

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

DEVICES = [
    # reference filter
    rhigh("RSS", "VREF", "VREF_SS", 0.5, 1430, note="about 4 MOhm, carries no DC current, so VREF_SS equals VREF"),
    cmim("CSS", "VREF_SS", "VSS", 82, 82, note="about 10 pF, 40 us with RSS: the loop catches the output before the limit lets go"),

    # reset while the bias is absent
    mos("MRST", NMOS, "VREF_SS", "RSTG", "VSS", "VSS", 1, 2, note="empties CSS, long for low leakage at 125 C"),
    rhigh("RPU", "VIN", "RSTG", 0.5, 1800, note="about 5 MOhm pull-up, 0.7 uA at 3.3 V"),
    mos("MPD", NMOS, "RSTG", "NB", "VSS", "VSS", 4, 2, ng=2, note="two bias units, twice the pull-up current at every corner"),

    # stage-two current limit, 60 uA into the 1:500 mirror, about 30 mA
    mos("MCL", NMOS, "SL", "NB", "VSS", "VSS", 120, 2, ng=12, note="sixty bias units: the only return for stage two while the output is low"),
    mos("MFB", NMOS, "SL", "LIM", "VSS", "VSS", 160, 0.5, ng=16, note="bypass once VOUT passes 1.04 V; wide, so the gate still reaches 0.1 V in dropout"),

    # limit comparator, TAP_LIM against VREF
    mos("MCT", NMOS, "CT", "NB", "VSS", "VSS", 2, 2, note="1 uA tail"),
    mos("MCA", NMOS, "CD", "TAP_LIM", "CT", "VSS", 4, 2),
    mos("MCB", NMOS, "LIM", "VREF", "CT", "VSS", 4, 2),
    mos("MCD", PMOS, "CD", "CD", "VIN", "VIN", 2, 2),
    mos("MCM", PMOS, "LIM", "CD", "VIN", "VIN", 2, 2, note="LIM rises once TAP_LIM is above VREF"),
    mos("MCOFF", NMOS, "LIM", "RSTG", "VSS", "VSS", 1, 1, note="holds the limit on while the bias is absent"),
]
