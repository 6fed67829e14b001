set here [file dirname [file normalize [info script]]]
source [file join $here strips.tcl]

# CONSTANTS
set PX 6.7                      ;# npn13G2 pitch, rings abutted
set PY 7.11
set COLS 14                     ;# columns 0 and 13 are dummies
set ROWS 11                     ;# rows 0 and 10 are dummies
set CENTRE 5                    ;# the row that holds Q3 and Qref
set STRIP 44.0                  ;# about the length of each scaled M4 strip below the centre row
set TRUNK_W 10.0                ;# Q1 emitter trunk, kept under the 10 um wide-line limit
set FEED_W 6.0                  ;# Q1 base feed, metal3 and metal4
set QX -13.5                    ;# Q2 column
set EX0 99.0                    ;# Q1 emitter trunk, left edge
set GBX 0.0                     ;# Rfeed, Rref and 50 Rfeed segments
set GBY -35.0
set GBP 1.6
set GAX 0.0                     ;# Re, 25 Re and 50 Re segments
set GAY -66.0
set GAP 5.0
set GA_ROWS 20.0                ;# pitch of the two emitter resistor rows
set DX0 132.0                   ;# DAC sources, from the dummy ring's corner
set DY0 22.0
set DPX 5.92
set DPY 10.84
set SX0 132.0                   ;# DAC switches
set SY0 8.0
set SPX 3.2
set SPY -8.0
set VBY -20.0                   ;# vb bus on metal5

# DAC trunks on metal4, right of both DAC arrays
set trunk_x0 [expr {max($DX0 + 11 * $DPX + 4.0, $SX0 + 24 * $SPX + 2.0)}]
set vss_trunk [expr {$trunk_x0 + 7 * 1.2}]

# HELPERS
# Contacts and vias are painted last, because metal painted over a contact replaces it.
set cuts {}
proc rect {type x1 y1 x2 y2} {
    global cuts
    if {[regexp {^via|c$} $type]} {
        lappend cuts [list $type $x1 $y1 $x2 $y2]
        return
    }
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $type
}

proc cbox {type x y w h} {
    rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Stacked vias from metal level lo to metal level hi, each cut box size by size
proc stack {x y lo hi {size 0.4}} {
    for {set level $lo} {$level < $hi} {incr level} {
        cbox via$level $x $y $size $size
        cbox metal$level $x $y [expr {$size + 0.2}] [expr {$size + 0.2}]
        cbox metal[expr {$level + 1}] $x $y [expr {$size + 0.2}] [expr {$size + 0.2}]
    }
}

proc place {cell x y} {
    box position ${x}um ${y}um
    getcell $cell child 0 0
}

proc tag {name type x y} {
    box position ${x}um ${y}um
    label $name c $type
}

proc netlist_lines {name} {
    global here
    set handle [open [file join $here .. circuits $name] r]
    set text [read $handle]
    close $handle
    return [split [string map [list "\n+" " "] $text] \n]
}

# Instances named by pattern in a leaf netlist, with their w in um where given
proc instances {file pattern} {
    set found {}
    foreach line [netlist_lines $file] {
        if {[regexp -nocase "^($pattern)\\s" $line -> name]} {
            set width [expr {[regexp -nocase {\yw=([0-9.]+)u} $line -> w] ? $w : 0}]
            lappend found $name $width
        }
    }
    return $found
}

set lines {}
proc report {text} {
    global lines
    lappend lines $text
    puts "LAYOUT $text"
}

# DEVICE CELLS
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set npn npn13G2
set re_cell [magic::gencell_makecell sg13g2::rppd w 4 l 0.66 bar 0 guard 0]
set rf_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 9.42 bar 0 guard 0]
set src_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 8 l 4 guard 0]
set sw4_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 0.45 guard 0]
set sw2_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 0.45 guard 0]
set cex_cell [magic::gencell_makecell sg13g2::cap_cmim w 8 l 8]
# the generator stops at 30 um by default; the deck allows up to 75 um
set cdec_cell [magic::gencell_makecell sg13g2::cap_cmim w 58 l 58 wmax 75 lmax 75]

cellname create core
load core
select top cell
edit

proc ux {c} { global PX; return [expr {$c * $PX}] }
proc uy {r} { global PY; return [expr {$r * $PY}] }

# NPN ARRAY
# Row CENTRE holds, from column 1: dummy, Q1 Q1, Qref Qref, Q3 Q3, Qref Qref, Q1 Q1, dummy.
set centre_row {D Q1 Q1 R R Q3 Q3 R R Q1 Q1 D}
for {set r 0} {$r < $ROWS} {incr r} {
    for {set c 0} {$c < $COLS} {incr c} {
        if {$r == 0 || $r == $ROWS - 1 || $c == 0 || $c == $COLS - 1} {
            set kind D
        } elseif {$r == $CENTRE} {
            set kind [lindex $centre_row [expr {$c - 1}]]
        } else {
            set kind Q1
        }
        set unit($r,$c) $kind
        place $npn [ux $c] [uy $r]
    }
}

