`include "constants.vams"
`include "disciplines.vams"

module sustrio_detector(lo_p, lo_n, det, gnd);
  inout lo_p, lo_n, det, gnd;
  electrical lo_p, lo_n, det, gnd;
  electrical level;

  parameter real offset = 0.0;
  parameter real slope = 0.0;
  parameter real tau = 1.0 from (0:inf);
  parameter real r_out = 1.0 from (0:inf);

  analog begin
    // full-wave rectifier: the mean of |v| / 2 is the peak a side times 2 / pi
    I(level) <+ V(level) - abs(V(lo_p, lo_n)) * `M_PI / 4;
    I(level) <+ tau * ddt(V(level));

    I(det, gnd) <+ (V(det, gnd) - offset - slope * V(level)) / r_out;
  end
endmodule
