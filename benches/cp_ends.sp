NORVA cp_ends bench
*------------------------------------------------------------------------------------------------------------------
* cp_ends.sp: UP/DN mismatch over the window at the trim's two ends, code 0 and code 15
*   code 15: the most current, so the least headroom on the UP side at the window's top (design review R12);
*   code 0: the base group's 40 legs alone at the least overdrive, so the legs' random mismatch counts the most.
*   Codes 1-3 use the same 40 legs at more current; code 8 is the pump bench's own (benches/cp.sp).
*   TRIM_OVR can set either end (the controller's trim table holds 3-5).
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
Vpd    pd     0       0
Xb     vdd 0 pd i_vco i_div i_buf i_ota i_cp norva_bias
XDV    i_vco  i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 mult=4 m=4   $ oscillator's diode
XDD    i_div  i_div 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ divider's diode
XDB    i_buf  i_buf 0   0   sky130_fd_pr__nfet_01v8 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ buffer's diode

*------------------------------------------------------------------------------------------------------------------
* logic inputs: DC level, two kit inverters, port; code 0 and both sides steered to nd at the operating point
* (the control block gives the transient's schedule to every source marked PWL)
*------------------------------------------------------------------------------------------------------------------
Vupc   upc    0  dc 0     PWL(0 0 1 0)
Vdnc   dnc    0  dc 0     PWL(0 0 1 0)
Vt0c   t0c    0  dc 0     PWL(0 0 1 0)
Vt1c   t1c    0  dc 0     PWL(0 0 1 0)
Vt2c   t2c    0  dc 0     PWL(0 0 1 0)
Vt3c   t3c    0  dc 0     PWL(0 0 1 0)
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
* pump, its filter, the source that holds out; Vpm reads the pump's own output current
*------------------------------------------------------------------------------------------------------------------
X1     vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre outp norva_cp
Vpm    outp   out     0
Xlf    out 0 norva_lf
Vo     out 0 dc 0.45 PWL(0 0.45 1 0.45)

.control
set width=250
set hi = "$&vddc"
let x = vddc + 0.1
set hv1 = "$&x"
* every operating point of this pump needs gmin stepping (benches/cp.sp): skip the plain Newton try
option noopiter noinit
save i(vpm) v(x1.gn) v(x1.gnx) v(x1.gp) v(x1.gpx) v(x1.ncm) v(x1.pcm) v(x1.sn) v(x1.sp)
save v(x1.tna) v(x1.tnb) v(x1.tpa) v(x1.tpb) v(x1.wna) v(x1.wnb) v(x1.wpa) v(x1.wpb)

*------------------------------------------------------------------------------------------------------------------
* One transient, at most 200 ns a step, timed as the pump bench's first (benches/cp.sp); at ss on the pump of 5efdc89
* it read 1.121 % at code 15 where operating points at 0.45..1.25 V in 0.1 V read 1.119 % (bench cp_trim):
*   t = 0: the operating point at code 0, both sides steered to nd, out 0.45 V
*   code 0 UP alone, code 0 DN alone, then code 15 (all four bits at once, tsc more to settle: the servos after
*   the step, row cp_trim_step), UP alone, DN alone; each side at out 0.45, 0.65, 0.85, 1.05, 1.25 V. out moves to
*   each point along a raised cosine in trs (4 segments) and is held th (a side's first point 2 th); the point's
*   current is the mean over the hold's last tw.
*------------------------------------------------------------------------------------------------------------------
let trs = 3u
let th = 1.5u
let tw = 1u
let tsc = 5u
let te = 10n
let tend = vector(20)
let t = 0.1u
set pwo = ( 0 0.45 )
set pwu = ( 0 0 )
set pwd = ( 0 0 )
set pwc = ( 0 0 )
let last = 0.45
let k = 0
* segments: 0 code 0 UP, 1 code 0 DN, 2 code 15 UP, 3 code 15 DN
foreach seg 0 1 2 3
  let x = t + te
  if ($seg = 0) | ($seg = 2)
    set pwu = ( $pwu $&t 0 $&x $hi )
    set pwd = ( $pwd $&t $hi $&x 0 )
  else
    set pwu = ( $pwu $&t $hi $&x 0 )
    set pwd = ( $pwd $&t 0 $&x $hi )
  end
  if $seg = 2
    set pwc = ( $pwc $&t 0 $&x $hi )
  end
  set first = 1
  foreach mv 450 650 850 1050 1250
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
    if $first = 1
      let t = t + th
      if $seg = 2
        let t = t + tsc
      end
    end
    set first = 0
    let last = v
    let tend[k] = t
    let k = k + 1
  end
end
set pwo = ( $pwo $&t $&last )
alter @vo[pwl] = [ $pwo ]
alter @vupc[pwl] = [ $pwu ]
alter @vdnc[pwl] = [ $pwd ]
alter @vt0c[pwl] = [ $pwc ]
alter @vt1c[pwl] = [ $pwc ]
alter @vt2c[pwl] = [ $pwc ]
alter @vt3c[pwl] = [ $pwc ]
tran 10n $&t 0 200n

*------------------------------------------------------------------------------------------------------------------
* each code's mismatch: the largest |UP - DN| over the five points, over the mean of both sides' currents
*------------------------------------------------------------------------------------------------------------------
let n = length(time)
let t1 = time[1,n-1]
let dt = t1 - time[0,n-2]
let ip = (i(vpm)[1,n-1] + i(vpm)[0,n-2])/2
let cur = vector(20)
let k = 0
while k lt 20
  let w = (t1 gt tend[k] - tw) & (t1 le tend[k])
  let cur[k] = mean(ip*dt*w)/mean(dt*w)
  let k = k + 1
end
let b = 0
let mmc = vector(2)
let k = 0
foreach code 0 15
  let iu = cur[b,b+4]
  let id = -cur[b+5,b+9]
  let b = b + 10
  let avg = (mean(iu) + mean(id))/2
  let mmc[k] = 100*vecmax(abs(iu - id))/avg
  let k = k + 1
  set nn = $code
  if $code < 10
    set nn = "0$code"
  end
  let x = iu[2]*1e6
  echo "icp_up_c{$nn}_ua = $&x"
  let x = id[2]*1e6
  echo "icp_dn_c{$nn}_ua = $&x"
  let x = 100*(vecmax(iu) - vecmin(iu))/avg
  echo "iup_c{$nn}_span_pct = $&x"
  let x = 100*(vecmax(id) - vecmin(id))/avg
  echo "idn_c{$nn}_span_pct = $&x"
end

*------------------------------------------------------------------------------------------------------------------
* rail check of every time point: a railed booster or mirror node voids both figures
*------------------------------------------------------------------------------------------------------------------
set nbad = 0
foreach nn gn gnx gp gpx tna tnb tpa tpb wna wnb wpa wpb ncm pcm sn sp
  if (vecmax(v(x1.$nn)) gt $hv1) | (vecmin(v(x1.$nn)) lt -0.1)
    let nb = $nbad + 1
    set nbad = "$&nb"
  end
end
echo "cp_ends_bad_points = $nbad"
if $nbad > 0
  let mmc = 0*mmc + 100
end
let x = mmc[0]
echo "mismatch_c00_pct = $&x"
let x = mmc[1]
echo "mismatch_c15_pct = $&x"
.endc
.end
