`include "disciplines.vams"

module sustrio_test_switch(in, out, en, vdd_if, gnd);
  inout in, out, en, vdd_if, gnd;
  electrical in, out, en, vdd_if, gnd;

  parameter real r_on = 1.0 from (0:inf);
  parameter real r_pull = 1.0 from (0:inf);
  parameter real v_mid = 0.0;
  parameter real v_width = 1.0 from (0:inf);

  real share, share_off, on;

  analog begin
    // turn-on of the transmission gate, zero at en = 0: a bare tanh would leave it about 1% on
    share = tanh((V(en, gnd) - v_mid) / v_width);
    share_off = tanh(-v_mid / v_width);
    on = max((share - share_off) / (1 - share_off), 0.0);

    I(in, out) <+ V(in, out) * on / r_on;
    I(out, gnd) <+ V(out, gnd) * (1 - on) / r_pull;
  end
endmodule
