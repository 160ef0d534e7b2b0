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
    mos("MCA", NMOS, "CD", "TAP_LIM", "CT", "VSS", 4, 2, note="weak inversion at 0.5 uA, a few mV of offset is plenty here"),
    mos("MCB", NMOS, "LIMF", "VREF", "CT", "VSS", 4, 2, note="matches MCA, pulls LIMF down with the whole tail"),
    mos("MCD", PMOS, "CD", "CD", "VIN", "VIN", 2, 2, note="mirror diode, long for low current"),
    mos("MCM", PMOS, "LIMF", "CD", "VIN", "VIN", 2, 2, note="LIMF rises once TAP_LIM is above VREF"),
    mos("MCOFF", NMOS, "LIMF", "RSTG", "VSS", "VSS", 1, 1, note="holds the limit on while the bias is absent"),
    mos("MIP", PMOS, "LIMB", "LIMF", "VIN", "VIN", 0.5, 2, note="long, so the inverter draws little while LIMF sits at the tail"),
    mos("MIN", NMOS, "LIMB", "LIMF", "VSS", "VSS", 0.5, 2, note="as long as MIP"),

    # The bypass closes at once but opens over tens of microseconds, so the
    # loop, which is still saturated when VOUT passes 1.04 V, brings VOUT into
    # regulation on the limited current before the limit goes.
    mos("MLD", NMOS, "LIM", "LIMB", "VSS", "VSS", 2, 0.5, note="closes the bypass in well under a microsecond"),
    mos("MSB", NMOS, "PBS", "NB", "VSS", "VSS", 0.5, 8, note="about 60 nA, a sixteenth of a bias unit"),
    mos("MSBD", PMOS, "PBS", "PBS", "VIN", "VIN", 0.5, 2, note="diode for MSLOW, one to one"),
    mos("MSLOW", PMOS, "LIMS", "PBS", "VIN", "VIN", 0.5, 2, note="60 nA into CLIM: about 25 mV/us on the bypass gate"),
    mos("MSW", PMOS, "LIM", "LIMB", "LIMS", "VIN", 0.5, 0.5, note="switch, off while the limit is on"),
    cmim("CLIM", "LIM", "VSS", 36, 36, note="about 2 pF with the bypass gate"),
]
