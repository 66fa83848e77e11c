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
# vss reach metal4 trunks on both outer edges.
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

# the DN side's device for an UP device of the core
proc dn_dev {d} {
    if {[string match XMU* $d]} { return XMD[string range $d 3 end] }
    set m {XMA1 XMA2 XMA3 XMA5 XMA4 XMA6}
    return [expr {[dict exists $m $d] ? [dict get $m $d] : $d}]
}
proc is_dev {t} { global dev; return [info exists dev($t)] }
# every device placed once, and each DN device the mirror of its UP place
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
#------------------------------------------------------------------------------------------------------------------
# gate straps (design review R28). Fed from its track, a gate sat behind its poly across the band (up to 4 um, 48
# ohm/sq) and its track's local interconnect: 1.6-2.8 kohm from driver to gate on an extraction that keeps
# resistance. So a gate's poly now ends in a contact beside its own device, on one of two pad rows at the band's edge,
# and a short local-interconnect stub takes it to a neighbouring node column that no drain strap uses (a rail's or a
# stack's inner node), where a metal1 strap rises to the net's track as a drain's does; or the stub reaches the net's
# own drain strap, or a pad of the same net. An nfet and a pfet gate of one net in one column, once joined by one
# poly line across the band, are each contacted at their own end. What stays: Magic puts a gate's terminal at the
# middle of its finger, so half the finger's width of poly (160 ohm/um) remains in every gate's path.
#------------------------------------------------------------------------------------------------------------------
# the pad rows' depths into the band: the first clears the nodes' contacts by 0.17 (li.3), the second the first's
# pads and stubs by 0.17 (a pad 0.33 tall: li1's 0.08 end enclosure of the contact put across the band, so that the
# pads of neighbouring gates 0.48 apart keep 0.31 between them)
set gpad_d {0.36 0.78}
proc li_clash {a b} {
    lassign $a x1 x2 y1 y2 n1
    lassign $b u1 u2 v1 v2 n2
    if {$n1 eq $n2} { return 0 }
    return [expr {$x1 < $u2 + 0.1699 && $u1 < $x2 + 0.1699 && $y1 < $v2 + 0.1699 && $v1 < $y2 + 0.1699}]
}
# drain straps of each row {x net}; the en exit counts as one in the pfet row
foreach row {0 1} {
    set rstraps($row) {}
    set k 0
    foreach nd $cnodes($row) {
        set net [lindex $nd 0]
        if {($net ni {vdd vss} || [lindex $nd 6]) && [lindex $nd 5]} { lappend rstraps($row) [list [lindex [node_geo $row $k] 4] $net] }
        incr k
    }
}
lappend rstraps(1) [list 0.0 en]
# gstrap(row,gate) = {node pad-row column-x pad-x}; vstrap(row,node) = {net x pad-row nearest the edge}. The
# UP half is chosen (nearest free column first, then the second pad row) and the DN half takes its mirror image, so
# that the two paths stay alike; a stub may pass under neighbouring gates' poly to a column up to 1.5 um away.
proc node_at {row x} {
    global cnodes
    set k 0
    foreach nd $cnodes($row) {
        if {abs([lindex [node_geo $row $k] 4] - $x) < 0.003} { return $k }
        incr k
    }
    return -1
}
proc gate_at {row x} {
    global cgates
    set gi 0
    foreach gt $cgates($row) { if {abs([lindex $gt 1] - $x) < 0.003} { return $gi }; incr gi }
    return -1
}
# the tracks' order before any gate strap: every gate's poly and every drain strap, as for the tracks below
proc has_cycle {edges} {
    set succ [dict create]
    foreach e $edges { lassign $e a b; dict lappend succ $a $b }
    set state [dict create]
    proc visit {n} {
        upvar 1 succ succ state state
        if {[dict exists $state $n]} { return [expr {[dict get $state $n] == 1}] }
        dict set state $n 1
        if {[dict exists $succ $n]} { foreach m [dict get $succ $n] { if {[visit $m]} { return 1 } } }
        dict set state $n 2
        return 0
    }
    foreach n [dict keys $succ] { if {[visit $n]} { return 1 } }
    return 0
}
# the longest chain of the order (edges), which sets the tracks' levels at least
proc chain_len {edges} {
    set succ [dict create]
    foreach e $edges { lassign $e a b; dict lappend succ $a $b }
    set memo [dict create]
    proc depth {n} {
        upvar 1 succ succ memo memo
        if {[dict exists $memo $n]} { return [dict get $memo $n] }
        set d 0
        if {[dict exists $succ $n]} { foreach m [dict get $succ $n] { set d [expr {max($d, 1 + [depth $m])}] } }
        dict set memo $n $d
        return $d
    }
    set best 0
    foreach n [dict keys $succ] { set best [expr {max($best, [depth $n])}] }
    return $best
}
set sitems {}
foreach row {0 1} {
    set side [expr {$row == 0 ? "lo" : "hi"}]
    foreach gt $cgates($row) {
        lassign $gt d xc l w
        lappend sitems [list poly [g $xc] [expr {max($l, 0.27) / 2.0}] [lindex [dict get $dev($d) nets] 1] $side]
    }
    foreach st $rstraps($row) { lassign $st x net; lappend sitems [list m1 $x 0.115 $net $side] }
}
set sedges {}
set rjoined {}
foreach it $sitems {
    lassign $it ly x h net side
    if {$side ne "lo"} continue
    foreach it2 $sitems {
        lassign $it2 ly2 x2 h2 net2 side2
        if {$side2 ne "hi" || $ly2 ne $ly} continue
        if {$net2 eq $net} { if {$ly eq "m1" && abs($x2 - $x) < 0.003} { lappend rjoined "$net,$x" }; continue }
        if {abs($x2 - $x) < $h + $h2 + ($ly eq "poly" ? 0.21 : 0.14)} { lappend sedges [list $net $net2] }
    }
}
set vrow(0) {}
set vrow(1) {}
set chain0 [chain_len $sedges]
foreach row {0 1} {
    set other [expr {1 - $row}]
    set vother $vrow($other)
    set placed_li {}
    set order {}
    set gi 0
    # the reset loop's nets first, then the output path's, each from the axis outwards
    set prio {rst rstb n qu qbu ref xu2 yu2 ou xu yu}
    foreach gt $cgates($row) {
        if {[lindex $gt 1] < 0.001} {
            set pn [lsearch -exact $prio [lindex [dict get $dev([lindex $gt 0]) nets] 1]]
            lappend order [list $gi [lindex $gt 1] [expr {($pn < 0 ? 100 : $pn) * 100 - [lindex $gt 1]}]]
        }
        incr gi
    }
    # a second pass for the gates left, which may now reach a pad of their own net
    foreach pass {0 1} {
        foreach o [lsort -real -index 2 $order] {
            lassign $o gi xg
            if {[info exists gstrap($row,$gi)]} continue
            lassign [lindex $cgates($row) $gi] d xg l w
            set net [lindex [dict get $dev($d) nets] 1]
            if {$net in {vdd vss}} continue
            set mgi [gate_at $row [expr {-$xg}]]
            set mnet [lindex [dict get $dev([lindex [lindex $cgates($row) $mgi] 0]) nets] 1]
            # free columns within 1.5 um, nearest first
            set cands {}
            set k 0
            foreach nd $cnodes($row) {
                set nn [lindex $nd 0]
                set cx [lindex [node_geo $row $k] 4]
                incr k
                if {abs($cx - $xg) > 1.5} continue
                # the net's own drain strap serves as it is, and leaves the free columns to other nets
                if {$nn eq $net && [lindex $nd 5]} { lappend cands [list [expr {$k - 1}] $cx [expr {abs($cx - $xg) - 2.0}] own]; continue }
                if {!(([lindex $nd 5] == 0) || ($nn in {vdd vss} && ![lindex $nd 6]))} continue
                # not where a port leaves the core (en on the axis, ref and fb on the first of their columns, which
                # the output trunks leave free)
                set near 0
                foreach st $rstraps($row) { lassign $st sx sn; if {$sn ne $net && abs($sx - $cx) < 0.46} { set near 1 } }
                set i [lindex $core_exit_ref 0]
                if {abs(abs($cx) - ($ustart($i) + $colw($i) / 2.0)) < 0.5} { set near 1 }
                if {$near} continue
                lappend cands [list [expr {$k - 1}] $cx [expr {abs($cx - $xg)}] free]
            }
            # or a pad of the net's own already placed on this row, through which its column serves this gate too
            foreach key [array names gstrap $row,*] {
                set g2 [lindex [split $key ,] 1]
                set x2 [lindex [lindex $cgates($row) $g2] 1]
                lassign $gstrap($key) k2 kd2 cx2
                if {[lindex [dict get $dev([lindex [lindex $cgates($row) $g2] 0]) nets] 1] ne $net || abs($x2 - $xg) > 1.5} continue
                lappend cands [list $k2 $x2 [expr {abs($x2 - $xg) + 0.01}] pad $kd2 $cx2]
            }
            set done 0
            for {set kd 0} {$kd < [llength $gpad_d]} {incr kd} {
                set dep [lindex $gpad_d $kd]
                foreach c [lsort -real -index 2 $cands] {
                    lassign $c k cx dist kind kd2 cx2
                    if {$kind eq "pad" && $kd2 != $kd} continue
                    set mk [expr {$kind eq "pad" ? [node_at $row [expr {-$cx2}]] : [node_at $row [expr {-$cx}]]}]
                    if {$mk < 0} continue
                    set ok 1
                    set medges {}
                    if {$kind eq "free"} {
                        # the column, and its mirror, free of other nets in this row; another net's strap above or
                        # below it in the other row only orders the two tracks (the lower strap's net two levels
                        # lower), and the order must stay free of cycles; never beside a strap across the whole band
                        foreach {kk xx nt} [list $k $cx $net $mk [expr {-$cx}] $mnet] {
                            if {[info exists vstrap($row,$kk)] && [lindex $vstrap($row,$kk) 0] ne $nt} { set ok 0 }
                            foreach st [concat $rstraps($other) $vother] {
                                lassign $st sx sn
                                # the net's own strap beside it but not in line: their mcons at the track too close
                                if {$sn eq $nt && abs($sx - $xx) > 0.003 && abs($sx - $xx) < 0.46} { set ok 0 }
                                if {$sn eq $nt || abs($sx - $xx) >= 0.46} continue
                                if {[lsearch -exact $rjoined "$sn,$sx"] >= 0} { set ok 0 }
                                lappend medges [expr {$row == 0 ? [list $nt $sn] : [list $sn $nt]}]
                            }
                        }
                        if {$mk == $k && $mnet ne $net} { set ok 0 }
                        if {$ok && [has_cycle [concat $sedges $medges]]} { set ok 0 }
                        # nor a longer chain: each link is two more track levels across the band
                        if {$ok && [llength $medges] && [chain_len [concat $sedges $medges]] > $chain0} { set ok 0 }
                    }
                    if {!$ok} continue
                    set new {}
                    foreach {x c2 nt} [list $xg $cx $net [expr {-$xg}] [expr {-$cx}] $mnet] {
                        lappend new [list [expr {$x - 0.085}] [expr {$x + 0.085}] [expr {$dep - 0.165}] [expr {$dep + 0.165}] $nt]
                        lappend new [list [expr {min($x, $c2) - 0.085}] [expr {max($x, $c2) + 0.085}] [expr {$dep - 0.085}] [expr {$dep + 0.085}] $nt]
                    }
                    # the stub passes no other gate's pad on its row, nor another net's stub
                    foreach r $placed_li { foreach n $new { if {[li_clash $n $r]} { set ok 0 } } }
                    if {$xg != 0 && [li_clash [lindex $new 1] [lindex $new 3]]} { set ok 0 }
                    if {!$ok} continue
                    lappend placed_li {*}$new
                    lappend sedges {*}$medges
                    if {$kind eq "free"} { lappend vrow($row) [list $cx $net] [list [expr {-$cx}] $mnet] }
                    foreach {gg kk xx nt} [list $gi $k $cx $net $mgi $mk [expr {-$cx}] $mnet] {
                        set gstrap($row,$gg) [list $kk $kd [expr {$kind eq "pad" ? ($gg == $gi ? $cx2 : -$cx2) : $xx}] [expr {$kind eq "pad" ? $xx : ""}]]
                        if {$kind ne "free"} continue
                        if {![info exists vstrap($row,$kk)]} {
                            set vstrap($row,$kk) [list $nt $xx $kd]
                        } else {
                            lset vstrap($row,$kk) 2 [expr {min([lindex $vstrap($row,$kk) 2], $kd)}]
                        }
                    }
                    set done 1
                    break
                }
                if {$done} break
            }
            if {!$done && $pass == 1} { lappend gunstrapped "$d@[g $xg]" }
        }
    }
}
set ngs [llength [array names gstrap]]
puts "norva_pfd: gate straps: $ngs gates at their devices, [llength [array names vstrap]] straps; fed through their track: [expr {[info exists gunstrapped] ? $gunstrapped : {none}}]"

