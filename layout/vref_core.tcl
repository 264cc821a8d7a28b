# device cells from the kit's generators
set fet {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
set nunit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 30 l 30 topc 1 botc 0 {*}$fet]
set mirror [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 20 topc 0 botc 1 {*}$fet]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 2 topc 1 botc 0 {*}$fet]
set biasdiode [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1 l 40 topc 0 botc 1 {*}$fet]
set runit [magic::gencell_makecell sg13g2::rppd w 2 l 38.3 guard 0 bar 0 vias 0]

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

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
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

# channel: one metal3 track per net between the NMOS row and the blocks below it
set channel_top 110.0
set tracks {VSS SU VBP VBPC e1 x es e2 VBE3}
proc track_y {net} {
    global channel_top tracks
    return [expr {$channel_top - 1.2 * [lsearch $tracks $net]}]
}
set channel_left -18.0
set channel_right 455.0
foreach net $tracks {
    set y [track_y $net]
    rect metal3 $channel_left [expr {$y - 0.3}] $channel_right [expr {$y + 0.3}]
}
foreach net {VSS SU VBP VBPC VBE3} {
    set y [track_y $net]
    port $net metal3 $channel_left [expr {$y - 0.3}] [expr {$channel_left + 2}] [expr {$y + 0.3}]
}

# metal4 riser from a block below up to its channel track
proc riser {net x y} {
    set yt [track_y $net]
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$yt + 0.3}]
    via via3 $x $yt
}

# npn array: 13 x 13 units, the outer ring dummies, Q1 and Q3 point-symmetric about the centre
set px 6.7
set py 7.11
set npn_net [dict create]
for {set r 0} {$r < 13} {incr r} {
    for {set c 0} {$c < 13} {incr c} {
        if {$r == 0 || $r == 12 || $c == 0 || $c == 12} {
            dict set npn_net $c,$r dummy
        } else {
            dict set npn_net $c,$r e2
        }
    }
}
foreach {net offsets} {
    e1   {{1 1} {1 -1} {3 0} {0 3} {4 4} {4 -4}}
    VBE3 {{2 0} {0 2} {3 3} {3 -3}}
    dummy {{5 5} {5 -5}}
} {
    foreach o $offsets {
        lassign $o dx dy
        dict set npn_net [expr {6 + $dx}],[expr {6 + $dy}] $net
        dict set npn_net [expr {6 - $dx}],[expr {6 - $dy}] $net
    }
}
dict set npn_net 6,6 es

