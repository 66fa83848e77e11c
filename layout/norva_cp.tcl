#------------------------------------------------------------------------------------------------------------------
# norva_cp.tcl: the charge pump drawn from the kit's generators
#------------------------------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/norva_cp.tcl
# Each finger is one generated unit in its own guard ring. Sources and drains rise on metal2 to metal3 tracks
# above the row, gates and bulks fall to tracks below it; metal4 trunks join the rows.

set root [file dirname [file dirname [file normalize [info script]]]]
file delete -force $root/build/layout/cells
file mkdir $root/build/layout/cells
cd $root/build/layout/cells
load norva_cp -silent
snap internal
source [file join $root layout magic_common.tcl]

#------------------------------------------------------------------------------------------------------------------
# schematic: devices, nets, sizes
#------------------------------------------------------------------------------------------------------------------
set fh [open $root/spice/norva_cp.spice]
set text [string map {"\n+" " "} [read $fh]]
close $fh
foreach line [split $text "\n"] {
    set line [lindex [split $line {$}] 0]
    if {[regexp {^\.subckt\s+norva_cp\s+(.*)$} $line -> ports]} { set ports [regexp -all -inline {\S+} $ports] }
    if {![regexp {^X} $line]} continue
    set f [regexp -all -inline {\S+} $line]
    set i [lsearch -glob $f sky130_fd_pr__*]
    set d [dict create model [string range [lindex $f $i] 14 end] nets [lrange $f 1 [expr {$i - 1}]] mult 1]
    foreach kv [lrange $f [expr {$i + 1}] end] { dict set d {*}[split $kv =] }
    set dev([lindex $f 0]) $d
    lappend order [lindex $f 0]
}

#------------------------------------------------------------------------------------------------------------------
# generated cells and their terminals
#------------------------------------------------------------------------------------------------------------------
# one generated cell a size
proc gen {key args} {
    global cellof geo
    if {[info exists cellof($key)]} { return $cellof($key) }
    box 0 0 0 0
    magic::gencell {*}$args
    set c [instance list celldef [lindex $args 1]]
    select clear
    writeall force $c
    select cell [lindex $args 1]
    delete
    select clear
    set cellof($key) $c
    set geo($c,rects) [magrects $c]
    set geo($c,bbox) [bbox_of $geo($c,rects)]
    return $c
}

# a finger: S D rise, G B fall
proc mos_cell {model w l} {
    global geo
    set c [gen "$model $w $l" sky130::sky130_fd_pr__$model u w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagb 100]
    if {[info exists geo($c,S)]} { return $c }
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

# a resistor: n series segments
proc res_cell {l n} {
    global geo
    set c [gen "res $l $n" sky130::sky130_fd_pr__res_high_po_0p35 u l $l nx $n m 1 guard 1]
    if {[info exists geo($c,A)]} { return $c }
    set heads [lsort -real -index 0 [shapes [dict get $geo($c,rects) metal1]]]
    if {[llength $heads] != 2 * $n} { error "$c: [llength $heads] heads" }
    set segs {}
    foreach {h1 h2} $heads {
        lappend segs [lsort -real -index 1 [list $h1 $h2]]
    }
    set links {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? 1 : 0}]
        lappend links [list [ctr [lindex $segs $i $end]] [ctr [lindex $segs [expr {$i + 1}] $end]]]
    }
    set geo($c,links) $links
    set geo($c,A) [concat [ctr [lindex $segs 0 0]] head]
    set last [expr {$n % 2 == 0 ? 0 : 1}]
    set geo($c,B) [concat [ctr [lindex $segs end $last]] head]
    set geo($c,Bdir) [expr {$last ? "up" : "down"}]
    return $c
}

