from schgen import mos, rhigh, cmim

PORTS = [("VIN", "inout"), ("VOUT", "inout"), ("NW", "inout"), ("IBFF", "inout"), ("NB", "in"), ("VSS", "inout")]

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

DEVICES = [
    # selector bias from VOUT, alive without IBIAS
    mos("MSO", PMOS, "NS", "VSS", "VOUT", "NW", 0.5, 16, note="0.14 uA from VOUT at 1.2 V, alive without IBIAS"),
    mos("MNS", NMOS, "NS", "NS", "VSS", "VSS", 0.5, 5, note="diode for the selector tails, one to one"),

    # well selector
    mos("MCA", PMOS, "CX", "CX", "VOUT", "NW", 8, 1, note="comparator diode on VOUT, long for matching, wide so MCB slews SELG fast"),
    mos("MCB", PMOS, "SELG", "CX", "VIN", "NW", 8, 1, note="matches MCA, SELG falls when VOUT passes VIN; 8 um lifts SELG within tens of ns as VIN passes VOUT at 2.3 V/us"),
    mos("MNCA", NMOS, "CX", "NS", "VSS", "VSS", 0.5, 5, note="0.14 uA tail, matches MNS"),
    mos("MNCB", NMOS, "SELG", "NS", "VSS", "VSS", 1, 5, note="twice MNCA, so SELG falls in time on a sagging VOUT without IBIAS"),
    mos("MNBA", NMOS, "CX", "NB", "VSS", "VSS", 2, 2, note="1 uA from IBIAS beside MNCA, since NW drags NS below ground on a fast fall"),
    mos("MNBB", NMOS, "SELG", "NB", "VSS", "VSS", 3, 2, ng=2, note="1.5 times MNBA, so SELG rises once VIN leads by about 15 mV, within tens of ns"),
    mos("MSEL", PMOS, "NW", "SELG", "VOUT", "NW", 8, 0.4, ng=4, note="ties NW to VOUT when the selector picks VOUT, against CW on a 2.3 V/us fall; no wider, as it fights MCL until SELG rises"),
    mos("MXB", PMOS, "NW", "VIN", "VOUT", "NW", 8, 0.4, ng=2, note="ties NW to VOUT once VIN is a threshold below it, where the selector is too slow"),
    mos("MXA", PMOS, "RWT", "VOUT", "VIN", "NW", 4, 0.4, note="DC tie to VIN once VIN leads VOUT by a threshold, no bias needed"),
    rhigh("RW", "RWT", "NW", 0.5, 50, note="about 140 kOhm, so the injection sets the well above 0.4 MHz"),

    # clamp from VIN, off until VIN is a few mV above the well
    mos("MCL", PMOS, "NW", "CLG", "VIN", "NW", 20, 0.4, ng=4, note="pulls the well up to VIN, and carries the pass well current at 30 mA and 3.3 V"),
    mos("MCU", PMOS, "CLG", "VIN", "VOUT", "NW", 8, 0.4, ng=2, note="holds the clamp off once VOUT leads VIN, wide for the leakage at -40 C"),
    mos("MCK", PMOS, "CLG", "SELG", "NW", "NW", 0.5, 2, note="holds the clamp off while the selector picks VOUT, or clamp and selector feed VOUT from VIN at light load; weak, so the rising crossing still clamps"),
    mos("MPD", PMOS, "CLG", "CLG", "CLP", "NW", 16, 0.4, ng=2, note="holds CLG a threshold below CLP, the clamp just off"),
    mos("MPX", PMOS, "CLP", "CLY", "NW", "NW", 2.5, 1, note="1.25 times MPY, trips about 8 mV above the well; fed from NW so that MCL stays off when NW is above VIN"),
    mos("MPY", PMOS, "CLY", "CLY", "VIN", "VIN", 2, 1, note="mirror diode of the clamp comparator"),
    mos("MNI", NMOS, "CLG", "VIN", "CLS", "VSS", 1, 2, note="input on VIN, long for offset"),
    mos("MNW", NMOS, "CLY", "NW", "CLS", "VSS", 1, 2, note="input on the well, matches MNI"),
    mos("MNT", NMOS, "CLS", "NB", "VSS", "VSS", 2, 2, note="1 uA tail, one bias unit"),
    mos("MNTB", NMOS, "CLS", "NB", "VSS", "VSS", 2, 2, note="second tail unit, 2 uA in all to slew the wider clamp gate"),
    mos("MNTS", NMOS, "CLS", "NSI", "VSS", "VSS", 0.5, 5, note="keeps the clamp alive without IBIAS, slowly"),
    mos("MSI", PMOS, "NSI", "VSS", "VIN", "VIN", 0.5, 80, note="0.3 uA at 2.5 V, none below a threshold"),
    mos("MNSI", NMOS, "NSI", "NSI", "VSS", "VSS", 0.5, 5, note="diode for MNTS, one to one"),

    # CW couples the well to VIN on fast edges, through MCW, which lets go below one
    # threshold of VIN so that CW cannot drag the well below a VOUT held by its capacitor
    mos("MCW", PMOS, "CWB", "VSS", "VIN", "VIN", 20, 0.4, ng=2, note="on from a threshold of VIN, 20 uA at 1 V and slow"),
    *[cmim(f"CW{index}", "CWB", "NW", 25, 25, note="one fifth of CW, about 4.7 pF") for index in range(1, 6)],

    # ripple transconductor
    mos("MREF", PMOS, "IBFF", "IBFF", "VIN", "VIN", 10, 1, note="diode for the 2 uA IBFF"),
    rhigh("RF", "IBFF", "GF", 0.5, 1000, note="about 3 MOhm, with CF a 6 kHz corner"),
    # CF, about 8 pF in nine 25 um units, holds GF steady at 100 kHz
    *[cmim(f"CF{index}", "GF", "VSS", 25, 25, note="one ninth of CF") for index in range(1, 10)],
    mos("MF", PMOS, "DF", "GF", "VIN", "VIN", 4, 1, note="0.8 uA, gm sets k - 1"),
    mos("MDF", NMOS, "DF", "DF", "VSS", "VSS", 1, 4, note="sets DF at DC, 1/gm near 45 kOhm at 0.8 uA"),
    # CC, about 2.4 pF in four 20 um units, couples the ripple current into NW
    *[cmim(f"CC{index}", "DF", "NW", 20, 20, note="one quarter of CC") for index in range(1, 5)],
]
