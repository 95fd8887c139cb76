// Charge pump with preset, for the loop model
`include "disciplines.vams"

module pump(up, dn, en, preset, enbias, c3, c2, c1, c0, vctrl, vc1);
  input up, dn, en, preset, enbias, c3, c2, c1, c0;
  inout vctrl, vc1;
  electrical up, dn, en, preset, enbias, c3, c2, c1, c0, vctrl, vc1;

  // pump current by code (A), mean of UP and DN
  parameter real i0 = 8e-6;
  parameter real i1 = 10e-6;
  parameter real i2 = 12e-6;
  parameter real i3 = 14e-6;
  parameter real i4 = 16e-6;
  parameter real i5 = 18e-6;
  parameter real i6 = 20e-6;
  parameter real i7 = 22e-6;
  parameter real i8 = 24e-6;
  parameter real i9 = 26e-6;
  parameter real i10 = 28e-6;
  parameter real i11 = 30e-6;
  parameter real i12 = 32e-6;
  parameter real i13 = 34e-6;
  parameter real i14 = 36e-6;
  parameter real i15 = 38e-6;

  // (I_up - I_dn) / I_dn
  parameter real mismatch = 0;
  parameter real vmid = 0.8748;
  parameter real vdd = 1.8;
  parameter real headroom = 0.15;
  parameter real rpreset = 2e3;
  parameter real vth = 0.5;

  real code, icp, iup, idn, upfade, dnfade, gpreset;

  analog begin
    code = (V(c3) > vth ? 8 : 0) + (V(c2) > vth ? 4 : 0) + (V(c1) > vth ? 2 : 0) + (V(c0) > vth ? 1 : 0);
    case (code)
      0: icp = i0;
      1: icp = i1;
      2: icp = i2;
      3: icp = i3;
      4: icp = i4;
      5: icp = i5;
      6: icp = i6;
      7: icp = i7;
      8: icp = i8;
      9: icp = i9;
      10: icp = i10;
      11: icp = i11;
      12: icp = i12;
      13: icp = i13;
      14: icp = i14;
      default: icp = i15;
    endcase
    idn = icp / (1 + 0.5 * mismatch);
    iup = idn * (1 + mismatch);

    // Each side fades out within its headroom of the rail, as the pump's output devices do
    upfade = 0.5 * (1 + tanh((vdd - headroom - V(vctrl)) / 0.03));
    dnfade = 0.5 * (1 + tanh((V(vctrl) - headroom) / 0.03));
    if (V(en) < vth) begin
      upfade = 0;
      dnfade = 0;
    end
    I(vctrl) <+ -iup * upfade * min(max(V(up), 0), 1) + idn * dnfade * min(max(V(dn), 0), 1);

    // preset drives vctrl and vc1 to vmid, which exists once the bias is enabled
    gpreset = (V(preset) > vth) ? 1 / rpreset : 0;
    I(vctrl) <+ gpreset * (V(vctrl) - (V(enbias) > vth ? vmid : 0));
    I(vc1) <+ gpreset * (V(vc1) - (V(enbias) > vth ? vmid : 0));
  end
endmodule
