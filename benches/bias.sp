norva_bias bench: output currents into the users' diodes, supply current, Icp*R
* Each output runs into a kit diode-connected transistor like its user's (NORVA block interfaces, section Bias
* currents): a pfet diode from vdd for i_vco (the oscillator's tail reference), nfet diodes to vss for the others.
* A 0 V source in series with each load reads its current. i_cp_r_v is i_cp times the resistance of one more
* R_twin (read at vdd/9 across it): the pump's Icp*R, which should be vdd/9 at every corner. core_ua is the
* supply current less the sourced outputs. pd_supply_ua and pd_out_ua are read with pd high.
.include ../spice/norva_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option method=trap

Vdd vdd 0 {vdd}
* the bias block's own supply, read by Vsup
Vsup vdd vddb 0
Vpd pd 0 0
XDUT vddb 0 pd i_vco i_div i_buf i_ota i_cp norva_bias

* i_vco: the oscillator's pfet diode, 1/40 of an 800 um tail (100 uA; a pfet_01v8 sits near vdd - 1.25 V here)
XLV nv nv vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
Vav nv i_vco 0
* i_div: the divider's nfet diode (50 uA, about 0.65 V)
Vad i_div nd 0
XLD nd nd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* i_buf: the output buffer's nfet diode (50 uA)
Vab i_buf nb 0
XLB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
* i_ota: the pump OTAs' nfet diode (20 uA)
Vao i_ota no 0
XLO no no 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* i_cp: the pump's reference nfet diode (25 uA)
Vac i_cp nc 0
XLC nc nc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1

* one more R_twin (the loop filter's R), read at vdd/9
Vrt rt 0 {vdd/9}
XRT rt 0 0 sky130_fd_pr__res_high_po_1p41 l=33.5

.control
op
let ivco = 1e6*i(vav)
let idiv = 1e6*i(vad)
let ibuf = 1e6*i(vab)
let iota = 1e6*i(vao)
let icp = 1e6*i(vac)
let isup = 1e6*i(vsup)
let icore = isup - idiv - ibuf - iota - icp
let rtwin = v(rt)/(-i(vrt))
let icpr = icp*1e-6*rtwin
echo "i_vco_ua = $&ivco"
echo "i_div_ua = $&idiv"
echo "i_buf_ua = $&ibuf"
echo "i_ota_ua = $&iota"
echo "i_cp_ua = $&icp"
echo "supply_ua = $&isup"
echo "core_ua = $&icore"
echo "i_cp_r_v = $&icpr"
* power-down: pd high, every output and the supply down to leakage
alter vpd dc = $&vdd
op
let pdsup = 1e6*i(vsup)
let pdout = 1e6*(abs(i(vav)) + abs(i(vad)) + abs(i(vab)) + abs(i(vao)) + abs(i(vac)))
echo "pd_supply_ua = $&pdsup"
echo "pd_out_ua = $&pdout"
.endc
.end
