drc off
set top cowbalo_lna
set scratch build/layout/cells

# DRAWING PRIMITIVES

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# Via stack centred at x y from metal a up to metal b
proc vias {x y a b {side 0.3}} {
    set h [expr {$side / 2.0}]
    for {set m $a} {$m < $b} {incr m} {
        set s [expr {$m == 5 ? 0.5 : $h}]
        rect v$m [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
    }
}

proc pinlabel {name layer x y {port 1}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} { port make }
}

# DEVICES
# A device is a generator cell placed with its lower left corner at x y.
proc device {name generator x y args} {
    set params [sg13g2::${generator}_defaults]
    foreach {key value} $args { dict set params $key $value }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    set ::bbox($name) [box values]
    set ::params($name) $params
}

# Terminal labels of the placed devices, as ::pin(INSTANCE,LABEL) = {{x y} ...}. The
# generator cells are written to the scratch folder and read back, since Magic
# gives no label positions of a child cell in batch mode. Each written cell
# has its own scale.
proc read_pins {} {
    file delete -force $::scratch
    file mkdir $::scratch
    array unset ::pin
    set here [pwd]
    cd $::scratch
    writeall force
    cd $here
    set text [mag_text $::top]
    set parent [mag_unit $text]
    set pattern {use (\S+)\s+(\S+)\s*\n(?:timestamp \S+\s*\n)?transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)}
    foreach {- cell inst a b c d e f} [regexp -all -inline $pattern $text] {
        set cell_text [mag_text $cell]
        set child [mag_unit $cell_text]
        set label {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$}
        foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line $label $cell_text] {
            set x [expr {($x1 + $x2) / 2.0 * $child}]
            set y [expr {($y1 + $y2) / 2.0 * $child}]
            lappend ::pin($inst,$name) [list [expr {$a * $x + $b * $y + $c * $parent}] \
                                             [expr {$d * $x + $e * $y + $f * $parent}]]
        }
    }
}

proc mag_text {cell} {
    set handle [open $::scratch/$cell.mag]
    set text [read $handle]
    close $handle
    return $text
}

# Microns per unit of a written cell: 10 nm, divided by its magscale
proc mag_unit {text} {
    if {[regexp -line {^magscale (\d+) (\d+)$} $text - num den]} {
        return [expr {0.01 * $num / $den}]
    }
    return 0.01
}

proc px {inst name} { return [lindex $::pin($inst,$name) 0 0] }
proc py {inst name} { return [lindex $::pin($inst,$name) 0 1] }

# x of every label of one kind (D, S or G) of a multi-finger device, left to right
proc fingers {inst kind} {
    set found {}
    foreach key [array names ::pin $inst,$kind*] {
        if {[regexp "^$inst,$kind\\d*\$" $key]} {
            foreach point $::pin($key) { lappend found [lindex $point 0] }
        }
    }
    return [lsort -real -unique $found]
}

# CHANNEL ROUTING
# Every net has one horizontal Metal3 track in a channel. Device and capacitor
# terminals reach it by vertical Metal4 risers, each at its own x.
set track_pitch 1.2
set riser_width 0.5

proc track {net y {width 0.5}} {
    set ::track($net) $y
    set ::track_width_of($net) $width
    set ::track_span($net) {}
}

# The riser that a riser of net at x from y would meet, or "". A riser of the
# same net may lie exactly on it, but not beside it, to keep the vias apart.
proc blocked {net x y} {
    set ty $::track($net)
    foreach other [array names ::risers] {
        foreach {ox oy1 oy2} $::risers($other) {
            if {$other eq $net && abs($ox - $x) < 0.001} continue
            if {abs($ox - $x) < 1.0 && !(max($y,$ty) < $oy1 - 0.75 || min($y,$ty) > $oy2 + 0.75)} {
                return "$other at x $ox"
            }
        }
    }
    return ""
}

# The first x from x0 in steps of 0.5 (leftward for a negative step) at which
# a riser of net from y meets none
proc free_x {net x0 y {step 0.5}} {
    set x $x0
    while {[blocked $net $x $y] ne ""} { set x [expr {$x + $step}] }
    return $x
}

# Riser on Metal4 from a Metal3 point at x y to the net's track
proc riser {net x y} {
    set ty $::track($net)
    set other [blocked $net $x $y]
    if {$other ne ""} { error "riser of $net at x $x meets the riser of $other" }
    lappend ::risers($net) $x [expr {min($y,$ty)}] [expr {max($y,$ty)}]
    set h [expr {$::riser_width / 2.0}]
    rect m4 [expr {$x - $h}] [expr {min($y,$ty) - $h}] [expr {$x + $h}] [expr {max($y,$ty) + $h}]
    vias $x $y 3 4
    vias $x $ty 3 4
    lappend ::track_span($net) $x
}

