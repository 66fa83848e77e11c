#------------------------------------------------------------------------------------------------------------------
# norva_pfd.tcl: the phase detector drawn compactly, in the manner of a standard cell
#------------------------------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/norva_pfd.tcl
# The UP flip-flop is the left half and the DN flip-flop the right half, drawn as mirror images about x = 0, so that
# the two paths carry the same wiring; the gate with en and the reset inverter sit on the axis. Every device is in
# one block (the core, below): an nfet band and a pfet band facing each other across a band of local-interconnect
# tracks, vertical gates (an nfet and a pfet gate of one net in one column are one poly line), shared diffusion,
# metal1 straps from the nodes to the tracks, tap strips and rails outside; a device may be several fingers. ref, fb
# and en leave it upwards from their tracks, up, upb, dn, dnb from their straps, on metal4 to the top edge; vdd and
# vss reach metal4 trunks on both outer edges. The generated-row router below (one generated finger a device, metal2
# columns to metal3 channels, metal4 trunks) is kept for rows, and draws none now.
# Writes build/layout/norva_pfd.gds (never committed); signoff/pfd.toml checks and extracts it.

set root [file dirname [file dirname [file normalize [info script]]]]
file delete -force $root/build/layout/pfd_cells
file mkdir $root/build/layout/pfd_cells
cd $root/build/layout/pfd_cells
load norva_pfd -silent
snap internal
source [file join $root layout magic_common.tcl]

#------------------------------------------------------------------------------------------------------------------
# schematic: devices, nets, sizes
#------------------------------------------------------------------------------------------------------------------
set fh [open $root/spice/norva_pfd.spice]
set text [string map {"\n+" " "} [read $fh]]
close $fh
foreach line [split $text "\n"] {
    set line [lindex [split $line {$}] 0]
    if {[regexp {^\.subckt\s+norva_pfd\s+(.*)$} $line -> ports]} { set ports [regexp -all -inline {\S+} $ports] }
    if {[regexp {^[CRL]} $line]} { error "norva_pfd: an ideal element in the schematic: $line" }
    if {![regexp {^X} $line]} continue
    set f [regexp -all -inline {\S+} $line]
    set i [lsearch -glob $f sky130_fd_pr__*]
    set d [dict create model [string range [lindex $f $i] 14 end] nets [lrange $f 1 [expr {$i - 1}]] mult 1]
    foreach kv [lrange $f [expr {$i + 1}] end] { dict set d {*}[split $kv =] }
    set dev([lindex $f 0]) $d
}

# the DN side's net for each UP net (the AND's two inputs cross over)
set mirror [dict create mu1 md1 mu md mub mdb qbu qbd un1 dn1 qu qd ou od xu xd yu yd xu2 xd2 yu2 yd2 \
                        up dn upb dnb ref fb na1 na2]
dict for {a b} $mirror { dict set mirror $b $a }
proc mir {net} { global mirror; return [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}] }

#------------------------------------------------------------------------------------------------------------------
# generated cells and their terminals
#------------------------------------------------------------------------------------------------------------------
# one generated finger a size: S D rise, G falls
proc mos_cell {model w l} {
    global cellof geo
    set key "$model $w $l"
    if {[info exists cellof($key)]} { return $cellof($key) }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model u w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    set c [instance list celldef u]
    select clear
    writeall force $c
    select cell u
    delete
    select clear
    set cellof($key) $c
    set geo($c,rects) [magrects $c]
    set geo($c,bbox) [bbox_of $geo($c,rects)]
    set m1 [lsort -real -index 1 [shapes [dict get $geo($c,rects) metal1]]]
    if {[llength $m1] != 3} { error "$c: [llength $m1] metal1 shapes" }
    lassign $m1 gate c1 c2
    if {[lindex $c1 0] > [lindex $c2 0]} { lassign [list $c2 $c1] c1 c2 }
    set geo($c,S) [list [lindex [ctr $c1] 0] [expr {[lindex $c1 3] - 0.18}] col]
    set geo($c,D) [list [lindex [ctr $c2] 0] [expr {[lindex $c2 3] - 0.18}] col]
    lassign [ctr $gate] gx gy
    set geo($c,G) [list $gx $gy bar]
    return $c
}

#------------------------------------------------------------------------------------------------------------------
# placement of generated rows: each row's UP devices from the axis outwards (the DN side takes the same places
# mirrored), then the devices on the axis, left to right; "^" turns a unit upside down. None now: every device is in
# the core.
#------------------------------------------------------------------------------------------------------------------
set rows {}

#------------------------------------------------------------------------------------------------------------------
# the core (the flip-flops, the AND, the gate with en, the reset inverter and the output stages) drawn compactly:
# one nfet band and one pfet band facing each other across a band of local-interconnect
# tracks, the gates vertical in poly (an nfet and a pfet gate of one net in one column are one poly line), adjacent
# devices sharing diffusion, each contacted signal node rising (nfets) or falling (pfets) on a metal1 strap to its
# net's track, sources on metal1 straps to the rails outside. Columns from the axis outwards for the UP side (the DN
# side takes the same columns mirrored; column 0 sits on the axis), each {nfet pfet}:
#   a device name        a gate (a device of k columns in all is k parallel fingers of w/k)
#   net, ~               a contacted node, an uncontacted one (a stack's inner node)
#   net| , |net          a node that ends its diffusion outwards, or starts it (towards the axis: |)
#   =                    the node goes on under this column;  .  nothing in this row
#   vdd^, vss^           a rail node that also ties a gate's track to its rail (the TG's gates)
# nfets hang from one top line and pfets stand on one bottom line, both towards the tracks, so that a drain's strap
# and a gate's poly are as short as the tracks allow whatever the device's width.
#------------------------------------------------------------------------------------------------------------------
set core {
    {rst    vdd}
    {XMA9   XMA7}
    {na3    rst}
    {XMA10  XMA8}
    {vss    vdd}
    {XMR1   XMR2}
    {rstb|  rstb|}
    {|n     |n}
    {XMA3   XMA1}
    {~      vdd|}
    {XMA4   .}
    {vss    |vdd}
    {XMU11  XMU12}
    {qu|    qu|}
    {|vss   |vdd}
    {XMU13  XMU14}
    {qbu    qbu}
    {XMU8   XMU10}
    {~      vdd|}
    {XMU9   .}
    {vss    |vdd}
    {=      XMU1}
    {=      ~}
    {XMU3   XMU2}
    {mu     mu}
    {XMU6   XMU7}
    {vss    vdd}
    {XMU4   XMU5}
    {mub|   mub|}
    {|vss^  |vdd}
    {XMU15  XMU16}
    {ou     ou}
    {XMU17  XMU18}
    {xu     xu}
    {XMU17  XMU18}
    {ou     ou}
    {XMU15  XMU16}
    {vss    vdd^}
    {XMU21  XMU22}
    {xu2    xu2}
    {XMUC3  XMUC4}
    {vss    vdd}
    {XMU25  XMU26}
    {up     up}
    {XMU25  XMU26}
    {vss    vdd}
    {XMU27  XMU28}
    {upb    upb}
    {XMU27  XMU28}
    {vss    vdd}
    {XMUC1  XMUC2}
    {yu2    yu2}
    {XMU23  XMU24}
    {vss    vdd}
    {XMU19  XMU20}
    {yu|    yu|}
}
# where the ports that only the core uses leave it for the top edge: en on the axis, ref and fb on a column free of
# straps (chosen once the output trunks are placed)
set core_exit_ref {18 20}

