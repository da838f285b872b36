`include "constants.vams"
`include "disciplines.vams"

module ring(vtune, select, outp, outn, outq, outqb, cycles, divided, vddh, vss);
  input vtune, select;
  output outp, outn, outq, outqb, cycles, divided;
  inout vddh, vss;
  electrical vtune, select, outp, outn, outq, outqb, cycles, divided, vddh, vss;

  // tuning curves of two bands, each through its frequencies at the window's ends and centre
  parameter real v_low = 0.3;
  parameter real v_high = 0.9 from (v_low:inf);
  parameter real fa_low = 2.2e9 from (0:inf);
  parameter real fa_mid = 2.43e9 from (0:inf);
  parameter real fa_high = 2.7e9 from (0:inf);
  parameter real fb_low = 2.2e9 from (0:inf);
  parameter real fb_mid = 2.43e9 from (0:inf);
  parameter real fb_high = 2.7e9 from (0:inf);
  parameter real kvddh = 0.0;
  parameter real vddh_nominal = 1.8;
  parameter real swing = 0.35 from (0:inf);
  parameter real sharpness = 2.5 from (0:inf);
  parameter real r_out = 50 from (0:inf);
  // unquantised divider ratios before and after the step, 0 to leave the divided output low
  parameter real ratio_a = 0 from [0:inf);
  parameter real ratio_b = 0 from [0:inf);

  real v, share, fa, fb, frequency, in_phase, quadrature, high, divided_rate, divided_phase;

  analog function real curve;
    input v, v_low, v_high, f_low, f_mid, f_high;
    real v, v_low, v_high, f_low, f_mid, f_high, h, x;
    begin
      h = 0.5 * (v_high - v_low);
      x = (v - v_low - h) / h;
      // quadratic inside the window, straight on at the end slopes outside it
      if (x < -1)
        curve = f_low + (x + 1) * (2.0 * f_mid - 1.5 * f_low - 0.5 * f_high);
      else if (x > 1)
        curve = f_high + (x - 1) * (0.5 * f_low - 2.0 * f_mid + 1.5 * f_high);
      else
        curve = f_mid + 0.5 * x * (f_high - f_low) + 0.5 * x * x * (f_high + f_low - 2.0 * f_mid);
    end
  endfunction

  analog begin
    v = V(vtune, vss);
    share = V(select, vss);
    if (share < 0)
      share = 0;
    if (share > 1)
      share = 1;
    fa = curve(v, v_low, v_high, fa_low, fa_mid, fa_high);
    fb = curve(v, v_low, v_high, fb_low, fb_mid, fb_high);
    frequency = (1 - share) * fa + share * fb + kvddh * (V(vddh, vss) - vddh_nominal);

    // phase in cycles, left unwrapped because idtmod gives wrong results under OpenVAF
    V(cycles, vss) <+ idt(frequency, 0.0);

    if (ratio_a > 0 && ratio_b > 0)
      divided_rate = frequency * ((1 - share) / ratio_a + share / ratio_b);
    else
      divided_rate = 0;
    divided_phase = idt(divided_rate, 0.0);
    if (ratio_a > 0 && ratio_b > 0)
      V(divided, vss) <+ sin(`M_TWO_PI * divided_phase);
    else
      V(divided, vss) <+ -1.0;

    in_phase = tanh(sharpness * sin(`M_TWO_PI * V(cycles, vss))) / tanh(sharpness);
    quadrature = -tanh(sharpness * cos(`M_TWO_PI * V(cycles, vss))) / tanh(sharpness);
    high = V(vddh, vss);

    I(outp, vss) <+ (V(outp, vss) - high + 0.5 * swing * (1 - in_phase)) / r_out;
    I(outn, vss) <+ (V(outn, vss) - high + 0.5 * swing * (1 + in_phase)) / r_out;
    I(outq, vss) <+ (V(outq, vss) - high + 0.5 * swing * (1 - quadrature)) / r_out;
    I(outqb, vss) <+ (V(outqb, vss) - high + 0.5 * swing * (1 + quadrature)) / r_out;
  end
endmodule
