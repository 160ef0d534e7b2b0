from schgen import mos, rhigh, cmim, wire

PORTS = [("VIN", "inout"), ("VOUT", "inout"), ("NW", "inout"), ("IBFF", "inout"), ("NB", "in"), ("VSS", "inout")]

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

DEVICES = [
    # well tie
    rhigh("RW", "RWT", "NW", 0.5, 50, note="about 140 kOhm: RW times the well is under 0.5 us"),
    rhigh("RW0", "VIN", "NW", 0.5, 500, note="about 1.4 MOhm, ties the well while VIN is under a threshold"),
    mos("MRW", PMOS, "RWT", "SELN", "VIN", "NW", 4, 0.4, note="opens the VIN tie once VOUT is the higher"),
    mos("MIP", PMOS, "SELN", "SELG", "NW", "NW", 1, 0.4, note="inverter on the well, SELN high when VOUT leads"),
    mos("MIN", NMOS, "SELN", "SELG", "VSS", "VSS", 0.5, 0.45, note="minimum, switching current only"),
    mos("MSEL", PMOS, "NW", "SELG", "VOUT", "NW", 4, 0.4, ng=1, note="ties NW to VOUT when VOUT is the higher"),
    mos("MCA", PMOS, "CX", "CX", "VOUT", "NW", 2, 1, note="comparator diode on VOUT"),
    mos("MCB", PMOS, "SELG", "CX", "VIN", "NW", 2, 1, note="matches MCA; SELG low when VOUT above VIN"),
    mos("MNCA", NMOS, "CX", "NB", "VSS", "VSS", 0.5, 5, note="about 0.1 uA from the 2/2 bias diode"),
    mos("MNCB", NMOS, "SELG", "NB", "VSS", "VSS", 0.5, 5, note="matches MNCA"),
    # ripple transconductor
    mos("MREF", PMOS, "IBFF", "IBFF", "VIN", "VIN", 10, 1, note="diode for the 2 uA IBFF"),
    rhigh("RF", "IBFF", "GF", 0.5, 1000, note="about 3 MOhm, with CF a 6 kHz corner"),
    cmim("CF", "GF", "VSS", 75, 75, note="about 8 pF holds GF steady at 100 kHz"),
    mos("MF", PMOS, "DF", "GF", "VIN", "VIN", 4, 1, note="0.8 uA, gm sets k - 1 near 0.08, best rejection at typical"),
    mos("MDF", NMOS, "DF", "DF", "VSS", "VSS", 1, 4, note="sets DF at DC, 1/gm near 45 kOhm at 0.8 uA"),
    cmim("CC", "DF", "NW", 40, 40, note="about 2 pF couples the ripple current into NW"),
    wire("CSEL", "SELG", "VSS", "5f"),
    wire("CSELN", "SELN", "VSS", "5f"),
]