proc bare {u} { return [string trimleft $u ^] }
proc turned {u} { return [expr {[string index $u 0] eq "^"}] }
# the DN side's device for an UP device of the core
proc dn_dev {d} {
    if {[string match XMU* $d]} { return XMD[string range $d 3 end] }
    set m {XMA1 XMA2 XMA3 XMA5 XMA4 XMA6}
    return [expr {[dict exists $m $d] ? [dict get $m $d] : $d}]
}
proc is_dev {t} { global dev; return [info exists dev($t)] }
# every device placed once, and each DN device the mirror of its UP place
foreach row $rows {
    lassign $row left right mid
    foreach ua $left ub $right {
        set a [bare $ua]
        set b [bare $ub]
        lassign [dict get $dev($a) nets] d1 g1 s1 b1
        lassign [dict get $dev($b) nets] d2 g2 s2 b2
        if {[list [mir $d1] [mir $g1] [mir $s1] $b1] ne [list $d2 $g2 $s2 $b2] || [turned $ua] != [turned $ub] ||
            [dict get $dev($a) w] != [dict get $dev($b) w] || [dict get $dev($a) l] != [dict get $dev($b) l]} {
            error "norva_pfd: $b is not the mirror of $a"
        }
    }
    foreach u [concat $left $right $mid] { incr placed([bare $u]) }
}
foreach c $core {
    foreach t $c {
        if {![is_dev $t]} continue
        set b [dn_dev $t]
        if {![info exists dev($b)]} { error "norva_pfd: core: $t has no DN device" }
        lassign [dict get $dev($t) nets] d1 g1 s1 b1
        lassign [dict get $dev($b) nets] d2 g2 s2 b2
        if {[lsort [list [mir $d1] [mir $s1]]] ne [lsort [list $d2 $s2]] || [mir $g1] ne $g2 || $b1 ne $b2 ||
            [dict get $dev($t) w] != [dict get $dev($b) w] || [dict get $dev($t) l] != [dict get $dev($b) l]} {
            error "norva_pfd: core: $b is not the mirror of $t"
        }
        set cplaced($t) 1
        set cplaced($b) 1
        incr nfing($t)
        if {$b ne $t} { incr nfing($b) } else { incr nfing($t) }
    }
}
foreach name [array names cplaced] { incr placed($name) }
foreach name [array names dev] {
    if {![info exists placed($name)] || $placed($name) != 1} { error "norva_pfd: $name is not placed once" }
}

proc cell_of {name} {
    global dev
    return [mos_cell [dict get $dev($name) model] [dict get $dev($name) w] [dict get $dev($name) l]]
}
proc is_p {u} { global dev; return [string match p* [dict get $dev([bare $u]) model]] }
proc width_of {u} {
    global geo
    lassign $geo([cell_of [bare $u]],bbox) a b c d
    return [expr {$c - $a}]
}
# nfets 0.4 um apart; pfets' wells abut (their diffusions 0.36 um apart)
proc gap {a b} { return [expr {[is_p $a] && [is_p $b] ? 0.0 : 0.4}] }
# a unit's terminals: {net dir x y} with x and y from the cell's origin placed at (ox, oy)
proc terminals {u ox oy flip} {
    global dev geo
    set name [bare $u]
    set v [turned $u]
    lassign [dict get $dev($name) nets] nd ng ns nb
    set c [cell_of $name]
    set s [expr {$flip ? -1 : 1}]
    set out {}
    foreach t [list [list S $ns up] [list D $nd up] [list G $ng down]] {
        lassign $t term net dir
        lassign $geo($c,$term) tx ty
        if {$v} { set dir [expr {$dir eq "up" ? "down" : "up"}]; set ty [expr {-$ty}] }
        lappend out [list $net $dir [g [expr {$ox + $s * $tx}]] [g [expr {$oy + $ty}]] [lindex $geo($c,$term) 2]]
    }
    return $out
}
# a unit's origin for its left edge x and bottom y
proc origin {u x y flip} {
    global geo
    lassign $geo([cell_of [bare $u]],bbox) bx1 by1 bx2 by2
    set ox [g [expr {$flip ? $x + $bx2 : $x - $bx1}]]
    set oy [g [expr {[turned $u] ? $y + $by2 : $y - $by1}]]
    return [list $ox $oy]
}

# x places; a row's height is its tallest cell and its tap strip, below the cells
set strip 1.0
set xmax 0
set r 0
foreach row $rows {
    lassign $row left right mid
    set cw 0.0
    set prev ""
    foreach u $mid {
        if {$prev ne ""} { set cw [expr {$cw + [gap $prev $u]}] }
        set cw [expr {$cw + [width_of $u]}]
        set prev $u
    }
    set xs {}
    set x [g [expr {-$cw / 2.0}]]
    set prev ""
    foreach u $mid {
        if {$prev ne ""} { set x [expr {$x + [gap $prev $u]}] }
        lappend xs [list $u $x 0]
        set x [expr {$x + [width_of $u]}]
        set prev $u
    }
    # the halves start 0.4 um clear of the axis devices, or 1.2 um apart with none between them: o and od (and the
    # other mirrored pairs) rise on the innermost columns, and 0.4 um apart they coupled 2.5 fF, which slowed the
    # later side's edge and raised the detector's gain near zero error
    set x [g [expr {($cw > 0 ? $cw / 2.0 + 0.4 : 0.6)}]]
    set prev ""
    foreach a $left b $right {
        if {$prev ne ""} { set x [expr {$x + [gap $prev $b]}] }
        set w [width_of $b]
        lappend xs [list $b $x 0]
        lappend xs [list $a [expr {-$x - $w}] 1]
        set x [expr {$x + $w}]
        set prev $b
    }
    set xmax [expr {max($xmax, $x)}]
    set place_x($r) $xs
    set h 0
    foreach item $xs {
        lassign $geo([cell_of [bare [lindex $item 0]]],bbox) bx1 by1 bx2 by2
        set h [expr {max($h, $by2 - $by1)}]
    }
    set rowh($r) [expr {$h + $strip}]
    set rowx($r) $x
    set kinds [lsort -unique [lmap item $xs {is_p [lindex $item 0]}]]
    if {[llength $kinds] != 1} { error "norva_pfd: row $r mixes nfets and pfets" }
    set rowp($r) $kinds
    # terminals' x (and y from the row's bottom)
    foreach item $xs {
        lassign $item u x flip
        foreach t [terminals $u {*}[origin $u $x $strip $flip] $flip] {
            lassign $t net dir px py
            set ch [expr {$dir eq "up" ? $r + 1 : $r}]
            lappend xtap($ch,$net) $px
            lappend col($ch) [list $net $px [expr {$dir eq "up" ? "below" : "above"}]]
        }
    }
    incr r
}
set nrows $r

