from schematic import Sheet

PORTS = [("in", "lo_in_p"), ("in", "lo_in_n"), ("inout", "lo3_p"), ("inout", "lo3_n"), ("inout", "tail_top"), ("inout", "tail_bot"), ("inout", "vcc"), ("inout", "gnd"), ("inout", "bias")]


def sheet():
    s = Sheet("tripler", PORTS)

    s.cmim("XC1", "lo_in_p", "base_p", 25.8, 25.8, "dc block: 1 pF, 8 ohm at 20 GHz")
    s.cmim("XC2", "lo_in_n", "base_n", 25.8, 25.8, "dc block: 1 pF, 8 ohm at 20 GHz")
    s.resistor("rppd", "XR1", "base_p", "pair_bias", 4, 0.6, "50 ohm termination")
    s.resistor("rppd", "XR2", "base_n", "pair_bias", 4, 0.6, "50 ohm termination")
    s.npn("XQ1", "lo3_p", "base_p", "tail_top", 4, "pair half: 4.5 mA peak over four emitters")
    s.npn("XQ2", "lo3_n", "base_n", "tail_top", 4, "pair half: 4.5 mA peak over four emitters")
    s.cmim("XC3", "tail_top", "tail_bot", 8, 8, "tunes the tail coil to 40 GHz")
    s.resistor("rppd", "XR3", "tail_bot", "gnd", 4, 2.46, "tail: 170 ohm, 4.5 mA at 0.76 V in limiting")
    s.cmim("XC4", "lo3_p", "lo3_n", 5, 5, "tunes the load coils to 60 GHz")
    s.npn("XQ3", "bias", "bias", "replica_emitter", 1, "vbe replica: 100 uA")
    s.resistor("rppd", "XR4", "replica_emitter", "gnd", 1, 3.6, "1 kohm: pin near 0.9 V")
    s.npn("XQ4", "shift", "bias", "mirror_emitter", 1, "mirror: 100 uA into the level shift")
    s.resistor("rppd", "XR5", "mirror_emitter", "gnd", 1, 3.6, "matches the replica resistor")
    s.resistor("rppd", "XR6", "pair_bias", "shift", 1, 23.7, "pair bias 0.62 V above one vbe")
    s.npn("XQ5", "regulator", "shift", "gnd", 1, "shunt regulator for the pair bias")
    s.npn("XQ6", "pair_bias", "pair_bias", "regulator", 4, "diode: keeps the regulator vce near 0.6 V")
    s.resistor("rppd", "XR7", "vcc", "pair_bias", 1, 3.7, "feeds the regulator, 0.2 to 0.5 mA")
    s.cmim("XC5", "pair_bias", "gnd", 36, 36, "2 pF decoupling")
    s.wire("XCW1", "lo3_p", "10f", "wire")
    s.wire("XCW2", "lo3_n", "10f", "wire")
    s.wire("XCW3", "tail_top", "5f", "wire")
    return s
