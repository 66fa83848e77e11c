//------------------------------------------------------------------------------
// norva_vco_model.va: oscillator and dividers as one excess-phase model
//------------------------------------------------------------------------------
// OpenVAF, continuous time only: no cross, timer, transition, idtmod, absdelay.
`include "disciplines.vams"
`include "constants.vams"

module norva_vco_model(vctrl, b0, b1, b2, b3, rstb, fb, vss);
  inout vctrl, b0, b1, b2, b3, rstb, fb, vss;
  electrical vctrl, b0, b1, b2, b3, rstb, fb, vss;
  electrical phx;                                   // excess phase at fb (rad)

  //---------------------------------------------------------------- parameters
  parameter real vdd   = 1.8;
  parameter real fnom  = 4.0e9;                     // phase reference (Hz)
  parameter real n     = 32;                        // divide-by-2 then by-16
  // band table: frequency at the preset vp, code 0..15
  parameter real fp0 = 4.4e9, fp1 = 4.35e9, fp2 = 4.3e9, fp3 = 4.25e9;
  parameter real fp4 = 4.2e9, fp5 = 4.15e9, fp6 = 4.1e9, fp7 = 4.05e9;
  parameter real fp8 = 4.0e9, fp9 = 3.95e9, fp10 = 3.9e9, fp11 = 3.85e9;
  parameter real fp12 = 3.8e9, fp13 = 3.75e9, fp14 = 3.7e9, fp15 = 3.65e9;
  // per-band scale of the tuning curve g (the shape band's own is 1)
  parameter real ks0 = 1, ks1 = 1, ks2 = 1, ks3 = 1, ks4 = 1, ks5 = 1, ks6 = 1, ks7 = 1;
  parameter real ks8 = 1, ks9 = 1, ks10 = 1, ks11 = 1, ks12 = 1, ks13 = 1, ks14 = 1, ks15 = 1;
  // tuning curve g(v - vp), measured in the shape band
  parameter real vp    = 0.9;
  parameter real a1    = 130e6;                     // Hz/V
  parameter real a2    = 0;                         // Hz/V^2
  parameter real a3    = 0;                         // Hz/V^3
  // drift: the same terms at a second temperature, mixed in by x(t)
  parameter real dfp0 = 0, dfp1 = 0, dfp2 = 0, dfp3 = 0, dfp4 = 0, dfp5 = 0, dfp6 = 0, dfp7 = 0;
  parameter real dfp8 = 0, dfp9 = 0, dfp10 = 0, dfp11 = 0, dfp12 = 0, dfp13 = 0, dfp14 = 0, dfp15 = 0;
  parameter real da1   = 0, da2 = 0, da3 = 0;
  parameter real twarm = 1;                         // ramp start (s)
  parameter real tramp = 1;                         // ramp length (s)
  // settling after start: df(t) = dfs exp(-t/taus) + dfs2 exp(-t/taus2), a fast and a slow term
  parameter real dfs   = 0;
  parameter real taus  = 100e-9;
  parameter real dfs2  = 0;
  parameter real taus2 = 100e-9;
  // control node
  parameter real cv    = 1e-12;                     // capacitance on vctrl in oscillation
  parameter real iq    = 0;                         // current into vctrl in oscillation (A)
  // output
  parameter real wedge = 0.02;                      // sin() width of an edge: ~50 ps at 125 MHz
  parameter real rout  = 200;
  parameter real ph0   = 0;                         // phase of fb at t = 0 (rad)
  parameter real tres  = 0.5e-12;                   // time point this near each fb rising edge

  // one of 16 values, selected by the smooth bits k3..k0 (k3 MSB)
  analog function real pick;
    input k0, k1, k2, k3, p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12, p13, p14, p15;
    real k0, k1, k2, k3, p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12, p13, p14, p15;
    pick = (1-k3)*((1-k2)*((1-k1)*((1-k0)*p0  + k0*p1)  + k1*((1-k0)*p2  + k0*p3))
                 +   k2 *((1-k1)*((1-k0)*p4  + k0*p5)  + k1*((1-k0)*p6  + k0*p7)))
         +   k3 *((1-k2)*((1-k1)*((1-k0)*p8  + k0*p9)  + k1*((1-k0)*p10 + k0*p11))
                 +   k2 *((1-k1)*((1-k0)*p12 + k0*p13) + k1*((1-k0)*p14 + k0*p15)));
  endfunction

  real k0, k1, k2, k3, x, v, fpb, dfpb, ksb, g, f, th, ph;

  analog begin
    // band code from the bits (smooth thresholds at vdd/2)
    k0 = 0.5 * (1 + tanh((V(b0, vss) - vdd / 2) / 0.05));
    k1 = 0.5 * (1 + tanh((V(b1, vss) - vdd / 2) / 0.05));
    k2 = 0.5 * (1 + tanh((V(b2, vss) - vdd / 2) / 0.05));
    k3 = 0.5 * (1 + tanh((V(b3, vss) - vdd / 2) / 0.05));

    // the band's table entries
    fpb  = pick(k0, k1, k2, k3, fp0, fp1, fp2, fp3, fp4, fp5, fp6, fp7, fp8, fp9, fp10, fp11, fp12, fp13, fp14, fp15);
    ksb  = pick(k0, k1, k2, k3, ks0, ks1, ks2, ks3, ks4, ks5, ks6, ks7, ks8, ks9, ks10, ks11, ks12, ks13, ks14, ks15);
    dfpb = pick(k0, k1, k2, k3, dfp0, dfp1, dfp2, dfp3, dfp4, dfp5, dfp6, dfp7, dfp8, dfp9, dfp10, dfp11, dfp12, dfp13,
                dfp14, dfp15);

    // temperature mix x: 0 before twarm, 1 after twarm + tramp
    x = min(max(($abstime - twarm) / tramp, 0), 1);

    // f = fp(b) + ks(b) g(v - vp) + settling
    v = V(vctrl, vss) - vp;
    g = (a1 + x * da1) * v + (a2 + x * da2) * v * v + (a3 + x * da3) * v * v * v;
    f = fpb + x * dfpb + ksb * g + dfs * exp(-$abstime / taus) + dfs2 * exp(-$abstime / taus2);

    // excess phase at fb: d(phx)/dt = 2 pi (f - fnom) / n
    V(phx) <+ idt(2 * `M_PI * (f - fnom) / n, 0);

    // fb: a smooth square wave, rising where the total phase crosses 2 pi k; held low by rstb
    th = 2 * `M_PI * fnom / n * $abstime + V(phx) + ph0;
    I(fb, vss) <+ (V(fb, vss) - vdd / 2 * (1 + tanh(sin(th) / wedge))
                   * 0.5 * (1 + tanh((V(rstb, vss) - vdd / 2) / 0.05))) / rout;

    // time steps close in on each rising edge: the detector's adc_bridge reads fb only at time points
    ph = th - 2 * `M_PI * floor(th / (2 * `M_PI));
    $bound_step(max(0.25 * (2 * `M_PI - ph) / (2 * `M_PI * f / n), tres));

    // control node: the varactor wells' capacitance and their current in oscillation (none at the
    // operating point, where vctrl may have no DC path)
    I(vctrl, vss) <+ ddt(cv * V(vctrl, vss)) - iq * (1 - exp(-$abstime / 1e-9));
  end
endmodule