#------------------------------------------------------------------------------------------------------------------
# the core: columns, nodes and gates (u: distance from the axis), then its two rows left to right
#------------------------------------------------------------------------------------------------------------------
set ncol [llength $core]
proc fw {d} { global dev nfing; return [expr {round(double([dict get $dev($d) w]) / $nfing($d) * 200.0) / 200.0}] }
proc dl {d} { global dev; return [dict get $dev($d) l] }
proc tok {i row} { global core; return [lindex [lindex $core $i] $row] }
foreach t [lindex $core 0] { if {[is_dev $t] || [string match *|* $t]} { error "norva_pfd: core column 0 holds a node on the axis" } }
for {set i 0} {$i < $ncol} {incr i} {
    set cw 0.0
    set isgate [expr {[is_dev [tok $i 0]] || [is_dev [tok $i 1]]}]
    foreach row {0 1} {
        set t [tok $i $row]
        if {$isgate} {
            if {[is_dev $t]} { set cw [expr {max($cw, [dl $t])}] } elseif {$t ni {= .}} { error "norva_pfd: core column $i: $t where a gate goes" }
            continue
        }
        if {[is_dev $t]} { error "norva_pfd: core column $i: a gate where a node goes" }
        if {$t in {= .}} continue
        if {[string match *|* $t]} { set cw [expr {max($cw, 0.445)}]; continue }
        set a [tok [expr {$i - 1}] $row]
        set b [tok [expr {$i + 1}] $row]
        set step [expr {$i > 0 && [is_dev $a] && [is_dev $b] && [fw $a] != [fw $b]}]
        set cw [expr {max($cw, $step ? 0.40 : 0.33)}]
    }
    set colw($i) $cw
}
set ustart(0) [expr {-$colw(0) / 2.0}]
set u [expr {$colw(0) / 2.0}]
for {set i 1} {$i < $ncol} {incr i} { set ustart($i) $u; set u [expr {$u + $colw($i)}] }
set umax $u
set xmax [expr {max($xmax, $umax)}]
proc flipbar {t} {
    if {[string index $t 0] eq "|"} { return "[string range $t 1 end]|" }
    if {[string index $t end] eq "|"} { return "|[string range $t 0 end-1]" }
    return $t
}
proc mirtok {t} {
    if {[is_dev $t]} { return [dn_dev $t] }
    if {$t in {= . ~}} { return $t }
    if {[string index $t 0] eq "|"} { return "|[mir [string range $t 1 end]]" }
    if {[string index $t end] eq "|"} { return "[mir [string range $t 0 end-1]]|" }
    return [mir $t]
}
# each row left to right: {token x1 x2}
foreach row {0 1} {
    set seq($row) {}
    for {set i [expr {$ncol - 1}]} {$i >= 1} {incr i -1} {
        lappend seq($row) [list [flipbar [tok $i $row]] [g [expr {-$ustart($i) - $colw($i)}]] [g [expr {-$ustart($i)}]]]
    }
    lappend seq($row) [list [tok 0 $row] [g $ustart(0)] [g [expr {-$ustart(0)}]]]
    for {set i 1} {$i < $ncol} {incr i} {
        lappend seq($row) [list [mirtok [tok $i $row]] [g $ustart($i)] [g [expr {$ustart($i) + $colw($i)}]]]
    }
}
# parse a row into gates {dev xc l w} and nodes {net x1 x2 left-gate right-gate}; gate indices, -1 for none
foreach row {0 1} {
    set cgates($row) {}
    set cnodes($row) {}
    set open -1
    set lastgate -1
    foreach item $seq($row) {
        lassign $item t x1 x2
        if {[is_dev $t]} {
            if {$open < 0} { error "norva_pfd: core row $row: gate $t at $x1 has no node before it" }
            set xc [expr {($x1 + $x2) / 2.0}]
            lappend cgates($row) [list $t $xc [dl $t] [fw $t]]
            set lastgate [expr {[llength $cgates($row)] - 1}]
            lset cnodes($row) $open 4 $lastgate
            set open -2
            continue
        }
        if {$t eq "."} {
            if {$open != -1} { error "norva_pfd: core row $row: diffusion open at $x1" }
            continue
        }
        if {$t eq "="} {
            if {$open == -2} {
                lappend cnodes($row) [list = $x1 $x2 $lastgate -1 1]
                set open [expr {[llength $cnodes($row)] - 1}]
            } elseif {$open < 0} { error "norva_pfd: core row $row: = at $x1 with no node" }
            continue
        }
        if {[string index $t 0] eq "|"} {
            if {$open != -1} { error "norva_pfd: core row $row: $t at $x1 inside a diffusion" }
            lappend cnodes($row) [list [string range $t 1 end] $x1 $x2 -1 -1 1]
            set open [expr {[llength $cnodes($row)] - 1}]
            continue
        }
        set net [string trimright $t |]
        if {$open >= 0 && [lindex $cnodes($row) $open 0] eq "="} {
            lset cnodes($row) $open 0 $net
            if {[string index $t end] eq "|"} { set open -1 }
            continue
        }
        if {$open != -2} { error "norva_pfd: core row $row: node $t at $x1 not after a gate" }
        lappend cnodes($row) [list $net $x1 $x2 $lastgate -1 [expr {$net ne "~"}]]
        set open [expr {[string index $t end] eq "|" ? -1 : [llength $cnodes($row)] - 1}]
    }
    if {$open != -1} { error "norva_pfd: core row $row: diffusion open at the edge" }
    # a rail node marked ^ also ties a gate's track to its rail (field 6)
    set k 0
    foreach nd $cnodes($row) {
        set net [lindex $nd 0]
        set tie [expr {[string index $net end] eq "^"}]
        lset cnodes($row) $k 0 [string trimright $net ^]
        lset cnodes($row) $k [list {*}[lrange [lindex $cnodes($row) $k] 0 5] $tie]
        incr k
    }
    # inner nodes' nets from their gates, then every gate between its drain and source
    for {set pass 0} {$pass < 2} {incr pass} {
        set k 0
        foreach nd $cnodes($row) {
            if {[lindex $nd 0] eq "~"} {
                foreach side {3 4} other {4 3} {
                    set gi [lindex $nd $side]
                    if {$gi < 0} continue
                    set gd [lindex [lindex $cgates($row) $gi] 0]
                    lassign [dict get $dev($gd) nets] d gg s
                    # the gate's other node
                    foreach nd2 $cnodes($row) {
                        if {$nd2 eq $nd} continue
                        if {[lindex $nd2 $other] == $gi && [lindex $nd2 0] ne "~"} {
                            set known [lindex $nd2 0]
                            lset cnodes($row) $k 0 [expr {$known eq $d ? $s : $d}]
                        }
                    }
                }
            }
            incr k
        }
    }
    set gi 0
    foreach gt $cgates($row) {
        set ends {}
        foreach nd $cnodes($row) { if {[lindex $nd 3] == $gi || [lindex $nd 4] == $gi} { lappend ends [lindex $nd 0] } }
        lassign [dict get $dev([lindex $gt 0]) nets] d gg s b
        if {[lsort $ends] ne [lsort [list $d $s]]} { error "norva_pfd: core: [lindex $gt 0] between $ends, not $d and $s" }
        if {($row == 0) != [string match n* [dict get $dev([lindex $gt 0]) model]]} { error "norva_pfd: core: [lindex $gt 0] in the wrong row" }
        incr gi
    }
}
# node diffusion: {x1 x2 wl wr} and its contact's x; rails' and signal nodes' straps
proc node_geo {row k} {
    global cnodes cgates
    lassign [lindex $cnodes($row) $k] net x1 x2 gl gr
    if {$gl >= 0} { lassign [lindex $cgates($row) $gl] d xc l wl; set a [expr {$xc + $l / 2.0}] }
    if {$gr >= 0} { lassign [lindex $cgates($row) $gr] d xc l wr; set b [expr {$xc - $l / 2.0}] }
    if {$gl < 0} { set wl $wr; set a [expr {$b - 0.31}]; set cx [expr {$b - 0.165}] }
    if {$gr < 0} { set wr $wl; set b [expr {$a + 0.31}]; set cx [expr {$a + 0.165}] }
    if {$gl >= 0 && $gr >= 0} {
        set cx [expr {($a + $b) / 2.0}]
        if {$b - $a < ($wl != $wr ? 0.395 : 0.325)} { error "norva_pfd: core: node $net at $a too short" }
    }
    return [list [g $a] [g $b] $wl $wr [g $cx]]
}
# middle-band items {layer x half net side}: gates' poly (pads 0.27 wide or the gate's length), straps' metal1
set citems {}
foreach row {0 1} {
    set side [expr {$row == 0 ? "lo" : "hi"}]
    foreach gt $cgates($row) {
        lassign $gt d xc l w
        lappend citems [list poly [g $xc] [expr {max($l, 0.27) / 2.0}] [lindex [dict get $dev($d) nets] 1] $side]
    }
    set k 0
    foreach nd $cnodes($row) {
        set net [lindex $nd 0]
        if {($net ni {vdd vss} || [lindex $nd 6]) && [lindex $nd 5]} {
            lassign [node_geo $row $k] a b wl wr cx
            lappend citems [list m1 $cx 0.115 $net $side]
        }
        incr k
    }
}
lappend citems [list m1 0.0 0.16 en hi]
# joined: an nfet and a pfet item of one net at one x become one item across the band
set joined {}
foreach it $citems {
    lassign $it ly x h net side
    if {$side ne "lo"} continue
    foreach it2 $citems {
        lassign $it2 ly2 x2 h2 net2 side2
        if {$side2 eq "hi" && $ly2 eq $ly && abs($x2 - $x) < 0.003 && $net2 eq $net} { lappend joined "$ly,$x,$net" }
    }
}
proc is_joined {ly x net} { global joined; return [expr {"$ly,$x,$net" in $joined}] }
# a lower and an upper item of two nets too close for their layer: the upper net's track two levels higher
set cedge {}
foreach it $citems {
    lassign $it ly x h net side
    if {$side ne "lo"} continue
    foreach it2 $citems {
        lassign $it2 ly2 x2 h2 net2 side2
        if {$side2 ne "hi" || $ly2 ne $ly || $net2 eq $net} continue
        set sp [expr {$ly eq "poly" ? 0.21 : 0.14}]
        if {abs($x2 - $x) < $h + $h2 + $sp} {
            if {[is_joined $ly $x $net] || [is_joined $ly $x2 $net2]} { error "norva_pfd: core: $net and $net2 cross at $x" }
            lappend cedge [list $net $net2]
        }
    }
}
# tracks: each net's span; levels bottom up, a net after those it must clear, the longest first
set cnets {}
foreach it $citems {
    lassign $it ly x h net side
    lappend cx_of($net) $x
    if {$net ni $cnets} { lappend cnets $net }
}
foreach side {-1 1} {
    foreach i $core_exit_ref { lappend cx_of([expr {$side < 0 ? "ref" : "fb"}]) [expr {$side * ($ustart($i) + $colw($i) / 2.0)}] }
}
# the outputs leave the core upwards from their straps, which cross the whole track band
set oexit {}
set k 0
foreach nd $cnodes(0) {
    if {[lindex $nd 0] in {up upb dn dnb}} { lappend oexit [list [lindex $nd 0] [lindex [node_geo 0 $k] 4]] }
    incr k
}
foreach net $cnets {
    set v [lsort -real $cx_of($net)]
    set cspan($net) [list [expr {[lindex $v 0] - 0.165}] [expr {[lindex $v end] + 0.165}]]
}
set left $cnets
while {[llength $left]} {
    set best ""
    foreach net $left {
        set ready 1
        set lbv 0
        foreach e $cedge {
            lassign $e a b
            if {$b ne $net} continue
            if {![info exists clev($a)]} { set ready 0; break }
            set lbv [expr {max($lbv, $clev($a) + 2)}]
        }
        if {!$ready} continue
        lassign $cspan($net) p q
        if {$best eq "" || $q - $p > $bestlen} { set best $net; set bestlen [expr {$q - $p}]; set bestlb $lbv }
    }
    if {$best eq ""} { error "norva_pfd: core: the tracks' order has a cycle among $left" }
    lassign $cspan($best) p q
    for {set k $bestlb} {1} {incr k} {
        set ok 1
        foreach o [array names clev] {
            lassign $cspan($o) c d
            if {!($p < $d + 0.17 && $c < $q + 0.17)} continue
            if {$clev($o) == $k} { set ok 0; break }
            # rst and rstb switch together in opposite directions: not on neighbouring levels
            if {abs($clev($o) - $k) == 1 && [lsort [list $o $best]] eq {rst rstb}} { set ok 0; break }
        }
        if {$ok} break
    }
    set clev($best) $k
    set left [lsearch -all -inline -not -exact $left $best]
}
set nlev 0
foreach net $cnets { set nlev [expr {max($nlev, $clev($net) + 1)}] }
# widest fingers in each row
set wn 0
set wp 0
foreach gt $cgates(0) { set wn [expr {max($wn, [lindex $gt 3])}] }
foreach gt $cgates(1) { set wp [expr {max($wp, [lindex $gt 3])}] }
puts "norva_pfd: core [llength $cgates(0)] + [llength $cgates(1)] fingers, $nlev track levels, [g [expr {2 * $umax}]] um wide"

