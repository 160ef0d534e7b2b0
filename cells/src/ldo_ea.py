from schgen import mos, rppd

PORTS = [("VIN", "inout"), ("VREF", "in"), ("FB", "in"), ("GATE", "out"), ("NB", "in"), ("SL", "inout"), ("VSS", "inout")]

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

DEVICES = [
    # stage one
    mos("MTAIL", NMOS, "TAIL", "NB", "VSS", "VSS", 12, 2, ng=6, note="6 uA, six times the 2/2 bias diode"),
    mos("M1A", NMOS, "DA", "VREF", "TAIL", "VSS", 80, 2, ng=8, note="80/2 pair: weak inversion at 3 uA, so the loads and the turn-round refer less offset to the input"),
    mos("M1B", NMOS, "DB", "FB", "TAIL", "VSS", 80, 2, ng=8, note="matches M1A"),
    mos("MPA", PMOS, "DA", "DA", "VIN", "VIN", 8, 2, ng=1, note="load diode, the unit finger of the mirror; W/L of 4 keeps DA high enough that the pair still steers in dropout"),
    mos("MPA2", PMOS, "V1", "DA", "VIN", "VIN", 16, 2, ng=2, note="B = 2 into V1, two units"),
    mos("MPB", PMOS, "DB", "DB", "VIN", "VIN", 8, 2, ng=1, note="load diode, matches MPA"),
    mos("MPB2", PMOS, "DN", "DB", "VIN", "VIN", 16, 2, ng=2, note="B = 2 into the turn-round"),
    mos("MND", NMOS, "DN", "DN", "VSS", "VSS", 240, 1, ng=24, note="turn-round diode at 6 uA, the density of M2 at 2 uA (the 1 mA point), so V1 balances at M2's Vgs there"),
    mos("MN2", NMOS, "V1", "DN", "VSS", "VSS", 240, 1, ng=24, note="1:1 with MND; with the pair it sets most of the offset, so it is wide"),
    rppd("R1", "V1", "DN", 0.5, 1200, note="about 600 kOhm: with the wider pair it keeps the stage gain and lifts the V1 pole; rppd for its flat temperature coefficient"),
    # stage two and helper, both returned through the in-rush limit on SL
    mos("M2", NMOS, "GATE", "V1", "SL", "VSS", 40, 0.5, ng=4, note="0.2 to 20 uA into the 1:500 pass mirror, near weak inversion at light load"),
    mos("MPH", PMOS, "SH", "DA", "VIN", "VIN", 4, 2, note="1.5 uA, half of side A, holds SH up"),
    mos("MSH", NMOS, "SH", "SH", "SL", "VSS", 6, 0.5, note="lifts the helper source a Vgs"),
    mos("MH", NMOS, "GATE", "V1", "SH", "VSS", 6, 0.5, note="pull-down helper, on only when V1 leaves its range; small to keep V1 light"),
]
