* NORVA behavioural stand-ins at the feedback rate, for the settling run (run A) of the loop bench's two-run
* substitute (benches/loop.py --mode split). The oscillator and both dividers together are one quadrature
* oscillator at f(vctrl)/32, so the run needs no 4 GHz time steps: f = bf0 + bkv*(vctrl - bvc0), fitted to the
* oscillator's own measurement at the corner (frequency at bvc0 and Kvco). The dividers' stand-ins pass its
* edges on (div16 holds fb low while rstb is low). Models, never part of the IP.
* Parameters: vdd, bf0 (Hz), bkv (Hz/V), bvc0 (V).

.param bf0=4.0e9 bkv=130e6 bvc0=0.9

.subckt norva_vco vdd vss vctrl b0 b1 b2 b3 i_vco tp tn
* 10 kohm to vdd stands for the tail's pfet diode.
Rvco vdd i_vco 10k
Bw w 0 V = 2*3.14159265*(bf0 + bkv*(v(vctrl) - bvc0))/32*1e-9
Bx 0 x I = -v(w)*v(y) + 0.05*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(x)
Cx x 0 1n
By 0 y I = v(w)*v(x) + 0.05*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(y)
Cy y 0 1n
Btp tp 0 V = 0.9 + 0.5*v(x)
Btn tn 0 V = 0.9 - 0.5*v(x)
.ends norva_vco

.subckt norva_coil tp tn
Rc tp tn 1meg
.ends norva_coil

* A smooth comparator (about 50 ps edges at 125 MHz and 0.5 V a side, as the real divider gives) passes the
* stand-in's phase on.
.subckt norva_div2 vdd vss inp inn i_div o
Rdiv i_div vss 10k
Bo o 0 V = 0.5*vdd*(1 + tanh(50*(v(inp) - v(inn))))
.ends norva_div2

.subckt norva_div16 vdd vss clk rstb fb
Bfb fb 0 V = v(clk)*0.5*(1 + tanh(20*(v(rstb) - 0.5*vdd)))
.ends norva_div16

.subckt norva_obuf vdd vss inp inn i_buf en ckp ckn
Rbuf i_buf vss 10k
Bp ckp 0 V = 0.5*vdd*(1 + tanh(200*(v(inp) - v(inn))))
Bn ckn 0 V = 0.5*vdd*(1 - tanh(200*(v(inp) - v(inn))))
.ends norva_obuf
