norva_bias start-up bench: supply ramp, pd released, time until every output current settles within 2 %
* The supply ramps from 0 to vdd in 1 us (then, second run, in 100 us); pd comes from a kit inverter on the same
* ramping supply, so it follows vdd while the logic holds the bias down, and falls 1 us after the ramp ends.
* Each output runs into the same kit diodes as in the bias bench. bias_settle_us: from pd's release to the last
* moment any output current is more than 2 % from its value at the end of the run (bias_settle_slow_us: the same
* after the 100 us ramp). If the block never starts (an output below half its nominal value at the end), the
* figure printed is 999, which fails any limit.
.include ../spice/norva_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param tr=1u
.param trel=2u
.option method=trap xmu=0.45
* xmu 0.45 damps trap ringing: at 0.5 the currents through the 0 V sources alternate by 6 % point to point
* around the diodes' gate charge while every node voltage is steady

* supply ramp 0 -> vdd in tr
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Vsup vdd vddb 0
XDUT vddb 0 pd i_vco i_div i_buf i_ota i_cp norva_bias

* pd: an ideal step (100 ps edge) at trel into a kit inverter on the ramping supply
Vpdb pdin 0 PWL(0 0 {trel} 0 {trel+100p} {vdd})
XINV pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* loads: the users' diodes, as in the bias bench
XLV nv nv vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
Vav nv i_vco 0
Vad i_div nd 0
XLD nd nd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vab i_buf nb 0
XLB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vao i_ota no 0
XLO no no 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Vac i_cp nc 0
XLC nc nc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1

.control
* settle: the largest relative error of the five outputs against their final values, and the last time it
* exceeds 2 % (vector arithmetic on the whole run, no measure that can fail); ok: every output above half its
* nominal value at the end.
* run 1: 1 us ramp, pd released at 2 us, 10 us after release
tran 5n 12u 0 5n
let n = length(time)
let fv = i(vav)[n-1]
let fd = i(vad)[n-1]
let fb = i(vab)[n-1]
let fo = i(vao)[n-1]
let fc = i(vac)[n-1]
let e = abs(i(vav)/fv - 1)
let x = abs(i(vad)/fd - 1)
let e = e + (x - e)*(x gt e)
let x = abs(i(vab)/fb - 1)
let e = e + (x - e)*(x gt e)
let x = abs(i(vao)/fo - 1)
let e = e + (x - e)*(x gt e)
let x = abs(i(vac)/fc - 1)
let e = e + (x - e)*(x gt e)
let tlast = vecmax(time*(e gt 0.02))
let ts = 1e6*(tlast - 2e-6)
let ok = (fv gt 50e-6) and (fd gt 25e-6) and (fb gt 25e-6) and (fo gt 10e-6) and (fc gt 12.5e-6)
if ok = 0
  let ts = 999
end
echo "bias_settle_us = $&ts"
* run 2: 100 us ramp, pd released at 101 us, 10 us after release
alterparam tr=100u
alterparam trel=101u
reset
tran 20n 111u 0 20n
let n = length(time)
let fv = i(vav)[n-1]
let fd = i(vad)[n-1]
let fb = i(vab)[n-1]
let fo = i(vao)[n-1]
let fc = i(vac)[n-1]
let e = abs(i(vav)/fv - 1)
let x = abs(i(vad)/fd - 1)
let e = e + (x - e)*(x gt e)
let x = abs(i(vab)/fb - 1)
let e = e + (x - e)*(x gt e)
let x = abs(i(vao)/fo - 1)
let e = e + (x - e)*(x gt e)
let x = abs(i(vac)/fc - 1)
let e = e + (x - e)*(x gt e)
let tlast = vecmax(time*(e gt 0.02))
let ts = 1e6*(tlast - 101e-6)
let ok = (fv gt 50e-6) and (fd gt 25e-6) and (fb gt 25e-6) and (fo gt 10e-6) and (fc gt 12.5e-6)
if ok = 0
  let ts = 999
end
echo "bias_settle_slow_us = $&ts"
.endc
.end
