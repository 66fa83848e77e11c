*------------------------------------------------------------------------------
* behavioural_fb.spice: oscillator and dividers on the model, at fb rate
*------------------------------------------------------------------------------
* Run A of the loop bench's two-run substitute: norva_vco_model (Verilog-A, model
* norva_vco_m written by benches/loop.py from the corner's measurement) gives fb's
* phase on tp; the dividers pass it on. Models, never part of the IP.

.subckt norva_vco vdd vss vctrl b0 b1 b2 b3 i_vco tp tn
* stands for the tail's pfet diode
Rvco  vdd i_vco 10k
Nosc  vctrl b0 b1 b2 b3 vdd tp vss norva_vco_m
Btn   tn 0 V = v(vdd) - v(tp)
.ends norva_vco

.subckt norva_coil tp tn
Rc    tp tn 1meg
.ends norva_coil

.subckt norva_div2 vdd vss inp inn i_div o
Rdiv  i_div vss 10k
Bo    o 0 V = v(inp)
.ends norva_div2

* rstb low holds fb low
.subckt norva_div16 vdd vss clk rstb fb
Bfb   fb 0 V = v(clk)*0.5*(1 + tanh(20*(v(rstb) - 0.5*v(vdd))))
.ends norva_div16

* off the loop's path
.subckt norva_obuf vdd vss inp inn i_buf en ckp ckn
Rbuf  i_buf vss 10k
Bp    ckp 0 V = v(inp)
Bn    ckn 0 V = v(inn)
.ends norva_obuf