# the drawn counts against the generated netlists
foreach kind {Q1 Q3 R} { set drawn($kind) 0 }
foreach key [array names unit] { if {$unit($key) ne "D"} { incr drawn($unit($key)) } }
foreach {file pattern count} [list lna.sp {xq1_\d+} $drawn(Q1) lna.sp {xq3_\d+} $drawn(Q3) \
                                  bias_mirror.sp {Xqref\d+} $drawn(R) lna.sp {xq2_\d+} 6 lna.sp xq4 1 \
                                  trim_dac.sp {Xfix\d+} 48 trim_dac.sp {Xb0u\d+} 1 trim_dac.sp {Xb1u\d+} 2 \
                                  trim_dac.sp {Xb2u\d+} 4 trim_dac.sp {Xb3u\d+} 8 trim_dac.sp {Xb4u\d+} 16] {
    set found [expr {[llength [instances $file $pattern]] / 2}]
    if {$found != $count} { error "$file has $found instances $pattern, the layout draws $count" }
}
for {set bit 0} {$bit < 5} {incr bit} {
    set on [expr {4 << $bit}]
    set off [expr {$bit == 0 ? 2 : $on / 2}]
    foreach {name width} [list Xb${bit}on $on Xb${bit}off $off] {
        if {[lindex [instances trim_dac.sp $name] 1] != $width} { error "trim_dac.sp: $name is not ${width}u wide, as drawn" }
    }
}

# substrate ties on every ring, joined by metal1 strips between the rows
for {set r -1} {$r < $ROWS} {incr r} {
    set y0 [expr {[uy $r] + 3.12}]
    set y1 [expr {[uy [expr {$r + 1}]] - 2.67}]
    rect metal1 -3.35 $y0 [expr {[ux [expr {$COLS - 1}]] + 3.35}] $y1
    for {set c 0} {$c < $COLS} {incr c} {
        foreach dx {-1.6 1.6} {
            if {$r >= 0} { cbox psc [expr {[ux $c] + $dx}] [expr {[uy $r] + 3.33}] 1.2 0.3 }
            if {$r < $ROWS - 1} { cbox psc [expr {[ux $c] + $dx}] [expr {[uy [expr {$r + 1}]] - 2.88}] 1.2 0.3 }
        }
    }
}
rect metal1 -5.0 [expr {[uy -1] + 3.12}] -3.3 [expr {[uy $ROWS] - 2.67}]
tag vss metal1 -4.2 [uy 2]

# dummies: collector, base and emitter shorted to the tie strip above
foreach key [array names unit] {
    if {$unit($key) ne "D"} continue
    lassign [split $key ,] r c
    rect metal1 [expr {[ux $c] - 0.35}] [expr {[uy $r] - 1.26}] [expr {[ux $c] + 0.35}] [expr {[uy $r] + 3.2}]
}

# Q1 rows: collector and base buses on metal1, emitter on metal3
# The collectors leave to the left, towards Q2; the bases to the right, beside the
# emitter trunk, so that Cex joins b1 and e1 with short wires.
set left_end 3.0
set right_end [expr {[ux 12] + 3.0}]
set cx1 -8.0
set cx2 -6.0
set bx1 93.6
set bx2 95.0
set ex2 [expr {$EX0 + $TRUNK_W}]
for {set r 1} {$r < $ROWS - 1} {incr r} {
    set y [uy $r]
    if {$r != $CENTRE} {
        rect metal1 $left_end [expr {$y + 1.01}] [expr {[ux 12] + 0.925}] [expr {$y + 1.55}]
        rect metal1 [expr {[ux 1] - 0.975}] [expr {$y - 1.55}] $right_end [expr {$y - 1.02}]
        cbox via1 [expr {$left_end + 0.3}] [expr {$y + 1.3}] 0.4 0.4
        rect metal2 $cx1 [expr {$y + 1.07}] [expr {$left_end + 0.5}] [expr {$y + 1.6}]
        cbox via1 [expr {$right_end - 0.3}] [expr {$y - 1.3}] 0.4 0.4
        rect metal2 [expr {$right_end - 0.5}] [expr {$y - 1.6}] $bx2 [expr {$y - 1.07}]
        for {set c 1} {$c <= 12} {incr c} {
            cbox via2 [ux $c] $y 1.2 1.0
        }
        rect metal3 [expr {[ux 1] - 1.2}] [expr {$y - 1.0}] $ex2 [expr {$y + 1.0}]
    }
}

# Q1 units in the centre row reach the row above: base and collector on metal2, emitter on metal4
set ya [uy $CENTRE]
set yb [uy [expr {$CENTRE + 1}]]
foreach c {2 3 10 11} {
    set x [ux $c]
    rect metal1 [expr {$x + 0.9}] [expr {$ya - 1.5}] [expr {$x + 1.9}] [expr {$ya - 1.02}]
    rect metal1 [expr {$x - 0.975}] [expr {$ya - 1.26}] [expr {$x + 1.0}] [expr {$ya - 1.02}]
    cbox via1 [expr {$x + 1.55}] [expr {$ya - 1.26}] 0.4 0.4
    rect metal2 [expr {$x + 1.3}] [expr {$ya - 1.5}] [expr {$x + 1.8}] [expr {$yb - 1.07}]
    cbox via1 [expr {$x + 1.55}] [expr {$yb - 1.3}] 0.4 0.4
    rect metal1 [expr {$x + 0.8}] [expr {$ya + 1.01}] [expr {$x + 2.9}] [expr {$ya + 1.5}]
    cbox via1 [expr {$x + 2.45}] [expr {$ya + 1.25}] 0.4 0.4
    rect metal2 [expr {$x + 2.2}] [expr {$ya + 1.0}] [expr {$x + 2.7}] [expr {$yb + 1.6}]
    cbox via1 [expr {$x + 2.45}] [expr {$yb + 1.3}] 0.4 0.4
    cbox via2 $x $ya 1.2 1.0
    cbox metal3 $x $ya 1.6 1.4
    cbox via3 $x $ya 0.6 0.6
    rect metal4 [expr {$x - 0.4}] [expr {$ya - 0.5}] [expr {$x + 0.4}] [expr {$yb + 0.5}]
    cbox via3 $x $yb 0.6 0.6
}

