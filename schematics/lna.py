from schematic import Sheet

PORTS = [("inout", "rf_in"), ("inout", "rfm"), ("inout", "vcc"), ("inout", "gnd"), ("inout", "bias")]


def sheet():
    s = Sheet("lna", PORTS)

    # input match and stage 1
    s.cmim("CIN", "rf_in", "in1", 20, 20, "input dc block, part of the match")
    s.coil("LB", "in1", "b1", "245p", "60e9", "base coil, input resonance")
    s.npn("Q1", "c1", "b1", "e1", 3, "3.3 mA, about 1 mA an emitter")
    s.coil("LE", "e1", "s1", "30p", "60e9", "emitter coil, 50 ohm real part")
    s.resistor("rppd", "RE1", "s1", "gnd", 10, 0.5, "ratioed mirror, 60 mV")
    s.cmim("CS1", "s1", "gnd", 26, 26, "emitter bypass")
    s.npn("Q2", "o1", "vcc", "c1", 3, "cascode")
    s.coil("LT1", "vcc", "o1", "145p", "60e9", "interstage tank")
    s.resistor("rppd", "RD1", "vcc", "o1", 2, 0.6, "damps the tank, sets the gain")
    s.cmim("CC", "o1", "b2", 12, 12, "interstage coupling")

    # stage 2
    s.npn("Q3", "c2", "b2", "e2", 4, "3.7 mA, under 1 mA an emitter")
    s.coil("LE2", "e2", "s2", "150p", "60e9", "degeneration, moves gain to stage 1 for noise")
    s.resistor("rppd", "RE2", "s2", "gnd", 13.3, 0.5, "ratioed mirror, 3.7 mA at 55 mV")
    s.npn("Q4", "o2", "vcc", "c2", 4, "cascode")
    s.coil("LT2", "vcc", "o2", "150p", "60e9", "output tank")
    s.resistor("rppd", "RD2", "vcc", "o2", 2, 1.0, "damps the tank, sets the gain")
    s.cmim("COUT", "o2", "rfm", 16, 16, "output dc block")

    # bias
    s.npn("QB", "bias", "bias", "eb", 1, "vbe replica, 100 uA")
    s.resistor("rppd", "RB", "eb", "gnd", 1, 7, "sets the 33:1 and 37:1 ratios with RE1, RE2")
    s.cmim("CB", "bias", "gnd", 20, 20, "bias bypass, stops stage coupling")
    s.resistor("rppd", "RB1", "bias", "in1", 1, 4, "base feed, small against base current")
    s.resistor("rppd", "RB2", "bias", "b2", 1, 12, "base feed, light on the tank")
    s.cmim("CV", "vcc", "gnd", 30, 30, "cascode base bypass")
    s.wire("CW1", "o1", "5f", "interstage wire")
    s.wire("CW2", "o2", "5f", "output wire")
    return s