# outp and outn are drawn over the same span, and outn's track runs on by
# outn_extra, which stands for the metal of M1's drain on outp, so that the
# two outputs carry the same wire load.
proc draw_tracks {} {
    set pair [concat $::track_span(outp) $::track_span(outn)]
    set ::track_span(outp) $pair
    set ::track_span(outn) [concat $pair [expr {[tcl::mathfunc::max {*}$pair] + $::outn_extra}]]
    foreach net [array names ::track] {
        if {[llength $::track_span($net)] == 0} { error "track $net has no riser" }
        set xs [lsort -real $::track_span($net)]
        set h [expr {$::track_width_of($net) / 2.0}]
        set y $::track($net)
        rect m3 [expr {[lindex $xs 0] - 1.0}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $h}]
    }
}

# MOS STRAPS
# A "+" via coverage puts the generator's Metal2 on the lower part of the
# fingers, a "-" one on the upper part; the bar sits in the middle of it.
proc bar_y {coverage bottom w} {
    set part [expr {max(abs($coverage) / 100.0, 0.3)}]
    if {[string index $coverage 0] eq "-"} {
        return [expr {$bottom + $w * (1.0 - $part / 2.0)}]
    }
    return [expr {$bottom + $w * $part / 2.0}]
}

# The generator draws Metal2 on the lower three quarters of every source and
# drain finger (viasrc, viadrn) and joins the gates on Metal1 over the top gate
# contacts (conn_gates). Drains are joined by a Metal3 bar high on the fingers,
# sources by one low on them, and the gate is taken up to Metal3 on the contact
# pad of its middle finger, widened along the bar for the via's end cover. Returns {gate_x gate_y drain_y source_y left right}.
proc straps {inst} {
    set w [dict get $::params($inst) w]
    set bottom [expr {[lindex [concat {*}[lmap key [array names ::pin $inst,D*] {set ::pin($key)}]] 0 1] - $w / 2.0}]
    set yd [bar_y [dict get $::params($inst) viadrn] $bottom $w]
    set ys [bar_y [dict get $::params($inst) viasrc] $bottom $w]
    if {$yd == $ys} {
        set yd [expr {$bottom + 0.6 * $w}]
        set ys [expr {$bottom + 0.2 * $w}]
    }
    set h [expr {min(0.3, 0.1 * $w)}]
    set drains [fingers $inst D]
    set sources [fingers $inst S]
    # With an even finger count the generator leaves the last drain unlabelled.
    if {[llength $drains] + [llength $sources] == [dict get $::params($inst) nf]} {
        set stripes [lsort -real [concat $drains $sources]]
        lappend drains [expr {2 * [lindex $stripes end] - [lindex $stripes end-1]}]
    }
    set xs [concat $drains $sources]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    foreach x $drains { vias $x $yd 2 3 0.2 }
    foreach x $sources { vias $x $ys 2 3 0.2 }
    rect m3 [expr {$left - 0.15}] [expr {$yd - $h}] [expr {$right + 0.15}] [expr {$yd + $h}]
    rect m3 [expr {$left - 0.15}] [expr {$ys - $h}] [expr {$right + 0.15}] [expr {$ys + $h}]
    set gates [fingers $inst G]
    set xg [lindex $gates [expr {[llength $gates] / 2}]]
    set yg [lindex [lsort -real -index 1 [concat {*}[lmap key [array names ::pin $inst,G*] {set ::pin($key)}]]] end 1]
    # The gate's via is set 0.1 um above its contact to keep its Metal2 clear
    # of the drain straps on the upper part of the fingers.
    set yc $yg
    if {[string index [dict get $::params($inst) viadrn] 0] eq "-" ||
        [string index [dict get $::params($inst) viasrc] 0] eq "-"} {
        set yg [expr {$yc + 0.1}]
    }
    rect m1 [expr {$xg - 0.16}] [expr {$yc - 0.105}] [expr {$xg + 0.16}] [expr {$yg + ($yg > $yc ? 0.155 : 0.105)}]
    # A single finger's bottom gate contact stands alone, under the least
    # Metal1 area, so its pad is widened.
    if {[llength $gates] == 1} {
        set yb [expr {2 * ($bottom + $w / 2.0) - $yc}]
        rect m1 [expr {$xg - 0.23}] [expr {$yb - 0.105}] [expr {$xg + 0.23}] [expr {$yb + 0.105}]
    }
    rect v1 [expr {$xg - 0.105}] [expr {$yg - 0.105}] [expr {$xg + 0.105}] [expr {$yg + 0.105}]
    rect m2 [expr {$xg - 0.35}] [expr {$yg - 0.145}] [expr {$xg + 0.35}] [expr {$yg + 0.145}]
    rect v2 [expr {$xg - 0.105}] [expr {$yg - 0.105}] [expr {$xg + 0.105}] [expr {$yg + 0.105}]
    rect m3 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    return [list $xg $yg $yd $ys $left $right]
}

