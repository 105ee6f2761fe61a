from schematic import Sheet

PORTS = [("in", "lo_p"), ("in", "lo_n"), ("out", "det"), ("inout", "vcc"), ("inout", "gnd"), ("inout", "bias")]


def sheet():
    s = Sheet("detector", PORTS)

    s.npn("XQ1", "vcc", "lo_p", "hold", 1, "peak follower, small input load")
    s.npn("XQ2", "vcc", "lo_n", "hold", 1, "peak follower, small input load")
    s.cmim("XC1", "hold", "gnd", 18, 18, "0.5 pF hold capacitor")
    s.npn("XQ3", "bias", "bias", "replica_emitter", 1, "vbe replica: 100 uA")
    s.resistor("rppd", "XR1", "replica_emitter", "gnd", 1, 3.6, "1 kohm: pin near 0.9 V")
    s.npn("XQ4", "hold", "bias", "mirror_emitter", 1, "100 uA bleed")
    s.resistor("rppd", "XR2", "mirror_emitter", "gnd", 1, 3.6, "matches the replica resistor")
    s.resistor("rppd", "XR3", "hold", "det", 1, 7.64, "level shift divider, top")
    s.resistor("rppd", "XR4", "det", "gnd", 1, 11.06, "level shift: det is 0.59 of hold")
    s.cmim("XC2", "det", "gnd", 12, 12, "0.2 pF ripple filter")
    s.wire("XCW1", "det", "10f", "wire")
    return s
