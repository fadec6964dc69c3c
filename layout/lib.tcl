# lib.tcl: helpers of the kavsize Magic layout generators (IHP SG13G2).
# Sourced by layout/<cell>.tcl inside Magic (ihp-sg13g2.magicrc).
#   kv NAME           value of a .param of sizing/lpf_bridge.param (or $KAVSIZE_PARAM), SI units
#   kvum NAME         the same in um, on the 5 nm grid
#   finger_width TOTAL COUNT   W of one finger (um, 5 nm grid), as xschem's finger_width
#   rect LAYER x0 y0 x1 y1   paint a box (um), through the mirror ::MX (x -> ::MX * x)
#   mosH / mosV       one single-finger hv MOS, own drawing; terminals become channel pins
#   tapstrip          substrate or well tie strip (diffusion, contact column, Metal1)
#   pin NET x y       Metal1 stub from (x, y) up to the net's Metal2 track in the channel
#   route_channel y0  left-edge track assignment and drawing of stubs, Via1, Metal2 tracks
# Units: um. Grid: 0.005 um.

set ::LIBDIR [file dirname [file normalize [info script]]]
set ::MX 1
set ::PINS {}
set ::TRACK_W 0.30
set ::TRACK_PITCH 0.66
set ::STUB_W 0.26

# ---------------------------------------------------------------- parameters

proc kv_file {} {
    if {[info exists ::env(KAVSIZE_PARAM)] && $::env(KAVSIZE_PARAM) ne ""} {
        return $::env(KAVSIZE_PARAM)
    }
    return [file join [file dirname $::LIBDIR] sizing lpf_bridge.param]
}

proc kv_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> num suf]} {
        error "not a SPICE number: '$text'"
    }
    set v [expr {double($num)}]
    if {$suf ne ""} { set v [expr {$v * [dict get $scale [string tolower $suf]]}] }
    return $v
}

proc kv_load {} {
    set path [kv_file]
    if {[catch {open $path r} fh]} { error "kv: cannot read $path: $fh" }
    set text [read $fh]
    close $fh
    set ::KV [dict create]
    set n 0
    foreach line [split $text "\n"] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {![regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $t -> name value]} {
            error "kv: $path:$n: unparsed line: $line"
        }
        if {[catch {kv_number $value} v]} { error "kv: $path:$n: $v" }
        set name [string tolower $name]
        if {[dict exists $::KV $name]} { error "kv: $path:$n: $name given twice" }
        dict set ::KV $name $v
    }
    set ::KV_PATH $path
}

proc kv {name} {
    if {![info exists ::KV]} kv_load
    set key [string tolower $name]
    if {![dict exists $::KV $key]} { error "kv: unknown parameter '$name' in $::KV_PATH" }
    return [dict get $::KV $key]
}

proc kvum {name} { return [g [expr {[kv $name] * 1e6}]] }

proc kvint {name} {
    set v [kv $name]
    if {$v != round($v) || $v < 1} { error "kv: $name = $v is not a positive whole number" }
    return [expr {int(round($v))}]
}

# W of one finger in um: parameter total over parameter count, on the 5 nm grid. Rounded as
# finger_width of xschem/xschemrc, so that the drawn finger equals the netlist's.
proc finger_width {total count} {
    set n [kvint $count]
    set um [expr {round([kv $total] * 1e6 / $n * 200.0) / 200.0}]
    if {$um <= 0} { error "finger_width: $total / $count rounds to zero" }
    return [g $um]
}

# ---------------------------------------------------------------- geometry

# snap to the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc add {args} { set s 0.0; foreach a $args { set s [expr {$s + $a}] }; return $s }
proc sub {a b} { return [expr {$a - $b}] }

proc rect {layer x0 y0 x1 y1} {
    set a [g [expr {$::MX * $x0}]]
    set b [g [expr {$::MX * $x1}]]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$y0 > $y1} { lassign [list $y0 $y1] y1 y0 }
    set y0 [g $y0]; set y1 [g $y1]
    if {$a == $b || $y0 == $y1} { error "rect: empty $layer box $x0 $y0 $x1 $y1" }
    box values ${a}um ${y0}um ${b}um ${y1}um
    paint $layer
}

proc mostypes {kind} {
    switch -- $kind {
        n { return {hvndiff hvndc} }
        p { return {hvpdiff hvpdc} }
        default { error "mostypes: kind n or p, not $kind" }
    }
}

# pin: a Metal1 stub of the router starts at (x, y) (local x, mirrored here)
proc pin {net x y} {
    lappend ::PINS [list $net [g [expr {$::MX * $x}]] [g $y]]
}

# Checks of a finger's size against what this drawing supports (hv kit minima, contact rows).
proc moscheck {kind w l} {
    set lmin [expr {$kind eq "n" ? 0.45 : 0.40}]
    if {$l < $lmin - 1e-9} { error "mos: l = $l um is below the hv minimum $lmin um" }
    if {$w < 0.30 - 1e-9} { error "mos: w = $w um: this drawing needs w >= 0.30 um (contact row)" }
}