# Terminal risers of a transistor {gate drain source}. On a wide device
# each riser takes the first free x along its bar from the side asked for
# (drain, source, gate: left, right or middle), the gate's along a Metal3 bar
# over the top gate contacts, or else just right of the device. A narrow
# device has its terminals brought out of its sides on Metal3 stubs (source
# left, drain and gate right), which end where the risers are free.
proc mos_risers {inst gate drain source {sides {left left middle}}} {
    foreach {xg yg yd ys left right} [straps $inst] break
    foreach {x1 - x2 -} $::bbox($inst) break
    if {$right - $left > 3.2} {
        foreach net [list $drain $source $gate] y [list $yd $ys $yg] side $sides role {drain source gate} {
            if {$net eq "-"} continue
            switch $side {
                left { set x [free_x $net [expr {$left + 0.3}] $y] }
                right { set x [free_x $net [expr {$right - 0.3}] $y -0.5] }
                middle { set x [free_x $net $xg $y] }
            }
            if {$x > $right || $x < $left} {
                # Every place along the strap is taken: the riser goes just
                # beside the device, where its stub clears the neighbour.
                set x [gap_riser $inst $net [expr {$x > $right ? $right : $left}] $y [expr {$x > $right ? 1 : -1}]]
            }
            set x0 [expr {$role eq "gate" ? $xg : min(max($x, $left), $right)}]
            rect m3 [expr {min($x, $x0) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x0) + 0.2}] [expr {$y + 0.2}]
            riser $net $x $y
        }
    } else {
        # A narrow device takes its source and drain out to the gaps on
        # either side and its gate straight up.
        set xs [gap_riser $inst $source $left $ys -1]
        if {$source ne "-"} { riser $source $xs $ys }
        set xd [gap_riser $inst $drain $right $yd 1]
        if {$drain ne "-"} { riser $drain $xd $yd }
        set xgr [first_free $gate [lmap dx {0 -0.3 0.3 -0.6 0.6 -0.9 0.9} {expr {$xg + $dx}}] $yg]
        clear_of_devices $inst $xg $xgr $yg
        if {$gate ne "-"} { riser $gate $xgr $yg }
        rect m3 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$left + 0.2}] [expr {$ys + 0.2}]
        rect m3 [expr {$right - 0.2}] [expr {$yd - 0.2}] [expr {$xd + 0.2}] [expr {$yd + 0.2}]
        rect m3 [expr {min($xg, $xgr) - 0.2}] [expr {$yg - 0.2}] [expr {max($xg, $xgr) + 0.2}] [expr {$yg + 0.2}]
    }
}

# The first of a few set places where a riser of net from y meets none
proc first_free {net candidates y} {
    if {$net eq "-"} { return [lindex $candidates 0] }
    foreach x $candidates {
        if {[blocked $net $x $y] eq ""} { return $x }
    }
    error "riser of $net: every place in {$candidates} is taken ([blocked $net [lindex $candidates 0] $y])"
}

# Riser of a narrow device's source or drain in the gap on one side (-1
# left, 1 right), at the nearest free place whose stub clears the neighbour
proc gap_riser {inst net edge y direction} {
    foreach {x1 - x2 -} $::bbox($inst) break
    set start [expr {$direction < 0 ? $x1 - 0.6 : $x2 + 0.6}]
    for {set k 0} {$k < 25} {incr k} {
        set x [expr {$start + $direction * 0.1 * $k}]
        if {$net ne "-" && [blocked $net $x $y] ne ""} continue
        if {[catch {clear_of_devices $inst $x $edge $y}]} break
        return $x
    }
    error "no room beside $inst for the riser of $net"
}

# A Metal3 stub from xa to xb at y must stay out of every other device.
proc clear_of_devices {inst xa xb y} {
    foreach other [array names ::params] {
        if {$other eq $inst} continue
        foreach {a b c d} $::bbox($other) break
        if {max($xa, $xb) + 0.45 > $a && min($xa, $xb) - 0.45 < $c && $y + 0.2 > $b && $y - 0.2 < $d} {
            error "the stub of $inst at y $y runs into $other"
        }
    }
}

# Tap on the lower left corner of a device's own guard ring, clear of the
# bottom gate contacts, up to Metal3
proc device_ring_tap {inst} {
    set x [expr {[lindex $::bbox($inst) 0] + 0.46}]
    set y [py $inst B]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    vias $x $y 1 3 0.4
    return [list $x $y]
}

# A jog to x stays clear of the resistors beside inst.
proc abs_ok {inst x} {
    return [expr {![catch {clear_of_devices $inst $x [px $inst R2] [py $inst R2]}]}]
}

