from schematic import Sheet

PORTS = [("in", "in"), ("out", "out"), ("in", "en"), ("inout", "vdd_if"), ("inout", "gnd")]


def sheet():
    s = Sheet("test_switch", PORTS)

    s.mos("sg13_lv_nmos", "XM1", "en_b", "en", "gnd", "gnd", 0.5, 0.13, 1, "en inverter")
    s.mos("sg13_lv_pmos", "XM2", "en_b", "en", "vdd_if", "vdd_if", 1, 0.13, 1, "en inverter")
    s.mos("sg13_lv_nmos", "XM3", "in", "en", "out", "gnd", 20, 0.13, 4, "pass gate: 0 V tone needs the n side; wide for det near mid-rail at slow_cold")
    s.mos("sg13_lv_pmos", "XM4", "in", "en_b", "out", "vdd_if", 40, 0.13, 8, "pass gate, p side: settles the 20 pF meter within the detector bench")
    s.mos("sg13_lv_nmos", "XM5", "out", "en_b", "gnd", "gnd", 1, 0.13, 1, "shunt holds out at 0 V while off")
    s.mos("sg13_lv_nmos", "XM6", "en", "vdd_if", "gnd", "gnd", 0.15, 10, 1, "weak pull-down: off when en floats")
    return s
