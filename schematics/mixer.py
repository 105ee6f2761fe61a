from schematic import Sheet

PORTS = [("inout", "rfm"), ("inout", "lo_p"), ("inout", "lo_n"), ("inout", "ifm_p"), ("inout", "ifm_n"),
         ("inout", "vcc"), ("inout", "gnd"), ("inout", "bias")]


def sheet():
    s = Sheet("mixer", PORTS)

    # rf pair
    s.npn("QRF1", "x1", "rfm", "d1", 8, "rf pair, low density for headroom")
    s.npn("QRF2", "x2", "rfb", "d2", 8, "rf pair, low density for headroom")
    s.resistor("rppd", "RD1", "d1", "t", 8, 0.5, "degeneration for the input 1 dB point")
    s.resistor("rppd", "RD2", "d2", "t", 8, 0.5, "degeneration for the input 1 dB point")
    s.resistor("rppd", "RT", "t", "gnd", 16, 1.5, "tail, 0.14 V at 5 mA")

    # switching quad and loads
    s.npn("Q1", "ifm_p", "lo_p", "x1", 4, "quad, 0.3 mA an emitter for headroom")
    s.npn("Q2", "ifm_n", "lo_n", "x1", 4, "quad, 0.3 mA an emitter for headroom")
    s.npn("Q3", "ifm_n", "lo_p", "x2", 4, "quad, 0.3 mA an emitter for headroom")
    s.npn("Q4", "ifm_p", "lo_n", "x2", 4, "quad, 0.3 mA an emitter for headroom")
    s.resistor("rppd", "RLP", "vcc", "ifm_p", 8, 1.4, "load, 0.14 V at 2.5 mA")
    s.resistor("rppd", "RLN", "vcc", "ifm_n", 8, 1.4, "load, 0.14 V at 2.5 mA")

    # bias
    s.npn("QB", "bias", "bias", "eb", 1, "vbe replica, 100 uA")
    s.resistor("rppd", "RB", "eb", "gnd", 1, 9.78, "replica drop matches tail and degeneration")
    s.cmim("CB", "bias", "gnd", 20, 20, "bias bypass")
    s.resistor("rppd", "RBP", "bias", "rfm", 1, 8, "rf base feed")
    s.resistor("rppd", "RBN", "bias", "rfb", 1, 8, "rf base feed")
    s.cmim("CRF", "rfb", "gnd", 26, 26, "ac ground of the idle rf base")

    # output filter
    s.cmim("CIFP", "ifm_p", "gnd", 14, 14, "lo and rf filter at the output")
    s.cmim("CIFN", "ifm_n", "gnd", 14, 14, "lo and rf filter at the output")
    s.wire("CW1", "ifm_p", "10f", "output wire")
    s.wire("CW2", "ifm_n", "10f", "output wire")
    return s