#------------------------------------------------------------------------------------------------------------------
# trunks: every net in more than one channel (channel r lies below row r, channel r+1 above it), and every port
# (channel nrows+1 stands for the top edge); vdd and vss on both outer edges
#------------------------------------------------------------------------------------------------------------------
set ltop [expr {$nrows + 1}]
foreach key [array names xtap] {
    lassign [split $key ,] ch net
    lappend levs($net) $ch
    foreach x $xtap($key) { lappend xall($net) $x }
}
foreach net $ports { lappend levs($net) $ltop }
set xe [g [expr {$xmax + 1.5}]]
set edge(vss) [expr {$xe + 1.0}]
set edge(vdd) [expr {$xe + 3.6}]
set tw(vss) 1.0
set tw(vdd) 1.0
# signal trunks on a 1.2 um grid, k and -k for a mirrored pair
proc lo_hi {net} { global levs; set v [lsort -integer $levs($net)]; return [list [lindex $v 0] [lindex $v end]] }
proc free {k net} {
    global used
    lassign [lo_hi $net] a b
    foreach key [array names used $k,*] {
        set o [lindex [split $key ,] 1]
        lassign [lo_hi $o] c d
        if {$a <= $d && $c <= $b} { return 0 }
    }
    return 1
}
set want {}
foreach net [array names levs] {
    if {$net in {vdd vss}} continue
    if {[llength [lsort -unique $levs($net)]] < 2} continue
    lassign [lo_hi $net] a b
    lappend want [list $net [expr {$b - $a}]]
}
# the nets of both halves first: one trunk on the axis, or two at k and -k
set first {}
set rest {}
foreach item [lsort -integer -decreasing -index 1 [lsort -index 0 $want]] {
    if {[mir [lindex $item 0]] eq [lindex $item 0]} { lappend first $item } else { lappend rest $item }
}
# ports last among them: the reset nets take the axis
set first [concat [lsearch -all -inline -not -regexp $first "^([join $ports |]) "] \
                  [lsearch -all -inline -regexp $first "^([join $ports |]) "]]