# trunks: collector on the left, base and emitter on the right
set feed_y2 [expr {[uy 1] - 3.5}]
set cex_y [expr {[uy 9] + 8.0}]
rect metal2 $bx1 $feed_y2 $bx2 [expr {$cex_y + 1.2}]
tag b1 metal2 [expr {($bx1 + $bx2) / 2}] [uy 5]
rect metal2 $cx1 [expr {[uy 1] + 1.0}] $cx2 [expr {[uy 9] + 2.2}]
set ey1 [expr {[uy 1] - 1.0}]
set ey2 [expr {[uy 9] + 1.0}]
foreach layer {metal3 metal4 metal5} {
    rect $layer $EX0 $ey1 $ex2 $ey2
}
rect via3 [expr {$EX0 + 0.5}] [expr {$ey1 + 0.5}] [expr {$ex2 - 0.5}] [expr {$ey2 - 0.5}]
rect via4 [expr {$EX0 + 0.5}] [expr {$ey1 + 0.5}] [expr {$ex2 - 0.5}] [expr {$ey2 - 0.5}]
tag e1 metal5 [expr {$EX0 + $TRUNK_W / 2}] [uy 5]
set emitter_bus [strips::ohms {metal3 metal4 metal5} [expr {$ey2 - $ey1}] $TRUNK_W]
report [format "Q1 emitter bus: metal3-5, %.2f um by %.2f um, %.4f ohm" [expr {$ey2 - $ey1}] $TRUNK_W $emitter_bus]

# CASCODE Q2 AND ITS BIAS
for {set r 3} {$r <= 8} {incr r} {
    set y [uy $r]
    place $npn $QX $y
    rect metal2 [expr {$QX + 0.9}] [expr {$y - 0.6}] [expr {$cx1 + 0.5}] [expr {$y + 0.6}]
    rect metal1 [expr {$QX - 3.0}] [expr {$y + 1.01}] [expr {$QX - 0.8}] [expr {$y + 1.5}]
    cbox via1 [expr {$QX - 2.7}] [expr {$y + 1.25}] 0.4 0.4
    rect metal1 [expr {$QX + 0.8}] [expr {$y - 1.5}] [expr {$QX + 3.3}] [expr {$y - 1.02}]
}
rect metal2 [expr {$QX - 3.3}] [expr {[uy 3] + 0.8}] [expr {$QX - 2.3}] [expr {[uy 8] + 1.6}]
tag c2 metal2 [expr {$QX - 2.8}] [uy 5]
rect metal1 [expr {$QX + 2.8}] [expr {[uy 3] - 1.5}] [expr {$QX + 3.3}] [expr {[uy 8] - 1.02}]
tag vcas metal1 [expr {$QX + 3.05}] [uy 5]

# Cex between b1 and e1, its bottom plate on the emitter trunk
set cex_x [expr {$EX0 + $TRUNK_W / 2}]
place $cex_cell $cex_x $cex_y
rect metal5 $EX0 $ey2 $ex2 [expr {$cex_y - 3.0}]
set bx [expr {($bx1 + $bx2) / 2}]
rect metal6 [expr {$bx - 1.0}] [expr {$cex_y - 1.0}] $cex_x [expr {$cex_y + 1.0}]
cbox metal5 $bx $cex_y 2.4 2.4
cbox via5 $bx $cex_y 1.2 1.2
stack $bx $cex_y 2 5 1.0

# CENTRE ROW: Q3 AND QREF
# Each pair is joined on its own; three scaled metal4 strips leave the gap between its units.
proc pair {c} {
    global CENTRE
    set y [uy $CENTRE]
    set x1 [ux $c]
    set x2 [ux [expr {$c + 1}]]
    set xm [expr {($x1 + $x2) / 2}]
    rect metal1 [expr {$x1 - 0.925}] [expr {$y + 1.01}] [expr {$x2 + 0.925}] [expr {$y + 1.6}]
    rect metal1 [expr {$x1 - 0.975}] [expr {$y - 1.6}] [expr {$x2 + 0.975}] [expr {$y - 1.02}]
    rect metal2 [expr {$x1 - 0.925}] [expr {$y - 0.785}] [expr {$x2 + 0.925}] [expr {$y + 0.77}]
    stack [expr {$xm - 1.2}] [expr {$y + 1.3}] 1 4 0.3
    stack $xm $y 2 4 0.4
    stack [expr {$xm + 1.2}] [expr {$y - 1.3}] 1 4 0.3
    return [list [expr {$xm - 1.2}] [expr {$y + 1.3}] $xm $y [expr {$xm + 1.2}] [expr {$y - 1.3}]]
}
set ref_left [pair 4]                   ;# Qref, vb, base, emitter
set replica [pair 6]                    ;# Q3, rep, fb3, re3_01
set ref_right [pair 8]