#------------------------------------------------------------------------------------------------------------------
# units: {kind cell flip {terminal net dir} ...}
#------------------------------------------------------------------------------------------------------------------
proc rail {model} { return [expr {[string index $model 0] eq "n" ? "vss" : "vdd"}] }
proc mos_unit {name {flip 0} {dummy 0}} {
    global dev
    set d $dev($name)
    lassign [dict get $d nets] nd ng ns nb
    set model [dict get $d model]
    set c [mos_cell $model [dict get $d w] [dict get $d l]]
    if {$dummy} { set r [rail $model]; lassign [list $r $r $r $r] nd ng ns nb }
    return [list mos $c $flip [list S $ns up] [list D $nd up] [list G $ng down] [list B $nb down]]
}
proc res_unit {name} {
    global dev geo
    set d $dev($name)
    lassign [dict get $d nets] na nb
    set l [dict get $d l]
    set n [expr {int(ceil($l / 105.0))}]
    while {abs($l * 200.0 / $n - round($l * 200.0 / $n)) > 1e-6} { incr n }
    set c [res_cell [expr {$l / double($n)}] $n]
    return [list res $c 0 [list A $na down] [list B $nb $geo($c,Bdir)]]
}
# all fingers, "~" flipped
proc units {names} {
    global dev placed
    set out {}
    foreach name $names {
        set flip 0
        if {[string index $name 0] eq "~"} { set flip 1; set name [string range $name 1 end] }
        if {![info exists dev($name)]} { puts "norva_cp: $name is not in the schematic"; continue }
        set placed($name) 1
        set model [dict get $dev($name) model]
        if {[string match res* $model]} { lappend out [res_unit $name]; continue }
        for {set k 0} {$k < [dict get $dev($name) mult]} {incr k} { lappend out [mos_unit $name $flip] }
    }
    return $out
}
proc width_of {u} {
    global geo
    lassign $geo([lindex $u 1],bbox) a b c d
    return [expr {$c - $a}]
}
proc is_p {u} { global geo; return [dict exists $geo([lindex $u 1],rects) nwell] }
proc gap {u v} { return [expr {[is_p $u] || [is_p $v] ? 1.4 : 0.7}] }
# rows up to wmax um
proc wrap {us {wmax 300}} {
    set rows {}
    set row {}
    set x 0
    foreach u $us {
        if {[llength $row] && $x + [width_of $u] > $wmax} { lappend rows $row; set row {}; set x 0 }
        if {[llength $row]} { set x [expr {$x + [gap [lindex $row end] $u]}] }
        lappend row $u
        set x [expr {$x + [width_of $u]}]
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}
# common centroid, dummies at row ends
proc centroid {R C names} {
    global dev placed
    foreach name $names { set placed($name) 1 }
    set n [expr {$R * $C}]
    set pairs [expr {$n / 2}]
    set odd {}
    foreach name $names {
        set m [dict get $dev($name) mult]
        set want($name) [expr {$m / 2}]
        set got($name) 0
        if {$m % 2} { lappend odd $name }
    }
    set total 0
    foreach name $names { incr total [dict get $dev($name) mult] }
    if {$total != $n || [llength $odd] != $n % 2} { error "centroid: $total fingers, $n places, odd: $odd" }
    for {set k 0} {$k < $pairs} {incr k} {
        set best ""; set lag -1e9
        foreach name $names {
            set behind [expr {($k + 1.0) * $want($name) / $pairs - $got($name)}]
            if {$got($name) < $want($name) && $behind > $lag} { set best $name; set lag $behind }
        }
        incr got($best)
        set slot($k) $best
        set slot([expr {$n - 1 - $k}]) $best
    }
    if {$n % 2} { set slot($pairs) [lindex $odd 0] }
    set rows {}
    set d0 [lindex $names 0]
    for {set r 0} {$r < $R} {incr r} {
        set row [list [mos_unit $d0 0 1]]
        for {set c 0} {$c < $C} {incr c} { lappend row [mos_unit $slot([expr {$r * $C + $c}])] }
        lappend row [mos_unit $d0 0 1]
        lappend rows $row
    }
    return $rows
}

#------------------------------------------------------------------------------------------------------------------
# placement, bottom row first
#------------------------------------------------------------------------------------------------------------------
proc section {names} { return [wrap [units $names]] }
set rows {}
foreach part {
    {XRNA1 XRNA2 XRNB1 XRNB2 XRNC1 XRNC2 XRPA1 XRPA2 XRPB1 XRPB2 XRPC1 XRPC2}
    {XRVC XRRN XRRP XRSNA XRSNB XRSN XRSPA XRSPB XRSP XRZN XRZP XRNL XRPL XRNT1 XRNT2 XRNSA XRNSB XRPF1 XRPF2
     XRPSA XRPSB XRGP XRL1 XRL2}
    {XMP3R XMGPS XBPCT XBPC1 XBPC2 XBPCD XBPCM XBPCN}
} { set rows [concat $rows [section $part]] }
# boosters: mirrored, guard ring
lappend rows [concat ring [units {XBN5 XBNF1 XBN1 XBN7 XBNT ~XBN8 ~XBN2 ~XBNF2 ~XBN6}]]
lappend rows [concat ring [units {XBP9 XBP5 XBP1 XBPT ~XBP2 ~XBP6 ~XBP10}]]
foreach part {
    {XBFNT XBFN1 ~XBFN2 XBFPT XBFP1 ~XBFP2 XBFT1 ~XBFT2 XBFC1 ~XBFC2 XBFD1 ~XBFD2 XBFM1 ~XBFM2 XBFVNS XBFVCN
     XBFFP XBFFN XBFAPS XBFAP1 XBFAP2 XBFANS XBFAN2 XBFAN1}
    {XBFOP XBFON}
    {XMDO XMPBN XMPB XMVCNS XMVCN XMVCP XMVCS XMRNS XMNMCD XMRPS}
    {XMDC XMNC1 XMNCF1 XMNCF2 XMNCF3 XSCF1 XSCF2 XSCF3 XMPD XMPRF}
    {XM11N XMIBN XMIIN XMSNT XMSNA ~XMSNB XMSNLA ~XMSNLB}
    {XM10P XM11P XMIBP XMIIP XMNMC XMSPT XMSPA ~XMSPB XMSPLA ~XMSPLB}
} { set rows [concat $rows [section $part]] }
set rows [concat $rows [centroid 3 63 {XMN1B XMN1K1 XMN1K2 XMN1K3 XMNR XMNM XM10N}]]
# drain switches beside their legs: the groups' in leg order, then the replicas' (always on); UP alike below
set rows [concat $rows [section {XSN0 XSN1 XSN2 XSN3 XSNR XSNM}]]
set rows [concat $rows [section {XMN3}]]
set rows [concat $rows [section {XSUON XSUOP XSUDN XSUDP XSDON XSDOP XSDDN XSDDP XIU1N XIU1P XIU2N XIU2P XID1N
                                 XID1P XID2N XID2P}]]
set rows [concat $rows [section {XMP3}]]
set rows [concat $rows [section {XSP0 XSP1 XSP2 XSP3 XSPR}]]
set rows [concat $rows [centroid 3 53 {XMP1B XMP1K1 XMP1K2 XMP1K3 XMPR}]]
foreach part {
    {XTI0N XTI0P XTI1N XTI1P XTI2N XTI2P XTI3N XTI3P XF1NA XF1NB XF1PA XF1PB XF2N XF2P XF3NA XF3NB XF3PA XF3PB
     XK1NA XK1NB XK1PA XK1PB XK1IN XK1IP XK2N XK2P XK2IN XK2IP XK3NA XK3NB XK3PA XK3PB XK3IN XK3IP}
    {XPIN XPIP XPH XPF XPTN XPTP}
} { set rows [concat $rows [section $part]] }
# devices in no list above: one more section; MIM arrays in schematic order
set caps {}
set rest {}
foreach name $order {
    if {[string match cap_mim* [dict get $dev($name) model]]} { lappend caps $name; continue }
    if {![info exists placed($name)]} { lappend rest $name }
}
if {[llength $rest]} {
    puts "norva_cp: in no placement list, placed last: $rest"
    set rows [concat $rows [section $rest]]
}

#------------------------------------------------------------------------------------------------------------------
# rows: units, vias, straps
#------------------------------------------------------------------------------------------------------------------
# track widths and offsets
proc offsets {nets} {
    set pos 0.0
    set out {}
    foreach net $nets {
        lappend out [expr {$pos + [hw $net]}]
        set pos [expr {$pos + 2 * [hw $net] + 0.4}]
    }
    return [list $out [expr {$pos - 0.4}]]
}
set tracks {}  ;# {net y xs}
set taps {}    ;# {net y kind x}: kind m3 (a track or a bottom plate) or m5 (a top plate)

# a row's nets up or down
proc row_nets {row dir} {
    set out {}
    foreach u $row {
        foreach t [lrange $u 3 end] {
            lassign $t name net d
            if {$d eq $dir && $net ni $out} { lappend out $net }
        }
    }
    return $out
}
# substrate guard ring
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.5}]  $x1 [expr {$y2-0.5}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.5}] $y2  [expr {$x2-0.5}] $y1 $x2 $y2] {
        paint_box psubdiff $a $b $c $d
        paint_box locali [expr {$a+0.08}] [expr {$b+0.08}] [expr {$c-0.08}] [expr {$d-0.08}]
        paint_box psubdiffcont [expr {$a+0.165}] [expr {$b+0.165}] [expr {$c-0.165}] [expr {$d-0.165}]
        paint_box metal1 [expr {$a+0.1}] [expr {$b+0.1}] [expr {$c-0.1}] [expr {$d-0.1}]
        paint_box mcon [expr {$a+0.165}] [expr {$b+0.165}] [expr {$c-0.165}] [expr {$d-0.165}]
    }
}

