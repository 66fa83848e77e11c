* NORVA spe bench: static phase error of the phase detector and pump with the filter (untrimmed: nominal trim
* code 5). The reference and the feedback are 125 MHz clocks through kit clock buffers; the feedback is offset by
* dly. For two offsets the net charge into the filter over five settled cycles (40-80 ns) is integrated through
* a 0 V sense source; the offset of zero net charge, interpolated between the two, is the static phase error
* (fb minus ref at the detector's inputs, at vdd/2). Printed as a magnitude.
.include ../spice/norva_bias.spice
.include ../spice/norva_pfd.spice
.include ../spice/norva_cp.spice
.include ../spice/norva_lf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dly=-20p
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
* clocks: 40 ps edges into kit clock buffers (a real source impedance); fb offset by dly
Vr rs 0 PULSE(0 {vdd} 2n 40p 40p 3.96n 8n)
Vf fs 0 PULSE(0 {vdd} {2n+dly} 40p 40p 3.96n 8n)
Xr rs 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4
Xf fs 0 0 vddd vddd fb sky130_fd_sc_hd__clkbuf_4
* codes through kit inverters: detector enabled after 1 ns, trim code 5 (t0, t2), preset off
Ven en_n 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Xen en_n 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
Vt0 t0_n 0 0
Xt0 t0_n 0 0 vddd vddd t0 sky130_fd_sc_hd__inv_2
Vt1 t1_n 0 {vdd}
Xt1 t1_n 0 0 vddd vddd t1 sky130_fd_sc_hd__inv_2
Vt2 t2_n 0 0
Xt2 t2_n 0 0 vddd vddd t2 sky130_fd_sc_hd__inv_2
Vt3 t3_n 0 {vdd}
Xt3 t3_n 0 0 vddd vddd t3 sky130_fd_sc_hd__inv_2
Vpre pre_n 0 {vdd}
Xpre pre_n 0 0 vddd vddd pre sky130_fd_sc_hd__inv_2
* bias, its other outputs into stand-ins of their users' diodes
Xb vdd 0 0 i_vco i_div i_buf i_ota i_cp norva_bias
XDv i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDd i_div i_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpfd vdd 0 ref fb en up upb dn dnb norva_pfd
Xcp vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp
* 0 V sense of the pump's current into the filter (and the varactor wells' stand-in, 0.5 pF)
Vsense out vctrl 0
Xlf vctrl 0 norva_lf
Cvar vctrl 0 0.5p
.ic v(vctrl)=0.85 v(xlf.nrc)=0.85
.option method=trap
.tran 2p 82n 0 10p
.control
run
meas tran q1 integ i(vsense) from=40n to=80n
meas tran tr1 when v(ref)=0.9 rise=6
meas tran tf1 when v(fb)=0.9 rise=6
let off1 = tf1 - tr1
* values carried across the second run in variables (vectors stay in the first run's plot)
set q1v = "$&q1"
set off1v = "$&off1"
alterparam dly=20p
reset
run
meas tran q2 integ i(vsense) from=40n to=80n
meas tran tr2 when v(ref)=0.9 rise=6
meas tran tf2 when v(fb)=0.9 rise=6
let off2 = tf2 - tr2
let q1 = $q1v
let off1 = $off1v
let spe = off1 - q1*(off2 - off1)/(q2 - q1)
let static_phase_error_ps = abs(spe)*1e12
let q_per_cycle_fc = q1/5*1e15
let off1_ps = off1*1e12
let off2_ps = off2*1e12
print off1_ps off2_ps q_per_cycle_fc static_phase_error_ps
.endc
.end
