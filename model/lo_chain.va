`include "disciplines.vams"

module sustrio_lo_chain(lo_in_p, lo_in_n, lo_p, lo_n, vcc, gnd);
  inout lo_in_p, lo_in_n, lo_p, lo_n, vcc, gnd;
  electrical lo_in_p, lo_in_n, lo_p, lo_n, vcc, gnd;

  parameter real r_in = 1.0 from (0:inf);
  parameter real v_in = 1.0 from (0:inf);
  parameter real v_dc = 0.0;
  parameter real h1_p = 0.0;
  parameter real h2_p = 0.0;
  parameter real h3_p = 0.0;
  parameter real h1_n = 0.0;
  parameter real h2_n = 0.0;
  parameter real h3_n = 0.0;

  real x, t1, t2, t3;

  analog begin
    I(lo_in_p, gnd) <+ V(lo_in_p, gnd) / r_in;
    I(lo_in_n, gnd) <+ V(lo_in_n, gnd) / r_in;

    // normalised input, clipped where the pair limits
    x = V(lo_in_p, lo_in_n) / (2 * v_in);
    x = min(max(x, -1.0), 1.0);

    // chebyshev terms: tk(cos(wt)) = cos(k wt)
    t1 = x;
    t2 = 2 * x * x - 1;
    t3 = 4 * x * x * x - 3 * x;

    V(lo_p, vcc) <+ v_dc + h1_p * t1 + h2_p * t2 + h3_p * t3;
    V(lo_n, vcc) <+ v_dc + h1_n * t1 + h2_n * t2 + h3_n * t3;
  end
endmodule
