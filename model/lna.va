`include "disciplines.vams"

module sustrio_lna(rf_in, rfm, gnd);
  inout rf_in, rfm, gnd;
  electrical rf_in, rfm, gnd;

  parameter real r_in = 1.0 from (0:inf);
  parameter real gain = 0.0;
  parameter real v_sat = 1.0 from (0:inf);
  parameter real r_out = 1.0 from (0:inf);

  real v_open;

  analog begin
    I(rf_in, gnd) <+ V(rf_in, gnd) / r_in;

    // gain is referred to emf / 2, which equals V(rf_in) when r_in matches the source
    v_open = v_sat * tanh(gain * V(rf_in, gnd) / v_sat);
    I(rfm, gnd) <+ (V(rfm, gnd) - v_open) / r_out;
  end
endmodule
