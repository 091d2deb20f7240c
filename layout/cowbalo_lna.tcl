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
            if {abs($ox - $x) < 1.0 && !(max($y,$ty) < $oy1 - 0.5 || min($y,$ty) > $oy2 + 0.5)} {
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

# outp and outn are drawn over the same span, so that their wires match.
proc draw_tracks {} {
    set pair [concat $::track_span(outp) $::track_span(outn)]
    set ::track_span(outp) $pair
    set ::track_span(outn) $pair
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
    # A single finger's bottom gate contact stands alone, under the least
    # Metal1 area, so its pad is widened.
    if {[llength $gates] == 1} {
        set yb [expr {2 * ($bottom + $w / 2.0) - $yg}]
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
            switch $side {
                left { set x [free_x $net [expr {$left + 0.3}] $y] }
                right { set x [free_x $net [expr {$right - 0.3}] $y -0.5] }
                middle { set x [free_x $net $xg $y] }
            }
            if {$x > $right || $x < $left} {
                set x [free_x $net [expr {$x2 + 0.5}] $y]
                if {$x > $x2 + 3.0} { error "no free x for the riser of $net at $inst" }
            }
            set x0 [expr {$role eq "gate" ? $xg : min(max($x, $left), $right)}]
            rect m3 [expr {min($x, $x0) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x0) + 0.2}] [expr {$y + 0.2}]
            riser $net $x $y
        }
    } else {
        set xs [free_x $source [expr {$x1 - 1.0}] $ys]
        riser $source $xs $ys
        set xd [free_x $drain [expr {$x2 + 0.5}] $yd]
        riser $drain $xd $yd
        set xgr [free_x $gate [expr {$xd + 1.0}] $yg]
        riser $gate $xgr $yg
        rect m3 [expr {min($xs, $left)}] [expr {$ys - 0.2}] [expr {max($xs, $left)}] [expr {$ys + 0.2}]
        rect m3 $right [expr {$yd - 0.2}] $xd [expr {$yd + 0.2}]
        rect m3 $xg [expr {$yg - 0.2}] $xgr [expr {$yg + 0.2}]
    }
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
# Resistors and NMOS devices sit in the lower row, the PMOS devices in the
# upper one, with the routing channel between them and the capacitors above.
# x advances past each device with a gap.
cellname rename (UNNAMED) $top
set mos {guard 1 topc 1 botc 1 conn_gates 1 viagate 0 viasrc +75 viadrn +75}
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

# LOWER ROW
# The amplifier comes first, ordered so that csd, outp, outn, cgg and rfin stay
# short: M2 beside M4 (x2), M4 beside the balance resistors (csd), R_CG beside
# M1 (outp), M1 beside the tail group (rfin). The bias follows to the right.
set next_x 0

# M2 around its replica Mr2, common centroid with dummies, then M4
foreach {inst fingers} {xm2dummy1 1 xm2a 72 xmr2 2 xm2b 73 xm2dummy2 1} {
    row_device $inst sg13_lv_nmos 0 2 w 3.2 l 0.13 nf $fingers {*}$mos
}
set next_x [expr {$next_x + 1.0}]
row_device xm4 sg13_lv_nmos 0 3 w 1.72 l 0.13 nf 145 {*}$mos
row_device xrg rppd 0 3 w 4.0 l 0.5 {*}$rppd

# rppd array of the balance: R_CS, R_c and R_CG with the law's reference
# resistor Ra, a shorted dummy at each end
row_device xrdummy1 rppd 0 1.5 w 2.0 l 1.24 {*}$rppd
row_device xrcs rppd 0 1.5 w 4.0 l 1.1 {*}$rppd
row_device xrc rppd 0 1.5 w 2.0 l 1.24 {*}$rppd
row_device xrcg rppd 0 1.5 w 2.0 l 1.34 {*}$rppd
row_device xra rppd 0 1.5 w 0.5 l 7.5 {*}$rppd
row_device xrdummy2 rppd 0 3 w 2.0 l 1.34 {*}$rppd
row_device xrb1 rppd 0 3 w 0.5 l 19 {*}$rppd

# M1, then the tail group, common centroid with dummies: M3 | Mtd | M3
row_device xm1 sg13_lv_nmos 0 3 w 5.0 l 0.13 nf 7 {*}$mos
foreach {inst fingers} {xm3dummy1 1 xm3a 7 xmtd 2 xm3b 7 xm3dummy2 1} {
    row_device $inst sg13_lv_nmos 0 2 w 10 l 1.0 nf $fingers {*}$mos
}
set next_x [expr {$next_x + 1.0}]
row_device xrs3 rppd 0 3 w 8.0 l 1.0 {*}$rppd
row_device xrb2 rppd 0 3 w 0.5 l 9.5 {*}$rppd
set amplifier_end $next_x