set y 0.0
foreach row $rows {
    set ring 0
    if {[lindex $row 0] eq "ring"} { set ring 1; set row [lrange $row 1 end] }
    set up [row_nets $row up]
    set dn [row_nets $row down]
    if {$ring && "vss" ni $dn} { lappend dn vss }
    lassign [offsets $up] upoff uph
    lassign [offsets $dn] dnoff dnh
    set base [expr {$y + 2.0 + $dnh + ($ring ? 1.7 : 0.0)}]
    set x [expr {$ring ? 2.2 : 0.0}]
    set top $base
    set ends {}
    set prev ""
    foreach u $row {
        lassign $u kind c flip
        lassign $geo($c,bbox) bx1 by1 bx2 by2
        if {$prev ne ""} { set x [expr {$x + [gap $prev $u]}] }
        set prev $u
        set s [expr {$flip ? -1 : 1}]
        set ox [g [expr {$flip ? $x + $bx2 : $x - $bx1}]]
        set oy [g [expr {$base - $by1}]]
        box 0 0 0 0
        if {$flip} {
            getcell $c child 0 0 parent ${ox}um ${oy}um h
        } else {
            getcell $c child 0 0 parent ${ox}um ${oy}um
        }
        select clear
        set top [expr {max($top, $base + $by2 - $by1)}]
        set x [expr {$x + $bx2 - $bx1}]
        if {$kind eq "res"} {
            foreach lk $geo($c,links) {
                lassign $lk p q
                paint_box metal1 [expr {$ox + [lindex $p 0] - 0.125}] [expr {$oy + [lindex $p 1] - 0.15}] \
                    [expr {$ox + [lindex $q 0] + 0.125}] [expr {$oy + [lindex $q 1] + 0.15}]
            }
        }
        foreach t [lrange $u 3 end] {
            lassign $t name net dir
            lassign $geo($c,$name) tx ty vk
            set px [g [expr {$ox + $s * $tx}]]
            set py [g [expr {$oy + $ty}]]
            via_at $vk $px $py
            lappend ends [list $net $dir $px $py]
        }
    }
    if {$ring} {
        set x1 0.5
        set y1 [expr {$base - 1.7}]
        set x2 [expr {$x + 1.7}]
        set y2 [expr {$top + 1.7}]
        tap_ring $x1 $y1 $x2 $y2
        set top $y2
        set base $y1
        lappend ends [list vss down 1.2 [expr {$y1 + 0.25}]]
        paint_box via1 1.07 [expr {$y1 + 0.12}] 1.33 [expr {$y1 + 0.38}]
        set x $x2
    }
    set ytop [expr {$top + 1.0}]
    set ybot [expr {$base - 1.0}]
    foreach e $ends {
        lassign $e net dir px py
        if {$dir eq "up"} {
            set ty [expr {$ytop + [lindex $upoff [lsearch -exact $up $net]]}]
            paint_box metal2 [expr {$px-0.14}] [expr {$py-0.18}] [expr {$px+0.14}] [expr {$ty+0.2}]
        } else {
            set ty [expr {$ybot - [lindex $dnoff [lsearch -exact $dn $net]]}]
            paint_box metal2 [expr {$px-0.14}] [expr {$ty-0.2}] [expr {$px+0.14}] [expr {$py+0.18}]
        }
        paint_box via2 [expr {$px-0.14}] [expr {$ty-0.14}] [expr {$px+0.14}] [expr {$ty+0.14}]
        lappend trk([list $net [g $ty]]) $px
    }
    set y [expr {$ytop + $uph}]
}
set ytop_all $y
foreach key [array names trk] {
    lassign $key net ty
    lappend tracks [list $net $ty $trk($key)]
    lappend taps [list $net $ty m3 $trk($key)]
}