# RESISTOR TAPS
# A resistor is drawn vertical, R1 on top, with Metal2 on both ends from the
# generator. Its bottom end is taken up to Metal3 in place, its top end just
# right of its body, each moved aside on Metal3 where a riser of the row
# below already passes.
proc res_risers {inst upper lower} {
    set xb [px $inst R2]
    set yb [py $inst R2]
    set xt [px $inst R1]
    set yt [py $inst R1]
    vias $xb $yb 2 3 0.4
    vias $xt $yt 2 3 0.4
    set xr [free_x $upper [expr {[lindex $::bbox($inst) 2] + 0.6}] $yt]
    rect m3 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$xr + 0.2}] [expr {$yt + 0.2}]
    riser $upper $xr $yt
    set xl ""
    foreach dx {0 -0.5 0.5 -1.0 1.0 -1.5 -2.0} {
        set x [expr {$xb + $dx}]
        if {[blocked $lower $x $yb] eq "" && [abs_ok $inst $x]} { set xl $x; break }
    }
    if {$xl eq ""} { error "no free x for the bottom riser of $inst ([blocked $lower $xb $yb])" }
    rect m3 [expr {$xl - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    riser $lower $xl $yb
    return [list $xr $yt $xl $yb]
}

# A capacitor's plates are taken down from its lower edge: the bottom plate by
# a Metal5 tab, the top plate by a TopMetal1 tab that drops to a separate Metal5
# pad below it. Each tab goes to the first x from x0 where its riser is free,
# and the riser is drawn here.
# A bottom plate joined across units may instead be tapped near the right end
# of another unit (bottom_inst), to face the device it drives.
proc cap_taps {inst upper lower x0 {bottom_inst ""}} {
    foreach {x1 y1 x2 y2} $::bbox($inst) break
    set yt [expr {$y1 - 3.0}]
    set x_top [free_x $upper [expr {$x1 + $x0}] $yt]
    rect m6 [expr {$x_top - 1.0}] [expr {$yt - 1.0}] [expr {$x_top + 1.0}] [expr {$y1 + 1.5}]
    vias $x_top $yt 3 6 0.4
    riser $upper $x_top $yt
    set yb [expr {$y1 - 1.0}]
    if {$bottom_inst eq ""} {
        set x_bottom [free_x $lower [expr {$x_top + 2.5}] $yb]
    } else {
        foreach {x1 y1 x2 y2} $::bbox($bottom_inst) break
        set x_bottom [free_x $lower [expr {$x2 - 3.0}] $yb -0.5]
    }
    rect m5 [expr {$x_bottom - 0.5}] $yb [expr {$x_bottom + 0.5}] [expr {$y1 + 0.6}]
    vias $x_bottom $yb 3 5 0.4
    riser $lower $x_bottom $yb
    if {$x_bottom > $x2 - 1.5} { error "no free x for the plate taps of $inst" }
}

# GUARD RINGS
# One ring around each matched group, drawn at a margin from the union of its
# devices' boxes. An n ring gets its own N-well over the group.
set ring_width 0.3

proc ring {name net kind insts {margin 1.0}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach inst $insts {
        foreach {a b c d} $::bbox($inst) break
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set x1 [expr {$x1 - $margin}]; set y1 [expr {$y1 - $margin}]
    set x2 [expr {$x2 + $margin}]; set y2 [expr {$y2 + $margin}]
    set w $::ring_width
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - $w - 0.4}] [expr {$y1 - $w - 0.4}] [expr {$x2 + $w + 0.4}] [expr {$y2 + $w + 0.4}]
    }
    foreach {a b c d} [list \
        [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1 \
        [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}] \
        [expr {$x1 - $w}] $y1 $x1 $y2 \
        $x2 $y1 [expr {$x2 + $w}] $y2] {
        rect $diff $a $b $c $d
    }
    set h [expr {$w / 2.0}]
    set c 0.08
    foreach {a b c2 d} [list \
        [expr {$x1 - $h - $c}] [expr {$y1 - $h - $c}] [expr {$x2 + $h + $c}] [expr {$y1 - $h + $c}] \
        [expr {$x1 - $h - $c}] [expr {$y2 + $h - $c}] [expr {$x2 + $h + $c}] [expr {$y2 + $h + $c}] \
        [expr {$x1 - $h - $c}] [expr {$y1 - $h - $c}] [expr {$x1 - $h + $c}] [expr {$y2 + $h + $c}] \
        [expr {$x2 + $h - $c}] [expr {$y1 - $h - $c}] [expr {$x2 + $h + $c}] [expr {$y2 + $h + $c}]] {
        rect $cont $a $b $c2 $d
        rect m1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c2 + 0.17}] [expr {$d + 0.17}]
    }
    set ::bbox($name) [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]]
    set ::ring_net($name) $net
}

# Ring tap up to Metal3 on the ring's lower edge, dx from its left end. The
# ring's Metal1 is wide enough to hold the via.
proc ring_tap {name {dx 1.5}} {
    foreach {x1 y1 - -} $::bbox($name) break
    set x [expr {$x1 + $dx}]
    set y [expr {$y1 + $::ring_width / 2.0}]
    vias $x $y 1 3 0.4
    return [list $x $y]
}

