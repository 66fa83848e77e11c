*------------------------------------------------------------------------------
* norva_model.spice: behavioural detector, pump, oscillator, filter, logic
*------------------------------------------------------------------------------
* Parameters (.param, written by benches/loop.py from the corner's measurement):
*   vdd                supply
*   tpulse             detector overlap pulse (s)
*   tos                static offset: fb - ref at zero net charge (s)
*   kd                 detector-and-pump small-signal gain
*   icp0 .. icp15      pump current at each trim code (A)
*   rpre vtap          preset: vctrl tied to vtap through rpre
* Models norva_vco_m (norva_vco_model.va) and norva_lf_m (norva_lf_model.va) are written by the script.

*------------------------------------------------------------------------------
* digital parts: every delay set, in ps
*------------------------------------------------------------------------------
.model norva_m_adc   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model norva_m_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model norva_m_dff   d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model norva_m_and   d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model norva_m_or    d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model norva_m_inv   d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model norva_m_high  d_pullup(load=1e-15)
.model norva_m_low   d_pulldown(load=1e-15)
* overlap: dff reset, and, or, reset delay (1 ps each but the last)
.model norva_m_rst   d_buffer(rise_delay={max(tpulse-3e-12, 1e-12)} fall_delay=1e-12 input_load=1e-15)
* static offset: the input that must come first is delayed
.model norva_m_dref  d_buffer(rise_delay={1e-12+max(tos, 0)} fall_delay={1e-12+max(tos, 0)} input_load=1e-15)
.model norva_m_dfb   d_buffer(rise_delay={1e-12+max(-tos, 0)} fall_delay={1e-12+max(-tos, 0)} input_load=1e-15)

*------------------------------------------------------------------------------
* phase detector: two resettable flip-flops, and, reset delay
*------------------------------------------------------------------------------
.subckt norva_pfd_m dref dfb den dup ddn
Aone   one norva_m_high
Azero  zero norva_m_low
Ar     dref drefd norva_m_dref
Af     dfb dfbd norva_m_dfb
Aup    one drefd zero drst dup dupb norva_m_dff
Adn    one dfbd zero drst ddn ddnb norva_m_dff
Aboth  [dup ddn] dboth norva_m_and
Adly   dboth ddly norva_m_rst
Aenb   den denb norva_m_inv
Arst   [ddly denb] drst norva_m_or
.ends norva_pfd_m

*------------------------------------------------------------------------------
* charge pump: I = kd Icp(code) (up - dn) + pre (vtap - v)/rpre
*------------------------------------------------------------------------------
* Icp(code): the measured table, bit by bit (t3 MSB); UP and DN fade out
* within 0.25 V of the rails (the legs' headroom).
.subckt norva_cp_m up dn t0 t1 t2 t3 pre out
Bicp icp 0 V = (v(t3) > vdd/2 ?
+   (v(t2) > vdd/2 ? (v(t1) > vdd/2 ? (v(t0) > vdd/2 ? icp15 : icp14) : (v(t0) > vdd/2 ? icp13 : icp12))
+                  : (v(t1) > vdd/2 ? (v(t0) > vdd/2 ? icp11 : icp10) : (v(t0) > vdd/2 ? icp9  : icp8)))
+ : (v(t2) > vdd/2 ? (v(t1) > vdd/2 ? (v(t0) > vdd/2 ? icp7  : icp6)  : (v(t0) > vdd/2 ? icp5  : icp4))
+                  : (v(t1) > vdd/2 ? (v(t0) > vdd/2 ? icp3  : icp2)  : (v(t0) > vdd/2 ? icp1  : icp0))))
Bout 0 out I = kd*v(icp)*(v(up)/vdd*0.5*(1 + tanh((vdd - 0.25 - v(out))/0.05))
+                       - v(dn)/vdd*0.5*(1 + tanh((v(out) - 0.25)/0.05)))
+            + v(pre)/vdd*(vtap - v(out))/rpre
* a DC path for the operating point only
Rdc out 0 1e12
.ends norva_cp_m
