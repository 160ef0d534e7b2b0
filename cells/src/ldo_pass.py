from schgen import mos

PORTS = [("VIN", "inout"), ("GATE", "in"), ("VOUT", "out"), ("NW", "inout"), ("VSS", "inout")]

DEVICES = [
    mos("MPASS", "sg13_hv_pmos", "VOUT", "GATE", "VIN", "NW", 1500, 0.4, ng=150,
        note="1.5 mm: under 25 Ohm at VIN 1.43 V, gate 0.1 V, ss; own well NW"),
    mos("MMIR", "sg13_hv_pmos", "GATE", "GATE", "VIN", "VIN", 3, 0.4, ng=1,
        note="1:500 diode: gate pole above 2 fc at slow; well tied to VIN so feedforward moves MPASS alone"),
]
