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

  // slope a1 of each band, f/f(vmid) = 1 + a1 dv + a2 dv^2 + a3 dv^3
  parameter real k0 = 0.6;
  parameter real k1 = 0.6;
  parameter real k2 = 0.6;
  parameter real k3 = 0.6;
  parameter real k4 = 0.6;
  parameter real k5 = 0.6;
  parameter real k6 = 0.6;
  parameter real k7 = 0.6;
  parameter real k8 = 0.6;
  parameter real k9 = 0.6;
  parameter real k10 = 0.6;
  parameter real k11 = 0.6;
  parameter real k12 = 0.6;
  parameter real k13 = 0.6;
  parameter real k14 = 0.6;
  parameter real k15 = 0.6;

  // curvature a2, a3, given at two bands and interpolated between them
  parameter real vmid = 0.8748;
  parameter real vlow = 0.45;
  parameter real vhigh = 1.3;
  parameter real band_lo = 0;
  parameter real band_hi = 15;
  parameter real a2_lo = 0;
  parameter real a3_lo = 0;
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
      0: begin fvmid = f0; a1 = k0; end
      1: begin fvmid = f1; a1 = k1; end
      2: begin fvmid = f2; a1 = k2; end
      3: begin fvmid = f3; a1 = k3; end
      4: begin fvmid = f4; a1 = k4; end
      5: begin fvmid = f5; a1 = k5; end
      6: begin fvmid = f6; a1 = k6; end
      7: begin fvmid = f7; a1 = k7; end
      8: begin fvmid = f8; a1 = k8; end
      9: begin fvmid = f9; a1 = k9; end
      10: begin fvmid = f10; a1 = k10; end
      11: begin fvmid = f11; a1 = k11; end
      12: begin fvmid = f12; a1 = k12; end
      13: begin fvmid = f13; a1 = k13; end
      14: begin fvmid = f14; a1 = k14; end
      default: begin fvmid = f15; a1 = k15; end
    endcase

    if (band_hi > band_lo)
      weight = min(max((band - band_lo) / (band_hi - band_lo), 0), 1);
    else
      weight = 0;
    a2 = a2_lo + weight * (a2_hi - a2_lo);
    a3 = a3_lo + weight * (a3_hi - a3_lo);

    // The fit covers the compliance range only, so the frequency is held flat outside it
    dv = min(max(V(vctrl), vlow), vhigh) - vmid;
    freq = scale * fvmid * (1 + dv * (a1 + dv * (a2 + dv * a3)));
    if (V(en) < vth)
      freq = 0;

    // phase in cycles of fb
    I(phase) <+ V(phase) - phase0 - idt(freq / divide, 0);

    // The small output capacitance makes the step control follow each fb edge
    wave = 0.5 * vdd * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    I(fb) <+ (V(fb) - wave) / 1e3 + (tau / 1e3) * ddt(V(fb));
  end
endmodule