# SCALED STRIPS
# Q3 runs at 1/50 of Q1's current, so its strips carry 50 times the drop of Q1's buses;
# each Qref pair has a strip of 50 times, two in parallel for Qref's 25 times.
set feed_y1 [expr {$GBY + 12.0}]
set base_feed [strips::ohms {metal3 metal4} [expr {$feed_y2 - $feed_y1}] $FEED_W]
report [format "Q1 base feed: metal3-4, %.2f um by %.2f um, %.4f ohm" [expr {$feed_y2 - $feed_y1}] $FEED_W $base_feed]
# A width on the grid first, then the length that gives the ratio, so no rounding is left in it.
set emitter_w [strips::snap [strips::width metal4 $STRIP [expr {50 * $emitter_bus}]]]
set emitter_l [strips::nearest [strips::length metal4 $emitter_w [expr {50 * $emitter_bus}]]]
set base_w [strips::snap [strips::width metal4 $STRIP [expr {50 * $base_feed}]]]
set base_l [strips::nearest [strips::length metal4 $base_w [expr {50 * $base_feed}]]]
set strip_c 0.5
foreach where [list $replica $ref_left $ref_right] {
    lassign $where xc yc xe ye xb yb
    rect metal4 [expr {$xe - $emitter_w / 2}] [expr {$ye - $emitter_l}] [expr {$xe + $emitter_w / 2}] $ye
    rect metal4 [expr {$xb - $base_w / 2}] [expr {$yb - $base_l}] [expr {$xb + $base_w / 2}] $yb
    rect metal4 [expr {$xc - $strip_c / 2}] [expr {$yc - $STRIP}] [expr {$xc + $strip_c / 2}] $yc
}
set q3_emitter [strips::ohms metal4 $emitter_l $emitter_w]
set q3_base [strips::ohms metal4 $base_l $base_w]
report [format "Q3 emitter strip: metal4, %.3f um by %.3f um, %.4f ohm, %.2f times Q1's" $emitter_l $emitter_w $q3_emitter [expr {$q3_emitter / $emitter_bus}]]
report [format "Q3 base strip: metal4, %.3f um by %.3f um, %.4f ohm, %.2f times Q1's" $base_l $base_w $q3_base [expr {$q3_base / $base_feed}]]
report [format "Qref emitter strips: two in parallel, %.4f ohm, %.2f times Q1's" [expr {$q3_emitter / 2}] [expr {$q3_emitter / 2 / $emitter_bus}]]
report [format "Qref base strips: two in parallel, %.4f ohm, %.2f times Q1's" [expr {$q3_base / 2}] [expr {$q3_base / 2 / $base_feed}]]

# joins of the two Qref pairs below the array, on metal3
lassign $ref_left lxc lyc lxe lye lxb lyb
lassign $ref_right rxc ryc rxe rye rxb ryb
lassign $replica qxc qyc qxe qye qxb qyb
set join_c [expr {$lyc - $STRIP}]
set join_e [expr {$lye - $emitter_l}]
set join_b [expr {$lyb - $base_l}]
foreach {xl xr y} [list $lxc $rxc $join_c $lxe $rxe $join_e $lxb $rxb $join_b] {
    rect metal3 [expr {$xl - 0.3}] [expr {$y - 0.3}] [expr {$xr + 0.3}] [expr {$y + 0.3}]
    cbox via3 $xl $y 0.4 0.4
    cbox via3 $xr $y 0.4 0.4
    cbox metal4 $xl $y 0.6 0.6
    cbox metal4 $xr $y 0.6 0.6
}

# REPLICA CASCODE Q4
set q4_y -16.0
place $npn $qxc $q4_y
rect metal4 [expr {$qxc - 0.25}] [expr {$qyc - $STRIP}] [expr {$qxc + 0.25}] $q4_y
stack $qxc $q4_y 2 4 0.4
rect metal1 [expr {$qxc - 0.925}] [expr {$q4_y + 1.01}] [expr {$qxc + 0.925}] [expr {$q4_y + 1.5}]
tag c4 metal1 $qxc [expr {$q4_y + 1.25}]
rect metal1 [expr {$qxc - 0.975}] [expr {$q4_y - 1.5}] [expr {$qxc + 0.975}] [expr {$q4_y - 1.02}]
tag vcas_t metal1 $qxc [expr {$q4_y - 1.25}]

# INTERLEAVED RESISTOR ROWS
# The chains are read from the generated leaf netlists, so a new grouping there is drawn as it is.

# Series chains of rppd segments whose names match pattern, from a start net to an end net
proc series_chains {file pattern starts ends} {
    set links [dict create]
    set count 0
    foreach line [netlist_lines $file] {
        if {![regexp -nocase "^($pattern)\\s+(\\S+)\\s+(\\S+)\\s+\\S+\\s+rppd\\y" $line -> name a b]} continue
        dict lappend links $a [list $name $b]
        dict lappend links $b [list $name $a]
        incr count
    }
    if {$count == 0} { error "$file has no rppd segments named $pattern" }
    set chains {}
    set used [dict create]
    set index 0
    foreach start $starts {
        if {![dict exists $links $start]} continue
        foreach first [dict get $links $start] {
            lassign $first name node
            if {[dict exists $used $name]} continue
            set length 0
            while 1 {
                dict set used $name 1
                incr length
                if {$node in $ends} break
                set next [lsearch -all -inline -not -index 0 [dict get $links $node] $name]
                if {[llength $next] != 1} { error "$file: $name does not continue a series chain at $node" }
                lassign [lindex $next 0] name node
            }
            lappend chains [file rootname $file][incr index] $length $start $node
        }
    }
    if {[dict size $used] != $count} { error "$file: [expr {$count - [dict size $used]}] rppd segments named $pattern lie in no chain" }
    return $chains
}