# CAPACITOR ARRAYS
# Units of one capacitor side by side share their plates: the bottom plates
# are joined on Metal5 and the top plates on TopMetal1 across each gap, so
# only the first unit is tapped.
proc cap_array {name size nx ny x y {gap 1.6}} {
    set units {}
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set inst ${name}_$i$j
            device $inst cap_cmim [expr {$x + $i * ($size + 1.2 + $gap)}] [expr {$y + $j * ($size + 1.2 + $gap)}] w $size l $size
            lappend units $inst
        }
    }
    set ::cap_units($name) $units
    return [lindex $units 0]
}

proc join_caps {name} {
    foreach a $::cap_units($name) {
        foreach b $::cap_units($name) {
            foreach {ax1 ay1 ax2 ay2} $::bbox($a) break
            foreach {bx1 by1 bx2 by2} $::bbox($b) break
            if {abs($ay1 - $by1) < 0.01 && $bx1 > $ax2 && $bx1 - $ax2 < 3.0} {
                set ym [expr {($ay1 + $ay2) / 2.0}]
                rect m5 [expr {$ax2 - 1.0}] [expr {$ym - 3.0}] [expr {$bx1 + 1.0}] [expr {$ym + 3.0}]
                rect m6 [expr {$ax2 - 3.0}] [expr {$ym - 1.5}] [expr {$bx1 + 3.0}] [expr {$ym + 1.5}]
            }
            if {abs($ax1 - $bx1) < 0.01 && $by1 > $ay2 && $by1 - $ay2 < 3.0} {
                set xm [expr {($ax1 + $ax2) / 2.0}]
                rect m5 [expr {$xm - 3.0}] [expr {$ay2 - 1.0}] [expr {$xm + 3.0}] [expr {$by1 + 1.0}]
                rect m6 [expr {$xm - 1.5}] [expr {$ay2 - 3.0}] [expr {$xm + 1.5}] [expr {$by1 + 3.0}]
            }
        }
    }
}
# PLACEMENT
# Two device rows sit under the routing channel: the amplifier with its tail
# and balance resistors, then the bias's reference group and resistors. The
# PMOS mirror array and the filter capacitors sit over the channel on the
# right, the amplifier's capacitors on the left, over the devices they serve.
cellname rename (UNNAMED) $top
# Sources are strapped on the lower part of the fingers and drains on the
# upper part, so their Metal2 does not run side by side.
set mos {guard 0 topc 1 botc 1 conn_gates 1 viagate 0 viasrc +40 viadrn -40}
set rppd {bar 0}

proc row_device {name generator y gap args} {
    device $name $generator $::next_x $y {*}$args
    set ::next_x [expr {[lindex $::bbox($name) 2] + $gap}]
}

proc row_top {insts} {
    set top -1e9
    foreach inst $insts { set top [expr {max($top, [lindex $::bbox($inst) 3])}] }
    return $top
}

# ROW 1: AMPLIFIER
# Left to right: R_s3, the tail group, the balance resistors beside M1's
# drain, the gate bias resistors, and the cascode group.
set next_x 1.5
row_device xrs3 rppd 1.5 1.5 w 8.0 l 1.0 {*}$rppd

# Tail group: M3 around its tail unit Mtd, then M1's replica and M1, under
# one ring with dummies at both ends of each strip
set tail_x [expr {$next_x + 1.0}]
set next_x $tail_x
foreach {inst fingers gap} {xm3dummy1 1 0.6 xm3a 8 2.5 xmtd 2 1.5 xm3b 8 0.6 xm3dummy2 1 0.6} {
    row_device $inst sg13_lv_nmos 1.5 $gap w 10 l 1.0 nf $fingers {*}$mos diffcov 50 viasrc -40 viadrn +40
}
set next_x [expr {$next_x + 0.8}]
foreach {inst fingers gap} {xm1dummy1 1 0.6 xm1 7 2.0 xm1r 1 2.0 xm1dummy2 1 0.6} {
    row_device $inst sg13_lv_nmos 1.5 $gap w 5.0 l 0.13 nf $fingers {*}$mos diffcov 50
}
ring tail vss p {xm3dummy1 xm3a xmtd xm3b xm3dummy2 xm1dummy1 xm1r xm1 xm1dummy2}

# Gate bias resistors of M1 and M2, then the rppd array of the balance:
# R_CG, R_c and R_CS with the law's reference resistor Ra, a shorted dummy
# at each end, then M4's gate resistor beside the cascode group
set next_x [expr {[lindex $::bbox(tail) 2] + 1.5}]
row_device xrb1 rppd 1.5 1.5 w 0.5 l 19 {*}$rppd
row_device xrdummy1 rppd 1.5 1.2 w 2.0 l 1.26 {*}$rppd
row_device xrcg rppd 1.5 1.2 w 2.0 l 1.26 {*}$rppd
row_device xrc rppd 1.5 1.2 w 2.0 l 1.10 {*}$rppd
row_device xrcs rppd 1.5 1.2 w 4.0 l 1.1 {*}$rppd
row_device xra rppd 1.5 1.2 w 0.5 l 7.5 {*}$rppd
row_device xrdummy2 rppd 1.5 2.0 w 2.0 l 1.10 {*}$rppd
row_device xrb2 rppd 1.5 1.5 w 0.5 l 9.5 {*}$rppd
row_device xrg rppd 1.5 2.0 w 4.0 l 0.5 {*}$rppd

