# Magic script that draws the cowbalo_lna core with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $RCFILE layout/cowbalo_lna.tcl
# It writes build/gds/cowbalo_lna_magic.gds, which layout/extblock.py completes.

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
set track_width 0.5
set riser_width 0.5

proc track {net y {width 0.5}} {
    set ::track($net) $y
    set ::track_width_of($net) $width
    set ::track_span($net) {}
}

# The riser of another net that a riser of net at x from y would meet, or ""
proc blocked {net x y} {
    set ty $::track($net)
    foreach other [array names ::risers] {
        if {$other eq $net} continue
        foreach {ox oy1 oy2} $::risers($other) {
            if {abs($ox - $x) < 1.0 && !(max($y,$ty) < $oy1 - 0.5 || min($y,$ty) > $oy2 + 0.5)} {
                return "$other at x $ox"
            }
        }
    }
    return ""
}

# The first x from x0 in steps of 0.5 at which a riser of net from y meets none
proc free_x {net x0 y} {
    set x $x0
    while {[blocked $net $x $y] ne ""} { set x [expr {$x + 0.5}] }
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

proc draw_tracks {} {
    foreach net [array names ::track] {
        if {[llength $::track_span($net)] == 0} { error "track $net has no riser" }
        set xs [lsort -real $::track_span($net)]
        set h [expr {$::track_width_of($net) / 2.0}]
        set y $::track($net)
        rect m3 [expr {[lindex $xs 0] - 1.0}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $h}]
    }
}

# MOS STRAPS
# The generator draws Metal2 on the lower three quarters of every source and
# drain finger (viasrc, viadrn) and joins the gates on Metal1 over the top gate
# contacts (conn_gates). Drains are joined by a Metal3 bar high on the fingers,
# sources by one low on them, and the gate is taken up to Metal3 on the contact
# pad of its middle finger, widened along the bar for the via's end cover. Returns {gate_x gate_y drain_y source_y left right}.
proc straps {inst} {
    set w [dict get $::params($inst) w]
    set bottom [expr {[lindex [concat {*}[lmap key [array names ::pin $inst,D*] {set ::pin($key)}]] 0 1] - $w / 2.0}]
    set yd [expr {$bottom + 0.6 * $w}]
    set ys [expr {$bottom + 0.2 * $w}]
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
    rect m1 [expr {$xg - 0.16}] [expr {$yg - 0.105}] [expr {$xg + 0.16}] [expr {$yg + 0.105}]
    rect v1 [expr {$xg - 0.105}] [expr {$yg - 0.105}] [expr {$xg + 0.105}] [expr {$yg + 0.105}]
    rect m2 [expr {$xg - 0.35}] [expr {$yg - 0.145}] [expr {$xg + 0.35}] [expr {$yg + 0.145}]
    rect v2 [expr {$xg - 0.105}] [expr {$yg - 0.105}] [expr {$xg + 0.105}] [expr {$yg + 0.105}]
    rect m3 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    return [list $xg $yg $yd $ys $left $right]
}

# Terminal risers of a transistor {gate drain source ring}: inside the device
# where it is wide, otherwise on Metal3 stubs out of its sides (source left,
# drain and gate right), so that narrow devices keep their risers apart.
proc mos_risers {inst gate drain source ring} {
    foreach {xg yg yd ys left right} [straps $inst] break
    foreach {x1 - x2 -} $::bbox($inst) break
    if {$right - $left > 3.2} {
        riser $gate $xg $yg
        riser $drain [expr {$right - 0.3}] $yd
        riser $source [expr {$left + 0.6}] $ys
    } else {
        set xs [expr {$x1 - 1.0}]
        set xd [expr {$x2 + 0.5}]
        set xgs [expr {$x2 + 1.5}]
        rect m3 $xs [expr {$ys - 0.2}] $left [expr {$ys + 0.2}]
        rect m3 $right [expr {$yd - 0.2}] $xd [expr {$yd + 0.2}]
        rect m3 $xg [expr {$yg - 0.2}] $xgs [expr {$yg + 0.2}]
        riser $source $xs $ys
        riser $drain $xd $yd
        riser $gate $xgs $yg
    }
    riser $ring {*}[ring_tap $inst]
}

# Tap on the lower left corner of a device's guard ring, clear of the bottom
# gate contacts, up to Metal3
proc ring_tap {inst} {
    set x [expr {[lindex $::bbox($inst) 0] + 0.46}]
    set y [py $inst B]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    vias $x $y 1 3 0.4
    return [list $x $y]
}

# RESISTOR AND CAPACITOR TAPS
# A resistor is drawn vertical, R1 on top, with Metal2 on both ends from the
# generator. Its bottom end is taken up to Metal3
# in place, its top end one pitch to the right, so the two risers do not meet.
proc res_taps {inst} {
    set x [px $inst R2]
    vias $x [py $inst R2] 2 3 0.4
    vias $x [py $inst R1] 2 3 0.4
    set xr [expr {$x + 1.6}]
    rect m3 [expr {$x - 0.2}] [expr {[py $inst R1] - 0.2}] [expr {$xr + 0.2}] [expr {[py $inst R1] + 0.2}]
    return [list $xr [py $inst R1] $x [py $inst R2]]
}

