`include "disciplines.vams"

module sustrio_test_switch(in, out, en, vdd_if, gnd);
  inout in, out, en, vdd_if, gnd;
  electrical in, out, en, vdd_if, gnd;

  parameter real r_on = 1.0 from (0:inf);
  parameter real r_pull = 1.0 from (0:inf);
  parameter real v_width = 1.0 from (0:inf);

  real on;

  analog begin
    on = 0.5 * (1 + tanh((V(en, gnd) - V(vdd_if, gnd) / 2) / v_width));
    I(in, out) <+ V(in, out) * on / r_on;
    I(out, gnd) <+ V(out, gnd) * (1 - on) / r_pull;
  end
endmodule
