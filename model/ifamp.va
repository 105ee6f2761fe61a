`include "constants.vams"
`include "disciplines.vams"

module sustrio_ifamp(in_p, in_n, tone_in, out_p, out_n, gnd);
  inout in_p, in_n, tone_in, out_p, out_n, gnd;
  electrical in_p, in_n, tone_in, out_p, out_n, gnd;
  electrical low, pole1, pole2;

  parameter real c_in = 0.0 from [0:inf);
  parameter real c_tone = 0.0 from [0:inf);
  parameter real gain = 0.0;
  parameter real tone_gain = 0.0;
  parameter real f_low = 1.0 from (0:inf);
  parameter real f_pole1 = 1.0 from (0:inf);
  parameter real f_pole2 = 1.0 from (0:inf);
  parameter real v_sat = 1.0 from (0:inf);
  parameter real v_cm = 0.0;
  parameter real r_out = 1.0 from (0:inf);

  real x, band, y;

  analog begin
    I(in_p, gnd) <+ c_in * ddt(V(in_p, gnd));
    I(in_n, gnd) <+ c_in * ddt(V(in_n, gnd));
    I(tone_in, gnd) <+ c_tone * ddt(V(tone_in, gnd));

    // the tone capacitor sits on the gate of the in_p side
    x = gain * V(in_p, in_n) + tone_gain * V(tone_in, gnd);

    // lower corner: x less its own low-pass
    I(low) <+ V(low) - x;
    I(low) <+ ddt(V(low)) / (2 * `M_PI * f_low);
    band = x - V(low);

    // upper poles as two rc sections of unit resistance
    I(pole1) <+ V(pole1) - band;
    I(pole1) <+ ddt(V(pole1)) / (2 * `M_PI * f_pole1);
    I(pole2) <+ V(pole2) - V(pole1);
    I(pole2) <+ ddt(V(pole2)) / (2 * `M_PI * f_pole2);

    y = v_sat * tanh(V(pole2) / v_sat);
    I(out_p, gnd) <+ (V(out_p, gnd) - v_cm - y / 2) / r_out;
    I(out_n, gnd) <+ (V(out_n, gnd) - v_cm + y / 2) / r_out;
  end
endmodule
