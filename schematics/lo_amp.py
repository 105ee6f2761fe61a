from schematic import Sheet

PORTS = [("in", "lo3_p"), ("in", "lo3_n"), ("inout", "lo_p"), ("inout", "lo_n"), ("inout", "vcc"), ("inout", "gnd"), ("inout", "bias")]


def sheet():
    s = Sheet("lo_amp", PORTS)

    s.cmim("XC1", "lo3_p", "base_p", 16.3, 16.3, "0.4 pF coupling, lo3 sits at vcc")
    s.cmim("XC2", "lo3_n", "base_n", 16.3, 16.3, "0.4 pF coupling, lo3 sits at vcc")
    s.resistor("rppd", "XR1", "base_bias", "base_p", 1, 7.5, "2 kohm base feed")
    s.resistor("rppd", "XR2", "base_bias", "base_n", 1, 7.5, "2 kohm base feed")
    s.npn("XQ1", "cascode_p", "base_p", "tail", 2, "input half: low density for headroom at slow_cold")
    s.npn("XQ2", "cascode_n", "base_n", "tail", 2, "input half: low density for headroom at slow_cold")
    s.npn("XQ3", "lo_n", "vcc", "cascode_p", 2, "cascode, base at vcc")
    s.npn("XQ4", "lo_p", "vcc", "cascode_n", 2, "cascode, base at vcc")
    s.resistor("rppd", "XR3", "tail", "gnd", 8, 1.66, "tail: 59 ohm, 2.4 mA at 0.145 V in limiting")
    s.cmim("XC3", "lo_p", "lo_n", 3.2, 3.2, "tunes the tank coils to 60 GHz with the 10 fF wire load a side to the mixer")
    s.npn("XQ5", "bias", "bias", "replica_emitter", 1, "vbe replica: 100 uA")
    s.resistor("rppd", "XR4", "replica_emitter", "gnd", 1, 3.6, "1 kohm: pin near 0.9 V")
    s.npn("XQ6", "shift", "bias", "mirror_emitter", 1, "mirror: 100 uA into the level shift")
    s.resistor("rppd", "XR5", "mirror_emitter", "gnd", 1, 3.6, "matches the replica resistor")
    s.resistor("rppd", "XR6", "base_bias", "shift", 1, 4.5, "base bias 0.12 V above one vbe, for vbc at slow_cold")
    s.npn("XQ7", "base_bias", "shift", "gnd", 1, "shunt regulator for the base bias")
    s.resistor("rppd", "XR7", "vcc", "base_bias", 1, 8.3, "feeds the regulator")
    s.cmim("XC4", "base_bias", "gnd", 26, 26, "1 pF decoupling")
    s.wire("XCW1", "lo_p", "10f", "wire")
    s.wire("XCW2", "lo_n", "10f", "wire")
    s.wire("XCW3", "tail", "5f", "wire")
    return s