foreach item [concat $first $rest] {
    set net [lindex $item 0]
    if {[info exists kt($net)]} continue
    set m [mir $net]
    if {$m eq $net} {
        for {set k 0} {1} {incr k} {
            if {$k == 0 && [free 0 $net]} { set kt($net) 0; break }
            if {$k > 0 && [free $k $net] && [free [expr {-$k}] $net]} { set kt($net) [list $k [expr {-$k}]]; break }
        }
        foreach k $kt($net) { set used($k,$net) 1 }
        continue
    }
    set v [lsort -real $xall($net)]
    set k0 [expr {int(round([lindex $v [expr {[llength $v] / 2}]] / 1.2))}]
    for {set dk 0} {1} {incr dk} {
        set found ""
        foreach k [list [expr {$k0 + $dk}] [expr {$k0 - $dk}]] {
            if {$k != 0 && [free $k $net] && [free [expr {-$k}] $m]} { set found $k; break }
        }
        if {$found ne ""} break
    }
    set used($found,$net) 1
    set kt($net) $found
    set used([expr {-$found}],$m) 1
    set kt($m) [expr {-$found}]
}
foreach net [array names kt] {
    set xt($net) {}
    foreach k $kt($net) { lappend xt($net) [expr {1.2 * $k}] }
    set tw($net) 0.2
}

