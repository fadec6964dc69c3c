# gm_unit.tcl: layout generator of the transconductor units

set status [catch {
    if {![info exists ROLE] || $ROLE ni {fast matched}} {
        error "ROLE must be fast or matched: run layout/gm_unit_fast.tcl or layout/gm_unit_matched.tcl"
    }
    set CELL gm_unit_$ROLE
    source [file join [file dirname [file normalize [info script]]] lib.tcl]
    set ROOT [file dirname $::LIBDIR]
    if {[info exists ::env(KAVSIZE_GDS_DIR)] && $::env(KAVSIZE_GDS_DIR) ne ""} {
        set gdsdir [file normalize $::env(KAVSIZE_GDS_DIR)]
    } else {
        set gdsdir [file join $ROOT build gds]
    }
    set out [file join $gdsdir $CELL.gds]
    file delete -force $out

    # ------------------------------------------------------------ sizes (um)
    set m1w [kvum m1_w]; set m1l [kvum m1_l]; set nf [kvint m1_nf]
    set m2w [kvum m2_w]; set m2l [kvum m2_l]
    set m3w [kvum m3_w]; set m3l [kvum m3_l]
    set m5w [kvum m5_w]; set m5l [kvum m5_l]
    set m6w [kvum m6_w]; set m6l [kvum m6_l]
    set m8w [kvum m8_w]; set m8l [kvum m8_l]
    set m10w [kvum m10_w]; set m10l [kvum m10_l]
    set ccw [kvum cc_w]; set ccl [kvum cc_l]
    if {$ROLE eq "matched"} {
        set mstw [kvum mst_w]
        set ms3w [finger_width ms3_w ms3_nf]; set ms3l [kvum ms3_l]; set ms3nf [kvint ms3_nf]
        set mcw [kvum mc_w]; set mcl [kvum mc_l]
        set mrw [kvum mr_w]; set mrl [kvum mr_l]
        set mlw [kvum ms10_w]; set mll [kvum ms10_l]
        # the ABBA row of MS3/MS4 is common-centroid only in whole groups of four
        if {$ms3nf % 2} { error "ms3_nf = $ms3nf: the MS3/MS4 row needs an even finger count (ABBA groups)" }
    }
    puts "$CELL: sizes from $::KV_PATH"

    # ------------------------------------------------------------ slow path (matched unit)
    # One half's slow path, drawn outward (to lower local x) from xright, the outer edge of the
    # regulator's nwell. MC4 and ML4 come first and RX after them, which keeps the fold node fd
    # and X short. The MS3/MS4 row, whose nodes carry far more device capacitance, is outermost.
    # Returns the outer edge (local x) of what it drew.
    proc slow_path {s xright} {
        global GAP m5l mstw ms3w ms3l ms3nf mcw mcl mrw mrl mlw mll
        set NWGAP 2.0

        # MC4 and MC3, each in its own nwell, tied to its own source by an ntap column
        set xr [sub $xright $NWGAP]
        set Lc [add $mcl 0.68]
        foreach {src drn} [list dd$s fd$s ds$s ml$s] {
            set x [sub $xr [add 0.62 0.53 $mcw]]
            set m [mosV p $x [expr {-$Lc}] $mcw $mcl r vss $drn]
            set c0 [sub $x 1.2]
            tapstrip n $c0 [expr {-$Lc}] [add $c0 0.6] 0
            rect m1 [add $c0 0.07] [dict get $m sy] [dict get $m sx1] [add [dict get $m sy] 0.26]
            pin $src [add $c0 0.3] [add [expr {-$Lc}] 0.3]
            set xnw [sub $c0 0.62]
            rect nwell $xnw [sub [expr {-$Lc}] 0.62] $xr 0.62
            set xr [sub $xnw $NWGAP]
        }

        # ML4 and ML3 over a ptap strip, their sources strapped down to it
        set nxmax [sub $xnw 0.9]
        set xr [sub $nxmax 0.6]
        set ml {}
        foreach dnet [list fd$s ml$s] {
            set d [mosH n [sub $xr [mosHlen $mll]] [expr {-$mlw}] $mlw $mll vss ml$s $dnet]
            lappend ml [lindex $d 0]
            set xr [sub [lindex $d 0] $GAP]
        }
        set ypt [g [expr {-$mlw - 1.0}]]
        tapstrip p [sub [lindex $ml end] 0.6] [sub $ypt 0.6] $nxmax $ypt
        foreach x $ml { rect m1 [add $x 0.02] [sub $ypt 0.3] [add $x 0.28] [add [expr {-$mlw}] 0.3] }

        # RX and RV over their own ptap strip 1 um below, tied to vss between them. With the
        # strip further down, Magic drew the ThickGateOx round the 0.3 um diffusion 0.84 um
        # wide (TGO.f); 1 um below, the two bridge.
        set ends {}
        foreach {snet dnet} [list xl$s x$s vl$s vtune] {
            set d [mosH n [sub $xr [mosHlen $mrl]] [expr {-$mrw}] $mrw $mrl $snet vdd $dnet]
            lappend ends {*}$d
            set xr [sub [lindex $d 0] $GAP]
        }
        set nxmin [sub [lindex $ends 2] 0.6]
        set yrt [g [expr {-$mrw - 1.0}]]
        tapstrip p $nxmin [sub $yrt 0.6] [add [lindex $ends 1] 0.6] $yrt
        pin vss [expr {([lindex $ends 0] + [lindex $ends 3]) / 2.0}] [sub $yrt 0.3]

        # MST and the MS3/MS4 row (ABBA...) in an nwell on vdd. An ntap column follows every
        # second finger, so that every finger has one column and one finger beside it and
        # MS3 and MS4 see the same surroundings.
        set xnw [sub $nxmin 0.9]
        set xr [sub $xnw 1.2]
        set d [mosH p [sub $xr [mosHlen $m5l]] [expr {-$mstw}] $mstw $m5l vdd vbp ts$s]
        set pxmax [lindex $d 1]
        set cols [list [sub [lindex $d 0] 1.2]]
        set xr [sub [lindex $cols end] 0.6]
        for {set k 0} {$k < 2 * $ms3nf} {incr k} {
            if {$k % 4 == 0 || $k % 4 == 3} { set gnet xl$s; set dnet ds$s } else { set gnet vl$s; set dnet dd$s }
            set d [mosH p [sub $xr [mosHlen $ms3l]] [expr {-$ms3w}] $ms3w $ms3l ts$s $gnet $dnet]
            if {$k % 2} {
                lappend cols [sub [lindex $d 0] 1.2]
                set xr [sub [lindex $cols end] 0.6]
            } else {
                set xr [sub [lindex $d 0] $GAP]
            }
        }
        set ynt [g [expr {-max($mstw, $ms3w) - 1.0}]]
        set xlast [lindex $cols end]
        tapstrip n $xlast [sub $ynt 0.6] $pxmax $ynt
        foreach xc $cols {
            tapstrip n $xc [sub $ynt 0.6] [add $xc 0.6] 0
            pin vdd [add $xc 0.3] [sub $ynt 0.3]
        }
        rect nwell [sub $xlast 0.62] [sub $ynt 1.22] $xnw 0.62
        return [sub $xlast 0.62]
    }

    drc off
    snap internal
    cellname create ${CELL}_draw
    load ${CELL}_draw
    set GAP 1.2

    # ------------------------------------------------------------ M1 row (common centroid)
    # fingers: MD1, 2*nf of ABBA..., MD2; channel along y, all diffusions end at y = 0
    set seq [list D]
    for {set k 0} {$k < 2 * $nf} {incr k} { lappend seq [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}] }
    lappend seq D
    set N [llength $seq]
    set L1 [add $m1l 0.68]
    set yf0 [g [expr {-$L1}]]
    set W [expr {$N * $m1w + ($N - 1) * $GAP}]
    set x0 [g [expr {-$W / 2.0}]]
    set fingers {}
    for {set i 0} {$i < $N} {incr i} {
        set x [g [expr {$x0 + $i * ($m1w + $GAP)}]]
        set side [expr {$i < $N / 2 ? "l" : "r"}]
        switch -- [lindex $seq $i] {
            A { set f [mosV n $x $yf0 $m1w $m1l $side inp xp] }
            B { set f [mosV n $x $yf0 $m1w $m1l $side inn xn] }
            D { set f [mosV n $x $yf0 $m1w $m1l $side vss vss 0] }
        }
        dict set f side $side
        dict set f type [lindex $seq $i]
        lappend fingers $f
    }
    # ring: inner edge 1 um from the outer gate contacts and below the sources and the
    # regulators' nmos (their ptap strips must end on the ring's sides)
    set xin [g [expr {$x0 - 0.53 - 1.0}]]
    set yrb [g [expr {min($yf0, -$m2w, -$m8w, -($m6l + 0.68)) - 1.0}]]
    set yring_m1 [g [expr {$yrb - 0.3}]]
    foreach f $fingers {
        # sources down to the ring's bottom side
        rect m1 [dict get $f sx0] $yring_m1 [dict get $f sx1] [add [dict get $f sy] 0.26]
        if {[dict get $f type] eq "D"} {
            # dummy: drain to its gate column, gate column to the ring's side
            if {[dict get $f side] eq "l"} {
                rect m1 [dict get $f gx0] [dict get $f dy0] [add [dict get $f sx0] 0.5] [dict get $f dy1]
                rect m1 [dict get $f gx0] [sub [dict get $f gy1] 0.3] [dict get $f gx1] [dict get $f dy1]
                set ym [expr {([dict get $f gy0] + [dict get $f gy1]) / 2.0}]
                rect m1 [sub $xin 0.3] [sub $ym 0.25] [dict get $f gx1] [add $ym 0.25]
            } else {
                rect m1 [sub [dict get $f sx1] 0.5] [dict get $f dy0] [dict get $f gx1] [dict get $f dy1]
                rect m1 [dict get $f gx0] [sub [dict get $f gy1] 0.3] [dict get $f gx1] [dict get $f dy1]
                set ym [expr {([dict get $f gy0] + [dict get $f gy1]) / 2.0}]
                rect m1 [dict get $f gx0] [sub $ym 0.25] [add [expr {-$xin}] 0.3] [add $ym 0.25]
            }
        }
    }

    # ------------------------------------------------------------ regulator halves
    # drawn once for p (left, ::MX = 1) and once mirrored for n (right, ::MX = -1)
    set xro [sub $xin 0.6]
    set half {}
    foreach s {p n} mx {1 -1} {
        set ::MX $mx
        set xr [sub $xro 1.5]
        set nbot {}; set pbot {}
        # from the ring outward: M2, M8, M9, M6, M7 (nmos, over a ptap strip), then in one nwell
        # M3, M4, M5, M11, M10 (pmos, over an ntap strip) and the vdd column of that strip.
        # H fingers (channel along x) have diffusion tops at y = 0; V fingers end at y = 0.
        set d [mosH n [sub $xr [mosHlen $m2l]] [expr {-$m2w}] $m2w $m2l x$s g$s out$s]
        lappend nbot [expr {-$m2w}]; set nxmax [lindex $d 1]; set xr [sub [lindex $d 0] $GAP]
        set d [mosH n [sub $xr [mosHlen $m8l]] [expr {-$m8w}] $m8w $m8l fo$s vbcas g$s]
        lappend nbot [expr {-$m8w}]; set xr [sub [lindex $d 0] $GAP]
        set d [mosH n [sub $xr [mosHlen $m8l]] [expr {-$m8w}] $m8w $m8l fd$s vbcas m$s]
        lappend nbot [expr {-$m8w}]; set xr [sub [lindex $d 0] $GAP]
        set L6 [add $m6l 0.68]
        set m6 [mosV n [sub $xr [add $m6w 0.53]] [expr {-$L6}] $m6w $m6l r vbn fo$s]
        set xr [sub [dict get $m6 xmin] $GAP]
        set m7 [mosV n [sub $xr [add $m6w 0.53]] [expr {-$L6}] $m6w $m6l r vbn fd$s]
        lappend nbot [expr {-$L6}]
        set nxmin [dict get $m7 xmin]
        set xr [sub $nxmin 2.5]
        # ptap strip under the nmos, into the ring's side
        set ypt [g [expr {[tcl::mathfunc::min {*}$nbot] - 1.0}]]
        # a strip less than its width above the ring's bottom side is drawn level with it:
        # a small step between the two makes Magic drop the contacts of both (LU.d1)
        if {$ypt < $yrb + 0.6} { set ypt $yrb }
        if {$ypt - 0.6 < $yrb - 0.6} { error "ptap strip of half $s lies below the ring" }
        tapstrip p [sub $nxmin 0.6] [sub $ypt 0.6] $xin $ypt
        set yptc [sub $ypt 0.3]
        foreach m [list $m6 $m7] { rect m1 [dict get $m sx0] $yptc [dict get $m sx1] [add [dict get $m sy] 0.26] }
        # pmos group in one nwell
        set d [mosH p [sub $xr [mosHlen $m3l]] [expr {-$m3w}] $m3w $m3l t$s x$s fo$s]
        # ntap column between M3 and M4 (LU.a: P+Activ within 20 um of an nwell tie, m3_w tall)
        lappend pbot [expr {-$m3w}]; set pxmax [lindex $d 1]; set xtc [sub [lindex $d 0] 0.6]
        set xr [sub $xtc [add 0.6 $GAP]]
        set d [mosH p [sub $xr [mosHlen $m3l]] [expr {-$m3w}] $m3w $m3l t$s vtune fd$s]
        lappend pbot [expr {-$m3w}]; set xr [sub [lindex $d 0] $GAP]
        set pv {}
        foreach {pw pl gnet dnet} [list $m5w $m5l vbp t$s $m10w $m10l m$s g$s $m10w $m10l m$s m$s] {
            set Lp [add $pl 0.68]
            set m [mosV p [sub $xr [add $pw 0.53]] [expr {-$Lp}] $pw $pl r $gnet $dnet]
            lappend pv $m; lappend pbot [expr {-$Lp}]
            set xr [sub [dict get $m xmin] $GAP]
        }
        # ntap strip under the pmos, and a vdd column up to the channel at the outer end
        set ynt [g [expr {[tcl::mathfunc::min {*}$pbot] - 1.0}]]
        set xcol [sub $xr -0.2]
        tapstrip n [sub $xcol 0.5] [sub $ynt 0.6] $pxmax $ynt
        tapstrip n [sub $xtc 0.6] [sub $ynt 0.6] $xtc 0
        tapstrip n [sub $xcol 0.5] [sub $ynt 0.6] [add $xcol 0.1] 0
        set yntc [sub $ynt 0.3]
        foreach m $pv { rect m1 [dict get $m sx0] $yntc [dict get $m sx1] [add [dict get $m sy] 0.26] }
        pin vdd $xcol $yntc
        rect nwell [sub $xcol 1.12] [sub $ynt 1.22] [add $pxmax 0.62] 0.62
        set xouter [sub $xcol 1.12]
        if {$ROLE eq "matched"} { set xouter [slow_path $s $xouter] }
        # cap over the nmos: bottom-plate stack lands on the ptap strip
        set W5 [add $ccw 1.2]; set H5 [add $ccl 1.2]
        set cxl [g [expr {($nxmin + $nxmax) / 2.0 - $W5 / 2.0}]]
        set cyl [g [expr {$yptc - 0.3}]]
        set sx [lsort -real [list [expr {$mx * ($nxmin - 0.6)}] [expr {$mx * $xin}]]]
        dict set half $s [dict create mx $mx cxl $cxl cyl $cyl W5 $W5 H5 $H5 xouter $xouter strip $sx]
    }
    set ::MX 1

    # ------------------------------------------------------------ channel
    # vss of the slow paths joins the guard ring where its track crosses the ring's sides
    if {$ROLE eq "matched"} {
        pin vss [sub $xin 0.3] 0.5
        pin vss [add [expr {-$xin}] 0.3] 0.5
    }
    set yc0 1.15
    set yct [route_channel $yc0]
    set ytop [g [expr {$yct + 0.6}]]
    # guard ring: bottom, sides (they cross the channel under its Metal2), top
    set xri [expr {-$xin}]
    tapstrip p [sub $xin 0.6] [sub $yrb 0.6] [add $xri 0.6] $yrb
    tapstrip p [sub $xin 0.6] [sub $yrb 0.6] $xin [add $ytop 0.6]
    tapstrip p $xri [sub $yrb 0.6] [add $xri 0.6] [add $ytop 0.6]
    tapstrip p [sub $xin 0.6] $ytop [add $xri 0.6] [add $ytop 0.6]

    # ------------------------------------------------------------ caps
    set cpar [dict merge [sg13g2::cap_cmim_defaults] [list w $ccw l $ccl doports 0]]
    set ccell [magic::gencell_makecell sg13g2::cap_cmim {*}$cpar]
    load ${CELL}_draw
    foreach s {p n} {
        set h [dict get $half $s]
        set mx [dict get $h mx]; set W5 [dict get $h W5]; set H5 [dict get $h H5]
        set cyl [dict get $h cyl]
        set gx0 [g [expr {$mx > 0 ? [dict get $h cxl] : -([dict get $h cxl] + $W5)}]]
        set gx1 [add $gx0 $W5]
        box values ${gx0}um ${cyl}um ${gx0}um ${cyl}um
        set inst [getcell $ccell]
        identify CC$s
        lassign [box values] bx0 by0 bx1 by1
        if {abs($bx0 - $gx0) > 0.01 || abs($by1 - $by0 - $H5) > 0.01} { error "cap CC$s placed at [box values], wanted $gx0 $cyl" }
        # bottom plate (vss): stack from the ptap strip up to Metal5, in the plate's margin
        set vx [expr {$mx > 0 ? $gx0 + 0.3 : $gx1 - 0.3}]
        lassign [dict get $h strip] sx0 sx1
        if {$vx < $sx0 + 0.3 || $vx > $sx1 - 0.3} { error "CC$s bottom-plate stack at x $vx misses the ptap strip $sx0..$sx1" }
        viastack $vx [add $cyl 0.3] 1 5
        # top plate (g$s): TopMetal1 strip up to the channel, TopVia1, stack down to the track
        lassign [track g$s] ty tlo thi
        set best ""; set bestd -1
        for {set x [add $gx0 1.7]} {$x <= $gx1 - 1.7 + 1e-6} {set x [add $x 0.05]} {
            if {$x < $tlo + 0.4 || $x > $thi - 0.4} continue
            set dmin 1e9
            foreach px [pin_xs g$s] { set dd [expr {abs($px - $x)}]; if {$dd < $dmin} {set dmin $dd} }
            if {$dmin > $bestd} { set bestd $dmin; set best $x }
        }
        if {$best eq "" || $bestd < 0.5} { error "no place for the top-plate via of CC$s on track g$s" }
        set xs [g $best]
        set ::MX 1
        rect m6 [sub $xs 0.82] [sub [add $cyl $H5] 2.0] [add $xs 0.82] [add $ty 0.75]
        rect via5 [sub $xs 0.31] [sub $ty 0.31] [add $xs 0.31] [add $ty 0.31]
        viastack $xs $ty 2 5
        dict set half $s xs $xs
    }

    # ------------------------------------------------------------ flatten, label, write
    select clear
    flatten $CELL
    load $CELL
    cellname delete ${CELL}_draw
    set idx 1
    foreach net {inp inn outp outn vtune vbp vbn vbcas vdd} {
        lassign [track $net] ty lo hi
        netlabel $net metal2 [expr {($lo + $hi) / 2.0}] $ty $idx
        incr idx
    }
    netlabel vss metal1 0 $yring_m1 $idx
    foreach net {xp xn} {
        lassign [track $net] ty lo hi
        netlabel $net metal2 [expr {($lo + $hi) / 2.0}] $ty
    }
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    puts [format "$CELL: cell %.2f x %.2f um, %d tracks" [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] [llength [lsort -unique [lmap t [dict values $::TRACKS] {lindex $t 3}]]]]
    file mkdir $gdsdir
    gds write $out
    if {![file exists $out] || [file size $out] < 2000} { error "$out not written or empty" }

    # check the drawn layers in the GDS (unflattened generated cells once came out empty)
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        file delete -force $out
        error "PYTHON_EXE is not set: the GDS layer check needs a Python with the klayout module ($out removed)"
    }
    if {![file isfile $::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
        file delete -force $out
        error "PYTHON_EXE = $::env(PYTHON_EXE) is not an executable file: the GDS layer check cannot run ($out removed)"
    }
    set check {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
c = ly.cell(sys.argv[2])
if c is None: sys.exit("no cell " + sys.argv[2])
n = {}
for li in ly.layer_indexes():
    i = ly.get_info(li); k = c.begin_shapes_rec(li); cnt = 0
    while not k.at_end(): cnt += 1; k.next()
    if cnt: n[(i.layer, i.datatype)] = cnt
need = [(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (31, 0), (36, 0), (67, 0), (125, 0), (126, 0)]
miss = [l for l in need if l not in n]
print("gds shapes:", " ".join("%d/%d:%d" % (a, b, v) for (a, b), v in sorted(n.items())))
if miss: sys.exit("layers missing in GDS: %s" % miss)
}
    if {[catch {exec $::env(PYTHON_EXE) -c $check $out $CELL} msg]} {
        file delete -force $out
        error "GDS check: $msg ($out removed)"
    }
    puts $msg
    puts "$CELL: wrote $out"
} err]
if {$status} {
    set who [expr {[info exists CELL] ? $CELL : "gm_unit"}]
    puts stderr "$who: ERROR: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