set npn_track {e2 -1.6 e1 -0.5 VBE3 0.6 es 1.7}
for {set r 0} {$r < 13} {incr r} {
    set y0 [expr {$r * $py}]

    # substrate tie row in the gap between this row's rings and the row's below (their pSD
    # abut), its contacts kept 0.3 um off the emitter windows' TRANS
    if {$r > 0} {
        rect psd -3.15 [expr {$y0 - $py + 3.08}] [expr {12 * $px + 3.15}] [expr {$y0 - 2.63}]
        rect psc -3.0 [expr {$y0 - $py + 3.18}] [expr {12 * $px + 3.0}] [expr {$y0 - 2.73}]
        rect metal1 -3.15 [expr {$y0 - $py + 3.12}] [expr {12 * $px + 3.15}] [expr {$y0 - 2.67}]
    } else {
        rect metal1 -3.15 [expr {$y0 - 3.13}] [expr {12 * $px + 3.15}] [expr {$y0 - 2.67}]
    }

    for {set c 0} {$c < 13} {incr c} {
        set x0 [expr {$c * $px}]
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

    # one metal3 track per net along each used row
    if {$r > 0 && $r < 12} {
        foreach {net dy} $npn_track {
            set y [expr {$y0 + $dy}]
            rect metal3 -3.3 [expr {$y - 0.25}] 94.6 [expr {$y + 0.25}]
        }
    }
}
rect metal1 -3.15 -3.13 -2.65 [expr {12 * $py - 2.67}]
rect metal1 [expr {12 * $px + 2.65}] -3.13 [expr {12 * $px + 3.15}] [expr {12 * $py - 2.67}]

# npn nets gathered by metal4 straps at the array's right side
set strap_x {e1 89.5 e2 91.0 VBE3 92.5 es 94.0}
foreach {net x} $strap_x {
    set dy [dict get $npn_track $net]
    for {set r 1} {$r < 12} {incr r} {
        via via3 $x [expr {$r * $py + $dy}]
    }
    riser $net $x [expr {$py + $dy - 0.3}]
}
stack 42.0 [expr {12 * $py - 3.33}] 1 4
riser VSS 42.0 [expr {12 * $py - 3.63}]

# resistor row: 45 units interleaved about the centre unit, two dummies at each end
set order [split "OCPCOCOCCOPCOCOCCPOCOCPCOCOPCCOCOCPOCCOCOCPCO" ""]
set rx0 105.0
set rpitch 3.0
set ry 50.0
set positions [dict create P {} C {} O {}]
set k 2
foreach g $order {
    dict lappend positions $g $k
    incr k
}

# each unit: its top and bottom nets, strings wired in position order, ends alternating
set rtop [dict create]
set rbottom [dict create]
foreach k {0 1 47 48} {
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
chain [dict get $positions P] {x rp1 rp2 rp3 rp4 rp5 rp6 e2}
chain [dict get $positions O] {VREF ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 VSS}

# R_CTAT: the outer two pairs are the four in parallel, the inner pair the two in parallel
set ctat [dict get $positions C]
set quarter [list {*}[lrange $ctat 0 1] {*}[lrange $ctat 20 21]]
set half [lrange $ctat 10 11]
set series [list {*}[lrange $ctat 2 9] {*}[lrange $ctat 12 19]]
chain $series {RCT rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rc10 rc11 rc12 rc13 rc14 rc15 rc16}
foreach k $half {
    dict set rtop $k rc16
    dict set rbottom $k rc17
}
foreach k $quarter {
    dict set rtop $k VSS
    dict set rbottom $k rc17
}

proc rx {k} {
    global rx0 rpitch
    return [expr {$rx0 + $rpitch * $k}]
}
for {set k 0} {$k < 49} {incr k} {
    place $runit [rx $k] $ry
}

# metal2 tracks above and below the row, assigned left edge first; VSS takes track 0
set external {x e2 RCT VREF}
set ring_left [expr {[rx 0] - 3.0}]
set ring_right [expr {[rx 48] + 3.0}]
foreach side {top bottom} sign {1 -1} {
    set ends [expr {$side eq "top" ? $rtop : $rbottom}]
    set span [dict create]
    dict for {k net} $ends {
        if {$net in $external} continue
        set x [rx $k]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict set span VSS [list $ring_left $ring_right]
    set nets [lsort -command {apply {{a b} {
        upvar span span
        expr {[lindex [dict get $span $a] 0] < [lindex [dict get $span $b] 0] ? -1 : 1}
    }}} [dict keys $span]]
    set track_end {}
    set assigned [dict create VSS 0]
    lappend track_end 1e9
    foreach net $nets {
        if {$net eq "VSS"} continue
        lassign [dict get $span $net] lo hi
        set t 1
        while {$t < [llength $track_end] && [lindex $track_end $t] > $lo - 1.0} {incr t}
        if {$t == [llength $track_end]} {lappend track_end $hi} else {lset track_end $t $hi}
        dict set assigned $net $t
    }
    set ntracks [llength $track_end]
    set base [expr {$ry + $sign * 21.0}]
    dict for {net t} $assigned {
        lassign [dict get $span $net] lo hi
        set y [expr {$base + $sign * $t}]
        if {$net eq "VSS"} {
            rect metal2 $lo [expr {$y - 0.25}] $hi [expr {$y + 0.25}]
            via via1 [expr {$ring_left}] $y
            via via1 [expr {$ring_right}] $y
        } else {
            rect metal2 [expr {$lo - 0.3}] [expr {$y - 0.25}] [expr {$hi + 0.3}] [expr {$y + 0.25}]
        }
    }
    set yend [expr {$base + $sign * $ntracks}]
    set yring($side) [expr {$yend + $sign * 1.5}]
    dict for {k net} $ends {
        set x [rx $k]
        set yterm [expr {$ry + $sign * 19.43}]
        if {$net in $external} {
            rect metal1 [expr {$x - 0.25}] $yterm [expr {$x + 0.25}] [expr {$yend + $sign * 0.2}]
            set ypad $yend
            if {$net in {x e2}} {
                stack $x $ypad 1 4
                riser $net $x [expr {$ypad - 0.3}]
            } else {
                port $net metal1 [expr {$x - 0.25}] [expr {$ypad - 0.2}] [expr {$x + 0.25}] [expr {$ypad + 0.2}]
            }
        } else {
            set y [expr {$base + $sign * [dict get $assigned $net]}]
            rect metal1 [expr {$x - 0.25}] $yterm [expr {$x + 0.25}] [expr {$y + $sign * 0.2}]
            via via1 $x $y
        }
    }
}

# substrate ring round the resistor row
set rb $yring(bottom)
set rt $yring(top)
tie_ring psd psc $ring_left $rb $ring_right $rt
stack [expr {$ring_left + 1.0}] $rt 1 4
riser VSS [expr {$ring_left + 1.0}] $rt

# NMOS forcing pair: one row of 30u/30u fingers, MN1 (A) and MN2 (B) in mirror order about MNS
set ny 129.0
set npitch 31.2
set nrow [split "DABAABASABAABAD" ""]
set nnets {A {SU e1} B {VBP x} S {VBPC es}}
set nlast [expr {[llength $nrow] - 1}]
set nring_bottom 111.75
set nring_top [expr {$ny + 17.05}]
set nring_left -17.75
set nring_right [expr {$nlast * $npitch + 17.6}]
set i 0
foreach g $nrow {
    set c [expr {$i * $npitch}]
    place $nunit $c $ny
    set xd [expr {$c - 15.19}]
    set xs [expr {$c + 15.19}]
    if {$g eq "D"} {
        rect metal1 [expr {$c - 15.32}] [expr {$ny + 14.6}] [expr {$c - 14.9}] [expr {$ny + 15.205}]
        rect metal1 [expr {$c + 14.9}] [expr {$ny + 14.6}] [expr {$c + 15.32}] [expr {$ny + 15.205}]
        foreach x [list $xd $xs] {
            rect metal1 [expr {$x - 0.13}] $nring_bottom [expr {$x + 0.13}] [expr {$ny - 14.9}]
        }
    } else {
        rect metal1 [expr {$c - 1.0}] [expr {$ny + 15.045}] [expr {$c + 1.0}] [expr {$ny + 15.9}]
        foreach x [list $xd $xs] net [dict get $nnets $g] {
            set yv [expr {$ny - 15.5}]
            rect metal1 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] [expr {$ny - 14.9}]
            via via1 $x $yv
            set yt [track_y $net]
            rect metal2 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] $yv
            via via2 $x $yt
        }
    }
    incr i
}
rect metal1 [expr {$npitch - 1.0}] [expr {$ny + 15.6}] [expr {($nlast - 1) * $npitch + 1.0}] [expr {$ny + 15.9}]

# gates to the SU track over the centre finger
set xsu [expr {7 * $npitch}]
via via1 $xsu [expr {$ny + 15.75}]
rect metal2 [expr {$xsu - 0.2}] [expr {[track_y SU] - 0.2}] [expr {$xsu + 0.2}] [expr {$ny + 15.75}]
via via2 $xsu [track_y SU]

# substrate ring round the NMOS row, tied to the VSS track
tie_ring hvpsd hvpsc $nring_left $nring_bottom $nring_right $nring_top
foreach x [list $npitch [expr {($nlast - 1) * $npitch}]] {
    via via1 $x $nring_bottom
    rect metal2 [expr {$x - 0.2}] [expr {[track_y VSS] - 0.2}] [expr {$x + 0.2}] $nring_bottom
    via via2 $x [track_y VSS]
}

# PMOS: mirror row (VBP), cascode row above it (VBPC), the bias diode row on top, one n-well
set ym 10.0
set yc 18.0
set yb 28.0
set mpitch 23.0
set mx0 280.0
set prow {dummy MP1A MP2 MP3 MP1B dummy}
set pout {dummy SU VBP VBE3 SU dummy}
set pring_left 267.75
set pring_right 410.05
set pring_bottom 4.25
set pring_top 31.75
rect nwell 265.5 2.0 412.3 34.0
set m 0
foreach name $prow out $pout {
    set xm [expr {$mx0 + $m * $mpitch}]
    set xc [expr {$xm + 11.38}]
    place $mirror $xm $ym
    place $cascode $xc $yc

    # source to the well tie below
    via via1 [expr {$xm - 10.19}] $ym
    via via1 [expr {$xm - 10.19}] $pring_bottom
    rect metal2 [expr {$xm - 10.39}] $pring_bottom [expr {$xm - 9.99}] $ym

    # mirror drain up to the cascode source
    rect metal1 [expr {$xm + 10.06}] [expr {$ym + 1.9}] [expr {$xm + 10.32}] [expr {$yc - 1.9}]

    if {$name eq "dummy"} {
        rect metal1 [expr {$xm - 10.32}] [expr {$ym - 2.205}] [expr {$xm - 9.9}] [expr {$ym - 1.7}]
        rect metal1 [expr {$xm + 9.9}] [expr {$ym - 2.205}] [expr {$xm + 10.32}] [expr {$ym - 1.7}]
        rect metal1 [expr {$xc - 1.32}] [expr {$yc + 1.7}] [expr {$xc - 0.9}] [expr {$yc + 2.205}]
        rect metal1 [expr {$xc + 0.9}] [expr {$yc + 1.7}] [expr {$xc + 1.32}] [expr {$yc + 2.205}]
    } else {
        rect metal1 [expr {$xm - 1.0}] 7.0 [expr {$xm + 1.0}] [expr {$ym - 2.045}]
        rect metal1 [expr {$xc - 0.98}] [expr {$yc + 2.045}] [expr {$xc + 0.98}] 21.0
        stack [expr {$xc + 1.19}] [expr {$yc - 0.1}] 1 4
        riser $out [expr {$xc + 1.19}] [expr {$yc - 0.4}]
    }
    incr m
}
rect metal1 [expr {$mx0 + $mpitch - 1.0}] 7.0 [expr {$mx0 + 4 * $mpitch + 1.0}] 7.3
rect metal1 [expr {$mx0 + $mpitch + 10.4}] 20.7 [expr {$mx0 + 4 * $mpitch + 12.4}] 21.0
stack 326.0 7.15 1 4
riser VBP 326.0 6.85
stack 350.0 20.85 1 4
riser VBPC 350.0 20.55

# cascode bias diode MPB between two dummies
set j 0
foreach name {dummy MPB dummy} {
    set xb [expr {337.5 + ($j - 1) * 43.0}]
    place $biasdiode $xb $yb
    rect metal1 [expr {$xb - 20.32}] [expr {$yb + 0.4}] [expr {$xb - 20.06}] $pring_top
    if {$name eq "dummy"} {
        rect metal1 [expr {$xb - 20.32}] [expr {$yb - 0.705}] [expr {$xb - 19.9}] [expr {$yb - 0.2}]
        rect metal1 [expr {$xb + 19.9}] [expr {$yb - 0.705}] [expr {$xb + 20.32}] [expr {$yb - 0.2}]
    } else {
        rect metal1 [expr {$xb + 19.9}] [expr {$yb - 0.705}] [expr {$xb + 20.32}] [expr {$yb - 0.2}]
        rect metal1 [expr {$xb - 0.3}] 20.7 [expr {$xb + 0.3}] [expr {$yb - 0.545}]
    }
    incr j
}

# n-well tie ring (VDD)
tie_ring hvnsd hvnsc $pring_left $pring_bottom $pring_right $pring_top
port VDD metal1 $pring_left [expr {$pring_top - 0.25}] [expr {$pring_left + 2.0}] [expr {$pring_top + 0.25}]

select top cell
units microns
puts "vref_core bbox [box values]"
# make layout adds EXTBlock, which Magic leaves out of rppd
file mkdir build/layout
gds write build/layout/vref_core_magic.gds
quit -noprompt
