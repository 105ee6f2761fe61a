from schematic import Sheet

import ota

PORTS = [("in", "ifm_p"), ("in", "ifm_n"), ("in", "tone_in"), ("out", "if_p"), ("out", "if_n"), ("in", "vcc_ok"),
         ("inout", "vdd_if"), ("inout", "gnd"), ("inout", "ibias")]


def sheet():
    s = Sheet("ifamp", PORTS)
    # ota and its network
    pins = dict(in_p="gp", in_n="gn", ref="ref", hold="hold", hold_b="hold_b", bias="ibias", cm_in="cm",
                out_p="if_p", out_n="if_n", cm_out="cm", vdd="vdd_if", gnd="gnd")
    s.instance("ota.sym", "xota", [net for _, net in ota.PORTS], pins)
    s.mos("sg13_lv_nmos", "XM1", "ibias", "ibias", "gnd", "gnd", 4, 1, 1, "ibias diode: 20 uA, about 0.41 V")
    s.resistor("rhigh", "XR1", "vdd_if", "ref", 1, 73, "ref divider 100k, 6 uA")
    s.resistor("rhigh", "XR2", "ref", "refl", 1, 5, "ref divider tap: refl 41 mV below ref sets the pseudo-R drop, lower costs CMFB margin at slow_cold")
    s.resistor("rhigh", "XR30", "refl", "gnd", 1, 68, "ref divider, rest of the lower half")
    s.cmim("XC1", "ref", "gnd", 36.5, 36.5, "ref decoupling 2 pF")
    s.cmim("XC2", "ifm_p", "gp", 25.8, 25.8, "Cin 1 pF")
    s.cmim("XC3", "ifm_n", "gn", 25.8, 25.8, "Cin half")
    s.cmim("XC4", "gp", "if_n", 11.55, 11.55, "Cf 0.2 pF: gain Cin/Cf = 5")
    s.cmim("XC5", "gn", "if_p", 11.55, 11.55, "Cf half")
    s.mos("sg13_lv_pmos", "XM2", "gp", "fg_p", "pr1", "pr1", 0.15, 6, 1, "pseudo-R, gate one follower drop below its drain: carries the gate leakage at tens of mV")
    s.mos("sg13_lv_pmos", "XM3", "pr1", "fm_p", "if_n", "if_n", 0.15, 6, 1, "pseudo-R, output side: two in series so each sees half the output swing")
    s.mos("sg13_lv_pmos", "XM4", "gn", "fg_n", "pr2", "pr2", 0.15, 6, 1, "pseudo-R half")
    s.mos("sg13_lv_pmos", "XM5", "pr2", "fm_n", "if_p", "if_p", 0.15, 6, 1, "pseudo-R half, output side")
    # pseudo-resistor gate drive
    s.mos("sg13_lv_nmos", "XM30", "vdd_if", "gp", "fg_p", "gnd", 2, 0.5, 1, "follower: 0.21 V drop at 80 nA matches the pseudo-R Vsg for 30 pA, tracks by corner")
    s.mos("sg13_lv_nmos", "XM31", "vdd_if", "pr1", "fm_p", "gnd", 2, 0.5, 1, "follower of the pseudo-R midpoint")
    s.mos("sg13_lv_nmos", "XM32", "vdd_if", "gn", "fg_n", "gnd", 2, 0.5, 1, "follower half")
    s.mos("sg13_lv_nmos", "XM33", "vdd_if", "pr2", "fm_n", "gnd", 2, 0.5, 1, "follower half, midpoint")
    s.mos("sg13_lv_nmos", "XM34", "fg_p", "vctl", "gnd", "gnd", 0.15, 6, 1, "follower sink: 80 nA near vctl 0.3 V, weak so the servo sits near its balance")
    s.mos("sg13_lv_nmos", "XM35", "fm_p", "vctl", "gnd", "gnd", 0.15, 6, 1, "follower sink")
    s.mos("sg13_lv_nmos", "XM36", "fg_n", "vctl", "gnd", "gnd", 0.15, 6, 1, "follower sink half")
    s.mos("sg13_lv_nmos", "XM37", "fm_n", "vctl", "gnd", "gnd", 0.15, 6, 1, "follower sink half")
    # gate common-mode servo
    s.mos("sg13_lv_nmos", "XM38", "stail", "ibias", "gnd", "gnd", 0.5, 2, 1, "servo tail 1/16 of ibias, 1.25 uA")
    s.mos("sg13_lv_nmos", "XM39", "sa", "gp", "stail", "gnd", 4, 0.5, 1, "gate CM sense: small area keeps its own leakage at 2.5 % of the pair")
    s.mos("sg13_lv_nmos", "XM40", "sa", "gn", "stail", "gnd", 4, 0.5, 1, "gate CM sense half")
    s.mos("sg13_lv_nmos", "XM41", "sb", "refl", "stail", "gnd", 8, 0.5, 1, "servo reference side, both halves")
    s.mos("sg13_lv_pmos", "XM42", "sa", "sa", "vdd_if", "vdd_if", 2, 1, 1, "diode load: low gain keeps the servo one-pole")
    s.mos("sg13_lv_pmos", "XM43", "sb", "sb", "vdd_if", "vdd_if", 2, 1, 1, "diode load")
    s.mos("sg13_lv_pmos", "XM44", "vctl", "sb", "vdd_if", "vdd_if", 2, 1, 1, "mirror into the gain resistor: more follower current as the gates fall")
    s.resistor("rhigh", "XR31", "vctl", "gnd", 1, 365, "500k: servo gain about 4 at the sink gates, poles above 10 MHz")
    s.mos("sg13_lv_nmos", "XM6", "gp", "pre", "ref", "gnd", 1, 0.13, 1, "input precharge")
    s.mos("sg13_lv_pmos", "XM7", "gp", "pre_b", "ref", "vdd_if", 1, 0.13, 1, "input precharge, p side")
    s.mos("sg13_lv_nmos", "XM8", "gn", "pre", "ref", "gnd", 1, 0.13, 1, "input precharge half")
    s.mos("sg13_lv_pmos", "XM9", "gn", "pre_b", "ref", "vdd_if", 1, 0.13, 1, "input precharge half, p side")
    s.mos("sg13_lv_nmos", "XM10", "if_p", "hold", "if_n", "gnd", 20, 0.13, 4, "output short during hold: low R against stage 2 offset at slow_cold")
    s.mos("sg13_lv_pmos", "XM11", "if_p", "hold_b", "if_n", "vdd_if", 20, 0.13, 4, "output short, p side")
    s.cmim("XC6", "tone_in", "gp", 11.55, 11.55, "tone injection 0.2 pF: tone gain 0 dB")
    s.cmim("XC7", "gnd", "gn", 11.55, 11.55, "dummy of the tone cap for balance")
    # power-on delay
    s.mos("sg13_lv_nmos", "XM12", "ok_b", "vcc_ok", "gnd", "gnd", 1, 0.13, 1, "vcc_ok inverter")
    s.mos("sg13_lv_pmos", "XM13", "ok_b", "vcc_ok", "vdd_if", "vdd_if", 2, 0.13, 1, "vcc_ok inverter")
    s.mos("sg13_lv_nmos", "XM14", "ramp", "ok_b", "gnd", "gnd", 1, 0.13, 1, "ramp reset while vcc_ok is low")
    s.mos("sg13_lv_nmos", "XM15", "pbias", "ibias", "gnd", "gnd", 1, 10, 1, "ramp current 1/40 of ibias")
    s.mos("sg13_lv_pmos", "XM16", "pbias", "pbias", "vdd_if", "vdd_if", 1, 2, 1, "ramp mirror diode")
    s.mos("sg13_lv_pmos", "XM17", "ramp", "pbias", "vdd_if", "vdd_if", 1, 2, 1, "ramp source 0.5 uA")
    s.cmim("XC8", "ramp", "gnd", 78, 78, "9 pF: about 5 us to the first trip")
    s.mos("sg13_lv_nmos", "XM18", "pre_raw", "ramp", "gnd", "gnd", 2, 0.5, 1, "low-trip inverter: inputs released first")
    s.mos("sg13_lv_pmos", "XM19", "pre_raw", "ramp", "vdd_if", "vdd_if", 0.5, 0.5, 1, "low-trip inverter")
    s.mos("sg13_lv_nmos", "XM20", "pre_b", "pre_raw", "gnd", "gnd", 1, 0.13, 1, "buffer")
    s.mos("sg13_lv_pmos", "XM21", "pre_b", "pre_raw", "vdd_if", "vdd_if", 2, 0.13, 1, "buffer")
    s.mos("sg13_lv_nmos", "XM22", "pre", "pre_b", "gnd", "gnd", 1, 0.13, 1, "buffer")
    s.mos("sg13_lv_pmos", "XM23", "pre", "pre_b", "vdd_if", "vdd_if", 2, 0.13, 1, "buffer")
    s.mos("sg13_lv_nmos", "XM24", "hold_raw", "ramp", "gnd", "gnd", 0.5, 0.5, 1, "high-trip inverter: outputs released later")
    s.mos("sg13_lv_pmos", "XM25", "hold_raw", "ramp", "vdd_if", "vdd_if", 4, 0.5, 1, "high-trip inverter")
    s.mos("sg13_lv_nmos", "XM26", "hold_b", "hold_raw", "gnd", "gnd", 1, 0.13, 1, "buffer")
    s.mos("sg13_lv_pmos", "XM27", "hold_b", "hold_raw", "vdd_if", "vdd_if", 2, 0.13, 1, "buffer")
    s.mos("sg13_lv_nmos", "XM28", "hold", "hold_b", "gnd", "gnd", 1, 0.13, 1, "buffer")
    s.mos("sg13_lv_pmos", "XM29", "hold", "hold_b", "vdd_if", "vdd_if", 2, 0.13, 1, "buffer")
    s.wire("XCW1", "gp", "5f")
    s.wire("XCW2", "gn", "5f")
    s.wire("XCW3", "if_p", "20f")
    s.wire("XCW4", "if_n", "20f")
    return s
