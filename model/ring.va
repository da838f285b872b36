`include "constants.vams"
`include "disciplines.vams"

module ring(vtune, outp, outn, outq, outqb, vddh, vss);
  input vtune;
  output outp, outn, outq, outqb;
  inout vddh, vss;
  electrical vtune, outp, outn, outq, outqb, vddh, vss;
  electrical phase;

  parameter real f_centre = 2.43e9 from (0:inf);
  parameter real kvco = 0.8e9;
  parameter real v_centre = 0.6;
  parameter real swing = 0.35 from (0:inf);
  parameter real sharpness = 2.5 from (0:inf);
  parameter real r_out = 50 from (0:inf);

  real frequency, in_phase, quadrature, high;

  analog begin
    frequency = f_centre + kvco * (V(vtune, vss) - v_centre);

    // phase in cycles, left unwrapped: idtmod gives wrong results under OpenVAF
    V(phase, vss) <+ idt(frequency, 0.0);

    in_phase = tanh(sharpness * sin(`M_TWO_PI * V(phase, vss))) / tanh(sharpness);
    quadrature = -tanh(sharpness * cos(`M_TWO_PI * V(phase, vss))) / tanh(sharpness);
    high = V(vddh, vss);

    I(outp, vss) <+ (V(outp, vss) - high + 0.5 * swing * (1 - in_phase)) / r_out;
    I(outn, vss) <+ (V(outn, vss) - high + 0.5 * swing * (1 + in_phase)) / r_out;
    I(outq, vss) <+ (V(outq, vss) - high + 0.5 * swing * (1 - quadrature)) / r_out;
    I(outqb, vss) <+ (V(outqb, vss) - high + 0.5 * swing * (1 + quadrature)) / r_out;
  end
endmodule
