//------------------------------------------------------------------------------
// norva_lf_model.va: loop filter, series R-C1 with shunt C2
//------------------------------------------------------------------------------
`include "disciplines.vams"

module norva_lf_model(vctrl, nrc, vss);
  inout vctrl, nrc, vss;
  electrical vctrl, nrc, vss;

  parameter real r  = 8e3;
  parameter real c1 = 45e-12;
  parameter real c2 = 1.8e-12;

  analog begin
    I(vctrl, nrc) <+ V(vctrl, nrc) / r;             // zero at 1/(2 pi R C1)
    I(nrc, vss)   <+ ddt(c1 * V(nrc, vss));
    I(vctrl, vss) <+ ddt(c2 * V(vctrl, vss));       // pole at (C1+C2)/(2 pi R C1 C2)
  end
endmodule