# One finger, channel along x. (x, y) = lower left of the diffusion. Source left, drain right
# (in local x), poly contact above the diffusion. All three terminals leave upward as pins.
# Short gates (l < 0.56) get one contact and longer source/drain ends, to keep the stubs apart.
# Returns {xmin xmax} (local) of what it drew.
proc mosHend {l} { return [g [expr {max(0.34, 0.60 - $l / 2.0)}]] }
proc mosHlen {l} { set e [mosHend $l]; return [g [add $l $e $e]] }
proc mosH {kind x y w l s gnet d} {
    moscheck $kind $w $l
    lassign [mostypes $kind] diff dc
    set e [mosHend $l]
    set L [mosHlen $l]
    set gc [add $x $e [expr {$l / 2.0}]]
    rect $diff $x $y [add $x $L] [add $y $w]
    rect poly [add $x $e] [sub $y 0.18] [add $x $e $l] [add $y $w 0.53]
    rect $dc [add $x 0.07] [add $y 0.07] [add $x 0.23] [add $y $w -0.07]
    rect $dc [add $x $L -0.23] [add $y 0.07] [add $x $L -0.07] [add $y $w -0.07]
    if {$l >= 0.56} {
        rect pc [add $x $e 0.20] [add $y $w 0.30] [add $x $e $l -0.20] [add $y $w 0.46]
        rect m1 [add $x $e 0.15] [add $y $w 0.25] [add $x $e $l -0.15] [add $y $w 0.51]
    } else {
        rect pc [sub $gc 0.08] [add $y $w 0.30] [add $gc 0.08] [add $y $w 0.46]
        rect m1 [sub $gc 0.08] [add $y $w 0.25] [add $gc 0.08] [add $y $w 0.51]
    }
    pin $s [add $x 0.15] [add $y 0.02]
    pin $d [add $x $L -0.15] [add $y 0.02]
    pin $gnet $gc [add $y $w 0.25]
    return [list $x [add $x $L]]
}

# One finger, channel along y. (x, y) = lower left of the diffusion. Source at the bottom
# (not a pin: returned for a strap), drain at the top (pin), poly contact column on side
# gside (r or l, local). Returns dict: xmin xmax (local extent), sx0 sx1 sy (source Metal1).
proc mosV {kind x y w l gside gnet d {pins 1}} {
    moscheck $kind $w $l
    lassign [mostypes $kind] diff dc
    set L [expr {$l + 0.68}]
    set gy0 [add $y 0.34]
    set gy1 [add $y 0.34 $l]
    rect $diff $x $y [add $x $w] [add $y $L]
    if {$gside eq "r"} {
        rect poly [sub $x 0.18] $gy0 [add $x $w 0.53] $gy1
        set cx0 [add $x $w 0.30]
        set xmin $x; set xmax [add $x $w 0.53]
    } else {
        rect poly [sub $x 0.53] $gy0 [add $x $w 0.18] $gy1
        set cx0 [sub $x 0.46]
        set xmin [sub $x 0.53]; set xmax [add $x $w]
    }
    if {$l >= 0.56} {
        set py0 [add $gy0 0.20]; set py1 [sub $gy1 0.20]
    } else {
        set py0 [g [expr {($gy0 + $gy1) / 2.0 - 0.08}]]; set py1 [add $py0 0.16]
    }
    rect pc $cx0 $py0 [add $cx0 0.16] $py1
    rect m1 [sub $cx0 0.05] [sub $py0 0.05] [add $cx0 0.21] [add $py1 0.05]
    # source (bottom) and drain (top) contact rows
    rect $dc [add $x 0.07] [add $y 0.07] [add $x $w -0.07] [add $y 0.23]
    rect m1 [add $x 0.02] [add $y 0.02] [add $x $w -0.02] [add $y 0.28]
    rect $dc [add $x 0.07] [add $y $L -0.23] [add $x $w -0.07] [add $y $L -0.07]
    rect m1 [add $x 0.02] [add $y $L -0.28] [add $x $w -0.02] [add $y $L -0.02]
    if {$pins} {
        pin $d [add $x [expr {$w / 2.0}]] [add $y $L -0.28]
        pin $gnet [add $cx0 0.08] [sub $py1 0.25]
    }
    return [dict create xmin $xmin xmax $xmax sx0 [add $x 0.02] sx1 [add $x $w -0.02] sy [add $y 0.02] \
                gx0 [sub $cx0 0.05] gx1 [add $cx0 0.21] gy0 [sub $py0 0.05] gy1 [add $py1 0.05] \
                dy0 [add $y $L -0.28] dy1 [add $y $L -0.02]]
}