# Spread each chain evenly along the row: the chain furthest behind its share takes the next slot.
proc interleave {chains} {
    set total 0
    foreach {name count start end} $chains { incr total $count; set done($name) 0 }
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set lag -1e9
        foreach {name count start end} $chains {
            if {$done($name) >= $count} continue
            set behind [expr {($slot + 1.0) * $count / $total - $done($name)}]
            if {$behind > $lag} { set lag $behind; set best $name }
        }
        incr done($best)
        lappend order [list $best $done($best)]
    }
    return $order
}

# Draw one row of equal segments and wire each chain in series with metal2 tracks above and
# below, assigned left edge first. taps gives, for an outer net, the x where it must be reachable.
# A dummy segment at each end has its heads strapped on metal1 and joins the net named by
# dummy, on the side where the row already carries that net. A row without that net gets it
# on the outermost track below, away from the chains' own nodes.
proc resistor_row {cell x0 y0 pitch head chains taps dummy} {
    set order [interleave $chains]
    foreach {name count start end} $chains { set info($name) [list $count $start $end] }
    set pins [dict create]
    set slot 0
    foreach item $order {
        lassign $item name index
        lassign $info($name) count start end
        set x [expr {$x0 + $slot * $pitch}]
        place $cell $x $y0
        set in [expr {$index == 1 ? $start : "${name}_[expr {$index - 1}]"}]
        set out [expr {$index == $count ? $end : "${name}_$index"}]
        set upper [expr {$index % 2 == 1 ? $in : $out}]
        set lower [expr {$index % 2 == 1 ? $out : $in}]
        dict lappend pins top,$upper $x
        dict lappend pins bottom,$lower $x
        incr slot
    }
    set tie [expr {[dict exists $pins top,$dummy] && ![dict exists $pins bottom,$dummy] ? "top" : "bottom"}]
    set outer [expr {![dict exists $pins $tie,$dummy]}]
    foreach slot [list -1 $slot] {
        set x [expr {$x0 + $slot * $pitch}]
        place $cell $x $y0
        rect metal1 [expr {$x - 0.23}] [expr {$y0 - $head}] [expr {$x + 0.23}] [expr {$y0 + $head}]
        dict lappend pins $tie,$dummy $x
    }
    set result [dict create]
    foreach side {top bottom} {
        set spans {}
        dict for {key xs} $pins {
            lassign [split $key ,] where net
            if {$where ne $side} continue
            if {[dict exists $taps $net]} { lappend xs {*}[dict get $taps $net] }
            lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net $xs]
        }
        set spans [lsort -real -index 0 $spans]
        if {$outer && $side eq $tie} {
            set index [lsearch -index 2 $spans $dummy]
            set spans [list {*}[lreplace $spans $index $index] [lindex $spans $index]]
        }
        set ends {}
        foreach span $spans {
            lassign $span left right net xs
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $left - 1.0} { incr track }
            if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
            set sign [expr {$side eq "top" ? 1 : -1}]
            set yt [expr {$y0 + $sign * ($head + 1.0 + $track * 1.0)}]
            set yh [expr {$y0 + $sign * ($head - 0.2)}]
            rect metal2 [expr {$left - 0.25}] [expr {$yt - 0.25}] [expr {$right + 0.25}] [expr {$yt + 0.25}]
            foreach x $xs {
                if {[dict exists $taps $net] && $x in [dict get $taps $net]} continue
                rect metal1 [expr {$x - 0.23}] [expr {min($yh, $yt)}] [expr {$x + 0.23}] [expr {max($yh, $yt)}]
                cbox via1 $x $yt 0.36 0.4
            }
            dict set result $side,$net [list $left $right $yt]
        }
    }
    return $result
}

# Matched instances in a leaf netlist against the count drawn
proc check_count {file pattern count} {
    set found [expr {[llength [instances $file $pattern]] / 2}]
    if {$found != $count} { error "$file has $found instances $pattern, the layout draws $count" }
}

# feeds: Rfeed as a 2-by-2 group, Rref and 50 Rfeed, all from vb
set vss_x [expr {$GAX - 4.4}]
set feed_chains [series_chains bias_mirror.sp {Xrfeed\w*|Xrref\d+} vb {fb1 fb3 base}]
set feed_count 0
foreach {name count start end} $feed_chains { incr feed_count $count }
set feeds [resistor_row $rf_cell $GBX $GBY $GBP 4.95 $feed_chains \
    [dict create vb $lxc fb1 [expr {($bx1 + $bx2) / 2}] fb3 $qxb base $rxb vss $vss_x] vss]
check_count bias_mirror.sp {Xdummy_rf\d+} 2
report [format "feed row: %d segments at %.2f um, 2 end dummies" $feed_count $GBP]
# enlarge the segments' metal2 heads, which alone are under the least area (M2.d)
for {set slot -1} {$slot <= $feed_count} {incr slot} {
    set x [expr {$GBX + $slot * $GBP}]
    foreach sign {1 -1} {
        cbox metal2 $x [expr {$GBY + $sign * 4.98}] 0.36 0.44
    }
}

# emitter resistors: Re's group, 25 Re for Qref and 50 Re for Q3, in two rows
# Short chains go whole to either row; a long one is halved, its first half above,
# and the halves meet on metal3 at the rows' left end.
proc split_rows {chains} {
    set upper {}
    set lower {}
    set mids {}
    set short 0
    foreach {name count start end} $chains {
        if {$count <= 4} {
            if {[incr short] % 2} { lappend upper $name $count $start $end } else { lappend lower $name $count $start $end }
        } else {
            set half [expr {($count + 1) / 2}]
            lappend upper ${name}a $half $start ${name}_mid
            lappend lower ${name}b [expr {$count - $half}] ${name}_mid $end
            lappend mids ${name}_mid
        }
    }
    return [list $upper $lower $mids]
}
lassign [split_rows [concat [series_chains lna.sp {xre_\d+|xre3_\d+} {ed re3_01} vss] \
                            [series_chains bias_mirror.sp {Xre\d+} emitter vss]]] upper lower mids
