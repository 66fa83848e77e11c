NORVA cp bench: UP/DN currents over the output window, supply current and the boosters' bulk-loop margin
* DUT: norva_cp fed by norva_bias (i_cp 25 uA, i_ota 20 uA into the pump's own diodes), loaded by norva_lf on out.
* The pump has its own supply source (Vdc) so its current is read alone. The other bias outputs run into kit
* diodes like their users' (NORVA block interfaces, Bias currents): a pfet diode for i_vco, nfet diodes for
* i_div and i_buf. Every digital input (up, upb, dn, dnb, t0..t3, pre) comes from a DC level through two kit
* inverters (sky130_fd_sc_hd__inv_2), the real source impedance of CMOS logic. Trim code 5 (t0, t2 high) throughout;
* the other codes and the code-15 window (design review R12) are in the pump's second deck, cp_trim.
*
* Runs (out held by the source Vo; the filter sits on out as the real load):
*  - idd_ua: pump supply current at code 5 (400 uA), both switches off (the state in lock), out = 0.9 V.
*  - mismatch_pct: out swept 0.45..1.25 V in 50 mV steps (.dc, each point starting from the last), once with UP
*    alone on and once with DN alone on: max |Iup - Idn| over the sweep / mean of Iup and Idn over the sweep, in %.
*    icp_up_ua, icp_dn_ua: the two sweeps' points at out = 0.9 V.
*  - fb_margin = 1 - L, the worse of the two boosters, L the gain of the positive bulk loop (output -> divider ->
*    well of the opposite common-gate pfet -> opposite output -> divider -> own well). Method, at code 5 with both
*    switches on and out = 0.9 V:
*    1. Latch test, main loop closed: a 2 uA current pushed into the booster's second output (gnx, gpx) is swept
*       to 0 from +2 uA and from -2 uA in 0.5 uA steps (.dc carries its solution from point to point, so these are
*       the two unbalanced starts); if the two end states differ by more than 20 mV, or an output sits within
*       0.15 V of a rail, the booster has latched and fb_margin = -1.
*    2. The pump's cascode loop is opened: the sensed node (sn, sp) is forced at its own DC value (Rf* altered
*       from 1e12 to 1e-3 ohm onto a source set to the value just read), so the booster runs open loop at its
*       DC point and its bulk loop is not suppressed by the main loop.
*    3. The bulk loop is broken between each divider tap and the well it feeds (the pump joins them through a
*       small poly strap): an ac current from tap to well through the strap is a series voltage between them
*       (Middlebrook's voltage injection). The well draws no current, so what returns is exactly the tap's
*       voltage: L = v(tap)/v(well) at 1 Hz, read at tna/wna, tnb/wnb (booster n) and tpa/wpa, tpb/wpb
*       (booster p). Both breaks of one booster must agree within 0.1 (one loop), else fb_margin = -1; the
*       largest L of the four counts.
*    Swapping a divider's resistors (k -> 1 - k, the planted fault tests/faults/bulk_divider_swapped.patch) puts
*    the booster off its operating point: its two breaks read L = -5.7 and 0.22 at tt, and the row fails.
*  - Every operating point is checked: each booster node, divider tap, well and common-mode node must lie within
*    the rails (0.1 V margin). The pump solves by ngspice's own means (no retries here); a point outside the rails
*    is counted in cp_bad_points, and any such point voids the run's figures: mismatch_pct = 100, fb_margin = -1.
*  Labelled nodes read: x1.sn x1.sp x1.gn x1.gnx x1.gp x1.gpx x1.ncm x1.pcm, taps x1.tna x1.tnb x1.tpa x1.tpb and
*  wells x1.wna x1.wnb x1.wpa x1.wpb.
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

* measurement elements on labelled nodes: forcing of the sensed nodes (open, 1e12 ohm, until a run closes them),
* loop-breaking currents between each divider tap and its well (a current I from tap to well through the strap
* is a series voltage I*R_strap between them: Middlebrook's voltage injection; the well draws no current, so
* the return ratio is exactly v(tap)/v(well), whatever the strap's value)
Vfsn fsn 0 0.2
Rfsn fsn x1.sn 1e12
Vfsp fsp 0 1.6
Rfsp fsp x1.sp 1e12
Isna x1.tna x1.wna dc 0 ac 0
Isnb x1.tnb x1.wnb dc 0 ac 0
Ispa x1.tpa x1.wpa dc 0 ac 0
Ispb x1.tpb x1.wpb dc 0 ac 0
Ilxn 0 x1.gnx dc 0
Ilxp 0 x1.gpx dc 0

.control
set width=250
set hi = "$&vddc"
let x = vddc + 0.1
set hv1 = "$&x"
set nbad = 0

* ---------------- supply current, both switches off (the state in lock), out = 0.9 V, code 5
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let x = i(vdc)*1e6
echo "idd_ua = $&x"

* ---------------- UP alone, then DN alone, out swept 0.45..1.25 V (17 points; 0.9 V is point 9)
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
let x = iu[9]*1e6
echo "icp_up_ua = $&x"
let x = id[9]*1e6
echo "icp_dn_ua = $&x"
let avg = (mean(iu) + mean(id))/2
let mm = 100*vecmax(abs(iu - id))/avg
set mmv = "$&mm"
let su = 100*(vecmax(iu) - vecmin(iu))/avg
let sd = 100*(vecmax(id) - vecmin(id))/avg
echo "iup_span_pct = $&su"
echo "idn_span_pct = $&sd"

* ---------------- bulk-loop margin, code 5, both switches on, out = 0.9 V
alter vupc dc = $hi
alter vdnc dc = $hi
set latched = 0
set lo = 0.15
let hv = $hi - 0.15
set hv = "$&hv"
* 1. latch test from both unbalanced starts, main loop closed
dc ilxn 2u 0 -0.5u
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let n = length(v(x1.gn)) - 1
let a1 = v(x1.gn)
let a2 = v(x1.gnx)
let b1 = a1[n]
let b2 = a2[n]
set gn1 = "$&b1"
set gnx1 = "$&b2"
dc ilxn -2u 0 0.5u
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let n = length(v(x1.gn)) - 1
let a1 = v(x1.gn)
let a2 = v(x1.gnx)
let b1 = a1[n]
let b2 = a2[n]
if abs(b1 - $gn1) > 0.02 | abs(b2 - $gnx1) > 0.02
  set latched = 1
end
echo "fb_latch_gn = $gn1 $&b1 gnx = $gnx1 $&b2"
dc ilxp 2u 0 -0.5u
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let n = length(v(x1.gp)) - 1
let a1 = v(x1.gp)
let a2 = v(x1.gpx)
let b1 = a1[n]
let b2 = a2[n]
set gp1 = "$&b1"
set gpx1 = "$&b2"
dc ilxp -2u 0 0.5u
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
let n = length(v(x1.gp)) - 1
let a1 = v(x1.gp)
let a2 = v(x1.gpx)
let b1 = a1[n]
let b2 = a2[n]
if abs(b1 - $gp1) > 0.02 | abs(b2 - $gpx1) > 0.02
  set latched = 1
end
echo "fb_latch_gp = $gp1 $&b1 gpx = $gpx1 $&b2"
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
if v(x1.gn) < $lo | v(x1.gn) > $hv | v(x1.gnx) < $lo | v(x1.gnx) > $hv
  set latched = 1
end
if v(x1.gp) < $lo | v(x1.gp) > $hv | v(x1.gpx) < $lo | v(x1.gpx) > $hv
  set latched = 1
end
let x = v(x1.sn)
set vsn = "$&x"
let x = v(x1.sp)
set vsp = "$&x"

* 2. and 3., booster n: sn forced at its DC value (main loop open), then the loop broken at each well strap
alter vfsn dc = $vsn
alter rfsn = 1e-3
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
if v(x1.gn) < $lo | v(x1.gn) > $hv | v(x1.gnx) < $lo | v(x1.gnx) > $hv
  set latched = 1
end
alter isna acmag = 1
ac lin 1 1 1
let lna = real(v(x1.tna)/v(x1.wna))
echo "fb_l_na = $&lna"
set lna = "$&lna"
alter isna acmag = 0
alter isnb acmag = 1
ac lin 1 1 1
let lnb = real(v(x1.tnb)/v(x1.wnb))
echo "fb_l_nb = $&lnb"
set lnb = "$&lnb"
alter isnb acmag = 0
alter rfsn = 1e12

* booster p: sp forced at its DC value, then the loop broken at each well strap
alter vfsp dc = $vsp
alter rfsp = 1e-3
op
let bad = (vecmax(v(x1.gn)) gt $hv1) | (vecmax(v(x1.gnx)) gt $hv1) | (vecmax(v(x1.gp)) gt $hv1) | (vecmax(v(x1.gpx)) gt $hv1) | (vecmax(v(x1.tna)) gt $hv1) | (vecmax(v(x1.tnb)) gt $hv1) | (vecmax(v(x1.tpa)) gt $hv1) | (vecmax(v(x1.tpb)) gt $hv1) | (vecmax(v(x1.wna)) gt $hv1) | (vecmax(v(x1.wnb)) gt $hv1) | (vecmax(v(x1.wpa)) gt $hv1) | (vecmax(v(x1.wpb)) gt $hv1) | (vecmax(v(x1.ncm)) gt $hv1) | (vecmax(v(x1.pcm)) gt $hv1) | (vecmax(v(x1.sn)) gt $hv1) | (vecmax(v(x1.sp)) gt $hv1) | (vecmin(v(x1.gn)) lt -0.1) | (vecmin(v(x1.gnx)) lt -0.1) | (vecmin(v(x1.gp)) lt -0.1) | (vecmin(v(x1.gpx)) lt -0.1) | (vecmin(v(x1.tna)) lt -0.1) | (vecmin(v(x1.tnb)) lt -0.1) | (vecmin(v(x1.tpa)) lt -0.1) | (vecmin(v(x1.tpb)) lt -0.1) | (vecmin(v(x1.wna)) lt -0.1) | (vecmin(v(x1.wnb)) lt -0.1) | (vecmin(v(x1.wpa)) lt -0.1) | (vecmin(v(x1.wpb)) lt -0.1) | (vecmin(v(x1.ncm)) lt -0.1) | (vecmin(v(x1.pcm)) lt -0.1) | (vecmin(v(x1.sn)) lt -0.1) | (vecmin(v(x1.sp)) lt -0.1)
if bad
  let nb = $nbad + 1
  set nbad = "$&nb"
end
if v(x1.gp) < $lo | v(x1.gp) > $hv | v(x1.gpx) < $lo | v(x1.gpx) > $hv
  set latched = 1
end
alter ispa acmag = 1
ac lin 1 1 1
let lpa = real(v(x1.tpa)/v(x1.wpa))
echo "fb_l_pa = $&lpa"
set lpa = "$&lpa"
alter ispa acmag = 0
alter ispb acmag = 1
ac lin 1 1 1
let lpb = real(v(x1.tpb)/v(x1.wpb))
echo "fb_l_pb = $&lpb"
alter ispb acmag = 0
alter rfsp = 1e12

let lmax = max(max($lna, $lnb), max($lpa, lpb))
let fb_margin = 1 - lmax
* The two breaks of one booster read one loop. Where they differ by more than 0.1 the booster is not at the
* operating point that the measure assumes (a well forward-biased, or the bulk loop gone over), and no margin is
* claimed.
let dln = abs($lna - $lnb)
let dlp = abs($lpa - lpb)
echo "fb_l_split_n = $&dln"
echo "fb_l_split_p = $&dlp"
if (dln gt 0.1) | (dlp gt 0.1)
  let fb_margin = -1
end
if $latched > 0
  let fb_margin = -1
end
echo "cp_bad_points = $nbad"
if $nbad > 0
  set mmv = 100
  let fb_margin = -1
end
echo "mismatch_pct = $mmv"
echo "fb_latched = $latched"
echo "fb_margin = $&fb_margin"
.endc
.end
