`include "constants.vams"
`include "disciplines.vams"

module sustrio_lna(rf_in, rfm, gnd);
  inout rf_in, rfm, gnd;
  electrical rf_in, rfm, gnd;
  electrical tank, coil;

  parameter real r_in = 1.0 from (0:inf);
  parameter real gain = 0.0;
  parameter real v_sat = 1.0 from (0:inf);
  parameter real r_out = 1.0 from (0:inf);
  parameter real f_tank = 60.25e9 from (0:inf);
  parameter real q_tank = 3.0 from (0:inf);

  real v_open;

  analog begin
    I(rf_in, gnd) <+ V(rf_in, gnd) / r_in;

    // gain is referred to V(rf_in), which r_in sets against the 50 ohm source
    v_open = v_sat * tanh(gain * V(rf_in, gnd) / v_sat);

    // output tank of unit resistance, as the transistor stage's own tank: it takes the compression's
    // harmonics out before the mixer, whose tanh would otherwise see a flattened wave and compress less
    I(tank) <+ V(tank) - v_open;
    I(tank) <+ q_tank / (2 * `M_PI * f_tank) * ddt(V(tank));
    I(tank) <+ V(coil);
    I(coil) <+ ddt(V(coil)) / (2 * `M_PI * f_tank * q_tank) - V(tank);

    I(rfm, gnd) <+ (V(rfm, gnd) - V(tank)) / r_out;
  end
endmodule
