*------------------------------------------------------------------------------
* norva_lf.spice: second-order passive loop filter
*------------------------------------------------------------------------------
.subckt norva_lf vctrl vss

* series branch
XR   vctrl nrc  vss  sky130_fd_pr__res_high_po_1p41  l=33.5                 $ 8.0 kohm: fc 2 MHz; twin in norva_bias
XC1  nrc   vss       sky130_fd_pr__cap_mim_m3_1      w=30 l=30 mult=25 m=25  $ 45.4 pF: zero at fc/4.6

* shunt
* C1/20 = 2.27 pF on vctrl: 1.13 pF drawn, 1.01 pF of varactor wells in
* oscillation (vco bench, vctrl_cap_pf, tt 27 C), 0.10 pF pump output, wire.
XC2  vctrl vss       sky130_fd_pr__cap_mim_m3_1      w=23.6 l=23.6 mult=1 m=1  $ 1.13 pF: pole at 4.6 fc

* wire load (estimate)
Cwvc vctrl vss  20f   $ pump to filter and oscillator

.ends norva_lf
