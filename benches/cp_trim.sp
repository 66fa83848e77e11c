NORVA cp_trim bench: the pump's UP/DN currents at trim codes 0, 7, 8, 15 and its window at code 15
* The pump's second deck (the first, cp, holds code 5, the supply current and the bulk-loop margin). Same DUT,
* bias, filter load and logic drive as cp: norva_cp fed by norva_bias, loaded by norva_lf, every digital input from
* a DC level through two kit inverters (sky130_fd_sc_hd__inv_2).
* Runs (out held by the source Vo):
*  - icp_up_cN_ua, icp_dn_cN_ua for codes N = 0, 7, 8, 15 at out = 0.9 V (binary: 200 uA + 40 uA a code).
*  - mismatch_c15_pct: out swept 0.45..1.25 V in 50 mV steps at code 15 (800 uA), UP alone on and DN alone on:
*    max |Iup - Idn| / mean, in %; iup_c15_span_pct, idn_c15_span_pct: each side's own spread. Design review R12
*    (the UP source's headroom at 800 uA and 1.71 V) is judged at ss.
*  - Every operating point is checked (booster nodes, divider taps, wells and common-mode nodes within the rails,
*    0.1 V margin); a point outside is counted in cp_trim_bad_points and voids mismatch_c15_pct (printed 100).
.include ../spice/norva_cp.spice
.include ../spice/norva_bias.spice
.include ../spice/norva_lf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.csparam vddc={vdd}
.option method=trap

Vdd vdd 0 {vdd}
* the pump's own supply, read for idd_ua
Vdc vdd vddc_n 0

* bias block and the loads of its other outputs (estimates of the users' diodes)
Vpd pd 0 0
Xb vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
XDV i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XDD i_div i_div 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XDB i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4

* digital inputs: DC level -> two inverters -> port (same polarity as the level)
Vupc upc 0 0
Vdnc dnc 0 0
Vt0c t0c 0 {vdd}
Vt1c t1c 0 0
Vt2c t2c 0 {vdd}
Vt3c t3c 0 0
Vprec prec 0 0
XIU upc 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
XIUB upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
XID dnc 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
XIDB dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
XIT0 t0c 0 0 vdd vdd t0b sky130_fd_sc_hd__inv_2
XIT0B t0b 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_2
XIT1 t1c 0 0 vdd vdd t1b sky130_fd_sc_hd__inv_2
XIT1B t1b 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_2
XIT2 t2c 0 0 vdd vdd t2b sky130_fd_sc_hd__inv_2
XIT2B t2b 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_2
XIT3 t3c 0 0 vdd vdd t3b sky130_fd_sc_hd__inv_2
XIT3B t3b 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_2
XIP prec 0 0 vdd vdd preb sky130_fd_sc_hd__inv_2
XIPB preb 0 0 vdd vdd pre sky130_fd_sc_hd__inv_2

* the pump, its filter, and the source that holds out
X1 vddc_n 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp
Xlf out 0 norva_lf
Vo out 0 0.9

.control
set width=250
set hi = "$&vddc"
let x = vddc + 0.1
set hv1 = "$&x"
set nbad = 0

* ---------------- code 0 at out = 0.9 V
alter vt0c dc = 0
alter vt1c dc = 0
alter vt2c dc = 0
alter vt3c dc = 0
alter vupc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = i(vo)*1e6
echo "icp_up_c0_ua = $&x"
alter vupc dc = 0
alter vdnc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = -i(vo)*1e6
echo "icp_dn_c0_ua = $&x"
alter vdnc dc = 0

* ---------------- code 7 at out = 0.9 V
alter vt0c dc = $hi
alter vt1c dc = $hi
alter vt2c dc = $hi
alter vt3c dc = 0
alter vupc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = i(vo)*1e6
echo "icp_up_c7_ua = $&x"
alter vupc dc = 0
alter vdnc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = -i(vo)*1e6
echo "icp_dn_c7_ua = $&x"
alter vdnc dc = 0

* ---------------- code 8 at out = 0.9 V
alter vt0c dc = 0
alter vt1c dc = 0
alter vt2c dc = 0
alter vt3c dc = $hi
alter vupc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = i(vo)*1e6
echo "icp_up_c8_ua = $&x"
alter vupc dc = 0
alter vdnc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = -i(vo)*1e6
echo "icp_dn_c8_ua = $&x"
alter vdnc dc = 0

* ---------------- code 15 at out = 0.9 V
alter vt0c dc = $hi
alter vt1c dc = $hi
alter vt2c dc = $hi
alter vt3c dc = $hi
alter vupc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = i(vo)*1e6
echo "icp_up_c15_ua = $&x"
alter vupc dc = 0
alter vdnc dc = $hi
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = -i(vo)*1e6
echo "icp_dn_c15_ua = $&x"
alter vdnc dc = 0

* ---------------- the window at code 15 (design review R12: UP headroom at 800 uA)
alter vupc dc = $hi
dc vo 0.45 1.25 0.05
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let iu = i(vo)
set pu = $curplot
alter vupc dc = 0
alter vdnc dc = $hi
dc vo 0.45 1.25 0.05
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let id = -i(vo)
let iu = {$pu}.iu
alter vdnc dc = 0
let avg = (mean(iu) + mean(id))/2
let mm = 100*vecmax(abs(iu - id))/avg
let su = 100*(vecmax(iu) - vecmin(iu))/avg
let sd = 100*(vecmax(id) - vecmin(id))/avg
echo "iup_c15_span_pct = $&su"
echo "idn_c15_span_pct = $&sd"
echo "cp_trim_bad_points = $nbad"
if $nbad > 0
  let mm = 100
end
echo "mismatch_c15_pct = $&mm"
.endc
.end