set left_taps [dict create ed [expr {$GAX - 3.0}] vss $vss_x]
set x [expr {$GAX - 5.8}]
foreach mid $mids {
    dict set left_taps $mid $x
    set x [expr {$x - 1.4}]
}
set emitters [resistor_row $re_cell $GAX $GAY $GAP 0.57 $upper \
    [dict merge $left_taps [dict create emitter $lxe re3_01 $qxe vss [list [dict get $left_taps vss] $vss_trunk]]] vss]
set emitters_low [resistor_row $re_cell $GAX [expr {$GAY - $GA_ROWS}] $GAP 0.57 $lower $left_taps vss]
set counts {}
foreach chains [list $upper $lower] {
    set total 0
    foreach {name count start end} $chains { incr total $count }
    lappend counts $total
}
check_count bias_mirror.sp {Xdummy_re\d+} 4
report [format "emitter rows: %d and %d segments at %.2f um, 4 end dummies" {*}$counts $GAP]

# outer nets of the resistor rows
proc tap_at {rows key x lo hi} {
    lassign [dict get $rows $key] left right y
    stack $x $y $lo $hi 0.4
    return $y
}
set y [tap_at $feeds top,vb $lxc 2 4]
rect metal4 [expr {$lxc - 0.25}] $y [expr {$lxc + 0.25}] $join_c
set y [tap_at $feeds top,fb3 $qxb 2 4]
rect metal4 [expr {$qxb - 0.25}] $y [expr {$qxb + 0.25}] [expr {$qyb - $base_l}]
set y [tap_at $feeds bottom,base $rxb 2 4]
rect metal4 [expr {$rxb - 0.25}] $y [expr {$rxb + 0.25}] $join_b
tap_at $feeds bottom,vss $vss_x 2 5
set y [tap_at $emitters top,emitter $lxe 2 4]
rect metal4 [expr {$lxe - 0.25}] $y [expr {$lxe + 0.25}] $join_e
set y [tap_at $emitters top,re3_01 $qxe 2 4]
rect metal4 [expr {$qxe - 0.25}] $y [expr {$qxe + 0.25}] [expr {$qye - $emitter_l}]

# base feed: fb1 rises to the base trunk on metal3 and metal4
set y [tap_at $feeds top,fb1 $bx 2 3]
set fx1 [expr {$bx2 - $FEED_W}]
rect metal3 $fx1 [expr {$y - 0.3}] $bx2 $feed_y1
rect metal3 $fx1 $feed_y1 $bx2 $feed_y2
rect metal4 $fx1 $feed_y1 $bx2 $feed_y2
rect via3 [expr {$fx1 + 0.3}] [expr {$feed_y1 + 0.3}] [expr {$bx2 - 0.3}] [expr {$feed_y2 - 0.3}]
rect metal3 $bx1 $feed_y2 $bx2 [expr {$feed_y2 + 1.8}]
rect via2 [expr {$bx1 + 0.3}] [expr {$feed_y2 + 0.3}] [expr {$bx2 - 0.3}] [expr {$feed_y2 + 1.5}]

# ed, vss and the halves' meeting nets join the two rows on metal3
dict for {net x} $left_taps {
    set ys {}
    foreach rows [list $emitters $emitters_low] {
        foreach side {top bottom} {
            if {[dict exists $rows $side,$net]} { lappend ys [tap_at $rows $side,$net $x 2 3] }
        }
    }
    rect metal3 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ys]
}
lassign [dict get $emitters top,ed] left right y
tag ed metal2 [expr {$GAX - 3.0}] $y
lassign [dict get $emitters top,vss] left right vss_top
stack $vss_x $vss_top 3 5 0.4
set array_vss [expr {[uy -1] + 3.55}]
rect metal5 [expr {$vss_x - 0.5}] $vss_top [expr {$vss_x + 0.5}] $array_vss
stack $vss_x $array_vss 1 5 0.4
tag vss metal2 $vss_x $vss_top

