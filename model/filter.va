// Second-order loop filter, for the loop model
`include "disciplines.vams"

module loop_filter(vctrl, vc1, vss);
  inout vctrl, vc1, vss;
  electrical vctrl, vc1, vss;

  parameter real r = 24e3 from (0:inf);
  parameter real c1 = 20e-12 from (0:inf);
  parameter real c2 = 0.5e-12 from (0:inf);

  analog begin
    I(vctrl, vc1) <+ V(vctrl, vc1) / r;
    I(vc1, vss) <+ ddt(c1 * V(vc1, vss));
    I(vctrl, vss) <+ ddt(c2 * V(vctrl, vss));
  end
endmodule
