NORVA cp bench
*------------------------------------------------------------------------------------------------------------------
* cp.sp: pump currents, supply current, bulk-loop margin over the window
*------------------------------------------------------------------------------------------------------------------
.include ../spice/norva_cp.spice
.include ../spice/norva_bias.spice
.include ../spice/norva_lf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.csparam vddc={vdd}
.option method=trap

*------------------------------------------------------------------------------------------------------------------
* supplies, bias and its other users
*------------------------------------------------------------------------------------------------------------------
Vdd    vdd    0       {vdd}
Vdc    vdd    vddc_n  0                                                     $ the pump's own supply: idd_ua
Vpd    pd     0       0
Xb     vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
XDV    i_vco  i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=4 m=4   $ oscillator's diode
XDD    i_div  i_div 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ divider's diode
XDB    i_buf  i_buf 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ buffer's diode

*------------------------------------------------------------------------------------------------------------------
* logic inputs: DC level, two kit inverters, port; nominal code 8
*------------------------------------------------------------------------------------------------------------------
Vupc   upc    0  0
Vdnc   dnc    0  0
Vt0c   t0c    0  0
Vt1c   t1c    0  0
Vt2c   t2c    0  0
Vt3c   t3c    0  {vdd}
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
X1     vddc_n 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp
Xlf    out 0 norva_lf
Vo     out 0 0.9

*------------------------------------------------------------------------------------------------------------------
* probes on labelled nodes
*------------------------------------------------------------------------------------------------------------------
* sensed nodes forced at their DC value to open the cascode loops (1e12 ohm: open)
Vfsn   fsn    0      0.2
Rfsn   fsn    x1.sn  1e12
Vfsp   fsp    0      1.6
Rfsp   fsp    x1.sp  1e12
* Middlebrook voltage injection in each well strap: the well draws no current, so L = v(tap)/v(well)
Isna   x1.tna x1.wna dc 0 ac 0
Isnb   x1.tnb x1.wnb dc 0 ac 0
Ispa   x1.tpa x1.wpa dc 0 ac 0
Ispb   x1.tpb x1.wpb dc 0 ac 0
* unbalancing push into each booster's second output, 1 uA/V of vlx
* DC 0 for op, dc and ac; in the latch run +2 V, then 0 (state A), -2 V, then 0 (state B), 2 us at each 0
Vlx    lx     0      dc 0 PWL(0 2 1u 2 1.01u 0 3u 0 3.01u -2 4u -2 4.01u 0 6u 0)
Glxn   0 x1.gnx lx 0 1u
Glxp   0 x1.gpx lx 0 1u

.control
* every operating point of this pump is found by gmin stepping: the plain Newton try before it is skipped; no
* initial-solution listing
option noopiter noinit
set width=250
set hi = "$&vddc"
set lo = 0.15
let x = vddc - 0.15
set hv = "$&x"
let x = vddc + 0.1
set hv1 = "$&x"

*------------------------------------------------------------------------------------------------------------------
* supply current: code 8, both sides steered to nd (the state in lock), out 0.9 V
*------------------------------------------------------------------------------------------------------------------
op
set plist = ( $curplot )
let x = i(vdc)*1e6
echo "idd_ua = $&x"

*------------------------------------------------------------------------------------------------------------------
* UP alone and DN alone, out 0.45..1.25 V in 0.1 V steps; Icp at 0.9 V from points 0.85 and 0.95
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
let x = (iu[4] + iu[5])*0.5e6
echo "icp_up_ua = $&x"
let x = (id[4] + id[5])*0.5e6
echo "icp_dn_ua = $&x"
let avg = (mean(iu) + mean(id))/2
let mm = 100*vecmax(abs(iu - id))/avg
set mmv = "$&mm"
let su = 100*(vecmax(iu) - vecmin(iu))/avg
let sd = 100*(vecmax(id) - vecmin(id))/avg
echo "iup_span_pct = $&su"
echo "idn_span_pct = $&sd"

*------------------------------------------------------------------------------------------------------------------
* margin 1 - L at out 0.45, 0.9, 1.25 V, each at code 8 and 15, both sides steered to out
*   latch: the state at vlx = 0 reached from +2 V and from -2 V must agree within 20 mV, 0.15 V off the rails;
*   a transient, which carries the state (a dc sweep's points are each solved afresh by gmin stepping)
*   L: sn and sp forced (cascode loops open), then injection at one strap of each booster, then the other
*------------------------------------------------------------------------------------------------------------------
alter vupc dc = $hi
alter vdnc dc = $hi
set latched = 0
set worst = 1
set splitbad = 0
foreach code 8 15
  if $code = 15
    alter vt0c dc = $hi
    alter vt1c dc = $hi
    alter vt2c dc = $hi
  end
  foreach mv 450 900 1250
    set tag = c{$code}_{$mv}
    let x = $mv/1000
    alter vo dc = $&x
    set lat = 0
    tran 10n 6u 0 20n
    set plist = ( $plist $curplot )
    let ga = vector(4)
    let gb = vector(4)
    let wa = (time gt 2.9u) & (time lt 3u)
    let wb = (time gt 5.9u) & (time lt 6u)
    set k = 0
    foreach n gn gnx gp gpx
      let ga[$k] = mean(v(x1.$n)*wa)/mean(wa)
      let gb[$k] = mean(v(x1.$n)*wb)/mean(wb)
      if (ga[$k] lt $lo) | (ga[$k] gt $hv) | (abs(gb[$k] - ga[$k]) gt 0.02)
        set lat = 1
      end
      let k = $k + 1
      set k = "$&k"
    end
    let dab = 1000*vecmax(abs(ga - gb))
    echo "fb_latch_mv_$tag = $&dab"
    * the pushed points and the point at vlx = 0 (each solved afresh), whose last, at +2 V, starts the AC's op
    dc vlx -2 0 2
    set plist = ( $plist $curplot )
    let x = v(x1.sn)[1]
    alter vfsn dc = $&x
    let x = v(x1.sp)[1]
    alter vfsp dc = $&x
    alter rfsn = 1e-3
    alter rfsp = 1e-3
    foreach s a b
      alter isn$s acmag = 1
      alter isp$s acmag = 1
      ac lin 1 1 1
      let lv = real(v(x1.tn$s)/v(x1.wn$s))
      set l_n$s = "$&lv"
      let lv = real(v(x1.tp$s)/v(x1.wp$s))
      set l_p$s = "$&lv"
      alter isn$s acmag = 0
      alter isp$s acmag = 0
    end
    alter rfsn = 1e12
    alter rfsp = 1e12
    let lmax = max(max($l_na, $l_nb), max($l_pa, $l_pb))
    let m = 1 - lmax
    let dln = abs($l_na - $l_nb)
    let dlp = abs($l_pa - $l_pb)
    if (dln gt 0.1) | (dlp gt 0.1)
      set splitbad = 1
      let m = -1
    end
    if $lat > 0
      set latched = 1
      let m = -1
    end
    echo "fb_l_$tag = $l_na $l_nb $l_pa $l_pb"
    echo "fb_margin_$tag = $&m"
    if m lt $worst
      set worst = "$&m"
    end
  end
end

*------------------------------------------------------------------------------------------------------------------
* rail check of every operating point: booster nodes, taps, wells, common-mode nodes, sensed nodes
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
echo "cp_bad_points = $nbad"
echo "fb_latched = $latched"
echo "fb_l_split_bad = $splitbad"
if $nbad > 0
  set mmv = 100
  set worst = -1
end
echo "mismatch_pct = $mmv"
echo "fb_margin = $worst"
.endc
.end
