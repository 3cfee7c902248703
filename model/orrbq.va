`include "constants.vams"
`include "disciplines.vams"

// IREF, EN and KICK are read by no equation. They are ports so that the
// model drops in for orrbq_analog.
module orrbq_va(vdda, vssa, vin, vout, vcm, iref, en, osc_en, kick, code0, code1, code2, code3, code4, osc);
  inout vdda, vssa, vin, vout, vcm, iref, en, osc_en, kick, code0, code1, code2, code3, code4, osc;
  electrical vdda, vssa, vin, vout, vcm, iref, en, osc_en, kick, code0, code1, code2, code3, code4, osc;
  electrical noisy, ssf_y, ssf_w, fvf_y, fvf_w, phase;

  // fixed DAC leg; the sections were simulated at codes 0, 8, 16, 24 and 31
  // and the oscillator at codes 0, 16 and 31
  parameter real fixed_units = 24 from (0:inf);

  // SSF and FVF sections
  parameter real f0_ssf_0 = 150 from (0:inf);
  parameter real f0_ssf_8 = 200 from (0:inf);
  parameter real f0_ssf_16 = 250 from (0:inf);
  parameter real f0_ssf_24 = 300 from (0:inf);
  parameter real f0_ssf_31 = 340 from (0:inf);
  parameter real q_ssf_0 = 0.97 from (0:inf);
  parameter real q_ssf_8 = 0.97 from (0:inf);
  parameter real q_ssf_16 = 0.97 from (0:inf);
  parameter real q_ssf_24 = 0.97 from (0:inf);
  parameter real q_ssf_31 = 0.97 from (0:inf);
  parameter real f0_fvf_0 = 150 from (0:inf);
  parameter real f0_fvf_8 = 200 from (0:inf);
  parameter real f0_fvf_16 = 250 from (0:inf);
  parameter real f0_fvf_24 = 300 from (0:inf);
  parameter real f0_fvf_31 = 340 from (0:inf);
  parameter real q_fvf_0 = 0.78 from (0:inf);
  parameter real q_fvf_8 = 0.78 from (0:inf);
  parameter real q_fvf_16 = 0.78 from (0:inf);
  parameter real q_fvf_24 = 0.78 from (0:inf);
  parameter real q_fvf_31 = 0.78 from (0:inf);

  // passband, levels and output
  parameter real gain = 0.75 from (0:inf);
  parameter real vcm_level = 0.8;
  parameter real vout_level = 0.25;
  parameter real rout = 1e6 from (0:inf);

  // input-referred noise density: white level and flicker level at 1 Hz, V^2/Hz
  parameter real noise_white = 1e-12 from [0:inf);
  parameter real noise_flicker = 1e-10 from [0:inf);

  // static distortion of the input deviation from VCM, 1/V and 1/V^2
  parameter real a2 = 0;
  parameter real a3 = 0;

  // oscillator; scale stands in for a slow or stalled one
  parameter real fosc_0 = 41e3 from (0:inf);
  parameter real fosc_16 = 64e3 from (0:inf);
  parameter real fosc_31 = 86e3 from (0:inf);
  parameter real fosc_scale = 1 from [0:inf);
  parameter real sharpness = 20 from (0:inf);

  real code, w_ssf, w_fvf, q_ssf, q_fvf, fosc;
  real x, x_nl, half, running;

  // straight lines in log of value against log of bias current (fixed_units + code)
  analog function real segment;
    input code, code_a, code_b, y_a, y_b, fixed;
    real code, code_a, code_b, y_a, y_b, fixed;
    real share;
    begin
      share = ln((fixed + code) / (fixed + code_a)) / ln((fixed + code_b) / (fixed + code_a));
      segment = exp(ln(y_a) + share * (ln(y_b) - ln(y_a)));
    end
  endfunction

  analog function real five;
    input code, y_0, y_8, y_16, y_24, y_31, fixed;
    real code, y_0, y_8, y_16, y_24, y_31, fixed;
    begin
      if (code < 8)
        five = segment(code, 0, 8, y_0, y_8, fixed);
      else if (code < 16)
        five = segment(code, 8, 16, y_8, y_16, fixed);
      else if (code < 24)
        five = segment(code, 16, 24, y_16, y_24, fixed);
      else
        five = segment(code, 24, 31, y_24, y_31, fixed);
    end
  endfunction

  analog function real three;
    input code, y_0, y_16, y_31, fixed;
    real code, y_0, y_16, y_31, fixed;
    begin
      if (code < 16)
        three = segment(code, 0, 16, y_0, y_16, fixed);
      else
        three = segment(code, 16, 31, y_16, y_31, fixed);
    end
  endfunction

  analog begin
    half = V(vdda, vssa) / 2;
    code = (V(code0, vssa) > half ? 1 : 0) + (V(code1, vssa) > half ? 2 : 0)
         + (V(code2, vssa) > half ? 4 : 0) + (V(code3, vssa) > half ? 8 : 0)
         + (V(code4, vssa) > half ? 16 : 0);

    w_ssf = `M_TWO_PI * five(code, f0_ssf_0, f0_ssf_8, f0_ssf_16, f0_ssf_24, f0_ssf_31, fixed_units);
    w_fvf = `M_TWO_PI * five(code, f0_fvf_0, f0_fvf_8, f0_fvf_16, f0_fvf_24, f0_fvf_31, fixed_units);
    q_ssf = five(code, q_ssf_0, q_ssf_8, q_ssf_16, q_ssf_24, q_ssf_31, fixed_units);
    q_fvf = five(code, q_fvf_0, q_fvf_8, q_fvf_16, q_fvf_24, q_fvf_31, fixed_units);
    fosc = fosc_scale * three(code, fosc_0, fosc_16, fosc_31, fixed_units);

    // input stage
    V(vcm, vssa) <+ vcm_level;
    V(noisy, vin) <+ white_noise(noise_white, "white") + flicker_noise(noise_flicker, 1, "flicker");
    x = V(noisy, vcm);
    x_nl = x + a2 * x * x + a3 * x * x * x;

    // y'' + (w0/Q) y' + w0^2 y = w0^2 x, with w = y'/w0
    I(ssf_y) <+ ddt(1e-9 * V(ssf_y)) - 1e-9 * w_ssf * V(ssf_w);
    I(ssf_w) <+ ddt(1e-9 * V(ssf_w)) - 1e-9 * w_ssf * (x_nl - V(ssf_y) - V(ssf_w) / q_ssf);
    I(fvf_y) <+ ddt(1e-9 * V(fvf_y)) - 1e-9 * w_fvf * V(fvf_w);
    I(fvf_w) <+ ddt(1e-9 * V(fvf_w)) - 1e-9 * w_fvf * (V(ssf_y) - V(fvf_y) - V(fvf_w) / q_fvf);

    I(vout, vssa) <+ (V(vout, vssa) - vout_level - gain * V(fvf_y)) / rout;

    // oscillator: the phase advances at fosc while OSC_EN is high, and the
    // output is held low while it is not. The output starts low at phase 0,
    // so a stalled oscillator stays low. The phase node leaks through 1 pS
    // so that it has an operating point (time constant 1e6 s), so benches
    // start with OSC_EN low.
    running = V(osc_en, vssa) > half ? 1 : 0;
    I(phase) <+ ddt(1e-6 * V(phase)) - 1e-6 * running * fosc + 1e-12 * V(phase);
    V(osc, vssa) <+ running * half * (1 - tanh(sharpness * cos(`M_TWO_PI * V(phase))));
  end
endmodule
