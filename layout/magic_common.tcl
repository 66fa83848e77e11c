#------------------------------------------------------------------------------------------------------------------
# magic_common.tcl: the drawing procedures that layout/norva_cp.tcl and layout/norva_pfd.tcl share
#------------------------------------------------------------------------------------------------------------------
# Sourced by both scripts inside Magic: the 5 nm grid, painting a box in um, reading a generated cell's rectangles,
# merging touching rectangles, bounding box and centre, track half-widths, and a metal1-via1 landing.

# grid
proc g {x} { return [expr {round($x * 200.0) / 200.0}] }
proc paint_box {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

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

# track half-width: supplies 0.6 um, signals 0.2 um
proc hw {net} { return [expr {$net in {vdd vss} ? 0.6 : 0.2}] }

# a via1 with its metal1 landing: a bar across a track, or upright on a strap
proc via_at {kind x y} {
    if {$kind eq "bar"} {
        paint_box metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    } else {
        paint_box metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    }
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
