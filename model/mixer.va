`include "disciplines.vams"

module sustrio_mixer(rfm, lo_p, lo_n, ifm_p, ifm_n, vcc, gnd);
  inout rfm, lo_p, lo_n, ifm_p, ifm_n, vcc, gnd;
  electrical rfm, lo_p, lo_n, ifm_p, ifm_n, vcc, gnd;

  parameter real gain = 0.0;
  parameter real v_lo = 1.0 from (0:inf);
  parameter real v_sat = 1.0 from (0:inf);
  parameter real v_drop = 0.0;
  parameter real r_out = 1.0 from (0:inf);
  parameter real c_out = 0.0 from [0:inf);

  real rf, lo, v_if;

  analog begin
    rf = v_sat * tanh(V(rfm, gnd) / v_sat);
    lo = tanh(V(lo_p, lo_n) / v_lo);
    v_if = gain * rf * lo;

    // loads from vcc, each with its own pole
    I(ifm_p, gnd) <+ (V(ifm_p, gnd) - V(vcc, gnd) + v_drop - v_if / 2) / r_out;
    I(ifm_n, gnd) <+ (V(ifm_n, gnd) - V(vcc, gnd) + v_drop + v_if / 2) / r_out;
    I(ifm_p, gnd) <+ c_out * ddt(V(ifm_p, gnd));
    I(ifm_n, gnd) <+ c_out * ddt(V(ifm_n, gnd));
  end
endmodule
