#------------------------------------------------------------------------------------------------------------------
# norva_pfd.tcl: the phase detector drawn from the kit's generators
#------------------------------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/norva_pfd.tcl
# Each device is one generated finger in its own guard ring. The UP flip-flop is the left half and the DN flip-flop
# the right half, drawn as mirror images about x = 0 (unit for unit, track for track, trunk for trunk), so that the
# two paths carry the same wiring; the AND and the reset inverter sit on the axis. Four rows, bottom up: output
# pfets, output nfets, core nfets, core pfets. Sources and drains rise on metal2 to metal3 tracks above their row,
# gates and bulks fall to tracks below it; metal4 trunks join the rows, vdd and vss on both outer edges.

set root [file dirname [file dirname [file normalize [info script]]]]
file delete -force $root/build/layout/pfd_cells
file mkdir $root/build/layout/pfd_cells
cd $root/build/layout/pfd_cells
load norva_pfd -silent
snap internal

# grid
proc g {x} { return [expr {round($x * 200.0) / 200.0}] }
proc paint_box {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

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
# a cell's rectangles, in um
proc magrects {cell} {
    set fh [open $cell.mag]
    set r [dict create]
    set layer ""
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend r $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $fh
    return $r
}
# touching rectangles merged
proc shapes {rects} {
    set out {}
    foreach r $rects {
        set keep {}
        foreach s $out {
            lassign $s a b c d
            lassign $r e f h k
            if {$e <= $c && $h >= $a && $f <= $d && $k >= $b} {
                set r [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$h)}] [expr {max($d,$k)}]]
            } else { lappend keep $s }
        }
        set out [concat $keep [list $r]]
    }
    if {[llength $out] != [llength $rects]} { return [shapes $out] }
    return $out
}
proc bbox_of {rd} {
    set bb {1e9 1e9 -1e9 -1e9}
    dict for {layer rects} $rd {
        if {$layer in {checkpaint properties}} continue
        foreach r $rects {
            lassign $bb a b c d
            lassign $r e f h k
            set bb [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$h)}] [expr {max($d,$k)}]]
        }
    }
    return $bb
}
proc ctr {s} { lassign $s a b c d; return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]] }