# Cascode group: M2 around its replica Mr2, and above it M4 with its
# replicas, on one ring, so x2 is a short vertical hop.
set amp_x [expr {$next_x + 1.0}]
set next_x $amp_x
foreach {inst fingers gap} {xm2dummy1 1 0.6 xm2a 72 1.5 xmr2 2 1.5 xm2b 73 0.6 xm2dummy2 1 0.6} {
    row_device $inst sg13_lv_nmos 1.5 $gap w 3.2 l 0.13 nf $fingers {*}$mos diffcov 50 botc 0
}
set m4_y [expr {[row_top {xm2a}] + 2.2}]
set next_x $amp_x
# M4's drain csd is strapped low, away from its gate bar, and its source high,
# facing M2's drain.
foreach {inst fingers gap} {xm4dummy1 1 0.6 xm4 145 1.5 xm4r 1 3.0 xmr4 2 1.8 xm4dummy2 1 0.6} {
    row_device $inst sg13_lv_nmos $m4_y $gap w 1.72 l 0.13 nf $fingers {*}$mos viasrc -40 viadrn +40 diffcov 30
}
ring cascode vss p {xm2dummy1 xm2a xmr2 xm2b xm2dummy2 xm4dummy1 xm4 xm4r xmr4 xm4dummy2}
set row1 [array names ::bbox]
set row1_top [row_top $row1]

# CHANNEL
# One Metal3 track per net between the two device rows: the amplifier's nets
# at the bottom, then the bias's, then the nets of capacitor plates.
set channel_bottom [expr {$row1_top + 1.5}]
set nets {
    vss s3 outp outn g4 yy csd cgg rfin g2
    xr st yr dcas ncas ncs dcg ncg nt vb_cs vb_cas vb_tail vb_cg sref vdd
    pd ibias sn1 sy ssk vss_top
}
set channel_top [expr {$channel_bottom + [llength $nets] * $track_pitch + 1.0}]

# ROW 2: BIAS
# Over the channel, with its risers going down: the bias resistors, the rsil
# chain, the reference group and the PMOS followers.
set row2_y [expr {$channel_top + 2.5}]
set next_x 1.5
foreach {inst w l} {
    xra1 0.5 18.75 xrtd 1.145 1.0 xrsh 0.5 10 xrupc 0.5 20 xrfcg 0.5 9.5 xrft 0.5 24
    xry 0.5 11 xrupa 0.5 20 xrfcas 0.5 4 xrls 0.5 8 xrsk 0.5 4
} {
    row_device $inst rppd $row2_y 2.2 w $w l $l {*}$rppd
}

# The 264 um rsil is drawn as eleven 24 um segments in series.
set next_x [expr {$next_x + 1.0}]
set rsil_segments {}
for {set k 1} {$k <= 11} {incr k} {
    row_device xrsil$k rsil $row2_y 1.2 w 0.5 l 24 bar 0 guard 0
    lappend rsil_segments xrsil$k
}

# Reference group, common centroid with dummies: My | Mn1 | Mref | Mn1 | My,
# and the source-follower sink Msk beside it on the same ring
set next_x [expr {$next_x + 2.5}]
foreach {inst fingers gap} {xmrdummy1 1 0.6 xmy1 3 1.5 xmn1a 1 1.5 xmref 5 1.5 xmn1b 1 1.5 xmy2 3 0.6 xmrdummy2 1 2.2} {
    row_device $inst sg13_lv_nmos $row2_y $gap w 8 l 2.0 nf $fingers {*}$mos
}
row_device xmsk sg13_lv_nmos $row2_y 0.6 w 4 l 2.0 nf 1 {*}$mos
ring reference vss_top p {xmrdummy1 xmy1 xmn1a xmref xmn1b xmy2 xmrdummy2 xmsk}

# The PMOS followers have their bulk on their own source, so each keeps the
# generator's ring.
set next_x [expr {[lindex $::bbox(reference) 2] + 2.0}]
row_device xmfc sg13_lv_pmos $row2_y 2.0 w 10 l 0.13 nf 32 {*}$mos guard 1 viasrc +75 viadrn +75
row_device xmfa sg13_lv_pmos $row2_y 2.0 w 10 l 0.13 nf 16 {*}$mos guard 1 viasrc +75 viadrn +75
set row2_top [row_top [array names ::params]]