# DAC SOURCES
# 10 by 12 places, whose outer ring holds dummies. Inside, a place and its mirror image through
# the centre take the same bit, and the one place left over, mirroring bit 0, holds a dummy too.
# A dummy has its gate, drain and source on vdda.
set DAC_ROWS 10
set DAC_COLS 12
for {set r 0} {$r < $DAC_ROWS} {incr r} {
    for {set c 0} {$c < $DAC_COLS} {incr c} { set place($r,$c) vdda }
}
set pairs {}
for {set r 1} {$r < $DAC_ROWS - 1} {incr r} {
    for {set c 1} {$c < $DAC_COLS - 1} {incr c} {
        set mr [expr {$DAC_ROWS - 1 - $r}]
        set mc [expr {$DAC_COLS - 1 - $c}]
        if {$r * $DAC_COLS + $c > $mr * $DAC_COLS + $mc} continue
        lappend pairs [list [expr {hypot($r - ($DAC_ROWS - 1) / 2.0, ($c - ($DAC_COLS - 1) / 2.0) * 0.55)}] $r $c $mr $mc]
    }
}
set pairs [lsort -real -index 0 $pairs]
set groups {n1 1 n2 2 n3 4 n4 8 iout 24}
foreach {net count} $groups { set given($net) 0 }
set first [lindex $pairs 0]
set place([lindex $first 1],[lindex $first 2]) n0
set place([lindex $first 3],[lindex $first 4]) vdda
set slot 1
foreach pair [lrange $pairs 1 end] {
    set best ""
    set lag -1e9
    foreach {net count} $groups {
        if {$given($net) >= $count} continue
        set behind [expr {$slot * $count / 39.0 - $given($net)}]
        if {$behind > $lag} { set lag $behind; set best $net }
    }
    incr given($best)
    lassign $pair distance r c mr mc
    set place($r,$c) $best
    set place($mr,$mc) $best
    incr slot
}
set tracks {vdda iout n0 n1 n2 n3 n4}
proc trunk_x {net} {
    global tracks trunk_x0
    return [expr {$trunk_x0 + [lsearch $tracks $net] * 1.2}]
}
# vbp comes up the gaps beside the two dummy columns
set feed_left [expr {$DX0 + 0.5 * $DPX}]
set feed_right [expr {$DX0 + ($DAC_COLS - 1.5) * $DPX}]
set units 0
set dummies 0
for {set r 0} {$r < $DAC_ROWS} {incr r} {
    set y [expr {$DY0 + $r * $DPY}]
    set active 0
    for {set c 0} {$c < $DAC_COLS} {incr c} {
        set x [expr {$DX0 + $c * $DPX}]
        place $src_cell $x $y
        cbox via2 [expr {$x + 2.19}] [expr {$y - 3.0}] 0.2 0.4
        cbox via2 [expr {$x - 2.19}] [expr {$y - 3.0 + [lsearch $tracks $place($r,$c)]}] 0.2 0.4
        if {$place($r,$c) eq "vdda"} {
            rect metal1 [expr {$x - 0.5}] [expr {$y + 4.115}] [expr {$x + 0.5}] [expr {$y + 5.3}]
            incr dummies
        } else {
            incr active
        }
    }
    incr units $active
    # a row of dummies needs the vdda track alone
    foreach net [expr {$active ? $tracks : "vdda"}] {
        set yt [expr {$y - 3.0 + [lsearch $tracks $net]}]
        set xt [expr {$net eq "vdda" ? $DX0 - 2.5 : $DX0 + $DPX - 2.5}]
        rect metal3 $xt [expr {$yt - 0.25}] [expr {[trunk_x $net] + 0.3}] [expr {$yt + 0.25}]
        cbox via3 [trunk_x $net] $yt 0.4 0.4
    }
    if {!$active} continue

    # gate bars, open at each dummy, whose gate goes to the vdda tie above it
    set bars [list [expr {$feed_left - 0.3}] [expr {$feed_right + 0.3}]]
    for {set c 1} {$c < $DAC_COLS - 1} {incr c} {
        if {$place($r,$c) ne "vdda"} continue
        set x [expr {$DX0 + $c * $DPX}]
        set bars [list {*}[lrange $bars 0 end-1] [expr {$x - $DPX + 1.94}] [expr {$x + $DPX - 1.94}] [lindex $bars end]]
    }
    foreach {left right} $bars {
        rect metal1 $left [expr {$y + 4.115}] $right [expr {$y + 4.325}]
    }
    foreach x [list $feed_left $feed_right] {
        rect metal1 [expr {$x - 0.3}] [expr {$y + 4.115}] [expr {$x + 0.3}] [expr {$y + 4.6}]
        cbox via1 $x [expr {$y + 4.36}] 0.4 0.4
    }
}
check_count trim_dac.sp {Xdummy\d+} $dummies
report [format "DAC sources: %d by %d places, %d units, %d dummies" $DAC_ROWS $DAC_COLS $units $dummies]
set vbp_top [expr {$DY0 + ($DAC_ROWS - 1) * $DPY + 6.4}]
foreach x [list $feed_left $feed_right] {
    rect metal2 [expr {$x - 0.25}] [expr {$DY0 + $DPY + 4.06}] [expr {$x + 0.25}] $vbp_top
}
rect metal2 [expr {$feed_left - 0.25}] [expr {$vbp_top - 0.6}] [expr {$feed_right + 0.25}] $vbp_top
tag vbp metal2 $feed_left [expr {$DY0 + 4.5 * $DPY}]

# nwell ties between the rows, joined to vdda
set nx1 [expr {$DX0 - 3.0}]
set nx2 [expr {$DX0 + ($DAC_COLS - 1) * $DPX + 3.0}]
rect nwell [expr {$nx1 - 1.0}] [expr {$DY0 - 7.0}] [expr {$nx2 + 1.0}] [expr {$DY0 + ($DAC_ROWS - 1) * $DPY + 7.0}]
for {set r -1} {$r < $DAC_ROWS} {incr r} {
    set y [expr {$DY0 + $r * $DPY + 5.42}]
    cbox ntap [expr {($nx1 + $nx2) / 2}] $y [expr {$nx2 - $nx1}] 0.6
    cbox ntapc [expr {($nx1 + $nx2) / 2}] $y [expr {$nx2 - $nx1 - 0.4}] 0.3
    rect metal1 [expr {$nx2 - 1.0}] [expr {$y - 0.3}] [expr {[trunk_x vdda] + 0.3}] [expr {$y + 0.3}]
    stack [trunk_x vdda] $y 1 4 0.4
}

