NORVA cp_step bench
*------------------------------------------------------------------------------------------------------------------
* cp_step.sp: pump current after a trim step (design review R23)
*------------------------------------------------------------------------------------------------------------------
.include ../spice/norva_cp.spice
.include ../spice/norva_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param ts=0.2u
* code before (a) and after (b) the step, one level a bit; uside = 1 turns UP on, 0 DN
.param a0=0 a1=0 a2=0 a3=1 b0=0 b1=0 b2=0 b3=0 uside=1
.csparam vddc={vdd}
.csparam tsc={ts}
.option method=trap
* xmu 0.45 damps trapezoidal ringing: after the trim bits' 100 ps edges, plain trap (xmu 0.5) left the currents
* through the sources alternating by 1.4 % from one 5 ns step to the next on the pump's extraction while every node
* was steady (design notes, norva_cp drawn), which read as never settled
.option xmu=0.45
* operating points as in cp_trim: dynamic gmin stepping from no first guess, 12 iterations a gmin step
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
* logic inputs through two kit inverters: one side on throughout, every trim bit moved at ts with 100 ps edges
* (the controller writes the code from one register), preset off
*------------------------------------------------------------------------------------------------------------------
Vupc   upc    0  {uside*vdd}
Vdnc   dnc    0  {(1-uside)*vdd}
Vt0c   t0c    0  PWL(0 {a0*vdd} {ts} {a0*vdd} {ts+100p} {b0*vdd})
Vt1c   t1c    0  PWL(0 {a1*vdd} {ts} {a1*vdd} {ts+100p} {b1*vdd})
Vt2c   t2c    0  PWL(0 {a2*vdd} {ts} {a2*vdd} {ts+100p} {b2*vdd})
Vt3c   t3c    0  PWL(0 {a3*vdd} {ts} {a3*vdd} {ts+100p} {b3*vdd})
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
* pump, the source that holds out at 0.85 V (the filter would carry no current with out held)
*------------------------------------------------------------------------------------------------------------------
X1     vdd 0 up upb dn dnb i_cp i_ota t0 t1 t2 t3 pre out norva_cp
Vo     out 0 0.85

.control
set width=250
*------------------------------------------------------------------------------------------------------------------
* steps 8 -> 0, 8 -> 15, 3 -> 15 and 8 -> 3 (design review R23's case: fine and coarse at once), each side alone.
* Each run starts from the operating point at the old code (the settled state) and runs 5 us past the step; the
* new DC value is the operating point at the new code. Settle: the last time the current is more than 1 % off the
* new DC value. A run prints 999 when it is still off within the last 1 us, or when it moved more than 0.1 % from
* its operating point before the step (not a settled start).
*------------------------------------------------------------------------------------------------------------------
let tstop = tsc + 5e-6
let tlast = 4
set worst = 0
foreach s 1 2 3 4
  if $s = 1
    set ca = 8
    set cb = 0
  end
  if $s = 2
    set ca = 8
    set cb = 15
  end
  if $s = 3
    set ca = 3
    set cb = 15
  end
  if $s = 4
    set ca = 8
    set cb = 3
  end
  set sworst = 0
  foreach sg 1 -1
    if $sg > 0
      alterparam uside = 1
      set side = up
    else
      alterparam uside = 0
      set side = dn
    end
    * new DC value: both levels at the new code
    set r = $cb
    foreach bit 0 1 2 3
      let x = $r - 2*floor($r/2)
      let r = floor($r/2)
      set r = "$&r"
      alterparam a{$bit} = $&x
      alterparam b{$bit} = $&x
    end
    reset
    op
    let x = $sg*i(vo)
    set idc = "$&x"
    let x = 1e6*x
    echo "icp_{$side}_c{$cb}_ua = $&x"
    * the step from the old code
    set r = $ca
    foreach bit 0 1 2 3
      let x = $r - 2*floor($r/2)
      let r = floor($r/2)
      set r = "$&r"
      alterparam a{$bit} = $&x
    end
    reset
    tran 1n $&tstop 0 5n
    let cur = $sg*i(vo)
    let pre = time lt tsc
    let dev0 = 100*vecmax(abs(cur/cur[0] - 1)*pre)
    let err = 100*abs(cur/$idc - 1)
    let tl = vecmax(time*(err gt 1)*(time gt tsc))
    let st = 1e6*(tl - tsc)
    let st = st*(st gt 0)
    if (st gt tlast) | (dev0 gt 0.1)
      let st = 999
    end
    echo "settle_{$ca}to{$cb}_{$side}_us = $&st"
    echo "pre_dev_{$ca}to{$cb}_{$side}_pct = $&dev0"
    let x = st
    if x gt $sworst
      set sworst = "$&x"
    end
    destroy all
  end
  echo "settle_{$ca}to{$cb}_us = $sworst"
  let x = $sworst
  if x gt $worst
    set worst = "$&x"
  end
end
echo "trim_settle_us = $worst"
.endc
.end
