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
* logic inputs: DC level, two kit inverters, port; nominal code 8, both sides steered to nd
* (the control block gives the transient's schedule to every source marked PWL)
*------------------------------------------------------------------------------------------------------------------
Vupc   upc    0  dc 0     PWL(0 0 1 0)
Vdnc   dnc    0  dc 0     PWL(0 0 1 0)
Vt0c   t0c    0  dc 0     PWL(0 0 1 0)
Vt1c   t1c    0  dc 0     PWL(0 0 1 0)
Vt2c   t2c    0  dc 0     PWL(0 0 1 0)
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
* pump, its filter, the source that holds out; Vpm reads the pump's own output current (the filter's charging
* current in a transient passes Vo, not Vpm; at DC the two are the same)
*------------------------------------------------------------------------------------------------------------------
X1     vddc_n 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre outp norva_cp
Vpm    outp   out     0
Xlf    out 0 norva_lf
Vo     out 0 dc 0.9 PWL(0 0.9 1 0.9)

*------------------------------------------------------------------------------------------------------------------
* probes on labelled nodes
*------------------------------------------------------------------------------------------------------------------
* sensed nodes held at their DC value for the AC to open the cascode loops: a capacitor, open at DC (the operating
* point is the circuit's own), 1 milliohm at the AC's 1 mHz with Rfsn/Rfsp; 1 aF in the transients
Cfsn   x1.sn  fsn     1e-18
Rfsn   fsn    0       1e-3
Cfsp   x1.sp  fsp     1e-18
Rfsp   fsp    0       1e-3
* Middlebrook voltage injection in each well strap: the well draws no current, so L = v(tap)/v(well)
Isna   x1.tna x1.wna dc 0 ac 0
Isnb   x1.tnb x1.wnb dc 0 ac 0
Ispa   x1.tpa x1.wpa dc 0 ac 0
Ispb   x1.tpb x1.wpb dc 0 ac 0
* unbalancing push into each booster's second output, 1 uA/V of vlx: +2 V, then 0 (state A), -2 V, then 0 (state B)
Vlx    lx     0      dc 0 PWL(0 0 1 0)
Glxn   0 x1.gnx lx 0 1u
Glxp   0 x1.gpx lx 0 1u

.control
set width=250
set hi = "$&vddc"
set lo = 0.15
let x = vddc - 0.15
set hv = "$&x"
let x = vddc + 0.1
set hv1 = "$&x"
* every operating point of this pump needs gmin stepping (design notes, norva_cp): skip the plain Newton try
option noopiter noinit
* the vectors read: supply and output currents, and the nodes of the latch test and of the rail check
save i(vdc) i(vpm) v(x1.gn) v(x1.gnx) v(x1.gp) v(x1.gpx) v(x1.ncm) v(x1.pcm) v(x1.sn) v(x1.sp)
save v(x1.tna) v(x1.tnb) v(x1.tpa) v(x1.tpb) v(x1.wna) v(x1.wnb) v(x1.wpa) v(x1.wpb)

*------------------------------------------------------------------------------------------------------------------
* Transients carry the state from point to point: a .dc or .op point of this pump is solved afresh by gmin
* stepping (about 1300 Newton iterations), and a .dc sweep's points are each solved afresh too.
* Transient 1, code 8, at most 200 ns a step:
*   t = 0: the operating point, both sides steered to nd (the state in lock), out 0.9 V: idd_ua
*   UP alone, then DN alone, out 0.45..1.25 V in 0.1 V: out moves to each point along a raised cosine in trs (4
*     segments) and is held th (the first point of each side, after the switch, 2 th); the point's current is
*     the mean over the hold's last tw. The p booster rings at about 0.8 MHz at ss after a step of out; the
*     smooth ramp leaves every current within 3 nA of its .dc value at tt and ss (0.005 % of mismatch is 18 nA
*     at ss); linear 0.3 us ramps and 3 us holds left 23 nA (design notes, norva_cp, bench cost)
* Transient 2, both sides steered to out, at most 20 ns a step (as the latch test has always run): t = 0 at the
*   operating point, code 8, out 0.45 V, latch test; out ramped in tr to 0.9 V, held ts, latch test; the same to
*   1.25 V; code 15 with out ramped back to 0.45 V (held ts + tsc: the servo loops settle after the switch),
*   latch test; 0.9 V; 1.25 V.
* The latch test: vlx +2 V for tp, 0 for tl (state A), -2 V for tp, 0 for tl (state B); each state is the mean
* over the last 0.1 us of its release. tl = 5 us by measurement: in the 20 mismatch samples at sf -40 C on the
* extracted pump, states that do not latch come within 20 mV of each other 3-4 us after release and within
* 8.4 mV after 5 us, where 2 us left up to 60 mV (design notes, norva_cp, bench cost).
*------------------------------------------------------------------------------------------------------------------
let tr = 0.3u
let trs = 3u
let th = 1.5u
let tw = 1u
let ts = 1u
let tp = 1u
let tl = 5u
let tsc = 5u
let te = 10n
let tsu = vector(9)
let tsd = vector(9)
let tla = vector(6)
let tlb = vector(6)
let t = 0.1u
set pwo = ( 0 0.9 )
set pwu = ( 0 0 $&t 0 )
let x = t + te
set pwu = ( $pwu $&x $hi )
set pwd = ( 0 0 )
let last = 0.9
foreach side 0 1
  if $side = 1
    let x = t + te
    set pwu = ( $pwu $&t $hi $&x 0 )
    set pwd = ( $pwd $&t 0 $&x $hi )
  end
  let k = 0
  foreach mv 450 550 650 750 850 950 1050 1150 1250
    let v = $mv/1000
    set pwo = ( $pwo $&t $&last )
    let j = 1
    while j le 4
      let x = t + trs*j/4
      let y = last + (v - last)*(1 - cos(pi*j/4))/2
      set pwo = ( $pwo $&x $&y )
      let j = j + 1
    end
    let t = t + trs + th
    if k = 0
      let t = t + th
    end
    let last = v
    if $side = 0
      let tsu[k] = t
    else
      let tsd[k] = t
    end
    let k = k + 1
  end
end
alter @vo[pwl] = [ $pwo ]
alter @vupc[pwl] = [ $pwu ]
alter @vdnc[pwl] = [ $pwd ]
tran 10n $&t 0 200n
set plist = ( $curplot )
let x = i(vdc)[0]*1e6
echo "idd_ua = $&x"

*------------------------------------------------------------------------------------------------------------------
* UP alone and DN alone; Icp at 0.9 V from points 0.85 and 0.95
*------------------------------------------------------------------------------------------------------------------
let n = length(time)
let t1 = time[1,n-1]
let dt = t1 - time[0,n-2]
let ip = (i(vpm)[1,n-1] + i(vpm)[0,n-2])/2
let iu = vector(9)
let id = vector(9)
let k = 0
while k lt 9
  let w = (t1 gt tsu[k] - tw) & (t1 le tsu[k])
  let iu[k] = mean(ip*dt*w)/mean(dt*w)
  let w = (t1 gt tsd[k] - tw) & (t1 le tsd[k])
  let id[k] = -mean(ip*dt*w)/mean(dt*w)
  let k = k + 1
end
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
* transient 2: the latch tests, code 8 at out 0.45, 0.9, 1.25 V, then code 15 at 0.45, 0.9, 1.25 V
*------------------------------------------------------------------------------------------------------------------
alter vupc dc = $hi
alter vdnc dc = $hi
alter @vupc[pwl] = [ 0 $hi 1 $hi ]
alter @vdnc[pwl] = [ 0 $hi 1 $hi ]
alter vo dc = 0.45
let t = 0.1u
set pwo = ( 0 0.45 )
set pwl = ( 0 0 )
set pwc = ( 0 0 )
let last = 0.45
foreach pt 0 1 2 3 4 5
  if ($pt = 0) | ($pt = 3)
    let v = 0.45
  end
  if ($pt = 1) | ($pt = 4)
    let v = 0.9
  end
  if ($pt = 2) | ($pt = 5)
    let v = 1.25
  end
  if v ne last
    set pwo = ( $pwo $&t $&last )
    if $pt = 3
      let x = t + te
      set pwc = ( $pwc $&t 0 $&x $hi )
    end
    let t = t + tr
    set pwo = ( $pwo $&t $&v )
    let last = v
    let t = t + ts
    if $pt = 3
      let t = t + tsc
    end
  end
  let x = t + te
  set pwl = ( $pwl $&t 0 $&x 2 )
  let t = t + tp
  let x = t + te
  set pwl = ( $pwl $&t 2 $&x 0 )
  let t = t + tl
  let tla[$pt] = t
  let x = t + te
  set pwl = ( $pwl $&t 0 $&x -2 )
  let t = t + tp
  let x = t + te
  set pwl = ( $pwl $&t -2 $&x 0 )
  let t = t + tl
  let tlb[$pt] = t
end
set pwo = ( $pwo $&t $&last )
alter @vo[pwl] = [ $pwo ]
alter @vlx[pwl] = [ $pwl ]
alter @vt0c[pwl] = [ $pwc ]
alter @vt1c[pwl] = [ $pwc ]
alter @vt2c[pwl] = [ $pwc ]
tran 10n $&t 0 20n
set plist = ( $plist $curplot )
set tpl = $curplot

*------------------------------------------------------------------------------------------------------------------
* margin 1 - L at out 0.45, 0.9, 1.25 V, each at code 8 and 15, both sides steered to out
*   latch: the state at vlx = 0 reached from +2 V and from -2 V must agree within 20 mV, 0.15 V off the rails
*   L: one AC at 1 mHz on the point's own operating point, sn and sp held for the AC alone (cascode loops open):
*   held at DC through 1 mohm they moved the p booster's state by up to 12 mV where L is near 1 (design notes,
*   norva_cp, bench cost). The injection at one strap of each booster at 0 degrees, at the other at 90 degrees:
*   at 1 mHz every response is real to 1e-8, so the real parts give the first break, the imaginary parts the
*   second (both within 1e-8 of two separate runs)
*------------------------------------------------------------------------------------------------------------------
set latched = 0
set worst = 1
set splitbad = 0
alter cfsn = 1.6e8
alter cfsp = 1.6e8
alter isna acmag = 1
alter ispa acmag = 1
alter isnb acmag = 1
alter ispb acmag = 1
alter isnb acphase = 90
alter ispb acphase = 90
alter vt0c dc = 0
alter vt1c dc = 0
alter vt2c dc = 0
* KLU for the operating points of the AC (the same solution to 1e-10, about 1.6 times as fast); the transients
* stay on Sparse 1.3: with KLU this pump's transient steps wander (about 6 times the Newton iterations
* and microamperes of noise on the DN current at 20-100 ns steps)
option klu keepopinfo
let k = 0
foreach code 8 15
  if $code = 15
    alter vt0c dc = $hi
    alter vt1c dc = $hi
    alter vt2c dc = $hi
  end
  foreach mv 450 900 1250
    set tag = c{$code}_{$mv}
    setplot $tpl
    let n = length(time)
    let t1 = time[1,n-1]
    let dt = t1 - time[0,n-2]
    set lat = 0
    let ga = vector(4)
    let gb = vector(4)
    let j = 0
    foreach nn gn gnx gp gpx
      let g = (v(x1.$nn)[1,n-1] + v(x1.$nn)[0,n-2])/2
      let w = (t1 gt tla[k] - 0.1u) & (t1 le tla[k])
      let ga[j] = mean(g*dt*w)/mean(dt*w)
      let w = (t1 gt tlb[k] - 0.1u) & (t1 le tlb[k])
      let gb[j] = mean(g*dt*w)/mean(dt*w)
      if (ga[j] lt $lo) | (ga[j] gt $hv) | (abs(gb[j] - ga[j]) gt 0.02)
        set lat = 1
      end
      let j = j + 1
    end
    let dab = 1000*vecmax(abs(ga - gb))
    echo "fb_latch_mv_$tag = $&dab"
    let x = $mv/1000
    alter vo dc = $&x
    ac lin 1 1m 1m
    setplot previous
    set plist = ( $plist $curplot )
    setplot next
    let lv = real(v(x1.tna))/real(v(x1.wna))
    set l_na = "$&lv"
    let lv = imag(v(x1.tnb))/imag(v(x1.wnb))
    set l_nb = "$&lv"
    let lv = real(v(x1.tpa))/real(v(x1.wpa))
    set l_pa = "$&lv"
    let lv = imag(v(x1.tpb))/imag(v(x1.wpb))
    set l_pb = "$&lv"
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
    let k = k + 1
  end
end

*------------------------------------------------------------------------------------------------------------------
* rail check of every operating point: both transients (every time point) and each AC's operating point
*------------------------------------------------------------------------------------------------------------------
set nbad = 0
foreach pl $plist
  setplot $pl
  foreach nn gn gnx gp gpx tna tnb tpa tpb wna wnb wpa wpb ncm pcm sn sp
    if (vecmax(v(x1.$nn)) gt $hv1) | (vecmin(v(x1.$nn)) lt -0.1)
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