#------------------------------------------------------------------------------------------------------------------
# tracks: in each channel, a net's metal3 track spans its taps and its trunk (both edges for vdd and vss); a
# mirrored pair shares a track slot when the two do not meet
#------------------------------------------------------------------------------------------------------------------
foreach key [array names xtap] {
    lassign [split $key ,] ch net
    set v $xtap($key)
    if {$net in {vdd vss}} {
        lappend v [expr {-$edge($net)}] $edge($net)
    } elseif {[info exists xt($net)]} { lappend v {*}$xt($net) }
    set v [lsort -real $v]
    set ext($ch,$net) [list [expr {[lindex $v 0] - 0.35}] [expr {[lindex $v end] + 0.35}]]
    lappend onlev($ch) $net
}
proc clear_of {lev slot net} {
    global slotnets ext
    lassign $ext($lev,$net) a b
    if {![info exists slotnets($lev,$slot)]} { return 1 }
    foreach o $slotnets($lev,$slot) {
        lassign $ext($lev,$o) c d
        if {$a < $d + 0.4 && $c < $b + 0.4} { return 0 }
    }
    return 1
}
proc apart {lev a b} {
    global ext
    lassign $ext($lev,$a) p q
    lassign $ext($lev,$b) c d
    return [expr {!($p < $d + 0.4 && $c < $q + 0.4)}]
}
for {set lev 0} {$lev <= $nrows} {incr lev} {
    set nslot($lev) 0
    if {![info exists onlev($lev)]} continue
    # nodes: a net, or a mirrored pair whose tracks do not meet (one slot for both)
    set nodes {}
    foreach net [lsort $onlev($lev)] {
        if {[info exists nodeof($net)]} continue
        set m [mir $net]
        set members [list $net]
        if {$m ne $net && $m in $onlev($lev) && [apart $lev $net $m]} { lappend members $m }
        foreach x $members { set nodeof($x) [llength $nodes] }
        set span 0
        foreach x $members { lassign $ext($lev,$x) a b; set span [expr {max($span, $b - $a)}] }
        lappend nodes [list $members [expr {[lindex $members 0] in {vdd vss} ? 1e6 : $span}]]
    }
    # a metal2 column rising from the row below must end under any column of another net that falls from the row
    # above within 0.5 um of it: its track takes a lower slot
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} { set indeg($i) 0; set succ($i) {} }
    if {[info exists col($lev)]} {
        foreach c1 $col($lev) {
            lassign $c1 n1 x1 s1
            if {$s1 ne "below"} continue
            foreach c2 $col($lev) {
                lassign $c2 n2 x2 s2
                if {$s2 ne "above" || $n1 eq $n2 || abs($x1 - $x2) >= 0.5} continue
                set i $nodeof($n1)
                set j $nodeof($n2)
                if {$i == $j} { error "norva_pfd: channel $lev: $n1 and $n2 share a slot and cross" }
                if {$j ni $succ($i)} { lappend succ($i) $j; incr indeg($j) }
            }
        }
    }
    # slots bottom up, the rails and the longest tracks first among the nodes free to go
    for {set i 0} {$i < $n} {incr i} { set lb($i) 0 }
    set done 0
    while {$done < $n} {
        set best -1
        for {set i 0} {$i < $n} {incr i} {
            if {[info exists nslotof($i)] || $indeg($i) > 0} continue
            if {$best < 0 || [lindex $nodes $i 1] > [lindex $nodes $best 1]} { set best $i }
        }
        if {$best < 0} {
            set left {}
            for {set i 0} {$i < $n} {incr i} { if {![info exists nslotof($i)]} { lappend left [lindex $nodes $i 0] } }
            error "norva_pfd: channel $lev: columns cross in a cycle: $left"
        }
        set members [lindex $nodes $best 0]
        for {set k $lb($best)} {1} {incr k} {
            set ok 1
            foreach x $members { if {![clear_of $lev $k $x]} { set ok 0 } }
            if {$ok} break
        }
        set nslotof($best) $k
        foreach x $members { set slot($lev,$x) $k; lappend slotnets($lev,$k) $x }
        foreach j $succ($best) { incr indeg($j) -1; set lb($j) [expr {max($lb($j), $k + 1)}] }
        incr done
    }
    array unset nodeof
    array unset nslotof
    array unset indeg
    array unset succ
    array unset lb
    set n 0
    foreach key [array names slotnets $lev,*] { set n [expr {max($n, [lindex [split $key ,] 1] + 1)}] }
    set nslot($lev) $n
}
foreach key [array names slot] {
    lassign [split $key ,] lev net
    set m [mir $net]
}
# a channel's slots: offset of each slot's centre from the channel's bottom, and the channel's height
proc slot_offsets {lev} {
    global nslot slotnets
    set pos 0.0
    set out {}
    for {set k 0} {$k < $nslot($lev)} {incr k} {
        set h 0.2
        foreach net $slotnets($lev,$k) { set h [expr {max($h, [hw $net])}] }
        lappend out [expr {$pos + $h}]
        set pos [expr {$pos + 2 * $h + 0.4}]
    }
    return [list $out [expr {max(0.0, $pos - 0.4)}]]
}

#------------------------------------------------------------------------------------------------------------------
# channels and rows stacked; units, vias, metal2 columns to the tracks
#------------------------------------------------------------------------------------------------------------------
# a channel's slots count from the row below it upwards, except the bottom channel's, which count downwards
set y 0.0
for {set ch 0} {$ch <= $nrows} {incr ch} {
    lassign [slot_offsets $ch] off h
    set y [expr {$y + 1.0}]
    if {![info exists onlev($ch)]} { set onlev($ch) {} }
    foreach net $onlev($ch) {
        set k $slot($ch,$net)
        set ytrk($ch,$net) [g [expr {$ch == 0 ? $y + $h - [lindex $off $k] : $y + [lindex $off $k]}]]
    }
    set y [expr {$y + $h + 1.0}]
    if {$ch < $nrows} {
        set base($ch) $y
        set y [expr {$y + $rowh($ch)}]
    }
}
# the core above the top channel: its nfet tap strip, nfet band, track band, pfet band, pfet tap strip
set ycore $y
set y_nt [expr {$ycore + 0.5 + 0.35 + 0.13 + $wn}]
proc ylev {k} { global y_nt; return [expr {$y_nt + 0.5 + 0.34 * $k}] }
set y_pb [expr {[ylev [expr {$nlev - 1}]] + 0.5}]
set ytap_p [expr {$y_pb + $wp + 0.13 + 0.35}]
set y [expr {$ytap_p + 0.5 + 0.4}]
set yport [expr {$y + 1.5}]
for {set r 0} {$r < $nrows} {incr r} {
    foreach item $place_x($r) {
        lassign $item u x flip
        set c [cell_of [bare $u]]
        lassign [origin $u $x [expr {$base($r) + $strip}] $flip] ox oy
        set orient [expr {[turned $u] ? ($flip ? "180" : "v") : ($flip ? "h" : "")}]
        box 0 0 0 0
        getcell $c child 0 0 parent ${ox}um ${oy}um {*}$orient
        select clear
        foreach t [terminals $u $ox $oy $flip] {
            lassign $t net dir px py vk
            via_at $vk $px $py
            set ch [expr {$dir eq "up" ? $r + 1 : $r}]
            set ty $ytrk($ch,$net)
            if {$dir eq "up"} {
                paint_box metal2 [expr {$px-0.14}] [expr {$py-0.18}] [expr {$px+0.14}] [expr {$ty+0.2}]
            } else {
                paint_box metal2 [expr {$px-0.14}] [expr {$ty-0.2}] [expr {$px+0.14}] [expr {$py+0.18}]
            }
            # a column of the same net within 0.5 um on this track (one from each row): joined on metal2, one via2
            set near ""
            if {[info exists v2($ch,$net)]} {
                foreach xo $v2($ch,$net) { if {abs($xo - $px) < 0.5} { set near $xo } }
            }
            if {$near ne ""} {
                paint_box metal2 [expr {min($px, $near)-0.14}] [expr {$ty-0.2}] [expr {max($px, $near)+0.14}] [expr {$ty+0.2}]
            } else {
                paint_box via2 [expr {$px-0.14}] [expr {$ty-0.14}] [expr {$px+0.14}] [expr {$ty+0.14}]
                lappend v2($ch,$net) $px
            }
        }
    }
}