# bias resistors
foreach {inst w l} {
    xra1 0.5 18.75 xrtd 1.145 1.0 xrsh 0.5 10 xrupc 0.5 20 xrfcg 0.5 9.5 xrft 0.5 24
    xry 0.5 11 xrupa 0.5 20 xrfcas 0.5 4 xrls 0.5 8 xrsk 0.5 4
} {
    row_device $inst rppd 0 3 w $w l $l {*}$rppd
}

# The 264 um rsil is drawn as eleven 24 um segments in series.
set rsil_segments {}
for {set k 1} {$k <= 11} {incr k} {
    row_device xrsil$k rsil 0 2.5 w 0.5 l 24 bar 0 guard 0
    lappend rsil_segments xrsil$k
}
set next_x [expr {$next_x + 2.0}]

# reference group, common centroid with dummies: My | Mn1 | Mref | Mn1 | My
foreach {inst fingers} {xmrdummy1 1 xmy1 3 xmn1a 1 xmref 5 xmn1b 1 xmy2 3 xmrdummy2 1} {
    row_device $inst sg13_lv_nmos 0 2 w 8 l 2.0 nf $fingers {*}$mos
}
row_device xmsk sg13_lv_nmos 0 3 w 4 l 2.0 nf 1 {*}$mos

# replicas
row_device xm1r sg13_lv_nmos 0 4 w 5 l 0.13 nf 1 {*}$mos
row_device xm4r sg13_lv_nmos 0 4 w 1.72 l 0.13 nf 1 {*}$mos
row_device xmr4 sg13_lv_nmos 0 4 w 1.72 l 0.13 nf 2 {*}$mos
set lower [array names ::bbox]
set channel_bottom [expr {[row_top $lower] + 1.5}]

# UPPER ROW
# The channel carries one track per net, bottom to top: nets of the lower row,
# nets of the PMOS row, and the nets of capacitor plates, whose risers come
# down through the PMOS row and so should meet as few others as possible. The
# capacitors' vss has its own track at the top (vss_caps), joined to vss at
# the left end of the channel.
set nets {
    vss s3 x2 g4 sref sn1 sy ssk xr st yr yy ibias vb_cs outp outn
    pd dcg ncg nt dcas ncas ncs vdd
    vb_tail vb_cg vb_cas csd cgg rfin g2 vss_caps
}
set channel_top [expr {$channel_bottom + [llength $nets] * $track_pitch + 1.0}]

# PMOS over the bias only
set next_x [expr {$amplifier_end + 4.0}]
set upper {}
foreach {inst fingers l} {
    xmps 30 2.0 xmpc 16 2.0 xmpsh 2 2.0 xmpa 16 2.0 xmpcs 35 2.0 xmfc 32 0.13 xmfa 16 0.13
} {
    row_device $inst sg13_lv_pmos $channel_top 4 w 10 l $l nf $fingers {*}$mos
    lappend upper $inst
}

# CAPACITORS
# The amplifier's capacitors sit right over the channel, above the devices
# they serve: C_byp over M2, C_fb over the resistors, C_in over M1 and the
# tail. The bias filter capacitors sit over the PMOS row. C_in, C_byp and the
# 36 um filter capacitors are split into units that the generator can draw.
set cy [expr {$channel_top + 4.0}]
foreach {inst size x y} [list \
    xcbyp1 18 10 $cy  xcbyp2 18 34 $cy  xcbyp3 18 10 [expr {$cy + 28}]  xcbyp4 18 34 [expr {$cy + 28}] \
    xcfb 25 140 $cy \
    xcin1 29 178 $cy  xcin2 29 213 $cy  xcin3 29 178 [expr {$cy + 39}]  xcin4 29 213 [expr {$cy + 39}]] {
    device $inst cap_cmim $x $y w $size l $size
}
set by [expr {[row_top $upper] + 6.0}]
set next_x [expr {$amplifier_end + 4.0}]
foreach inst {xcft1 xcft2 xcfcg1 xcfcg2 xcft3 xcft4 xcfcg3 xcfcg4} {
    row_device $inst cap_cmim $by 6 w 18 l 18
}
row_device xcfcas cap_cmim $by 6 w 25 l 25

read_pins

# TRACKS
set ty [expr {$channel_bottom + 0.5}]
foreach net $nets {
    track $net $ty [expr {$net in {vss vdd vss_caps} ? 1.0 : 0.5}]
    set ty [expr {$ty + $track_pitch}]
}