# UPPER LEFT: AMPLIFIER CAPACITORS
set cy [expr {$row2_top + 5.0}]
cap_array xcin 29 2 2 1.5 $cy
cap_array xcfb 25 1 1 66 $cy
cap_array xcbyp 18 2 2 66 [expr {$cy + 33}]
set caps_right [lindex $::bbox(xcbyp_10) 2]

# UPPER RIGHT: PMOS MIRROR ARRAY
# Every mirror device is 2 um long with 10 um fingers, in three strips on one
# N-well and ring; Mps is split across the first two strips.
set px [expr {$caps_right + 3.0}]
set py [expr {$row2_top + 3.0}]
set pmos_rows {
    {xmpdummy1 1 xmps_a 15 xmpc 16 xmpdummy2 1}
    {xmpdummy3 1 xmpa 16 xmpsh 2 xmps_b 15 xmpdummy4 1}
    {xmpdummy5 1 xmpcs 35 xmpdummy6 1}
}
set upper {}
foreach strip $pmos_rows {
    set next_x $px
    foreach {inst fingers} $strip {
        row_device $inst sg13_lv_pmos $py 0.6 w 10 l 2.0 nf $fingers {*}$mos
        lappend upper $inst
    }
    set py [expr {[row_top $upper] + 2.0}]
}
ring pmos vdd n $upper

# FILTER CAPACITORS, above the PMOS array
set fy [expr {[lindex $::bbox(pmos) 3] + 4.0}]
cap_array xcft 18 2 2 $px $fy
cap_array xcfcg 18 2 2 [expr {$px + 42}] $fy
cap_array xcfcas 25 1 1 [expr {$px + 84}] $fy

read_pins

# TRACKS
set ty [expr {$channel_bottom + 0.5}]
foreach net $nets {
    track $net $ty [expr {$net in {vss vdd vss_top} ? 1.0 : 0.5}]
    set ty [expr {$ty + $track_pitch}]
}

# DUMMIES
# Every terminal of a dummy goes to its ring on one Metal3 plate that runs
# down from the gate contact to the ring's lower edge.
proc tie_dummy {inst ring} {
    foreach {xg yg yd ys left right} [straps $inst] break
    foreach {x1 - x2 -} $::bbox($inst) break
    set yr [expr {[lindex $::bbox($ring) 1] + $::ring_width / 2.0}]
    set xm [expr {($x1 + $x2) / 2.0}]
    rect m3 [expr {$x1 + 0.05}] [expr {$yr - 0.2}] [expr {$x2 - 0.05}] [expr {$yg + 0.2}]
    vias $xm $yr 1 3 0.4
}