# each row's tap strip under its cells, out to its rail's edge trunks on metal1; an nwell over each pfet row
proc tap_strip {layer cont x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box locali [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
    paint_box $cont [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]
    paint_box mcon [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]
}
for {set r 0} {$r < $nrows} {incr r} {
    set ys [expr {$base($r) + 0.25}]
    set xr [expr {$rowx($r) + 0.3}]
    set rail [expr {$rowp($r) ? "vdd" : "vss"}]
    if {$rowp($r)} {
        tap_strip nsubdiff nsubdiffcont -$xr $ys $xr [expr {$ys + 0.5}]
        paint_box nwell [expr {-$xr-0.4}] [expr {$ys-0.4}] [expr {$xr+0.4}] [expr {$base($r) + $rowh($r) + 0.2}]
    } else {
        tap_strip psubdiff psubdiffcont -$xr $ys $xr [expr {$ys + 0.5}]
    }
    set ym [expr {$ys + 0.25}]
    set xe2 [expr {$edge($rail) + 0.3}]
    paint_box metal1 -$xe2 [expr {$ym-0.15}] $xe2 [expr {$ym+0.15}]
    foreach x [list [expr {-$edge($rail)}] $edge($rail)] {
        paint_box via1 [expr {$x-0.13}] [expr {$ym-0.13}] [expr {$x+0.13}] [expr {$ym+0.13}]
        paint_box metal2 [expr {$x-0.3}] [expr {$ym-0.3}] [expr {$x+0.3}] [expr {$ym+0.3}]
        paint_box via2 [expr {$x-0.14}] [expr {$ym-0.14}] [expr {$x+0.14}] [expr {$ym+0.14}]
        paint_box metal3 [expr {$x-0.35}] [expr {$ym-0.35}] [expr {$x+0.35}] [expr {$ym+0.35}]
        paint_box via3 [expr {$x-0.16}] [expr {$ym-0.16}] [expr {$x+0.16}] [expr {$ym+0.16}]
    }
}

#------------------------------------------------------------------------------------------------------------------
# the core drawn: diffusion, gates, contacts, straps, tracks, rails; its exits
#------------------------------------------------------------------------------------------------------------------
foreach row {0 1} {
    set diff [expr {$row == 0 ? "ndiff" : "pdiff"}]
    set dc [expr {$row == 0 ? "ndiffc" : "pdiffc"}]
    set mos [expr {$row == 0 ? "nmos" : "pmos"}]
    # y of a point at depth d into the band from its track-side edge
    set s [expr {$row == 0 ? -1 : 1}]
    set y0 [expr {$row == 0 ? $y_nt : $y_pb}]
    set k 0
    foreach nd $cnodes($row) {
        set net [lindex $nd 0]
        lassign [node_geo $row $k] a b wl wr cx
        incr k
        set wmin [expr {min($wl, $wr)}]
        paint_box $diff $a [expr {min($y0, $y0 + $s * $wmin)}] $b [expr {max($y0, $y0 + $s * $wmin)}]
        if {$wl > $wr} {
            paint_box $diff $a [expr {min($y0, $y0 + $s * $wl)}] [expr {$b - 0.075}] [expr {max($y0, $y0 + $s * $wl)}]
        } elseif {$wr > $wl} {
            paint_box $diff [expr {$a + 0.075}] [expr {min($y0, $y0 + $s * $wr)}] $b [expr {max($y0, $y0 + $s * $wr)}]
        }
        if {![lindex $nd 5]} continue
        # contact down the node, local interconnect over it
        set c1 [expr {$y0 + $s * 0.06}]
        set c2 [expr {$y0 + $s * ($wmin - 0.06)}]
        paint_box $dc [expr {$cx-0.085}] [expr {min($c1,$c2)}] [expr {$cx+0.085}] [expr {max($c1,$c2)}]
        paint_box locali [expr {$cx-0.085}] [expr {min($c1,$c2)-0.08}] [expr {$cx+0.085}] [expr {max($c1,$c2)+0.08}]
        if {$net in {vdd vss}} {
            # a source: its strap outwards to the rail
            set m1 [expr {$c2 - $s * 0.17}]
            paint_box viali [expr {$cx-0.085}] [expr {min($m1,$c2)}] [expr {$cx+0.085}] [expr {max($m1,$c2)}]
            set yr [expr {$row == 0 ? $ycore + 0.25 : $ytap_p + 0.25}]
            set e [expr {$m1 - $s * 0.06}]
            paint_box metal1 [expr {$cx-0.115}] [expr {min($yr,$e)}] [expr {$cx+0.115}] [expr {max($yr,$e)}]
            if {![lindex $nd 6]} continue
        }
        # a signal node: its strap towards the tracks
        set m1 [expr {$c1 + $s * 0.17}]
        paint_box viali [expr {$cx-0.085}] [expr {min($m1,$c1)}] [expr {$cx+0.085}] [expr {max($m1,$c1)}]
        set ly [ylev $clev($net)]
        paint_box viali [expr {$cx-0.085}] [expr {$ly-0.085}] [expr {$cx+0.085}] [expr {$ly+0.085}]
        set e1 [expr {$m1 + $s * 0.06}]
        if {[is_joined m1 $cx $net]} {
            set e2 [expr {$row == 0 ? $y_pb + 0.29 : $y_nt - 0.29}]
        } else {
            set e2 [expr {$ly - $s * 0.145}]
        }
        paint_box metal1 [expr {$cx-0.115}] [expr {min($e1,$e2)}] [expr {$cx+0.115}] [expr {max($e1,$e2)}]
    }
    foreach gt $cgates($row) {
        lassign $gt d xc l w
        set net [lindex [dict get $dev($d) nets] 1]
        set ly [ylev $clev($net)]
        set h [expr {$l / 2.0}]
        paint_box $mos [expr {$xc-$h}] [expr {min($y0, $y0 + $s * $w)}] [expr {$xc+$h}] [expr {max($y0, $y0 + $s * $w)}]
        set ye [expr {$y0 + $s * $w}]
        set yc [expr {$ye + $s * 0.13}]
        paint_box poly [expr {$xc-$h}] [expr {min($ye,$yc)}] [expr {$xc+$h}] [expr {max($ye,$yc)}]
        if {[is_joined poly $xc $net]} {
            set yt [expr {$row == 0 ? $y_pb : $y_nt}]
        } else {
            set yt [expr {$ly - $s * 0.165}]
        }
        paint_box poly [expr {$xc-$h}] [expr {min($y0,$yt)}] [expr {$xc+$h}] [expr {max($y0,$yt)}]
        set hp [expr {max($l, 0.27) / 2.0}]
        paint_box poly [expr {$xc-$hp}] [expr {$ly-0.165}] [expr {$xc+$hp}] [expr {$ly+0.165}]
        paint_box polycont [expr {$xc-0.085}] [expr {$ly-0.085}] [expr {$xc+0.085}] [expr {$ly+0.085}]
    }
}
# tracks in local interconnect
foreach net $cnets {
    lassign $cspan($net) p q
    set ly [ylev $clev($net)]
    paint_box locali $p [expr {$ly-0.085}] $q [expr {$ly+0.085}]
}
# tap strips and rails, out to the edge trunks; the nwell over the pfet band
set xr [expr {$umax + 0.3}]
tap_strip psubdiff psubdiffcont -$xr $ycore $xr [expr {$ycore + 0.5}]
tap_strip nsubdiff nsubdiffcont -$xr $ytap_p $xr [expr {$ytap_p + 0.5}]
paint_box nwell [expr {-$xr-0.4}] [expr {$y_pb-0.3}] [expr {$xr+0.4}] [expr {$ytap_p + 0.9}]
foreach rail {vss vdd} ym [list [expr {$ycore + 0.25}] [expr {$ytap_p + 0.25}]] {
    set xe2 [expr {$edge($rail) + 0.3}]
    paint_box metal1 -$xe2 [expr {$ym-0.15}] $xe2 [expr {$ym+0.15}]
    foreach x [list [expr {-$edge($rail)}] $edge($rail)] {
        paint_box via1 [expr {$x-0.13}] [expr {$ym-0.13}] [expr {$x+0.13}] [expr {$ym+0.13}]
        paint_box metal2 [expr {$x-0.3}] [expr {$ym-0.3}] [expr {$x+0.3}] [expr {$ym+0.3}]
        paint_box via2 [expr {$x-0.14}] [expr {$ym-0.14}] [expr {$x+0.14}] [expr {$ym+0.14}]
        paint_box metal3 [expr {$x-0.35}] [expr {$ym-0.35}] [expr {$x+0.35}] [expr {$ym+0.35}]
        paint_box via3 [expr {$x-0.16}] [expr {$ym-0.16}] [expr {$x+0.16}] [expr {$ym+0.16}]
    }
    lappend tys($rail) $ym
}
# ports of the core alone: a stack from the track to metal4, which the trunk takes to the top edge
proc core_stack {x y {mcon 1}} {
    if {$mcon} { paint_box viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
    paint_box metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    paint_box metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    paint_box via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    paint_box metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    paint_box via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
set busy {}
foreach net [array names xt] { if {$net in $ports} { lappend busy {*}$xt($net) } }
set xref ""
foreach i $core_exit_ref {
    set x [expr {-($ustart($i) + $colw($i) / 2.0)}]
    set ok 1
    foreach b $busy { if {abs(abs($b) - abs($x)) < 0.75} { set ok 0 } }
    if {$ok} { set xref [g $x]; break }
}
if {$xref eq ""} { error "norva_pfd: core: no column for ref clear of the output trunks" }
foreach net {ref fb en} x [list $xref [expr {-$xref}] 0.0] {
    set ly [ylev $clev($net)]
    core_stack $x $ly
    set xt($net) [list $x]
    set tw($net) 0.2
    set tys($net) [list $ly]
}
set ymid [expr {($y_nt + $y_pb) / 2.0}]
foreach ex $oexit {
    lassign $ex net x
    core_stack $x $ymid 0
    set xt($net) [list $x]
    set tw($net) 0.2
    set tys($net) [list $ymid]
}

# metal3 tracks, with a via3 where the net's trunk (or an edge trunk) crosses
foreach key [array names ytrk] {
    lassign [split $key ,] lev net
    set ty $ytrk($key)
    set w [hw $net]
    lassign $ext($key) a b
    paint_box metal3 $a [expr {$ty-$w}] $b [expr {$ty+$w}]
    if {$net in {vdd vss}} {
        set xs [list [expr {-$edge($net)}] $edge($net)]
    } elseif {[info exists xt($net)]} {
        set xs $xt($net)
    } else { set xs {} }
    foreach x $xs {
        paint_box via3 [expr {$x-0.16}] [expr {$ty-0.16}] [expr {$x+0.16}] [expr {$ty+0.16}]
        lappend tys($net) $ty
    }
}
# metal4 trunks; ports reach the top edge
foreach net [array names tys] {
    set v [lsort -real $tys($net)]
    set lo [expr {[lindex $v 0] - 0.5}]
    set hi [expr {[lindex $v end] + 0.5}]
    if {$net in $ports} { set hi [expr {$yport + 0.5}] }
    if {$net in {vdd vss}} {
        foreach x [list [expr {-$edge($net)}] $edge($net)] {
            paint_box metal4 [expr {$x-$tw($net)}] $lo [expr {$x+$tw($net)}] $hi
        }
    } else {
        foreach x $xt($net) { paint_box metal4 [expr {$x-$tw($net)}] $lo [expr {$x+$tw($net)}] $hi }
    }
}

#------------------------------------------------------------------------------------------------------------------
# ports: labels on metal4 at the top edge (vdd and vss on their left edge trunks)
#------------------------------------------------------------------------------------------------------------------
set i 0
foreach net $ports {
    if {![info exists tys($net)]} { error "norva_pfd: port $net has no trunk" }
    set x [expr {$net in {vdd vss} ? -$edge($net) : [lindex $xt($net) 0]}]
    paint_box metal4 [expr {$x-0.2}] [expr {$yport-0.3}] [expr {$x+0.2}] [expr {$yport+0.3}]
    box [g [expr {$x-0.2}]]um [g [expr {$yport-0.3}]]um [g [expr {$x+0.2}]]um [g [expr {$yport+0.3}]]um
    label $net FreeSans 0.2um 0 0 0 c metal4
    port make [incr i]
}

select top cell
puts "norva_pfd: $nrows rows, [array size tys] trunks, box [box values]"
writeall force
gds write $root/build/layout/norva_pfd.gds
quit -noprompt
