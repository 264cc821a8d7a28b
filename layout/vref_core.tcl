# device cells from the kit's generators
set fet {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
set nunit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 30 l 30 topc 1 botc 0 {*}$fet]
set mirror [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 20 topc 0 botc 1 {*}$fet]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 2 topc 1 botc 0 {*}$fet]
set runit [magic::gencell_makecell sg13g2::rppd w 2 l 38.3 guard 0 bar 0 vias 0]
set nbias [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 2 topc 1 botc 0 {*}$fet]

# bias diode MPB and the unit copy MPU: their sizes may still change, so everything about them
# follows these numbers; both have a unit's length, so their ends line up
set mpb_w 1.85
set mpu_w 4
set mpb_l 20
set biasdiode [magic::gencell_makecell sg13g2::sg13_hv_pmos w $mpb_w l $mpb_l topc 0 botc 1 {*}$fet]
set biascopy [magic::gencell_makecell sg13g2::sg13_hv_pmos w $mpu_w l $mpb_l topc 0 botc 1 {*}$fet]

# the kit's npn13G2 passes the DRC deck where Magic's generator does not; it is read after the
# generators, which misdraw once the kit's GDS has changed the grid
gds readonly true
gds flatten false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

cellname create vref_core
load vref_core

proc um {v} {
    return [format %.3fum $v]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a square via of the given kind centred on x y
proc via {kind x y {half 0.2}} {
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal a up to metal b at one point
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        via via$m $x $y
    }
}

