*------------------------------------------------------------------------------
* norva_pll.spice: the nine leaf blocks wired (not a listed cell)
*------------------------------------------------------------------------------
* ports: supply; reference; the controller's pd pfd_en pre t0..t3 b0..b3 div_rstb
* oben; outputs ckp ckn (4.000 GHz), fb (125 MHz) and vctrl (observed)
.subckt norva_pll vdd vss ref pd pfd_en pre t0 t1 t2 t3 b0 b1 b2 b3 rstb oben ckp ckn fb vctrl
Xbias vdd vss pd i_vco i_div i_buf i_ota i_cp norva_bias
Xpfd vdd vss ref fb pfd_en up upb dn dnb norva_pfd
Xcp vdd vss up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre vctrl norva_cp
Xlf vctrl vss norva_lf
Xvco vdd vss vctrl b0 b1 b2 b3 i_vco tp tn norva_vco
Xcoil tp tn norva_coil
Xdiv2 vdd vss tp tn i_div c2g norva_div2
Xdiv16 vdd vss c2g rstb fb norva_div16
Xobuf vdd vss tp tn i_buf oben ckp ckn norva_obuf
.ends norva_pll
