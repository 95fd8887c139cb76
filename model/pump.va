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
  parameter real rpreset = 2e3;
  parameter real vth = 0.5;

  // UP and DN over vctrl as fractions of their value at vmid, on an ascending grid v0 to v13
  parameter real v0 = 0;
  parameter real v1 = 0.15;
  parameter real v2 = 0.3;
  parameter real v3 = 0.45;
  parameter real v4 = 0.8748;
  parameter real v5 = 1.2;
  parameter real v6 = 1.3;
  parameter real v7 = 1.35;
  parameter real v8 = 1.4;
  parameter real v9 = 1.45;
  parameter real v10 = 1.5;
  parameter real v11 = 1.6;
  parameter real v12 = 1.7;
  parameter real v13 = 1.8;
  parameter real u0 = 1;
  parameter real u1 = 1;
  parameter real u2 = 1;
  parameter real u3 = 1;
  parameter real u4 = 1;
  parameter real u5 = 1;
  parameter real u6 = 1;
  parameter real u7 = 1;
  parameter real u8 = 1;
  parameter real u9 = 1;
  parameter real u10 = 1;
  parameter real u11 = 1;
  parameter real u12 = 1;
  parameter real u13 = 0;
  parameter real d0 = 0;
  parameter real d1 = 1;
  parameter real d2 = 1;
  parameter real d3 = 1;
  parameter real d4 = 1;
  parameter real d5 = 1;
  parameter real d6 = 1;
  parameter real d7 = 1;
  parameter real d8 = 1;
  parameter real d9 = 1;
  parameter real d10 = 1;
  parameter real d11 = 1;
  parameter real d12 = 1;
  parameter real d13 = 1;

  real code, icp, iup, idn, x, w, upshare, dnshare, gpreset;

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

    // linear between grid points, held at the end values outside
    x = min(max(V(vctrl), v0), v13);
    if (x <= v1) begin
      w = (x - v0) / (v1 - v0);
      upshare = u0 + w * (u1 - u0);
      dnshare = d0 + w * (d1 - d0);
    end
    else if (x <= v2) begin
      w = (x - v1) / (v2 - v1);
      upshare = u1 + w * (u2 - u1);
      dnshare = d1 + w * (d2 - d1);
    end
    else if (x <= v3) begin
      w = (x - v2) / (v3 - v2);
      upshare = u2 + w * (u3 - u2);
      dnshare = d2 + w * (d3 - d2);
    end
    else if (x <= v4) begin
      w = (x - v3) / (v4 - v3);
      upshare = u3 + w * (u4 - u3);
      dnshare = d3 + w * (d4 - d3);
    end
    else if (x <= v5) begin
      w = (x - v4) / (v5 - v4);
      upshare = u4 + w * (u5 - u4);
      dnshare = d4 + w * (d5 - d4);
    end
    else if (x <= v6) begin
      w = (x - v5) / (v6 - v5);
      upshare = u5 + w * (u6 - u5);
      dnshare = d5 + w * (d6 - d5);
    end
    else if (x <= v7) begin
      w = (x - v6) / (v7 - v6);
      upshare = u6 + w * (u7 - u6);
      dnshare = d6 + w * (d7 - d6);
    end
    else if (x <= v8) begin
      w = (x - v7) / (v8 - v7);
      upshare = u7 + w * (u8 - u7);
      dnshare = d7 + w * (d8 - d7);
    end
    else if (x <= v9) begin
      w = (x - v8) / (v9 - v8);
      upshare = u8 + w * (u9 - u8);
      dnshare = d8 + w * (d9 - d8);
    end
    else if (x <= v10) begin
      w = (x - v9) / (v10 - v9);
      upshare = u9 + w * (u10 - u9);
      dnshare = d9 + w * (d10 - d9);
    end
    else if (x <= v11) begin
      w = (x - v10) / (v11 - v10);
      upshare = u10 + w * (u11 - u10);
      dnshare = d10 + w * (d11 - d10);
    end
    else if (x <= v12) begin
      w = (x - v11) / (v12 - v11);
      upshare = u11 + w * (u12 - u11);
      dnshare = d11 + w * (d12 - d11);
    end
    else begin
      w = (x - v12) / (v13 - v12);
      upshare = u12 + w * (u13 - u12);
      dnshare = d12 + w * (d13 - d12);
    end
    if (V(en) < vth) begin
      upshare = 0;
      dnshare = 0;
    end
    I(vctrl) <+ -iup * upshare * min(max(V(up), 0), 1) + idn * dnshare * min(max(V(dn), 0), 1);

    // preset drives vctrl and vc1 to vmid, which exists once the bias is enabled
    gpreset = (V(preset) > vth) ? 1 / rpreset : 0;
    I(vctrl) <+ gpreset * (V(vctrl) - (V(enbias) > vth ? vmid : 0));
    I(vc1) <+ gpreset * (V(vc1) - (V(enbias) > vth ? vmid : 0));
  end
endmodule