# A capacitor's plates are taken down from its lower edge: the bottom plate by
# a Metal5 tab, the top plate by a TopMetal1 tab that drops to a separate Metal5
# pad below it. Each tab goes to the first x from x0 where its riser is free,
# and the riser is drawn here.
proc cap_taps {inst upper lower x0} {
    foreach {x1 y1 x2 y2} $::bbox($inst) break
    set yt [expr {$y1 - 3.0}]
    set x_top [free_x $upper [expr {$x1 + $x0}] $yt]
    rect m6 [expr {$x_top - 1.0}] [expr {$yt - 1.0}] [expr {$x_top + 1.0}] [expr {$y1 + 1.5}]
    vias $x_top $yt 3 6 0.4
    riser $upper $x_top $yt
    set yb [expr {$y1 - 1.0}]
    set x_bottom [free_x $lower [expr {$x_top + 2.5}] $yb]
    rect m5 [expr {$x_bottom - 0.5}] $yb [expr {$x_bottom + 0.5}] [expr {$y1 + 0.6}]
    vias $x_bottom $yb 3 5 0.4
    riser $lower $x_bottom $yb
    if {$x_bottom > $x2 - 1.5} { error "no free x for the plate taps of $inst" }
}

# PLACEMENT
# Resistors and transistors sit in one row, the routing channel above it, and
# the capacitors above that. x advances past each device with a gap.
cellname rename (UNNAMED) $top
set mos {guard 1 topc 1 botc 1 conn_gates 1 viagate 0 viasrc +75 viadrn +75}
set next_x 0

proc row_device {name generator y gap args} {
    device $name $generator $::next_x $y {*}$args
    set ::next_x [expr {[lindex $::bbox($name) 2] + $gap}]
}

# resistor array with a shorted dummy at each end, then the transistors
row_device xrdummy1 rppd 0 1.5 w 2.0 l 1.61 bar 0
row_device xrcg rppd 0 1.5 w 2.0 l 1.61 bar 0
row_device xrc rppd 0 1.5 w 2.0 l 1.46 bar 0
row_device xrcs rppd 0 1.5 w 4.0 l 1.23 bar 0
row_device xrdummy2 rppd 0 3 w 2.0 l 1.61 bar 0
row_device xrg rppd 0 1.5 w 4.0 l 0.5 bar 0
row_device xrb1 rppd 0 1.5 w 0.5 l 9.5 bar 0
row_device xrb2 rppd 0 3 w 0.5 l 9.5 bar 0
row_device xm3 sg13_lv_nmos 0 3 w 5.72 l 2.0 nf 7 {*}$mos
row_device xm1 sg13_lv_nmos 0 4 w 3.0 l 0.13 nf 7 {*}$mos
row_device xm2 sg13_lv_nmos 0 4 w 3.2 l 0.13 nf 100 {*}$mos
row_device xm4 sg13_lv_nmos 0 4 w 1.6 l 0.13 nf 100 {*}$mos
set row_top 0
foreach inst [array names ::bbox] { set row_top [expr {max($row_top, [lindex $::bbox($inst) 3])}] }
set channel 20

# capacitors, in two rows over the resistors and the transistors they serve;
# C_in and C_byp are split into units that the generator can draw
set cy1 [expr {$row_top + $channel + 2.0}]
set cy2 [expr {$cy1 + 36.0}]
device xcfb cap_cmim 2 $cy1 w 25 l 25
device xcin1 cap_cmim 32 $cy1 w 29 l 29
device xcin2 cap_cmim 65 $cy1 w 29 l 29
device xcin3 cap_cmim 32 $cy2 w 29 l 29
device xcin4 cap_cmim 65 $cy2 w 29 l 29
device xcbyp1 cap_cmim 99 $cy1 w 18 l 18
device xcbyp2 cap_cmim 121 $cy1 w 18 l 18
device xcbyp3 cap_cmim 99 $cy2 w 18 l 18
device xcbyp4 cap_cmim 121 $cy2 w 18 l 18

read_pins

# TRACKS
set nets {vss vb_tail rfin outp cgg vb_cg csd outn x2 g2 vb_cs g4 vb_cas vdd}
set ty [expr {$row_top + 1.5}]
foreach net $nets {
    track $net $ty [expr {$net in {vss vdd} ? 1.0 : 0.5}]
    set ty [expr {$ty + $track_pitch}]
}

# TRANSISTOR TERMINALS
# {instance gate drain source}
foreach {inst gate drain source} {
    xm3 vb_tail rfin vss
    xm1 cgg outp rfin
    xm2 g2 x2 vss
    xm4 g4 csd x2
} {
    mos_risers $inst $gate $drain $source vss
}

# RESISTOR TERMINALS
# {instance top bottom}
foreach {inst upper lower} {
    xrdummy1 vss vss
    xrdummy2 vss vss
    xrcg vdd outp
    xrc csd outn
    xrcs vdd csd
    xrg vb_cas g4
    xrb1 vb_cg cgg
    xrb2 vb_cs g2
} {
    foreach {xt yt xb yb} [res_taps $inst] break
    riser $upper $xt $yt
    riser $lower $xb $yb
}

# CAPACITOR PLATES
# {instance top bottom first_tap_x}. The upper row's risers pass under the
# lower row, so their taps start further in than those of the caps below.
foreach {inst upper lower offset} {
    xcfb csd cgg 3
    xcin1 rfin g2 3 xcin2 rfin g2 3 xcin3 rfin g2 11 xcin4 rfin g2 11
    xcbyp1 vb_cas vss 3 xcbyp2 vb_cas vss 3 xcbyp3 vb_cas vss 9 xcbyp4 vb_cas vss 9
} {
    cap_taps $inst $upper $lower $offset
}

draw_tracks

# PORTS
# cgg and csd are labelled too, so that the extracted netlist keeps their names.
foreach net {vdd vss rfin outp outn ibias cgg csd vb_tail vb_cg vb_cs vb_cas} {
    if {[info exists ::track($net)]} {
        pinlabel $net m3 [expr {[lindex [lsort -real $::track_span($net)] 0] - 0.7}] $::track($net) \
            [expr {$net ni {cgg csd}}]
    }
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/cowbalo_lna_magic.gds
quit -noprompt