# Tie strip: box of tie diffusion with a contact column along it and Metal1 over it.
# kind: p (substrate tie, hvpsd/hvpsc) or n (well tie, hvnsd/hvnsc). 0.6 um wide at least.
proc tapstrip {kind x0 y0 x1 y1} {
    switch -- $kind {
        p { set diff hvpsd; set cc hvpsc }
        n { set diff hvnsd; set cc hvnsc }
        default { error "tapstrip: kind p or n" }
    }
    rect $diff $x0 $y0 $x1 $y1
    if {abs($x1 - $x0) >= abs($y1 - $y0)} {
        set cy [expr {($y0 + $y1) / 2.0}]
        rect $cc [add $x0 0.22] [sub $cy 0.08] [sub $x1 0.22] [add $cy 0.08]
        rect m1 [add $x0 0.07] [sub $cy 0.23] [sub $x1 0.07] [add $cy 0.23]
    } else {
        set cx [expr {($x0 + $x1) / 2.0}]
        rect $cc [sub $cx 0.08] [add $y0 0.22] [add $cx 0.08] [sub $y1 0.22]
        rect m1 [sub $cx 0.23] [add $y0 0.07] [add $cx 0.23] [sub $y1 0.07]
    }
}

# Via stack from Metal(from) to Metal(to) centred on (x, y) (global x: no mirror),
# 0.2 um cuts, 0.4 um landing pads on the metals in between.
proc viastack {x y from to} {
    set save $::MX; set ::MX 1
    set h 0.10; set p 0.20
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [sub $x $h] [sub $y $h] [add $x $h] [add $y $h]
        if {$m > $from} { rect m$m [sub $x $p] [sub $y $p] [add $x $p] [add $y $p] }
    }
    if {$to > $from + 1 || $to == 5} { rect m$to [sub $x $p] [sub $y $p] [add $x $p] [add $y $p] }
    set ::MX $save
}

# ---------------------------------------------------------------- channel router
# All pins lie below the channel and every stub goes straight up on Metal1, so the
# channel has no vertical constraint: left-edge packing of one Metal2 track per net.
proc route_channel {y0 {minsep 0.44}} {
    set nets [dict create]
    foreach p $::PINS {
        lassign $p net x y
        dict lappend nets $net [list $x $y]
    }
    # stub clearance
    set xs [lsort -real -index 1 $::PINS]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        if {[lindex $b 1] - [lindex $a 1] < $minsep - 1e-6} {
            error "route_channel: stubs too close: $a and $b"
        }
    }
    set spans {}
    dict for {net pts} $nets {
        set lo 1e9; set hi -1e9
        foreach pt $pts { set x [lindex $pt 0]; if {$x < $lo} {set lo $x}; if {$x > $hi} {set hi $x} }
        set lo [expr {$lo - 0.25}]; set hi [expr {$hi + 0.25}]
        if {$hi - $lo < 1.2} { set c [expr {($lo + $hi) / 2.0}]; set lo [expr {$c - 0.6}]; set hi [expr {$c + 0.6}] }
        lappend spans [list $net $lo $hi]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set ::TRACKS [dict create]
    foreach s $spans {
        lassign $s net lo hi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.45 > $lo} { incr k }
        if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
        set ty [g [expr {$y0 + $::TRACK_W / 2.0 + $k * $::TRACK_PITCH}]]
        dict set ::TRACKS $net [list $ty [g $lo] [g $hi] $k]
    }
    set save $::MX; set ::MX 1
    set hw [expr {$::TRACK_W / 2.0}]
    set sw [expr {$::STUB_W / 2.0}]
    dict for {net t} $::TRACKS {
        lassign $t ty lo hi
        rect m2 $lo [sub $ty $hw] $hi [add $ty $hw]
        foreach pt [dict get $nets $net] {
            lassign $pt x y
            rect m1 [sub $x $sw] $y [add $x $sw] [add $ty 0.15]
            rect via1 [sub $x 0.10] [sub $ty 0.10] [add $x 0.10] [add $ty 0.10]
        }
    }
    set ::MX $save
    return [g [expr {$y0 + [llength $ends] * $::TRACK_PITCH - ($::TRACK_PITCH - $::TRACK_W)}]]
}

# the track of a net: {y xlo xhi index}
proc track {net} { return [dict get $::TRACKS $net] }

# x positions of the stubs of a net
proc pin_xs {net} {
    set r {}
    foreach p $::PINS { if {[lindex $p 0] eq $net} { lappend r [lindex $p 1] } }
    return $r
}

# label a net on a metal at (x, y) (global), as a port with index idx (or a plain label if idx < 0)
proc netlabel {name layer x y {idx -1}} {
    set a [g [expr {$x - 0.05}]]; set b [g [expr {$x + 0.05}]]
    set c [g [expr {$y - 0.05}]]; set d [g [expr {$y + 0.05}]]
    box values ${a}um ${c}um ${b}um ${d}um
    label $name c $layer
    if {$idx >= 0} {
        select clear
        select area label
        port make $idx
        select clear
    }
}