# CASCODE NODE
# M2's drain bar meets M4's source bar by short Metal4 hops at fixed x.
proc hop {x y1 y2} {
    set h [expr {$::riser_width / 2.0}]
    rect m4 [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
    vias $x $y1 3 4
    vias $x $y2 3 4
    lappend ::risers(x2) $x $y1 $y2
}

# TRANSISTOR TERMINALS
# {instance gate drain source}; "-" leaves a terminal to a route of its own.
set transistors {
    xmy1 ibias pd sy  xmy2 ibias pd sy  xmn1a ibias pd sn1  xmn1b ibias pd sn1
    xmref ibias ibias sref  xmsk ibias vb_cs ssk
    xm4r ncas dcas yr  xmr4 vb_cas ncs yy
    xm3a vb_tail rfin s3  xm3b vb_tail rfin s3  xmtd nt xr st
    xm1 cgg outp rfin  xm1r ncg dcg xr
    xm2a g2 - vss  xm2b g2 - vss  xmr2 vb_cs yy vss
    xm4 g4 csd -
    xmps_a pd pd vdd  xmps_b pd pd vdd  xmpc pd dcg vdd  xmpsh pd nt vdd
    xmpa pd dcas vdd  xmpcs pd ncs vdd  xmfc dcg vss_top ncg  xmfa dcas vss_top ncas
}
set dummies {
    xm3dummy1 tail xm3dummy2 tail xm1dummy1 tail xm1dummy2 tail
    xm2dummy1 cascode xm2dummy2 cascode xm4dummy1 cascode xm4dummy2 cascode
    xmrdummy1 reference xmrdummy2 reference
    xmpdummy1 pmos xmpdummy2 pmos xmpdummy3 pmos xmpdummy4 pmos xmpdummy5 pmos xmpdummy6 pmos
}
foreach {inst ring} $dummies { tie_dummy $inst $ring }

set m2_drain [lindex [straps xm2a] 2]
set m4_source [lindex [straps xm4] 3]
set m4_end [lindex $::bbox(xm4) 2]
foreach inst {xm2a xm2b} {
    foreach {x1 - x2 -} $::bbox($inst) break
    for {set x [expr {$x1 + 3.0}]} {$x < min($x2, $m4_end) - 2.0} {set x [expr {$x + 8.0}]} {
        hop $x $m2_drain $m4_source
    }
}

# Ring taps first, at fixed places, then the resistor ends
foreach ring {tail cascode reference pmos} {
    riser $::ring_net($ring) {*}[ring_tap $ring]
}
foreach {inst net} {xmfc ncg xmfa ncas} {
    riser $net {*}[device_ring_tap $inst]
}

# RESISTOR TERMINALS
# {instance top bottom}
foreach {inst upper_net lower_net} {
    xrdummy1 vss vss  xrdummy2 vss vss
    xrcg vdd outp  xrc csd outn  xrcs vdd csd  xra sref vss
    xrb1 vb_cg cgg  xrb2 vb_cs g2  xrg vb_cas g4  xrs3 s3 vss
    xra1 sn1 vss_top  xrtd st vss_top  xrsh nt xr  xrupc vdd ncg  xrfcg ncg vb_cg  xrft nt vb_tail
    xry yr vss_top  xrupa vdd ncas  xrfcas ncas vb_cas  xrls ncs vb_cs  xrsk ssk vss_top
} {
    res_risers $inst $upper_net $lower_net
}

# rsil chain from sy to vss: the segments are joined on Metal3, top to top
# and bottom to bottom in turn, so the last one ends at its top.
set taps {}
foreach inst $rsil_segments {
    foreach end {R1 R2} { vias [px $inst $end] [py $inst $end] 2 3 0.4 }
    lappend taps [list [px $inst R1] [py $inst R1] [px $inst R2] [py $inst R2]]
}
foreach {xt yt xb yb} [lindex $taps 0] break
riser sy $xb $yb
for {set k 0} {$k < 10} {incr k} {
    foreach {xt0 yt0 xb0 yb0} [lindex $taps $k] break
    foreach {xt1 yt1 xb1 yb1} [lindex $taps [expr {$k + 1}]] break
    if {$k % 2 == 0} {
        rect m3 [expr {$xt0 - 0.2}] [expr {$yt0 - 0.2}] [expr {$xt1 + 0.2}] [expr {$yt1 + 0.2}]
    } else {
        rect m3 [expr {$xb0 - 0.2}] [expr {$yb0 - 0.2}] [expr {$xb1 + 0.2}] [expr {$yb1 + 0.2}]
    }
}
foreach {xt yt xb yb} [lindex $taps end] break
riser vss_top $xt $yt

# Wide devices take their risers at the ends that face their neighbours
# {drain source gate}.
array set sides {
    xm2a {left left left}  xm2b {left right left}  xm4 {left left left}
    xm1 {right left left}  xm3a {right left middle}  xm3b {left left middle}  xmfa {left left left}
}
foreach {inst gate drain source} $transistors {
    set side [expr {[info exists sides($inst)] ? $sides($inst) : {left left middle}}]
    mos_risers $inst $gate $drain $source $side
}

# CAPACITOR PLATES
# {array top bottom}
foreach {name upper_net lower_net} {
    xcin rfin g2  xcfb csd cgg  xcbyp vb_cas vss_top
    xcft vb_tail vss_top  xcfcg vb_cg vss_top  xcfcas vb_cas vss_top
} {
    join_caps $name
    if {$name eq "xcin"} {
        # C_in's bottom plate g2 is tapped on its right, toward M2.
        cap_taps xcin_00 rfin g2 2.0 xcin_10
    } else {
        cap_taps ${name}_00 $upper_net $lower_net 2.0
    }
}

# the upper vss track to vss, left of every riser
set x_join [expr {[tcl::mathfunc::min {*}$::track_span(vss) {*}$::track_span(vss_top)] - 2.0}]
while {[blocked vss $x_join $::track(vss_top)] ne ""} { set x_join [expr {$x_join - 0.5}] }
riser vss $x_join $::track(vss_top)
lappend ::track_span(vss_top) $x_join

set outn_extra 72.0
draw_tracks

# PORTS
# The supply, reference and input tracks run out to the left edge.
foreach net {vdd vss rfin ibias} {
    set y $::track($net)
    set h [expr {$::track_width_of($net) / 2.0}]
    rect m3 0.2 [expr {$y - $h}] [lindex [lsort -real $::track_span($net)] 0] [expr {$y + $h}]
    pinlabel $net m3 0.6 $y
}
# The outputs leave on the lower edge, straight down from the ends of R_CG
# and R_c.
foreach {net inst} {outp xrcg outn xrc} {
    set x [px $inst R2]
    rect m3 [expr {$x - 0.2}] 0.2 [expr {$x + 0.2}] [py $inst R2]
    pinlabel $net m3 $x 0.6
}
foreach net {cgg csd} {
    pinlabel $net m3 [expr {[lindex [lsort -real $::track_span($net)] 0] - 0.7}] $::track($net) 0
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/cowbalo_lna_magic.gds
quit -noprompt