#------------------------------------------------------------------------------------------------------------------
# MIM arrays left of the channel
#------------------------------------------------------------------------------------------------------------------
proc mim_cell {w l n} {
    return [gen "mim $w $l $n" sky130::sky130_fd_pr__cap_mim_m3_1 u w $w l $l nx $n ny 1]
}
# pieces of up to 3 units, stacked: plates joined on metal3, tops on metal5; both exits on metal5
set y [expr {$ytop_all - 2.0}]
set xcap -150.0
foreach name $caps {
    set d $dev($name)
    lassign [dict get $d nets] ntop nbot
    set m [dict get $d mult]
    set bars {}
    set prevplate ""
    for {set k 0} {$k < $m} {incr k 3} {
        set c [mim_cell [dict get $d w] [dict get $d l] [expr {min(3, $m - $k)}]]
        lassign $geo($c,bbox) bx1 by1 bx2 by2
        set ox [g [expr {$xcap - $bx1}]]
        set oy [g [expr {$y - $by2}]]
        box 0 0 0 0
        getcell $c child 0 0 parent ${ox}um ${oy}um
        select clear
        set plates [lsort -real -index 0 [shapes [dict get $geo($c,rects) metal3]]]
        set tops [lsort -real -index 0 [shapes [dict get $geo($c,rects) mimcapcontact]]]
        set cy [g [expr {$oy + [lindex [ctr [lindex $plates 0]] 1]}]]
        set prevx ""
        foreach p $plates {
            lassign $p a b cc dd
            if {$prevx ne ""} { paint_box metal3 [expr {$prevx-0.5}] [expr {$cy-1}] [expr {$ox+$a+0.5}] [expr {$cy+1}] }
            set prevx [expr {$ox + $cc}]
        }
        # plate to the plate above
        lassign [lindex $plates 0] a b cc dd
        if {$prevplate ne ""} { paint_box metal3 [expr {$ox+$a}] [expr {$oy+$dd-1}] [expr {$ox+$a+2}] $prevplate }
        set prevplate [expr {$oy + $b + 1}]
        if {$k == 0} {
            # bottom-plate exit: metal3 tab right of the first piece, up to metal5
            set xr [expr {$ox + [lindex $plates end 2]}]
            set half [expr {([lindex $plates 0 3] - [lindex $plates 0 1]) / 2.0}]
            set yb [g [expr {$cy - max(3.4, min(8.0, $half - 1.0))}]]
            set xv [g [expr {$xr + 2.3}]]
            paint_box metal3 [expr {$xr-0.5}] [expr {$yb-1}] [expr {$xr+3.5}] [expr {$yb+1}]
            paint_box via3 [expr {$xv-0.16}] [expr {$yb-0.16}] [expr {$xv+0.16}] [expr {$yb+0.16}]
            paint_box metal4 [expr {$xv-0.6}] [expr {$yb-0.6}] [expr {$xv+0.6}] [expr {$yb+0.6}]
            paint_box via4 [expr {$xv-0.6}] [expr {$yb-0.6}] [expr {$xv+0.6}] [expr {$yb+0.6}]
            lappend taps [list $nbot $yb m5 [list $xv]]
        }
        set cy5 [g [expr {$oy + [lindex [ctr [lindex $tops 0]] 1]}]]
        set xs [list [expr {$xcap - 2.0}]]
        foreach t $tops {
            set tx [g [expr {$ox + [lindex [ctr $t] 0]}]]
            paint_box via4 [expr {$tx-0.6}] [expr {$cy5-0.6}] [expr {$tx+0.6}] [expr {$cy5+0.6}]
            lappend xs $tx
        }
        if {$k == 0} {
            lappend taps [list $ntop $cy5 m5 $xs]
        } else {
            paint_box metal5 [expr {$xcap-2.8}] [expr {$cy5-0.8}] [expr {$tx+0.8}] [expr {$cy5+0.8}]
        }
        lappend bars $cy5
        set y [expr {$y - ($by2 - $by1) - 2.0}]
    }
    # top bars joined at the left
    if {[llength $bars] > 1} {
        paint_box metal5 [expr {$xcap-2.8}] [expr {[lindex $bars end]-0.8}] [expr {$xcap-1.2}] [expr {[lindex $bars 0]+0.8}]
    }
    set y [expr {$y - 2.0}]
}

