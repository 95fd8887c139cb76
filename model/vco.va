// Ring oscillator and divider as one phase integrator, for the loop model
`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, en, b3, b2, b1, b0, n2, n1, n0, fb);
  input vctrl, en, b3, b2, b1, b0, n2, n1, n0;
  output fb;
  electrical vctrl, en, b3, b2, b1, b0, n2, n1, n0, fb, phase;

  // band frequencies at vmid (Hz)
  parameter real f0 = 250e6;
  parameter real f1 = 290e6;
  parameter real f2 = 330e6;
  parameter real f3 = 370e6;
  parameter real f4 = 410e6;
  parameter real f5 = 450e6;
  parameter real f6 = 490e6;
  parameter real f7 = 530e6;
  parameter real f8 = 570e6;
  parameter real f9 = 610e6;
  parameter real f10 = 650e6;
  parameter real f11 = 690e6;
  parameter real f12 = 730e6;
  parameter real f13 = 770e6;
  parameter real f14 = 810e6;
  parameter real f15 = 850e6;

  // tuning shape f/f(vmid) = 1 + a1 dv + a2 dv^2 + a3 dv^3, given at two bands and interpolated
  parameter real vmid = 0.8748;
  parameter real vlow = 0.45;
  parameter real vhigh = 1.3;
  parameter real band_lo = 0;
  parameter real band_hi = 15;
  parameter real a1_lo = 0.6;
  parameter real a2_lo = 0;
  parameter real a3_lo = 0;
  parameter real a1_hi = 0.6;
  parameter real a2_hi = 0;
  parameter real a3_hi = 0;

  parameter real scale = 1;
  parameter real vth = 0.5;
  parameter real vdd = 1.8;
  parameter real phase0 = -0.25;
  parameter real sharpness = 30;
  parameter real tau = 20e-12;

  real band, divide, fvmid, weight, a1, a2, a3, dv, freq, wave;

  analog begin
    band = (V(b3) > vth ? 8 : 0) + (V(b2) > vth ? 4 : 0) + (V(b1) > vth ? 2 : 0) + (V(b0) > vth ? 1 : 0);
    divide = 8 + (V(n2) > vth ? 4 : 0) + (V(n1) > vth ? 2 : 0) + (V(n0) > vth ? 1 : 0);

    case (band)
      0: fvmid = f0;
      1: fvmid = f1;
      2: fvmid = f2;
      3: fvmid = f3;
      4: fvmid = f4;
      5: fvmid = f5;
      6: fvmid = f6;
      7: fvmid = f7;
      8: fvmid = f8;
      9: fvmid = f9;
      10: fvmid = f10;
      11: fvmid = f11;
      12: fvmid = f12;
      13: fvmid = f13;
      14: fvmid = f14;
      default: fvmid = f15;
    endcase

    if (band_hi > band_lo)
      weight = min(max((band - band_lo) / (band_hi - band_lo), 0), 1);
    else
      weight = 0;
    a1 = a1_lo + weight * (a1_hi - a1_lo);
    a2 = a2_lo + weight * (a2_hi - a2_lo);
    a3 = a3_lo + weight * (a3_hi - a3_lo);

    // The fit covers the compliance range only, so the frequency is held flat outside it
    dv = min(max(V(vctrl), vlow), vhigh) - vmid;
    freq = scale * fvmid * (1 + dv * (a1 + dv * (a2 + dv * a3)));
    if (V(en) < vth)
      freq = 0;

    // phase in cycles of fb
    I(phase) <+ V(phase) - idt(freq / divide, phase0);

    // The small output capacitance makes the step control follow each fb edge
    wave = 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    I(fb) <+ (V(fb) - wave) / 1e3 + (tau / 1e3) * ddt(V(fb));
  end
endmodule