# Magic's orientation 270 turns a cell a quarter turn anticlockwise
proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc name {text layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

proc port {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $text c $layer
}

# substrate or well tie ring on the centre line x1 y1 x2 y2: diffusion 0.8 wide, contacts
# 0.5 wide inside it, metal1 over the contacts
proc tie_ring {diffusion contact x1 y1 x2 y2} {
    foreach {half layer} [list 0.4 $diffusion 0.25 $contact 0.31 metal1] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

proc tie_row {diffusion contact x1 x2 y} {
    foreach {half layer} [list 0.4 $diffusion 0.25 $contact 0.31 metal1] {
        rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
    }
}

# metal4 riser from a block up or down to a track at yt
proc riser {x y yt} {
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $yt
    via via3 $x $yt
}

# Floorplan: the NMOS forcing pair on top, the channel under it, then the PMOS block over the
# resistor row on the left and the npn array on the right. The blocks start at x = 0; every port
# leaves on the left edge, 0.3 um further out, past the thick-oxide marker that the GDS grows
# 0.27 um round the NMOS ring's ties.
set edge -0.3

# NMOS forcing pair: three rows of 30u/30u fingers, whose width is the cell's. Inside the end
# fingers (dummies, and the bias mirror MNU and MNK in the slot at the left of the middle row) the
# 3 x 7 fingers hold MN1 (A) and MN2 (B) point-symmetric about the centre finger, a dummy on e1
# (d); rows top first.
set nmap {
    DABAAABAD
    UAAAdAAAD
    DABAAABAD
}
set npitch 31.2
set nx0 18.15
set nlast [expr {[string length [lindex $nmap 0]] - 1}]
set nring_left [expr {$nx0 - 17.75}]
set nring_right [expr {$nx0 + $nlast * $npitch + 17.6}]
set cell_right [expr {$nring_right + 0.4}]

# PMOS columns: the mirror's half units at 4.5 um pitch, MPB and MPU lying flat right of them;
# the resistor strings' risers pass right of the block
set prow {D 1A 1A 2 1B 1B 3 3 1C 1C 2 1D 1D D}
set ppitch 4.5
set xp0 8.0
proc xp {k} {
    global xp0 ppitch
    return [expr {$xp0 + $ppitch * $k}]
}
set plast [expr {[llength $prow] - 1}]
set bend [expr {$mpb_l / 2.0 + 0.19}]
set xb [expr {[xp $plast] + 6.0 + $mpb_l / 2.0}]
set pring_left [expr {$xp0 - 5.5}]
set pring_right [expr {$xb + $bend + 2.5}]
set pmos_right [expr {$pring_right + 2.25}]

# resistor row: 52 units in an order symmetric about the row's centre, so the three strings share
# one centroid, and within each string the series units, the two in parallel and the four in
# parallel are each symmetric too; two dummies at each end
set rhalf COPCOPCOCPCOCPOCPCOCPOCPOC
set order [split "$rhalf[string reverse $rhalf]" ""]
set rpitch 3.0
set rend 2
set rlast [expr {[llength $order] + 2 * $rend - 1}]
set ring_left 0.4
set rx0 [expr {$ring_left + 3.0}]
proc rx {k} {
    global rx0 rpitch
    return [expr {$rx0 + $rpitch * $k}]
}
set positions [dict create P {} C {} O {}]
set k $rend
foreach g $order {
    dict lappend positions $g $k
    incr k
}

# each unit's top and bottom nets; a string is wired in position order, its joints alternating
# between the tracks above and below the row
set rtop [dict create]
set rbottom [dict create]
foreach k [list 0 1 [expr {$rlast - 1}] $rlast] {
    dict set rtop $k VSS
    dict set rbottom $k VSS
}
proc chain {units nodes} {
    global rtop rbottom
    set i 0
    foreach k $units {
        set a [lindex $nodes $i]
        set b [lindex $nodes [expr {$i + 1}]]
        if {$i % 2 == 0} {
            dict set rtop $k $a
            dict set rbottom $k $b
        } else {
            dict set rbottom $k $a
            dict set rtop $k $b
        }
        incr i
    }
}
proc parallel {units top bottom} {
    global rtop rbottom
    foreach k $units {
        dict set rtop $k $top
        dict set rbottom $k $bottom
    }
}

# R_PTAT and R_CTAT: the outer two pairs of a string are its four in parallel, the inner pair its
# two in parallel, the rest the series part
proc split_string {units} {
    set n [llength $units]
    set m [expr {$n / 2}]
    set quad [list {*}[lrange $units 0 1] {*}[lrange $units end-1 end]]
    set pair [lrange $units [expr {$m - 1}] $m]
    set series [list {*}[lrange $units 2 [expr {$m - 2}]] {*}[lrange $units [expr {$m + 1}] end-2]]
    return [list $series $pair $quad]
}
lassign [split_string [dict get $positions P]] series pair quad
chain $series {x rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8}
parallel $pair rp8 rp9
parallel $quad e2 rp9
lassign [split_string [dict get $positions C]] series pair quad
chain $series {RCT rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rc10 rc11 rc12 rc13 rc14 rc15 rc16}
parallel $pair rc16 rc17
parallel $quad VSS rc17
chain [dict get $positions O] {VREF ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 VSS}

# metal2 tracks above and below the row, assigned left edge first; VSS takes track 0. RCT and
# VREF run on to the cell's left edge, x and e2 on to their risers, right of the PMOS block.
set ring_right [expr {[rx $rlast] + 3.0}]
set rriser [list x [expr {$pmos_right + 5.0}] e2 [expr {$pmos_right + 7.0}]]
set reach [dict create RCT [expr {$edge + 0.3}] VREF [expr {$edge + 0.3}] {*}$rriser]
foreach side {top bottom} {
    set ends [expr {$side eq "top" ? $rtop : $rbottom}]
    set span [dict create]
    dict for {k net} $ends {
        set x [rx $k]
        set xs [list $x]
        if {[dict exists $reach $net]} {lappend xs [dict get $reach $net]}
        if {[dict exists $span $net]} {lappend xs {*}[dict get $span $net]}
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    dict set span VSS [list $ring_left $ring_right]
    set nets [lsort -command {apply {{a b} {
        upvar span span
        expr {[lindex [dict get $span $a] 0] < [lindex [dict get $span $b] 0] ? -1 : 1}
    }}} [dict keys $span]]
    set track_end [list 1e9]
    set assigned($side) [dict create VSS 0]
    foreach net $nets {
        if {$net eq "VSS"} continue
        lassign [dict get $span $net] lo hi
        set t 1
        while {$t < [llength $track_end] && [lindex $track_end $t] > $lo - 1.0} {incr t}
        if {$t == [llength $track_end]} {lappend track_end $hi} else {lset track_end $t $hi}
        dict set assigned($side) $net $t
    }
    set rspan($side) $span
    set ntracks($side) [llength $track_end]
}

# the row sits so that its ring's bottom edge is the cell's bottom edge
set ry [expr {0.4 + 1.5 + $ntracks(bottom) + 21.0}]
for {set k 0} {$k <= $rlast} {incr k} {
    place $runit [rx $k] $ry
}
foreach side {top bottom} sign {1 -1} {
    set ends [expr {$side eq "top" ? $rtop : $rbottom}]
    set base [expr {$ry + $sign * 21.0}]
    dict for {net t} $assigned($side) {
        lassign [dict get $rspan($side) $net] lo hi
        set y [expr {$base + $sign * $t}]
        if {$net eq "VSS"} {
            rect metal2 $lo [expr {$y - 0.25}] $hi [expr {$y + 0.25}]
            via via1 $ring_left $y
            via via1 $ring_right $y
        } else {
            rect metal2 [expr {$lo - 0.3}] [expr {$y - 0.25}] [expr {$hi + 0.3}] [expr {$y + 0.25}]
        }
        set ytrack($side,$net) $y
    }
    set yring($side) [expr {$base + $sign * ($ntracks($side) + 1.5)}]
    dict for {k net} $ends {
        set x [rx $k]
        set y [expr {$base + $sign * [dict get $assigned($side) $net]}]
        rect metal1 [expr {$x - 0.25}] [expr {$ry + $sign * 19.43}] [expr {$x + 0.25}] [expr {$y + $sign * 0.2}]
        via via1 $x $y
    }
}

# substrate ring round the resistor row
tie_ring psd psc $ring_left $yring(bottom) $ring_right $yring(top)
foreach net {RCT VREF} {
    port $net metal2 $edge [expr {$ytrack(top,$net) - 0.25}] 2.0 [expr {$ytrack(top,$net) + 0.25}]
}
set rtop_edge [expr {$yring(top) + 0.4}]

# PMOS block over the resistor row, in one n-well. Mirror units stand upright (channel length
# along y) side by side, each with its cascode above it. Every unit is a half unit (2u/20u,
# cascode 2u/2u): MP1A..D two each, side by side, MP2 two placed symmetrically, MP3 two in the
# middle, so that the three centroids fall on the row's centre, with a dummy at each end. Two 2u
# halves carry 2% more current than one 4u unit at the same gate voltage in the kit's models,
# which moved dV_BE and I_U of a first drawing that had halves for MP2 and MP3 alone. Each unit's
# drain-to-cascode joint carries its name for the extraction.
set punit {1A {n1a SU} 1B {n1b SU} 1C {n1c SU} 1D {n1d SU} 2 {n2 VBP} 3 {n3 VBE3} D {{} {}}}

# the n-well's edge 2 um over the resistor ring: the well ring lies 12.4 um under the mirror row's
# centre line, the well 2.25 um beyond it
set ym [expr {$rtop_edge + 2.0 + 2.25 + 12.4}]
set yc [expr {$ym + 13.4}]
set pring_bottom [expr {$ym - 12.4}]
set pring_top [expr {$yc + 6.6}]

# tracks: the mirror gates' VBP under the row; joints of neighbouring halves on metal1 between
# mirror and cascode, of MP2's halves on metal2; VBPC and the three outputs above the cascodes
set ybus [expr {$ym - 11.0}]
set yhop [expr {$ym + 11.6}]
set yjoint [expr {$ym + 10.9}]
set yout [dict create VBPC [expr {$yc + 2.6}] SU [expr {$yc + 3.5}] VBP [expr {$yc + 4.4}] VBE3 [expr {$yc + 5.3}]]

set k 0
foreach u $prow {
    lassign [dict get $punit $u] joint out
    set x [xp $k]
    place $mirror $x $ym 270
    place $cascode $x $yc 270

    # mirror source down to the ring, drain up to the cascode's source
    rect metal1 [expr {$x - 0.8}] $pring_bottom [expr {$x + 0.8}] [expr {$ym - 10.06}]
    rect metal1 [expr {$x - 0.8}] [expr {$ym + 10.06}] [expr {$x + 0.8}] [expr {$yc - 1.06}]

    if {$u eq "D"} {
        # gate tied to both ends of each dummy
        foreach y [list [expr {$ym - 10.32}] [expr {$ym + 9.9}]] {
            rect metal1 [expr {$x + 0.7}] $y [expr {$x + 1.205}] [expr {$y + 0.42}]
        }
        foreach y [list [expr {$yc - 1.32}] [expr {$yc + 0.9}]] {
            rect metal1 [expr {$x - 1.205}] $y [expr {$x - 0.7}] [expr {$y + 0.42}]
        }
    } else {
        # gates leave past the channel's end, clear of it
        set xg [expr {$x + 1.225}]
        via via1 $xg [expr {$ym - 9.0}]
        rect metal2 [expr {$xg - 0.15}] $ybus [expr {$xg + 0.15}] [expr {$ym - 9.0}]
        set xg [expr {$x - 1.225}]
        via via1 $xg [expr {$yc + 0.6}]
        rect metal2 [expr {$xg - 0.15}] [expr {$yc + 0.6}] [expr {$xg + 0.15}] [dict get $yout VBPC]

        name $joint metal1 $x [expr {$ym + 10.5}]
        lappend joints($joint) $k

        set yo [dict get $yout $out]
        rect metal1 [expr {$x - 0.4}] [expr {$yc + 1.06}] [expr {$x + 0.4}] [expr {$yo + 0.2}]
        via via1 $x $yo
    }
    incr k
}
foreach joint [array names joints] {
    set ks [lsort -integer $joints($joint)]
    set x1 [xp [lindex $ks 0]]
    set x2 [xp [lindex $ks end]]
    if {[lindex $ks end] - [lindex $ks 0] == [llength $ks] - 1} {
        rect metal1 $x1 [expr {$yhop - 0.25}] $x2 [expr {$yhop + 0.25}]
    } else {
        foreach k $ks {
            via via1 [xp $k] $yjoint
        }
        rect metal2 [expr {$x1 - 0.3}] [expr {$yjoint - 0.2}] [expr {$x2 + 0.3}] [expr {$yjoint + 0.2}]
    }
}

# bias column right of the mirror, lying flat, bottom up: dummy, MPB, dummy, MPU. MPB's drain
# (right end) and gate go to VBPC, MPU's gate to the VBP bus and its drain to the nbu riser. Every
# left end reaches a VDD column clear of the gates' contact strips below the devices.
set bpitch [expr {$mpb_w + 3.0}]
set xs [expr {$xb - $bend}]
set xd [expr {$xb + $bend}]
set xvdd [expr {$xs - 0.9}]
set xvbp [expr {$xs - 1.9}]
set ympu [expr {$ym + $bpitch + $mpb_w / 2.0 + 3.0 + $mpu_w / 2.0}]
set j -1
foreach u {D MPB D} {
    set y [expr {$ym + $j * $bpitch}]
    place $biasdiode $xb $y
    set y1 [expr {$y - $mpb_w / 2.0 - 0.205}]
    set y2 [expr {$y - $mpb_w / 2.0 + 0.3}]
    rect metal1 [expr {$xd - 0.29}] $y1 [expr {$xd + 0.13}] $y2
    if {$u eq "D"} {
        rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.29}] $y2
    } else {
        via via1 $xd $y
        rect metal2 [expr {$xd - 0.2}] $y [expr {$xd + 0.2}] [dict get $yout VBPC]
    }
    rect metal1 [expr {$xvdd - 0.15}] [expr {$y - 0.2}] $xs [expr {$y + 0.2}]
    incr j
}
place $biascopy $xb $ympu
rect metal1 [expr {$xvdd - 0.15}] [expr {$ympu - 0.2}] $xs [expr {$ympu + 0.2}]
rect metal1 [expr {$xvdd - 0.15}] $pring_bottom [expr {$xvdd + 0.15}] $pring_top
set ygate [expr {$ympu - $mpu_w / 2.0 - 0.125}]
via via1 [expr {$xb - 9.5}] $ygate
rect metal2 [expr {$xvbp - 0.15}] [expr {$ygate - 0.2}] [expr {$xb - 9.3}] [expr {$ygate + 0.2}]
rect metal2 [expr {$xvbp - 0.15}] [expr {$ybus - 0.2}] [expr {$xvbp + 0.15}] [expr {$ygate + 0.2}]
set xnbu_riser [expr {$xd + 1.5}]
rect metal1 [expr {$xd - 0.13}] [expr {$ympu - 0.2}] [expr {$xnbu_riser + 0.2}] [expr {$ympu + 0.2}]

foreach {net y} $yout {
    set hi [expr {$net eq "VBPC" ? $xd + 0.3 : [xp [expr {$plast - 1}]] + 0.3}]
    rect metal2 [expr {$xp0 - 4.3}] [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
}
rect metal2 [expr {$xp0 - 4.3}] [expr {$ybus - 0.2}] [expr {$xvbp + 0.15}] [expr {$ybus + 0.2}]

tie_ring hvnsd hvnsc $pring_left $pring_bottom $pring_right $pring_top
rect nwell [expr {$pring_left - 2.25}] [expr {$pring_bottom - 2.25}] $pmos_right [expr {$pring_top + 2.25}]
via via1 $pring_left [expr {$ym - 4.0}]
port VDD metal2 $edge [expr {$ym - 4.25}] $pring_left [expr {$ym - 3.75}]
set ptop_edge [expr {$pring_top + 2.25}]

# npn array: 15 x 14 units, the outer ring dummies; inside it (top row first) Q1 (1) on a 3 x 3
# lattice, Q3 (3) in two columns, Q2 (2) filling the rest and dummies in two corners, all three
# matched groups point-symmetric about the centre
set qmap {
    D22222222222D
    2122122212212
    2223222223222
    2222222222222
    2122122212212
    2223222223222
    2223222223222
    2122122212212
    2222222222222
    2223222223222
    2122122212212
    D22222222222D
}
set qnet {1 e1 2 e2 3 VBE3 D dummy}
set px 6.7
set py 7.11
set qcols [expr {[string length [lindex $qmap 0]] + 2}]
set qrows [expr {[llength $qmap] + 2}]
set qlast_c [expr {$qcols - 1}]
set qlast_r [expr {$qrows - 1}]
set qx0 [expr {$cell_right - 3.35 - $qlast_c * $px}]
set qy0 3.33
set npn_net [dict create]
for {set r 0} {$r < $qrows} {incr r} {
    for {set c 0} {$c < $qcols} {incr c} {
        if {$r == 0 || $r == $qlast_r || $c == 0 || $c == $qlast_c} {
            dict set npn_net $c,$r dummy
        } else {
            set g [string index [lindex $qmap [expr {$qlast_r - 1 - $r}]] [expr {$c - 1}]]
            dict set npn_net $c,$r [dict get $qnet $g]
        }
    }
}

# one metal3 track per net along each used row, so that every unit has the same metal over it
set npn_track {e2 -1.6 e1 -0.5 VBE3 0.6}
set qright [expr {$qx0 + $qlast_c * $px}]
for {set r 0} {$r < $qrows} {incr r} {
    set y0 [expr {$qy0 + $r * $py}]

    # substrate tie row in the gap between this row's rings and the row's below (their pSD
    # abut), its contacts kept 0.3 um off the emitter windows' TRANS
    if {$r > 0} {
        rect psd [expr {$qx0 - 3.15}] [expr {$y0 - $py + 3.08}] [expr {$qright + 3.15}] [expr {$y0 - 2.63}]
        rect psc [expr {$qx0 - 3.0}] [expr {$y0 - $py + 3.18}] [expr {$qright + 3.0}] [expr {$y0 - 2.73}]
        rect metal1 [expr {$qx0 - 3.15}] [expr {$y0 - $py + 3.12}] [expr {$qright + 3.15}] [expr {$y0 - 2.67}]
    } else {
        rect metal1 [expr {$qx0 - 3.15}] [expr {$y0 - 3.13}] [expr {$qright + 3.15}] [expr {$y0 - 2.67}]
    }

    for {set c 0} {$c < $qcols} {incr c} {
        set x0 [expr {$qx0 + $c * $px}]
        place npn13G2 $x0 $y0

        # emitter down to the tie row
        rect metal2 [expr {$x0 - 0.3}] [expr {$y0 - 3.13}] [expr {$x0 + 0.3}] [expr {$y0 - 0.5}]
        via via1 $x0 [expr {$y0 - 2.88}]

        # base tied to collector
        rect metal1 [expr {$x0 + 0.62}] [expr {$y0 - 1.26}] [expr {$x0 + 0.92}] [expr {$y0 + 1.25}]

        set net [dict get $npn_net $c,$r]
        if {$net eq "dummy"} {
            rect metal1 [expr {$x0 + 0.62}] [expr {$y0 - 3.13}] [expr {$x0 + 0.92}] [expr {$y0 - 1.0}]
        } else {
            rect metal1 [expr {$x0 + 0.62}] [expr {$y0 + 0.93}] [expr {$x0 + 2.15}] [expr {$y0 + 1.33}]
            via via1 [expr {$x0 + 1.95}] [expr {$y0 + 1.13}]
            rect metal2 [expr {$x0 + 1.75}] [expr {$y0 - 1.9}] [expr {$x0 + 2.15}] [expr {$y0 + 2.0}]
            via via2 [expr {$x0 + 1.95}] [expr {$y0 + [dict get $npn_track $net]}]
        }
    }

    if {$r > 0 && $r < $qlast_r} {
        foreach {net dy} $npn_track {
            set y [expr {$y0 + $dy}]
            rect metal3 [expr {$qx0 - 3.3}] [expr {$y - 0.25}] [expr {$qright + 3.3}] [expr {$y + 0.25}]
        }
    }
}
rect metal1 [expr {$qx0 - 3.15}] [expr {$qy0 - 3.13}] [expr {$qx0 - 2.65}] [expr {$qy0 + $qlast_r * $py - 2.67}]
rect metal1 [expr {$qright + 2.65}] [expr {$qy0 - 3.13}] [expr {$qright + 3.15}] [expr {$qy0 + $qlast_r * $py - 2.67}]
set qtop_edge [expr {$qy0 + $qlast_r * $py + 3.78}]

# NMOS forcing pair (columns set in the floorplan above)
set nnets {A {SU e1} B {VBP x} d {e1 e1}}
set nrows [llength $nmap]

# ties between the rows at the distances of the single row's ring, 17.25 um under a row's centre
# line and 17.05 um over it
set nrow_pitch 34.3

# channel: one metal3 track per net between the NMOS rows and the blocks below them
set channel {VSS SU VBP VBPC e1 x nbu e2 VBE3}
set bottom_top [tcl::mathfunc::max $ptop_edge $qtop_edge]
set ny0 [expr {$bottom_top + 0.6 + 1.2 * ([llength $channel] - 1) + 19.0}]
proc track_y {net} {
    global channel ny0
    return [expr {$ny0 - 19.0 - 1.2 * [lsearch $channel $net]}]
}
foreach net $channel {
    set y [track_y $net]
    rect metal3 $edge [expr {$y - 0.3}] $nring_right [expr {$y + 0.3}]
}
foreach net {VSS SU VBP VBPC VBE3} {
    set y [track_y $net]
    port $net metal3 $edge [expr {$y - 0.3}] 2.0 [expr {$y + 0.3}]
}

# the inner nets between blocks carry their names too: the matching check tells the npn groups
# and the forcing pair's devices apart by them, and the headroom bench finds the bias devices on nbu
foreach net {e1 x nbu e2} {
    name $net metal3 1.0 [track_y $net]
}

# each row: gates on a metal1 strap above it, every used source and drain down to the row's
# own metal3 tracks below it. MN1's drain meets its gate at the finger's corner, outside the
# channel, so that no finger has metal over its gate.
set row_track {e1 -15.7 x -16.9 VBP -18.1 VBPC -18.1}

# the bias mirror's slot: MNU and MNK side by side, their gates strapped above them and on to
# nbu's Metal4 vertical at the slot's left, which runs down over the bottom row's end dummy to the
# channel; sources down to the tie row under them, MNK's drain to the row's VBPC track
set bias_dx {MNU -3.0 MNK 3.0}
set xnbu [expr {$nx0 - 9.0}]

set xvert [dict create]
foreach net {e1 x VBP VBPC SU} dx {-9.0 -6.6 -4.2 0.6 3.0} {
    dict set xvert $net [expr {$nx0 + $nlast * $npitch + $dx}]
}
for {set r 0} {$r < $nrows} {incr r} {
    set ny [expr {$ny0 + $r * $nrow_pitch}]
    set pattern [split [lindex $nmap [expr {$nrows - 1 - $r}]] ""]
    set used {}
    set i 0
    foreach g $pattern {
        set c [expr {$nx0 + $i * $npitch}]
        if {$g eq "U"} {
            set ynbu [expr {$ny + 5.75}]
            foreach {device dx} $bias_dx {
                set x [expr {$c + $dx}]
                place $nbias $x $ny
                rect metal1 [expr {$x - 0.5}] [expr {$ny + 5.045}] [expr {$x + 0.5}] [expr {$ynbu + 0.15}]
                rect metal1 [expr {$x + 1.06}] [expr {$ny - 17.25}] [expr {$x + 1.32}] [expr {$ny - 4.9}]
                if {$device eq "MNU"} {
                    rect metal1 [expr {$x - 1.32}] [expr {$ny + 4.6}] [expr {$x - 1.06}] [expr {$ny + 5.205}]
                    rect metal1 [expr {$x - 1.32}] [expr {$ny + 5.045}] [expr {$x - 0.98}] [expr {$ny + 5.205}]
                } else {
                    set xk [expr {$x - 1.19}]
                    set yv [expr {$ny - 15.5}]
                    set yt [expr {$ny + [dict get $row_track VBPC]}]
                    rect metal1 [expr {$xk - 0.13}] $yv [expr {$xk + 0.13}] [expr {$ny - 4.9}]
                    via via1 $xk $yv
                    rect metal2 [expr {$xk - 0.2}] [expr {$yt - 0.2}] [expr {$xk + 0.2}] $yv
                    via via2 $xk $yt
                    lappend row_x($r,VBPC) $xk
                }
            }
            rect metal1 [expr {$xnbu - 0.3}] [expr {$ynbu - 0.15}] [expr {$x + 0.5}] [expr {$ynbu + 0.15}]
            stack $xnbu $ynbu 1 4
            incr i
            continue
        }
        place $nunit $c $ny
        set xd [expr {$c - 15.19}]
        set xs [expr {$c + 15.19}]
        if {$g eq "D" || $g eq "d"} {
            rect metal1 [expr {$c - 15.32}] [expr {$ny + 14.6}] [expr {$c - 14.9}] [expr {$ny + 15.205}]
            rect metal1 [expr {$c + 14.9}] [expr {$ny + 14.6}] [expr {$c + 15.32}] [expr {$ny + 15.205}]
        }
        if {$g eq "D"} {
            set xo [expr {$i == 0 ? $xd : $xs}]
            set xr [expr {$i == 0 ? $nring_left : $nring_right}]
            rect metal1 $xo [expr {$ny - 0.2}] $xr [expr {$ny + 0.2}]
        } else {
            if {$g ne "d"} {
                rect metal1 [expr {$c - 1.0}] [expr {$ny + 15.045}] [expr {$c + 1.0}] [expr {$ny + 15.9}]
                lappend used $c
            }
            if {$g eq "A"} {
                rect metal1 [expr {$c - 15.32}] [expr {$ny + 14.8}] [expr {$c - 15.06}] [expr {$ny + 15.205}]
                rect metal1 [expr {$c - 15.32}] [expr {$ny + 15.045}] [expr {$c - 14.98}] [expr {$ny + 15.205}]
            }
            foreach x [list $xd $xs] net [dict get $nnets $g] {
                if {$net eq "SU"} continue
                set yv [expr {$ny - 15.5}]
                rect metal1 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] [expr {$ny - 14.9}]
                via via1 $x $yv
                set yt [expr {$ny + [dict get $row_track $net]}]
                rect metal2 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] $yv
                via via2 $x $yt
                lappend row_x($r,$net) $x
            }
        }
        incr i
    }

    # the strap runs on over the right-hand dummy to SU's vertical
    set xsu [dict get $xvert SU]
    rect metal1 [expr {[lindex $used 0] - 1.0}] [expr {$ny + 15.6}] [expr {$xsu + 0.2}] [expr {$ny + 15.9}]
    stack $xsu [expr {$ny + 15.75}] 1 4
    lappend vert_y(SU) [expr {$ny + 15.75}]

    foreach net {e1 x VBP VBPC} {
        if {![info exists row_x($r,$net)]} continue
        set yt [expr {$ny + [dict get $row_track $net]}]
        set xv [dict get $xvert $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$row_x($r,$net)] - 0.3}] [expr {$yt - 0.3}] [expr {$xv + 0.3}] [expr {$yt + 0.3}]
        via via3 $xv $yt
        lappend vert_y($net) $yt
    }

    # substrate tie row under each row (the ring's bottom side under the first)
    if {$r > 0} {
        tie_row hvpsd hvpsc $nring_left $nring_right [expr {$ny - 17.25}]
    }
}
set nring_bottom [expr {$ny0 - 17.25}]
set nring_top [expr {$ny0 + ($nrows - 1) * $nrow_pitch + 17.05}]
tie_ring hvpsd hvpsc $nring_left $nring_bottom $nring_right $nring_top