#------------------------------------------------------------------------------------------------------------------
# trunks: a left channel for nets with a MIM, the rest over their straps
#------------------------------------------------------------------------------------------------------------------
set yport [expr {$ytop_all + 3.0}]
foreach t $taps {
    lassign $t net ty kind xs
    lappend ys($net) $ty
    foreach x $xs { lappend xall($net) $x }
    if {$kind eq "m5"} { set chan($net) 1 }
}
foreach net $ports { lappend ys($net) $yport }
set nchan 0
set xedge -2.0
set order {}
foreach net [array names ys] {
    set v [lsort -real $ys($net)]
    set lo($net) [expr {[lindex $v 0] - 1.5}]
    set hi($net) [expr {[lindex $v end] + 1.5}]
    lappend order [list $net [expr {$hi($net) - $lo($net)}]]
}
foreach net {vdd vss} { set chan($net) 1 }
foreach item [lsort -real -decreasing -index 1 $order] {
    set net [lindex $item 0]
    if {[info exists chan($net)]} {
        set tw($net) [expr {$net in {vdd vss} ? 2.0 : 0.2}]
        set xt($net) [expr {$xedge - $tw($net)}]
        set xedge [expr {$xedge - 2 * $tw($net) - 0.8}]
        incr nchan
        continue
    }
    set v [lsort -real $xall($net)]
    set want [lindex $v [expr {[llength $v] / 2}]]
    set k0 [expr {int(round(($want - 0.6) / 1.2))}]
    for {set dk 0} {1} {incr dk} {
        set found ""
        foreach k [list [expr {$k0 + $dk}] [expr {$k0 - $dk}]] {
            if {$k < 0} continue
            set free 1
            # 0.5 um between two trunks in one column: trunks whose ends met were one net (xn and k1)
            foreach other [array names used $k,*] {
                set o [lindex [split $other ,] 1]
                if {$lo($net) < $hi($o) + 0.5 && $hi($net) + 0.5 > $lo($o)} { set free 0; break }
            }
            if {$free} { set found $k; break }
        }
        if {$found ne ""} break
    }
    set used($found,$net) 1
    set xt($net) [expr {0.6 + 1.2 * $found}]
    set tw($net) 0.2
}
foreach t $taps {
    lassign $t net ty kind xs
    set x $xt($net)
    set xs [lsort -real [concat $xs $x]]
    if {$kind eq "m3"} {
        set w [hw $net]
        paint_box metal3 [expr {[lindex $xs 0]-0.35}] [expr {$ty-$w}] [expr {[lindex $xs end]+0.35}] [expr {$ty+$w}]
        paint_box via3 [expr {$x-0.16}] [expr {$ty-0.16}] [expr {$x+0.16}] [expr {$ty+0.16}]
    } else {
        paint_box metal5 [expr {[lindex $xs 0]-0.8}] [expr {$ty-0.8}] [expr {[lindex $xs end]+0.8}] [expr {$ty+0.8}]
        paint_box metal4 [expr {$x-0.6}] [expr {$ty-0.6}] [expr {$x+0.6}] [expr {$ty+0.6}]
        paint_box via4 [expr {$x-0.6}] [expr {$ty-0.6}] [expr {$x+0.6}] [expr {$ty+0.6}]
    }
}
foreach net [array names ys] {
    paint_box metal4 [expr {$xt($net)-$tw($net)}] $lo($net) [expr {$xt($net)+$tw($net)}] $hi($net)
}

#------------------------------------------------------------------------------------------------------------------
# ports
#------------------------------------------------------------------------------------------------------------------
set i 0
foreach net $ports {
    set x $xt($net)
    paint_box via3 [expr {$x-0.16}] [expr {$yport-0.16}] [expr {$x+0.16}] [expr {$yport+0.16}]
    paint_box metal3 [expr {$x-0.2}] [expr {$yport-0.35}] [expr {$x+0.2}] [expr {$yport+0.35}]
    paint_box via2 [expr {$x-0.14}] [expr {$yport-0.14}] [expr {$x+0.14}] [expr {$yport+0.14}]
    paint_box metal2 [expr {$x-0.3}] [expr {$yport-0.3}] [expr {$x+0.3}] [expr {$yport+0.3}]
    label $net FreeSans 0.2um 0 0 0 c metal2
    port make [incr i]
}

select top cell
puts "norva_cp: [llength $rows] rows, [array size ys] nets, $nchan in the channel, box [box values]"
writeall force
gds write $root/build/layout/norva_cp.gds
quit -noprompt
