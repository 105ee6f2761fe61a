from schematic import Sheet

PORTS = [("inout", net) for net in ("ib_lna", "ib_trip", "ib_loamp", "ib_mix", "ib_det", "ib_if", "vcc", "vdd_if", "gnd")]


def sheet():
    s = Sheet("bias", PORTS)

    # reference
    s.mos("sg13_hv_pmos", "MREF", "gate", "gate", "vcc", "vcc", 60, 0.6, 6, "reference diode, wide for a low vsg")
    s.resistor("rsil", "RREF", "gate", "gnd", 0.5, 676, "sets 100 uA; its rising tc offsets vcc and vsg at the corners")
    s.cmim("CG", "vcc", "gate", 20, 20, "gate line filter")

    # outputs
    for net in ("ib_lna", "ib_trip", "ib_loamp", "ib_mix", "ib_det"):
        s.mos("sg13_hv_pmos", "M" + net[3:].upper(), net, "gate", "vcc", "vcc", 60, 0.6, 6,
              "1:1 copy, holds 100 uA with 0.4 V across it")
    s.mos("sg13_hv_pmos", "MIF", "ib_if", "gate", "vcc", "vcc", 12, 0.6, 2, "1:5 copy, 20 uA")
    s.wire("CW1", "gate", "20f", "gate line")
    return s