# TRANSISTOR TERMINALS
# {instance gate drain source ring}; dummies have every terminal on vss.
set transistors {
    xmrdummy1 vss vss vss vss  xmrdummy2 vss vss vss vss
    xmy1 ibias pd sy vss  xmy2 ibias pd sy vss
    xmn1a ibias pd sn1 vss  xmn1b ibias pd sn1 vss
    xmref ibias ibias sref vss  xmsk ibias vb_cs ssk vss
    xm1r ncg dcg xr vss  xm4r ncas dcas yr vss  xmr4 vb_cas ncs yy vss
    xm3dummy1 vss vss vss vss  xm3dummy2 vss vss vss vss
    xm3a vb_tail rfin s3 vss  xm3b vb_tail rfin s3 vss  xmtd nt xr st vss
    xm1 cgg outp rfin vss
    xm2dummy1 vss vss vss vss  xm2dummy2 vss vss vss vss
    xm2a g2 x2 vss vss  xm2b g2 x2 vss vss  xmr2 vb_cs yy vss vss
    xm4 g4 csd x2 vss
    xmps pd pd vdd vdd  xmpc pd dcg vdd vdd  xmpsh pd nt vdd vdd  xmpa pd dcas vdd vdd
    xmpcs pd ncs vdd vdd  xmfc dcg vss ncg ncg  xmfa dcas vss ncas ncas
}

# The ring taps and the resistor ends sit at fixed places, so their risers
# are drawn first and the transistors' risers find free x around them.
foreach {inst gate drain source ring} $transistors {
    riser $ring {*}[ring_tap $inst]
}
# RESISTOR TERMINALS
# {instance top bottom}
foreach {inst upper_net lower_net} {
    xrdummy1 vss vss  xrdummy2 vss vss
    xrcg vdd outp  xrc csd outn  xrcs vdd csd  xra sref vss
    xrb1 vb_cg cgg  xrb2 vb_cs g2  xrg vb_cas g4  xrs3 s3 vss
    xra1 sn1 vss  xrtd st vss  xrsh nt xr  xrupc vdd ncg  xrfcg ncg vb_cg  xrft nt vb_tail
    xry yr vss  xrupa vdd ncas  xrfcas ncas vb_cas  xrls ncs vb_cs  xrsk ssk vss
} {
    foreach {xt yt xb yb} [res_taps $inst] break
    riser $upper_net $xt $yt
    riser $lower_net $xb $yb
}

# rsil chain from sy to vss: the segments are joined on Metal3, top to top
# and bottom to bottom in turn, so the last one ends at its top.
set taps {}
foreach inst $rsil_segments { lappend taps [res_taps $inst] }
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
riser vss $xt $yt

# Wide amplifier devices take their risers at the ends that face their
# neighbours {drain source gate}.
array set sides {
    xm2b {right left right}  xm4 {right left left}  xm1 {left right left}
    xm3a {right left middle}  xm3b {left left middle}
}
foreach {inst gate drain source ring} $transistors {
    if {[info exists sides($inst)]} {
        mos_risers $inst $gate $drain $source $sides($inst)
    } else {
        mos_risers $inst $gate $drain $source
    }
}

# CAPACITOR PLATES
# {instance top bottom}
set plates {
    xcft1 vb_tail vss_caps xcft2 vb_tail vss_caps xcft3 vb_tail vss_caps xcft4 vb_tail vss_caps
    xcfcg1 vb_cg vss_caps xcfcg2 vb_cg vss_caps xcfcg3 vb_cg vss_caps xcfcg4 vb_cg vss_caps
    xcfcas vb_cas vss_caps xcfb csd cgg
    xcin1 rfin g2 xcin2 rfin g2 xcin3 rfin g2 xcin4 rfin g2
    xcbyp1 vb_cas vss_caps xcbyp2 vb_cas vss_caps xcbyp3 vb_cas vss_caps xcbyp4 vb_cas vss_caps
}
foreach {inst upper_net lower_net} $plates {
    cap_taps $inst $upper_net $lower_net 2.0
}

# capacitors' vss to vss, left of every riser
set x_join [expr {[tcl::mathfunc::min {*}$::track_span(vss) {*}$::track_span(vss_caps)] - 2.0}]
while {[blocked vss $x_join $::track(vss_caps)] ne ""} { set x_join [expr {$x_join - 0.5}] }
riser vss $x_join $::track(vss_caps)
lappend ::track_span(vss_caps) $x_join

draw_tracks

# PORTS
# cgg and csd are labelled too, so that the extracted netlist keeps their names.
foreach net {vdd vss rfin outp outn ibias cgg csd} {
    pinlabel $net m3 [expr {[lindex [lsort -real $::track_span($net)] 0] - 0.7}] $::track($net) \
        [expr {$net ni {cgg csd}}]
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/cowbalo_lna_magic.gds
quit -noprompt