# middle-band items {layer x half net side}: gates' poly (pads 0.27 wide or the gate's length) where no gate strap
# serves, straps' metal1
set citems {}
foreach row {0 1} {
    set side [expr {$row == 0 ? "lo" : "hi"}]
    set gi 0
    foreach gt $cgates($row) {
        lassign $gt d xc l w
        if {![info exists gstrap($row,$gi)]} {
            lappend citems [list poly [g $xc] [expr {max($l, 0.27) / 2.0}] [lindex [dict get $dev($d) nets] 1] $side]
        }
        incr gi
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
# the gate straps' metal1, after the joined check: a gate strap stops at its net's track
foreach key [array names vstrap] {
    lassign [split $key ,] row k
    lassign $vstrap($key) net cx kd
    lappend citems [list m1 $cx 0.115 $net [expr {$row == 0 ? "lo" : "hi"}]]
}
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
# the edge trunks (vdd and vss on both outer edges) and the heights: the core 2 um above the bottom edge, its nfet
# tap strip, nfet band, track band, pfet band, pfet tap strip, then the ports' row at the top edge
#------------------------------------------------------------------------------------------------------------------
set xe [g [expr {$umax + 1.5}]]
set edge(vss) [expr {$xe + 1.0}]
set edge(vdd) [expr {$xe + 3.6}]
set tw(vss) 1.0
set tw(vdd) 1.0
set ycore 2.0
set y_nt [expr {$ycore + 0.5 + 0.35 + 0.13 + $wn}]
# the tracks clear the gate straps' pad rows in use by 0.17 (their pads reach 0.165 either side of the row)
set toff 0.5
foreach key [array names gstrap] { set toff [expr {max($toff, [lindex $gpad_d [lindex $gstrap($key) 1]] + 0.42)}] }
proc ylev {k} { global y_nt toff; return [expr {$y_nt + $toff + 0.34 * $k}] }
set y_pb [expr {[ylev [expr {$nlev - 1}]] + $toff}]
set ytap_p [expr {$y_pb + $wp + 0.13 + 0.35}]
set y [expr {$ytap_p + 0.5 + 0.4}]
set yport [expr {$y + 1.5}]

# a tap strip: its diffusion, local interconnect over it and contacts along it
proc tap_strip {layer cont x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box locali [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
    paint_box $cont [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]
    paint_box mcon [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]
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
            # a source: its strap outwards to the rail, with mcons down its whole contact (design review R28: from
            # one mcon at its end, a wide device's current ran along up to 10 um of local interconnect, 100-390 ohm
            # from the supply; 45-130 now). Drains keep one mcon: metal1 beside every gate cost 30 fF.
            set m1 [expr {$c2 - $s * 0.17}]
            paint_box viali [expr {$cx-0.085}] [expr {min($c1,$c2)}] [expr {$cx+0.085}] [expr {max($c1,$c2)}]
            set yr [expr {$row == 0 ? $ycore + 0.25 : $ytap_p + 0.25}]
            set e [expr {$c1 - $s * 0.06}]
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
    set gi -1
    foreach gt $cgates($row) {
        incr gi
        lassign $gt d xc l w
        set net [lindex [dict get $dev($d) nets] 1]
        set h [expr {$l / 2.0}]
        paint_box $mos [expr {$xc-$h}] [expr {min($y0, $y0 + $s * $w)}] [expr {$xc+$h}] [expr {max($y0, $y0 + $s * $w)}]
        set ye [expr {$y0 + $s * $w}]
        set yc [expr {$ye + $s * 0.13}]
        paint_box poly [expr {$xc-$h}] [expr {min($ye,$yc)}] [expr {$xc+$h}] [expr {max($ye,$yc)}]
        set hp [expr {max($l, 0.27) / 2.0}]
        if {[info exists gstrap($row,$gi)]} {
            # a gate strap: the poly ends in a contact on its pad row, a stub to the free column's strap
            lassign $gstrap($row,$gi) kn kd cxs xpad
            set yE [expr {$y0 - $s * [lindex $gpad_d $kd]}]
            if {$xpad ne ""} {
                # through a pad of its own net: the stub to that pad, whose gate's stub goes on to the column
                paint_box poly [expr {$xc-$h}] [expr {min($y0,$yE)}] [expr {$xc+$h}] [expr {max($y0,$yE)}]
                paint_box poly [expr {$xc-$hp}] [expr {$yE-0.165}] [expr {$xc+$hp}] [expr {$yE+0.165}]
                paint_box polycont [expr {$xc-0.085}] [expr {$yE-0.085}] [expr {$xc+0.085}] [expr {$yE+0.085}]
                paint_box locali [expr {$xc-0.085}] [expr {$yE-0.165}] [expr {$xc+0.085}] [expr {$yE+0.165}]
                paint_box locali [expr {min($xc,$xpad)-0.085}] [expr {$yE-0.085}] [expr {max($xc,$xpad)+0.085}] [expr {$yE+0.085}]
                continue
            }
            paint_box poly [expr {$xc-$h}] [expr {min($y0,$yE)}] [expr {$xc+$h}] [expr {max($y0,$yE)}]
            paint_box poly [expr {$xc-$hp}] [expr {$yE-0.165}] [expr {$xc+$hp}] [expr {$yE+0.165}]
            paint_box polycont [expr {$xc-0.085}] [expr {$yE-0.085}] [expr {$xc+0.085}] [expr {$yE+0.085}]
            paint_box locali [expr {$xc-0.085}] [expr {$yE-0.165}] [expr {$xc+0.085}] [expr {$yE+0.165}]
            paint_box locali [expr {min($xc,$cxs)-0.085}] [expr {$yE-0.085}] [expr {max($xc,$cxs)+0.085}] [expr {$yE+0.085}]
            paint_box viali [expr {$cxs-0.085}] [expr {$yE-0.085}] [expr {$cxs+0.085}] [expr {$yE+0.085}]
            continue
        }
        set ly [ylev $clev($net)]
        set og [gate_at [expr {1 - $row}] $xc]
        if {[is_joined poly $xc $net]} {
            set yt [expr {$row == 0 ? $y_pb : $y_nt}]
        } elseif {$og >= 0 && [info exists gstrap([expr {1 - $row}],$og)] &&
                  [lindex [dict get $dev([lindex [lindex $cgates([expr {1 - $row}]) $og] 0]) nets] 1] eq $net} {
            # the other row's gate of this net has a strap: the poly runs on to its pad, which feeds this gate too
            set yt [expr {$row == 0 ? $y_pb - [lindex $gpad_d [lindex $gstrap(1,$og) 1]] : $y_nt + [lindex $gpad_d [lindex $gstrap(0,$og) 1]]}]
        } else {
            set yt [expr {$ly - $s * 0.165}]
        }
        paint_box poly [expr {$xc-$h}] [expr {min($y0,$yt)}] [expr {$xc+$h}] [expr {max($y0,$yt)}]
        paint_box poly [expr {$xc-$hp}] [expr {$ly-0.165}] [expr {$xc+$hp}] [expr {$ly+0.165}]
        paint_box polycont [expr {$xc-0.085}] [expr {$ly-0.085}] [expr {$xc+0.085}] [expr {$ly+0.085}]
    }
    # the gate straps' metal1, from the pad row nearest the edge to the track
    foreach key [array names vstrap $row,*] {
        lassign $vstrap($key) net cx kd
        set yE [expr {$y0 - $s * [lindex $gpad_d $kd]}]
        set ly [ylev $clev($net)]
        paint_box viali [expr {$cx-0.085}] [expr {$ly-0.085}] [expr {$cx+0.085}] [expr {$ly+0.085}]
        paint_box metal1 [expr {$cx-0.115}] [expr {min($yE + $s * 0.145, $ly - $s * 0.145)}] [expr {$cx+0.115}] [expr {max($yE + $s * 0.145, $ly - $s * 0.145)}]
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
set i [lindex $core_exit_ref 0]
if {abs(abs($xref) - ($ustart($i) + $colw($i) / 2.0)) > 0.003} { error "norva_pfd: core: ref leaves on a column that the gate straps did not keep free" }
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
# the Makefile reads this line: the script ran to its end
puts "norva_pfd: drawn, [array size tys] trunks, box [box values]"
writeall force
gds write $root/build/layout/norva_pfd.gds
quit -noprompt
