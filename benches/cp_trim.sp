NORVA cp_trim bench
*------------------------------------------------------------------------------------------------------------------
* cp_trim.sp: pump current at all 16 trim codes, window at code 15
*------------------------------------------------------------------------------------------------------------------
.include ../spice/norva_cp.spice
.include ../spice/norva_bias.spice
.include ../spice/norva_lf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.csparam vddc={vdd}
.option method=trap
* Every operating point is found by dynamic gmin stepping from no first guess (direct Newton fails here, and a
* pseudo-transient operating point lands in false states of the nested loops): noopiter goes straight to it, and 12
* iterations a gmin step (itl2, default 50) make a step that does not converge give way to a smaller one sooner.
* Tolerances are unchanged; every printed figure equal to all digits against itl2 50 with the direct try, at tt, ss
* and ff, in 45 % fewer iterations (design notes, CI cost).
.option noopiter itl2=12

*------------------------------------------------------------------------------------------------------------------
* supplies, bias and its other users
*------------------------------------------------------------------------------------------------------------------
Vdd    vdd    0       {vdd}
Vpd    pd     0       0
Xb     vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
XDV    i_vco  i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=4 m=4   $ oscillator's diode
XDD    i_div  i_div 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ divider's diode
XDB    i_buf  i_buf 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ buffer's diode

*------------------------------------------------------------------------------------------------------------------
* logic inputs: DC level, two kit inverters, port
*------------------------------------------------------------------------------------------------------------------
Vupc   upc    0  0
Vdnc   dnc    0  0
Vt0c   t0c    0  0
Vt1c   t1c    0  0
Vt2c   t2c    0  0
Vt3c   t3c    0  0
Vprec  prec   0  0
XIU    upc   0 0 vdd vdd upb  sky130_fd_sc_hd__inv_2
XIUB   upb   0 0 vdd vdd up   sky130_fd_sc_hd__inv_2
XID    dnc   0 0 vdd vdd dnb  sky130_fd_sc_hd__inv_2
XIDB   dnb   0 0 vdd vdd dn   sky130_fd_sc_hd__inv_2
XIT0   t0c   0 0 vdd vdd t0b  sky130_fd_sc_hd__inv_2
XIT0B  t0b   0 0 vdd vdd t0   sky130_fd_sc_hd__inv_2
XIT1   t1c   0 0 vdd vdd t1b  sky130_fd_sc_hd__inv_2
XIT1B  t1b   0 0 vdd vdd t1   sky130_fd_sc_hd__inv_2
XIT2   t2c   0 0 vdd vdd t2b  sky130_fd_sc_hd__inv_2
XIT2B  t2b   0 0 vdd vdd t2   sky130_fd_sc_hd__inv_2
XIT3   t3c   0 0 vdd vdd t3b  sky130_fd_sc_hd__inv_2
XIT3B  t3b   0 0 vdd vdd t3   sky130_fd_sc_hd__inv_2
XIP    prec  0 0 vdd vdd preb sky130_fd_sc_hd__inv_2
XIPB   preb  0 0 vdd vdd pre  sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------------------------------------------
* pump, its filter, the source that holds out
*------------------------------------------------------------------------------------------------------------------
X1     vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp
Xlf    out 0 norva_lf
Vo     out 0 0.9

.control
set width=250
set hi = "$&vddc"
let x = vddc + 0.1
set hv1 = "$&x"

*------------------------------------------------------------------------------------------------------------------
* codes 0..15 at out 0.9 V: UP alone, then DN alone
*------------------------------------------------------------------------------------------------------------------
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set r = $c
  foreach b 0 1 2 3
    let bit = $r - 2*floor($r/2)
    let r = floor($r/2)
    set r = "$&r"
    let x = bit*vddc
    alter vt{$b}c dc = $&x
  end
  set nn = $c
  if $c < 10
    set nn = "0$c"
  end
  alter vupc dc = $hi
  op
  if $c = 0
    set plist = ( $curplot )
  else
    set plist = ( $plist $curplot )
  end
  let x = i(vo)*1e6
  echo "icp_up_c{$nn}_ua = $&x"
  alter vupc dc = 0
  alter vdnc dc = $hi
  op
  set plist = ( $plist $curplot )
  let x = -i(vo)*1e6
  echo "icp_dn_c{$nn}_ua = $&x"
  alter vdnc dc = 0
end

*------------------------------------------------------------------------------------------------------------------
* code 15 (design review R12: UP headroom at the top code), out 0.45..1.25 V in 0.1 V steps
*------------------------------------------------------------------------------------------------------------------
foreach side up dn
  alter v{$side}c dc = $hi
  dc vo 0.45 1.25 0.1
  let cur = i(vo)
  set plist = ( $plist $curplot )
  set pl_$side = $curplot
  alter v{$side}c dc = 0
end
let iu = {$pl_up}.cur
let id = -{$pl_dn}.cur
let avg = (mean(iu) + mean(id))/2
let mm = 100*vecmax(abs(iu - id))/avg
let su = 100*(vecmax(iu) - vecmin(iu))/avg
let sd = 100*(vecmax(id) - vecmin(id))/avg
echo "iup_c15_span_pct = $&su"
echo "idn_c15_span_pct = $&sd"
set mmv = "$&mm"

*------------------------------------------------------------------------------------------------------------------
* rail check of every operating point
*------------------------------------------------------------------------------------------------------------------
set nbad = 0
foreach pl $plist
  setplot $pl
  foreach n gn gnx gp gpx tna tnb tpa tpb wna wnb wpa wpb ncm pcm sn sp
    if (vecmax(v(x1.$n)) gt $hv1) | (vecmin(v(x1.$n)) lt -0.1)
      let nb = $nbad + 1
      set nbad = "$&nb"
    end
  end
end
echo "cp_trim_bad_points = $nbad"
if $nbad > 0
  set mmv = 100
end
echo "mismatch_c15_pct = $mmv"
.endc
.end
