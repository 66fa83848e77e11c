* norva_lf: the loop filter, second order and passive (NORVA architecture, sections Loop and Blocks).
* R in series with C1 from vctrl to vss, C2 from vctrl to vss. Loop: Icp 400 uA, Kvco about 130 MHz/V, N 32 give
* a 2.0 MHz bandwidth with R 8.0 kohm; b = C1/C2 of about 20 puts the zero at fc/4.6 and the pole at 4.6*fc.
* C2 counts every capacitance on vctrl: the pump's output, the varactor wells and the wiring add about 0.5 pF to
* the 1.8 pF drawn here.
.subckt norva_lf vctrl vss
* R: 8.0 kohm for the 2.0 MHz bandwidth; 1.41 um wide for matching and low 1/f noise; norva_bias holds its
* twin (same type, width, length and orientation) for the pump's V/R reference.
XR vctrl nrc vss sky130_fd_pr__res_high_po_1p41 l=33.5
* C1: 45 pF for the zero at fc/4.6 (about 0.43 MHz); 25 units of 30 x 30 um (1.8 pF each).
XC1 nrc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25
* C2: 1.8 pF drawn, about 2.3 pF with the pump, varactor wells and wiring (b about 20).
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
.ends norva_lf
