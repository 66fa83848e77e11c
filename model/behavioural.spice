* NORVA behavioural stand-ins for the loop's blocks, each with the ports of the block it replaces.
* They close the loop before the transistors exist and are swapped out one block at a time (benches/loop.py,
* option --behavioural). They are models, never part of the IP: no bench of sign-off's cells uses them.
* Parameters: vdd (supply), bf0 (oscillator frequency at vc0, Hz), bkv (Kvco, Hz/V), bvc0 (V), bicp (pump
* current, A).

.param bf0=4.0e9 bkv=130e6 bvc0=0.9 bicp=400e-6

* Digital thresholds and edges for the XSPICE parts (the tool notes: every delay set, in ps).
.model norva_b_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model norva_b_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.model norva_b_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model norva_b_and d_and(rise_delay=20e-12 fall_delay=20e-12 input_load=1e-15)
.model norva_b_buf d_buffer(rise_delay=100e-12 fall_delay=100e-12 input_load=1e-15)
.model norva_b_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model norva_b_tff d_tff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model norva_b_high d_pullup(load=1e-15)
.model norva_b_low d_pulldown(load=1e-15)

* Phase-frequency detector: two resettable flip-flops, an AND and a 100 ps reset delay (overlap about 150 ps).
.subckt norva_pfd vdd vss ref fb en up upb dn dnb
Aone one norva_b_high
Azero zero norva_b_low
Ain [ref fb en] [dref dfb den] norva_b_adc
Aenb den denb norva_b_inv
Aup one dref zero drst dup dupb norva_b_dff
Adn one dfb zero drst ddn ddnb norva_b_dff
Aboth [dup ddn] dboth norva_b_and
Adly dboth ddly norva_b_buf
Arst [ddly denb] drst d_or_b
.model d_or_b d_or(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
Aout [dup dupb ddn ddnb] [up upb dn dnb] norva_b_dac
.ends norva_pfd

* Charge pump: Icp*(up) - Icp*(dn) into out, from the up and dn levels; pre ties out to 0.5*vdd through 1 kohm.
.subckt norva_cp vdd vss up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out
* 10 kohm stands for the pump's diodes on its bias inputs.
Rcp i_cp vss 10k
Rota i_ota vss 10k
Bpump vss out I = bicp*(v(up)/vdd) - bicp*(v(dn)/vdd) + (v(pre)/vdd)*(0.5*vdd - v(out))/1k
.ends norva_cp

* Oscillator: a quadrature pair of integrators at 2*pi*f(vctrl), amplitude held at 1 by a slow correction;
* tp and tn swing 0.5 V a side around 0.9 V. f = bf0 + bkv*(vctrl - bvc0); the band and bias ports are unused.
.subckt norva_vco vdd vss vctrl b0 b1 b2 b3 i_vco tp tn
* 10 kohm to vdd stands for the tail's pfet diode.
Rvco vdd i_vco 10k
Bw w 0 V = 2*3.14159265*(bf0 + bkv*(v(vctrl) - bvc0))*1e-9
Bx 0 x I = -v(w)*v(y) + 0.05*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(x)
Cx x 0 1n ic=1
By 0 y I = v(w)*v(x) + 0.05*v(w)*(1 - v(x)*v(x) - v(y)*v(y))*v(y)
Cy y 0 1n ic=0
Btp tp 0 V = 0.9 + 0.5*v(x)
Btn tn 0 V = 0.9 - 0.5*v(x)
.ends norva_vco

* Coil: absent in the behavioural oscillator (it carries its own tank); a large resistor keeps the nodes defined.
.subckt norva_coil tp tn
Rc tp tn 1meg
.ends norva_coil

* Divide-by-2 and divide-by-16: toggle flip-flops on the tank's zero crossings.
.subckt norva_div2 vdd vss inp inn i_div o
* 10 kohm stands for the tail's nfet diode.
Rdiv i_div vss 10k
Bd d 0 V = v(inp) - v(inn) > 0 ? vdd : 0
Ain [d] [dd] norva_b_adc
Azero zero norva_b_low
Aone one norva_b_high
At one dd zero zero dq dqb norva_b_tff
Aout [dq] [o] norva_b_dac
.ends norva_div2

.subckt norva_div16 vdd vss clk rstb fb
Ain [clk rstb] [dclk drstb] norva_b_adc
Ar drstb drst norva_b_inv
Azero zero norva_b_low
Aone one norva_b_high
At1 one dclk zero drst q1 q1b norva_b_tff
At2 one q1b zero drst q2 q2b norva_b_tff
At3 one q2b zero drst q3 q3b norva_b_tff
At4 one q3b zero drst q4 q4b norva_b_tff
Aout [q4] [fb] norva_b_dac
.ends norva_div16

* Bias: current sources in the directions of the NORVA block interfaces.
.subckt norva_bias vdd vss pd i_vco i_div i_buf i_ota i_cp
Ivco i_vco vss 100u
Idiv vdd i_div 50u
Ibuf vdd i_buf 50u
Iota vdd i_ota 20u
Icp vdd i_cp 25u
.ends norva_bias

* Output buffer: two comparators on the tank.
.subckt norva_obuf vdd vss inp inn i_buf en ckp ckn
* 10 kohm stands for the tail's nfet diode.
Rbuf i_buf vss 10k
Bp ckp 0 V = v(inp) - v(inn) > 0 ? vdd : 0
Bn ckn 0 V = v(inp) - v(inn) > 0 ? 0 : vdd
.ends norva_obuf