# verticals over the right-hand dummies down to the channel, and nbu's over the left-hand one
dict for {net x} $xvert {
    set yt [track_y $net]
    rect metal4 [expr {$x - 0.3}] [expr {$yt - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$vert_y($net)] + 0.3}]
    via via3 $x $yt
}
riser $xnbu $ynbu [track_y nbu]

# ring to the VSS track beside the first and last fingers
foreach x [list [expr {$nx0 - 16.5}] [expr {$nx0 + $nlast * $npitch + 16.5}]] {
    via via1 $x $nring_bottom
    rect metal2 [expr {$x - 0.2}] [expr {[track_y VSS] - 0.2}] [expr {$x + 0.2}] $nring_bottom
    via via2 $x [track_y VSS]
}

# the blocks below up to the channel: PMOS tracks, the mirror gates' bus at the row's right end,
# MPU's drain, resistor string ends, npn straps over the array's right-hand dummies, VSS of each
# ring
set k 0
foreach net {VBPC SU VBP VBE3} {
    set x [expr {$xp0 - 3.7 + 0.9 * $k}]
    set y [dict get $yout $net]
    stack $x $y 2 4
    riser $x $y [track_y $net]
    incr k
}
set x [expr {[xp $plast] + 3.0}]
stack $x $ybus 2 4
riser $x $ybus [track_y VBP]
stack $xnbu_riser $ympu 1 4
riser $xnbu_riser $ympu [track_y nbu]

dict for {net x} $rriser {
    stack $x $ytrack(top,$net) 2 4
    riser $x $ytrack(top,$net) [track_y $net]
}
stack [expr {$ring_right - 1.0}] $yring(top) 1 4
riser [expr {$ring_right - 1.0}] $yring(top) [track_y VSS]

set strap_x {e1 -2.1 e2 -0.7 VBE3 0.7}
foreach {net dx} $strap_x {
    set x [expr {$qright + $dx}]
    set dy [dict get $npn_track $net]
    for {set r 1} {$r < $qlast_r} {incr r} {
        via via3 $x [expr {$qy0 + $r * $py + $dy}]
    }
    riser $x [expr {$qy0 + $py + $dy - 0.3}] [track_y $net]
}
set x [expr {$qx0 + 6.5 * $px}]
set y [expr {$qy0 + $qlast_r * $py - 2.9}]
stack $x $y 1 4
riser $x $y [track_y VSS]

select top cell
units microns
puts "vref_core bbox [box values]"
# make layout adds EXTBlock, which Magic leaves out of rppd
file mkdir build/layout
gds write build/layout/vref_core_magic.gds
quit -noprompt
