NORVA bias bench
*------------------------------------------------------------------------------
* bias.sp: norva_bias output currents, supply, Icp*R, power-down
*------------------------------------------------------------------------------
* Each output runs into a kit diode like its user's, read by a 0 V source.
* i_cp_r_v: i_cp times one more R_twin, read at vdd/9 (should be vdd/9).
.include ../spice/norva_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option method=trap

*------------------------------------------------------------------------------
* supply and block
*------------------------------------------------------------------------------
Vdd   vdd  0     {vdd}
Vsup  vdd  vddb  0                                   $ supply_ua: the block alone
Vpd   pd   0     0
XDUT  vddb 0 pd i_vco i_div i_buf i_ota i_cp  norva_bias

*------------------------------------------------------------------------------
* users' diodes
*------------------------------------------------------------------------------
XLV   nv nv vdd vdd  sky130_fd_pr__pfet_01v8  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ i_vco, 100 uA
Vav   nv    i_vco 0
Vad   i_div nd    0
XLD   nd nd 0 0      sky130_fd_pr__nfet_01v8  w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58   $ i_div, 50 uA
Vab   i_buf nb    0
XLB   nb nb 0 0      sky130_fd_pr__nfet_01v8  w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58   $ i_buf, 50 uA
Vao   i_ota no    0
XLO   no no 0 0      sky130_fd_pr__nfet_01v8  w=4  l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ i_ota, 20 uA
Vac   i_cp  nc    0
XLC   nc nc 0 0      sky130_fd_pr__nfet_01v8  w=5  l=1   ad=1.45 as=1.45 pd=10.58 ps=10.58 $ i_cp, 25 uA

*------------------------------------------------------------------------------
* R_twin read at vdd/9
*------------------------------------------------------------------------------
Vrt   rt   0  {vdd/9}
XRT   rt   0  0  sky130_fd_pr__res_high_po_1p41  l=33.5

*------------------------------------------------------------------------------
* measures
*------------------------------------------------------------------------------
.control
op
let i_vco_ua = 1e6*i(vav)
let i_div_ua = 1e6*i(vad)
let i_buf_ua = 1e6*i(vab)
let i_ota_ua = 1e6*i(vao)
let i_cp_ua = 1e6*i(vac)
let supply_ua = 1e6*i(vsup)
let core_ua = supply_ua - i_div_ua - i_buf_ua - i_ota_ua - i_cp_ua
let i_cp_r_v = i_cp_ua*1e-6*v(rt)/(-i(vrt))
foreach f i_vco_ua i_div_ua i_buf_ua i_ota_ua i_cp_ua supply_ua core_ua i_cp_r_v
  let x = $f
  echo "$f = $&x"
end
* power-down
let vs = v(vdd)
alter vpd dc = $&vs
op
let pd_supply_ua = 1e6*i(vsup)
let pd_out_ua = 1e6*(abs(i(vav)) + abs(i(vad)) + abs(i(vab)) + abs(i(vao)) + abs(i(vac)))
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_out_ua = $&pd_out_ua"
.endc
.end