# one generated finger a size: S D rise, G B fall
proc mos_cell {model w l} {
    global cellof geo
    set key "$model $w $l"
    if {[info exists cellof($key)]} { return $cellof($key) }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model u w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagb 100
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
    if {[llength $m1] != 4} { error "$c: [llength $m1] metal1 shapes" }
    lassign $m1 ring gate c1 c2
    if {[lindex $c1 0] > [lindex $c2 0]} { lassign [list $c2 $c1] c1 c2 }
    set geo($c,S) [list [lindex [ctr $c1] 0] [expr {[lindex $c1 3] - 0.18}] col]
    set geo($c,D) [list [lindex [ctr $c2] 0] [expr {[lindex $c2 3] - 0.18}] col]
    lassign [ctr $gate] gx gy
    set geo($c,G) [list $gx $gy bar]
    set geo($c,B) [list [expr {$gx + 0.5}] [lindex [ctr $ring] 1] bar]
    if {$gx + 0.66 > [lindex $ring 2]} { error "$c: no room for the bulk via" }
    return $c
}
proc via_at {kind x y} {
    if {$kind eq "bar"} {
        paint_box metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    } else {
        paint_box metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    }
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

#------------------------------------------------------------------------------------------------------------------
# placement: each row's UP devices from the axis outwards (the DN side takes the same places mirrored), then the
# devices on the axis, left to right
#------------------------------------------------------------------------------------------------------------------
set rows {
    {{XMU16 XMU18 XMU20 XMU22 XMUC4 XMUC2 XMU24 XMU26 XMU28}  {XMD16 XMD18 XMD20 XMD22 XMDC4 XMDC2 XMD24 XMD26 XMD28}
     {}}
    {{XMU15 XMU17 XMU19 XMU21 XMUC3 XMUC1 XMU23 XMU25 XMU27}  {XMD15 XMD17 XMD19 XMD21 XMDC3 XMDC1 XMD23 XMD25 XMD27}
     {}}
    {{XMA3 XMA6 XMU11 XMU13 XMU3 XMU9 XMU8 XMU6 XMU4}         {XMA5 XMA4 XMD11 XMD13 XMD3 XMD9 XMD8 XMD6 XMD4}
     {XMA9 XMR1 XMA10}}
    {{XMA1 XMU12 XMU14 XMU10 XMU2 XMU1 XMU7 XMU5}             {XMA2 XMD12 XMD14 XMD10 XMD2 XMD1 XMD7 XMD5}
     {XMA7 XMR2 XMA8}}
}
# every device placed once, and each DN device the mirror of its UP place
foreach row $rows {
    lassign $row left right mid
    foreach a $left b $right {
        lassign [dict get $dev($a) nets] d1 g1 s1 b1
        lassign [dict get $dev($b) nets] d2 g2 s2 b2
        if {[list [mir $d1] [mir $g1] [mir $s1] $b1] ne [list $d2 $g2 $s2 $b2] ||
            [dict get $dev($a) w] != [dict get $dev($b) w] || [dict get $dev($a) l] != [dict get $dev($b) l]} {
            error "norva_pfd: $b is not the mirror of $a"
        }
    }
    foreach name [concat $left $right $mid] { incr placed($name) }
}
foreach name [array names dev] {
    if {![info exists placed($name)] || $placed($name) != 1} { error "norva_pfd: $name is not placed once" }
}

proc is_p {name} { global dev; return [string match p* [dict get $dev($name) model]] }
proc width_of {name} {
    global dev geo
    set c [mos_cell [dict get $dev($name) model] [dict get $dev($name) w] [dict get $dev($name) l]]
    lassign $geo($c,bbox) a b c2 d
    return [expr {$c2 - $a}]
}
proc gap {a b} { return [expr {[is_p $a] || [is_p $b] ? 1.4 : 0.7}] }

# one unit placed at its left edge x (flipped: mirrored); its terminals {net dir x y}
proc place {r name x flip base} {
    global dev geo
    set d $dev($name)
    lassign [dict get $d nets] nd ng ns nb
    set c [mos_cell [dict get $d model] [dict get $d w] [dict get $d l]]
    lassign $geo($c,bbox) bx1 by1 bx2 by2
    set ox [g [expr {$flip ? $x + $bx2 : $x - $bx1}]]
    set oy [g [expr {$base - $by1}]]
    box 0 0 0 0
    if {$flip} {
        getcell $c child 0 0 parent ${ox}um ${oy}um h
    } else {
        getcell $c child 0 0 parent ${ox}um ${oy}um
    }
    select clear
    set s [expr {$flip ? -1 : 1}]
    set out {}
    foreach t [list [list S $ns up] [list D $nd up] [list G $ng down] [list B $nb down]] {
        lassign $t term net dir
        lassign $geo($c,$term) tx ty vk
        set px [g [expr {$ox + $s * $tx}]]
        set py [g [expr {$oy + $ty}]]
        via_at $vk $px $py
        lappend out [list $net $dir $px $py]
    }
    return [list [expr {$by2 - $by1}] $out]
}

# x places first (rows' heights follow from the cells), then the rows are stacked once their tracks are known
set xmax 0
set r 0
foreach row $rows {
    lassign $row left right mid
    set cw 0.0
    set prev ""
    foreach name $mid {
        if {$prev ne ""} { set cw [expr {$cw + [gap $prev $name]}] }
        set cw [expr {$cw + [width_of $name]}]
        set prev $name
    }
    set xs {}
    set x [g [expr {-$cw / 2.0}]]
    set prev ""
    foreach name $mid {
        if {$prev ne ""} { set x [expr {$x + [gap $prev $name]}] }
        lappend xs [list $name $x 0]
        set x [expr {$x + [width_of $name]}]
        set prev $name
    }
    # the halves start one gap (the wider, 1.4 um) clear of the axis devices
    set x [g [expr {($cw > 0 ? $cw / 2.0 + 1.4 : 0.7)}]]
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
    incr r
}
set nrows $r

#------------------------------------------------------------------------------------------------------------------
# taps known before the rows are stacked: place each row once at y = 0 to read its terminals, then move
#------------------------------------------------------------------------------------------------------------------
# terminals do not depend on the row's height: read them from the cells
for {set r 0} {$r < $nrows} {incr r} {
    set h 0
    foreach item $place_x($r) {
        lassign $item name x flip
        set d $dev($name)
        set c [mos_cell [dict get $d model] [dict get $d w] [dict get $d l]]
        lassign $geo($c,bbox) bx1 by1 bx2 by2
        set h [expr {max($h, $by2 - $by1)}]
        lassign [dict get $d nets] nd ng ns nb
        set ox [g [expr {$flip ? $x + $bx2 : $x - $bx1}]]
        set s [expr {$flip ? -1 : 1}]
        foreach t [list [list S $ns up] [list D $nd up] [list G $ng down] [list B $nb down]] {
            lassign $t term net dir
            lappend xtap($r,$dir,$net) [g [expr {$ox + $s * [lindex $geo($c,$term) 0]}]]
        }
    }
    set rowh($r) $h
}

#------------------------------------------------------------------------------------------------------------------
# trunks: every net on more than one level (a row's upper or lower tracks), and every port; vdd and vss on both
# outer edges. Levels: row r's lower tracks 2r, upper 2r+1; the port level is 2 nrows.
#------------------------------------------------------------------------------------------------------------------
set ltop [expr {2 * $nrows}]
foreach key [array names xtap] {
    lassign [split $key ,] r dir net
    set lev [expr {2 * $r + ($dir eq "up" ? 1 : 0)}]
    lappend levs($net) $lev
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
foreach item [lsort -integer -decreasing -index 1 [lsort -index 0 $want]] {
    set net [lindex $item 0]
    if {[info exists kt($net)]} continue
    set m [mir $net]
    set v [lsort -real $xall($net)]
    set k0 [expr {int(round([lindex $v [expr {[llength $v] / 2}]] / 1.2))}]
    for {set dk 0} {1} {incr dk} {
        set found ""
        foreach k [list [expr {$k0 + $dk}] [expr {$k0 - $dk}]] {
            if {$m eq $net} {
                if {[free $k $net]} { set found $k; break }
            } elseif {$k != 0 && [free $k $net] && [free [expr {-$k}] $m]} { set found $k; break }
        }
        if {$found ne ""} break
    }
    set used($found,$net) 1
    set kt($net) $found
    if {$m ne $net} { set used([expr {-$found}],$m) 1; set kt($m) [expr {-$found}] }
}
foreach net [array names kt] { set xt($net) [expr {1.2 * $kt($net)}]; set tw($net) 0.2 }

#------------------------------------------------------------------------------------------------------------------
# tracks: on each level, a net's metal3 track spans its taps and its trunk (both edges for vdd and vss); a mirrored
# pair shares a track slot when the two do not meet
#------------------------------------------------------------------------------------------------------------------
proc hw {net} { return [expr {$net in {vdd vss} ? 0.6 : 0.2}] }
foreach key [array names xtap] {
    lassign [split $key ,] r dir net
    set lev [expr {2 * $r + ($dir eq "up" ? 1 : 0)}]
    set v $xtap($key)
    if {$net in {vdd vss}} {
        lappend v [expr {-$edge($net)}] $edge($net)
    } elseif {[info exists xt($net)]} { lappend v $xt($net) }
    set v [lsort -real $v]
    set ext($lev,$net) [list [expr {[lindex $v 0] - 0.35}] [expr {[lindex $v end] + 0.35}]]
    lappend onlev($lev) $net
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
for {set lev 0} {$lev < $ltop} {incr lev} {
    set nslot($lev) 0
    if {![info exists onlev($lev)]} continue
    # the rails nearest the row, then the longest tracks first
    set items {}
    foreach net $onlev($lev) {
        lassign $ext($lev,$net) a b
        set pri [expr {$net in {vdd vss} ? 1e6 : $b - $a}]
        lappend items [list $net $pri]
    }
    foreach item [lsort -real -decreasing -index 1 [lsort -index 0 $items]] {
        set net [lindex $item 0]
        if {[info exists slot($lev,$net)]} continue
        set m [mir $net]
        set pair [expr {$m ne $net && $m in $onlev($lev)}]
        for {set k 0} {1} {incr k} {
            if {![clear_of $lev $k $net]} continue
            if {$pair} {
                lassign $ext($lev,$net) a b
                lassign $ext($lev,$m) c d
                set apart [expr {!($a < $d + 0.4 && $c < $b + 0.4)}]
                if {$apart && ![clear_of $lev $k $m]} continue
            }
            break
        }
        set slot($lev,$net) $k
        lappend slotnets($lev,$k) $net
        if {$pair && !([info exists slot($lev,$m)])} {
            if {$apart} {
                set k2 $k
            } else {
                for {set k2 0} {![clear_of $lev $k2 $m]} {incr k2} {}
            }
            set slot($lev,$m) $k2
            lappend slotnets($lev,$k2) $m
        }
    }
    set n 0
    foreach key [array names slotnets $lev,*] { set n [expr {max($n, [lindex [split $key ,] 1] + 1)}] }
    set nslot($lev) $n
}
# a level's slots: offset of each slot's centre from the row edge, and the level's height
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
    return [list $out [expr {$pos - 0.4}]]
}

#------------------------------------------------------------------------------------------------------------------
# rows stacked: lower tracks, the row, upper tracks; units, vias, columns to the tracks
#------------------------------------------------------------------------------------------------------------------
set y 0.0
for {set r 0} {$r < $nrows} {incr r} {
    lassign [slot_offsets [expr {2 * $r}]] dnoff dnh
    lassign [slot_offsets [expr {2 * $r + 1}]] upoff uph
    set base [expr {$y + 1.0 + $dnh + 1.0}]
    set ybot [expr {$base - 1.0}]
    set ytop [expr {$base + $rowh($r) + 1.0}]
    foreach item $place_x($r) {
        lassign $item name x flip
        lassign [place $r $name $x $flip $base] h ends
        foreach e $ends {
            lassign $e net dir px py
            if {$dir eq "up"} {
                set lev [expr {2 * $r + 1}]
                set ty [g [expr {$ytop + [lindex $upoff $slot($lev,$net)]}]]
                paint_box metal2 [expr {$px-0.14}] [expr {$py-0.18}] [expr {$px+0.14}] [expr {$ty+0.2}]
            } else {
                set lev [expr {2 * $r}]
                set ty [g [expr {$ybot - [lindex $dnoff $slot($lev,$net)]}]]
                paint_box metal2 [expr {$px-0.14}] [expr {$ty-0.2}] [expr {$px+0.14}] [expr {$py+0.18}]
            }
            paint_box via2 [expr {$px-0.14}] [expr {$ty-0.14}] [expr {$px+0.14}] [expr {$ty+0.14}]
            set ytrk($lev,$net) $ty
        }
    }
    set y [expr {$ytop + $uph + 1.0}]
}
set yport [expr {$y + 1.5}]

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
        set xs [list $xt($net)]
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
        paint_box metal4 [expr {$xt($net)-$tw($net)}] $lo [expr {$xt($net)+$tw($net)}] $hi
    }
}

#------------------------------------------------------------------------------------------------------------------
# ports: labels on metal4 at the top edge (vdd and vss on their left edge trunks)
#------------------------------------------------------------------------------------------------------------------
set i 0
foreach net $ports {
    if {![info exists tys($net)]} { error "norva_pfd: port $net has no trunk" }
    set x [expr {$net in {vdd vss} ? -$edge($net) : $xt($net)}]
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
