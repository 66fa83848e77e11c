*------------------------------------------------------------------------------
* norva_coil.spice: pi model of the tank coil (not drawn)
*------------------------------------------------------------------------------
* The kit's spirals have no model in its combined library: this is the plan's
* pi model, sized after sky130_fd_pr__ind_03_90 with a lower Q.
.subckt norva_coil tp tn

* series branch
Ls   tp nm  1.5n   $ 1.05 pF differential resonates at 4.0 GHz
Rs   nm tn  3.77   $ Q = 10 at 4.0 GHz

* oxide to substrate, each end
Cop  tp sp  55f
Rsp  sp 0   20
Con  tn sn  55f
Rsn  sn 0   20

.ends norva_coil