# DAC SWITCHES
# Each switch is drawn as parallel fingers of 4 um (bit 0's off side: one of 2 um).
set switch_tracks {n iout vss}
for {set bit 0} {$bit < 5} {incr bit} {
    set y [expr {$SY0 + $bit * $SPY}]
    set on [expr {1 << $bit}]
    set off [expr {$bit == 0 ? 1 : $on / 2}]
    set fingers [expr {$on + $off}]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$SX0 + $k * $SPX}]
        set cell [expr {$bit == 0 && $k == 1 ? $sw2_cell : $sw4_cell}]
        set h [expr {$bit == 0 && $k == 1 ? 1.0 : 2.0}]
        place $cell $x $y
        cbox via2 [expr {$x + 0.415}] [expr {$y - 0.6}] 0.2 0.3
        cbox via2 [expr {$x - 0.415}] [expr {$y + ($k < $on ? 0.0 : 0.6)}] 0.2 0.3
        foreach sign {1 -1} {
            cbox metal2 $x [expr {$y + $sign * ($h + 0.45)}] 0.23 0.75
        }
    }
    foreach {name first last} [list tb$bit 0 [expr {$on - 1}] t$bit $on [expr {$fingers - 1}]] {
        set xl [expr {$SX0 + $first * $SPX - 0.215}]
        set xr [expr {$SX0 + $last * $SPX + 0.215}]
        set h [expr {$bit == 0 && $first == 1 ? 1.0 : 2.0}]
        rect metal1 $xl [expr {$y + $h + 0.115}] $xr [expr {$y + $h + 0.325}]
        tag $name metal1 [expr {$xl + 0.2}] [expr {$y + $h + 0.22}]
    }
    foreach {offset net} [list -0.6 n$bit 0.0 iout 0.6 vss] {
        set xt [expr {$net eq "vss" ? $vss_trunk : [trunk_x $net]}]
        rect metal3 [expr {$SX0 - 0.6}] [expr {$y + $offset - 0.15}] [expr {$xt + 0.3}] [expr {$y + $offset + 0.15}]
        cbox via3 $xt [expr {$y + $offset}] 0.3 0.3
    }
}
set sy2 [expr {$SY0 + 4 * $SPY}]
rect nwell [expr {$SX0 - 4.0}] [expr {$sy2 - 6.0}] [expr {$SX0 + 24 * $SPX + 2.0}] [expr {$SY0 + 7.0}]
for {set bit 0} {$bit <= 5} {incr bit} {
    set y [expr {$SY0 + $bit * $SPY + 4.0}]
    cbox ntap [expr {$SX0 + 11 * $SPX}] $y [expr {24 * $SPX}] 0.6
    cbox ntapc [expr {$SX0 + 11 * $SPX}] $y [expr {24 * $SPX - 0.4}] 0.3
    rect metal1 [expr {$SX0 + 23 * $SPX}] [expr {$y - 0.3}] [expr {[trunk_x vdda] + 0.3}] [expr {$y + 0.3}]
    stack [trunk_x vdda] $y 1 4 0.4
}

# DAC trunks on metal4
foreach net $tracks {
    rect metal4 [expr {[trunk_x $net] - 0.3}] [expr {$sy2 - 4.0}] [expr {[trunk_x $net] + 0.3}] [expr {$DY0 + ($DAC_ROWS - 1) * $DPY + 5.5}]
}
tag vdda metal4 [trunk_x vdda] [expr {$DY0 + 4.5 * $DPY}]
rect metal4 [expr {$vss_trunk - 0.3}] $GAY [expr {$vss_trunk + 0.3}] [expr {$SY0 + 1.0}]

# vb: the Qref collectors, the DAC output, Cdec and the feed row, on metal5
rect metal5 [expr {$lxc - 0.5}] [expr {$VBY - 0.5}] [expr {[trunk_x iout] + 0.5}] [expr {$VBY + 0.5}]
stack $lxc $VBY 4 5 0.4
rect metal4 [expr {$lxc - 0.25}] $VBY [expr {$lxc + 0.25}] $join_c
stack [trunk_x iout] $VBY 4 5 0.4
tag vb metal5 [expr {$lxc + 2.0}] $VBY

# CDEC on vb, its bottom plate on vss
set cdec_x [expr {$vss_trunk + 40.0}]
set cdec_y 30.0
place $cdec_cell $cdec_x $cdec_y
rect metal6 [expr {$cdec_x - 1.0}] [expr {$VBY - 1.0}] [expr {$cdec_x + 1.0}] $cdec_y
rect metal5 [expr {[trunk_x iout]}] [expr {$VBY - 0.8}] [expr {$cdec_x + 1.2}] [expr {$VBY + 0.8}]
cbox via5 $cdec_x $VBY 1.2 1.2
rect metal5 [expr {$vss_trunk - 0.5}] [expr {$cdec_y - 1.0}] [expr {$cdec_x - 25.0}] [expr {$cdec_y + 1.0}]
rect metal4 [expr {$vss_trunk - 0.3}] [expr {$SY0 + 1.0}] [expr {$vss_trunk + 0.3}] [expr {$cdec_y + 1.0}]
stack $vss_trunk $cdec_y 4 5 0.4
stack $vss_trunk [lindex [dict get $emitters top,vss] 2] 2 4 0.4

foreach cut $cuts {
    lassign $cut type x1 y1 x2 y2
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $type
}

# OUTPUT
select top cell
set bbox [box values]
report [format "core: %.1f um by %.1f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
gds write core_magic.gds
set out [open strips.txt w]
puts $out [join $lines \n]
close $out
quit -noprompt
