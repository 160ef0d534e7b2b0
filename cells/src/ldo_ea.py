from schgen import mos, rppd, wire

PORTS = [("VIN", "inout"), ("VREF", "in"), ("FB", "in"), ("GATE", "out"), ("NB", "in"), ("VSS", "inout")]

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

DEVICES = [
    # stage one
    mos("MTAIL", NMOS, "TAIL", "NB", "VSS", "VSS", 12, 2, ng=6, note="6 uA, six times the 2/2 bias diode"),
    mos("M1A", NMOS, "DA", "VREF", "TAIL", "VSS", 20, 2, ng=4, note="20/2 pair: near weak inversion at 3 uA, offset near 2 mV sigma"),
    mos("M1B", NMOS, "DB", "FB", "TAIL", "VSS", 20, 2, ng=4, note="matches M1A"),
    mos("MPA", PMOS, "DA", "DA", "VIN", "VIN", 4, 2, ng=2, note="load diode, long for match"),
    mos("MPA2", PMOS, "V1", "DA", "VIN", "VIN", 8, 2, ng=4, note="B = 2 into V1"),
    mos("MPB", PMOS, "DB", "DB", "VIN", "VIN", 4, 2, ng=2, note="load diode, matches MPA"),
    mos("MPB2", PMOS, "DN", "DB", "VIN", "VIN", 8, 2, ng=4, note="B = 2 into the turn-round"),
    mos("MND", NMOS, "DN", "DN", "VSS", "VSS", 80, 1, ng=8, note="turn-round diode at 6 uA, the density of M2 at 6 uA; long for output resistance"),
    mos("MN2", NMOS, "V1", "DN", "VSS", "VSS", 80, 1, ng=8, note="1:1 with MND"),
    rppd("R1", "V1", "DN", 0.5, 1900, note="about 960 kOhm: sets the stage gain and the V1 pole; rppd for its flat temperature coefficient"),
    # stage two and helper
    mos("M2", NMOS, "GATE", "V1", "VSS", "VSS", 40, 0.5, ng=4, note="0.2 to 20 uA into the 1:500 pass mirror, near weak inversion at light load"),
    mos("MPH", PMOS, "SH", "DA", "VIN", "VIN", 2, 2, note="1.5 uA, half of side A, holds SH up"),
    mos("MSH", NMOS, "SH", "SH", "VSS", "VSS", 6, 0.5, note="lifts the helper source a Vgs"),
    mos("MH", NMOS, "GATE", "V1", "SH", "VSS", 6, 0.5, note="pull-down helper, on only when V1 leaves its range; small to keep V1 light"),
    wire("CV1", "V1", "VSS", "20f", note="V1 route"),
    wire("CGATE", "GATE", "VSS", "30f", note="route to the pass gate"),
]
