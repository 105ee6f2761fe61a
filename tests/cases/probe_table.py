from schematic import Sheet

PORTS = [("out", "out"), ("inout", "vcc"), ("inout", "gnd"), ("in", "bias")]


def sheet():
    s = Sheet("probe", PORTS)
    s.npn("Q1", "out", "bias", "gnd", 2, "probe device")
    s.resistor("rppd", "R1", "vcc", "out", 1, 4, "probe load")
    s.coil("L1", "vcc", "out", "60p", "60e9", "probe coil")
    return s
