# run from the project's root (make layout)
# lengths are in um

set out build/layout
file mkdir $out
load saurel_column -force
units internal
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}
proc label_at {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

# contacts and vias with their enclosures
proc mcon {x y} {
    square mcon $x $y 0.085
    rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]
    square via1 $x $y 0.13
}
proc via1v {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]
    square via1 $x $y 0.13
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    square via2 $x $y 0.14
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    rect metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    square via3 $x $y 0.16
}
proc drop {x y} { mcon $x $y; via1 $x $y }
proc dropv {x y} { mcon $x $y; via1v $x $y }
proc tapstack {x y} { mcon $x $y; via1 $x $y; via2 $x $y }
proc track {x y1 y2 {w 0.3}} { rect metal2 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }

# Kit transistor with its diffusion centred on x y. The generator draws the contacts'
# li and nothing above it, and the caller adds the metal. Returns the centres of the
# contact columns and gates from left to right (c g c ... g c)
set devices [dict create]
proc fet {name type w l nf x y {orient 0} args} {
    global devices
    set key [list $type $w $l $nf {*}$args]
    if {![dict exists $devices $key]} {
        box 0um -300um 0um -300um
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 scratch w $w l $l nf $nf guard 0 \
            viasrc 0 viadrn 0 viagate 0 {*}$args
        select cell scratch
        set def [instance list celldef]
        delete

        # the generator centres the device with its gate contacts, not its diffusion
        load $def
        box values -100000 -100000 100000 100000
        select area [string index $type 0]diff
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load saurel_column
        dict set devices $key [list $def [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}] [expr {($x2-$x1)/200.0}]]
    }
    lassign [dict get $devices $key] def cx cy length
    box 0 0 0 0
    select cell [getcell $def $orient child $cx $cy parent [format %.3fum $x] [format %.3fum $y]]
    identify $name
    select clear
    set step [expr {($length-0.29)/(2*$nf)}]
    set centres {}
    for {set i 0} {$i <= 2*$nf} {incr i} {
        lappend centres [expr {$x-$length/2.0+0.145+$i*$step}]
    }
    return $centres
}

# strip of substrate (p) or well (n) tap with li over its contacts
proc tap {type x1 x2 y} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    rect locali $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    set n [expr {int(($x2-$x1-0.24+0.17)/0.5)}]
    set x0 [expr {($x1+$x2)/2.0-($n-1)*0.25}]
    for {set i 0} {$i < $n} {incr i} { square $cont [expr {$x0+$i*0.5}] $y 0.085 }
}

# li from a point to a horizontal m1 track, with its mcon; tracks are drawn later
# from their leftmost to their rightmost landing
proc stub {x y track} {
    global ty
    set yt $ty($track)
    rect locali [expr {$x-0.085}] $y [expr {$x+0.085}] [expr {$yt+($yt > $y ? 0.085 : -0.085)}]
    mcon $x $yt
    lappend ::reach($track) $x
}
proc tracks {} {
    global ty reach
    foreach track [array names reach] {
        set xs $reach($track)
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$ty($track)-0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$ty($track)+0.13}]
    }
    array unset reach
}

# column
set width 6.5
set axis 3.25
set pitch 1.655
set top [expr {16*$pitch}]
set x_wbl 0.44
set x_vddt 1.3
set x_vrs 2.54
set x_vref [expr {$axis-0.88}]
set x_refl [expr {$axis-0.44}]
set x_shield $axis
set x_rbl [expr {$axis+0.44}]

# RBL's track in the array lies over the read drains, and moves to x_rbl on the
# precharge pfets' strap
set x_rbla 4.33

# gain cells, mirrored in pairs: substrate taps on the even boundaries, and the word
# lines of a pair face each other on the odd ones
proc cellrect {layer x1 y1 x2 y2} {
    global base sign
    rect $layer $x1 [expr {$base+$sign*$y1}] $x2 [expr {$base+$sign*$y2}]
}
proc celly {y} { global base sign; expr {$base+$sign*$y} }

for {set cell 0} {$cell < 16} {incr cell} {
    set pair [expr {$cell/2}]
    if {$cell % 2 == 0} {
        set base [expr {2*$pair*$pitch}]
        set sign 1
        set orient 0
    } else {
        set base [expr {(2*$pair+2)*$pitch}]
        set sign -1
        set orient v
    }

    # The storage and read nfets have their gate contacts on the same side, which the
    # poly spacing does not allow on one shared diffusion, so they sit on two
    # diffusions with the read node joined in li
    fet xw$cell pfet 0.42 1 1 1.085 [celly 0.715] $orient topc 1 botc 0 polycov 30
    fet xs$cell nfet 0.55 0.5 1 2.935 [celly 0.715] $orient topc 1 botc 0 diffcov 20
    fet xr$cell nfet 0.55 0.15 1 4.11 [celly 0.715] $orient topc 1 botc 0 diffcov 20
    cellrect locali 3.33 0.63 3.89 0.80

    # word lines and the gates under them
    cellrect metal1 0 0.985 $width 1.215
    cellrect metal1 0 1.355 $width 1.585
    label_at rwl$cell metal1 0.1 [celly 1.10]
    label_at wwlb$cell metal1 0.1 [celly 1.47]
    cellrect locali 1.0 1.16 1.17 1.555
    mcon 1.085 [celly 1.47]

    # the read gate's li reaches rwl right of the RBL contact, clear of the contact's li
    cellrect locali 4.0 1.18 4.755 1.35
    cellrect locali 4.585 1.015 4.755 1.35
    mcon 4.67 [celly 1.10]

    # storage node, write drain to storage gate
    cellrect locali 1.645 0.55 1.815 1.35
    cellrect locali 1.645 1.18 2.75 1.35
    mcon 1.73 [celly 0.715]
    cellrect metal1 1.57 0.585 1.89 0.845
    label_at sn$cell metal1 1.73 [celly 0.715]

    foreach x [list $x_wbl $x_vrs $x_rbla] { drop $x [celly 0.715] }
}

# The substrate taps leave out the cells' n-well. n- and p-taps side by side in one
# strip leave implant slivers at the well's edge, so the well is tapped only above
# the array and in the precharge well below it (LU.3 still holds at mid-array)
for {set k 0} {$k <= 8} {incr k} {
    set y [expr {2*$k*$pitch}]
    tap p 2.505 6.3 $y
    drop $x_shield $y
}
rect nwell 0.115 -0.35 2.055 [expr {$top+0.35}]
set y_ntap [expr {$top+0.72}]
rect nwell 0 [expr {$top+0.30}] $width [expr {$top+1.14}]
tap n 0.3 6.2 $y_ntap
drop $x_vddt $y_ntap

# read source line
set y_vrs [expr {$top+1.35}]
rect metal1 0 [expr {$y_vrs-0.2}] $width [expr {$y_vrs+0.2}]
via1 $x_vrs $y_vrs
label_at vrs metal1 0.1 $y_vrs

# precharge and reference sampling: REFL's devices left of the shield, RBL's right of it
set x_vdd_l 0.61
set x_vdd_r 5.7
set y_pp -0.98
set y_pn -2.35
set y_preb -1.80
set y_pre [expr {$y_pn-0.485}]
set y_vref -3.3
rect nwell 0 -1.70 $width -0.30
tap n 0.4 1.7 $y_pp
drop $x_vdd_l $y_pp
drop $x_vddt $y_pp

set sp [fet xsp pfet 0.42 0.15 1 2.59 $y_pp 0 topc 0 botc 1]
set dsp [fet xdsp pfet 0.42 0.15 1 3.91 $y_pp 0 topc 0 botc 1]
# the precharge pfet's own well reaches below the drawn well, so it sits clear of the
# dummy nfet's column. That well also encloses the gate's end 0.18 past the 1 um
# diffusion, so the device sits 0.13 below the row: its well then ends 0.13 from the
# array's bottom substrate tap (difftap.11), and its gate contact's metal1 laps onto preb
set y_precharge [expr {$y_pp-0.13}]
set pre [fet xpre pfet 1 0.15 1 5.16 $y_precharge 0 topc 0 botc 1]
set sn [fet xsn nfet 0.42 0.15 1 2.59 $y_pn 0 topc 0 botc 1]
set dsn [fet xdsn nfet 0.42 0.15 1 3.91 $y_pn 0 topc 0 botc 1]

foreach d [list $sp $dsp] {
    set x [lindex $d 1]
    rect locali [expr {$x-0.085}] [expr {$y_preb-0.085}] [expr {$x+0.085}] [expr {$y_pp-0.53}]
    mcon $x $y_preb
}
mcon [lindex $pre 1] [expr {$y_preb+$y_precharge-$y_pp}]
foreach d [list $sn $dsn] { mcon [lindex $d 1] $y_pre }
foreach {net y} [list preb $y_preb pre $y_pre vref $y_vref] {
    rect metal1 0 [expr {$y-0.13}] $width [expr {$y+0.13}]
    label_at $net metal1 0.1 $y
}

foreach y [list $y_pp $y_pn] {
    dropv $x_refl $y
    dropv $x_rbl $y
    dropv $x_vref $y
    mcon 4.13 $y
}
mcon [lindex $pre 0] $y_pp
rect metal1 $x_rbl [expr {$y_pp-0.13}] [expr {[lindex $pre 0]+0.145}] [expr {$y_pp+0.13}]
rect metal1 $x_rbl [expr {$y_pn-0.13}] 4.26 [expr {$y_pn+0.13}]
via1 $x_rbla $y_pp
mcon [lindex $pre 2] $y_pp
via1 $x_vdd_r $y_pp
rect metal1 [expr {[lindex $pre 2]-0.145}] [expr {$y_pp-0.13}] [expr {$x_vdd_r+0.16}] [expr {$y_pp+0.13}]
track $x_vref [expr {$y_pp-0.16}] [expr {$y_vref+0.16}]
via1 $x_vref $y_vref

# shield between the two lines' drains, in li to the array's bottom tap
rect locali [expr {$x_shield-0.085}] [expr {$y_pn-0.3}] [expr {$x_shield+0.085}] 0
foreach y [list $y_pp $y_pn] { dropv $x_shield $y }

# Input pair, ABBA over BAAB with a dummy gate at each end of both rows. Each row is
# three diffusions (dummy and outer unit, both inner units, outer unit and dummy), so
# no A gate has a B gate beside it. Row 1's gates are contacted above it, row 2's
# below it, and the sources and drains come out into the channel between the rows.
# The rows mirror each other with A and B exchanged, so RBL and REFL get the same
# wiring: above row 1 REFL's track is next to the row and RBL's beyond a vss track,
# below row 2 the other way round
set ty(rbl_t) [expr {$y_vref-0.4}]
set ty(vss_t) [expr {$y_vref-0.8}]
set ty(refl_t) [expr {$y_vref-1.2}]
set y1 [expr {$ty(refl_t)-0.9}]
set ty(dr_u) [expr {$y1-0.9}]
set ty(df_u) [expr {$y1-1.3}]
set ty(tail) [expr {$y1-1.7}]
set ty(dr_l) [expr {$y1-2.1}]
set ty(df_l) [expr {$y1-2.5}]
set y2 [expr {$y1-3.4}]
set ty(rbl_b) [expr {$y2-0.9}]
set ty(vss_b) [expr {$y2-1.3}]
set ty(refl_b) [expr {$y2-1.7}]
set x_tl [expr {$axis-1.76}]
set x_dr [expr {$axis-1.32}]
set x_vssl [expr {$axis-0.88}]
set x_vssr [expr {$axis+0.88}]
set x_df [expr {$axis+1.32}]
set x_tr [expr {$axis+1.76}]

set x0 $axis
foreach row {1 2} y [list $y1 $y2] pads {{topc 1 botc 0} {topc 0 botc 1}} {
    set d1 [fet xp${row}a nfet 1 0.5 2 [expr {$x0-2.14}] $y 0 {*}$pads]
    set d2 [fet xp${row}b nfet 1 0.5 2 $x0 $y 0 {*}$pads]
    set d3 [fet xp${row}c nfet 1 0.5 2 [expr {$x0+2.14}] $y 0 {*}$pads]
}
set cols {}
foreach d [list $d1 $d2 $d3] { lappend cols [lindex $d 0] [lindex $d 2] [lindex $d 4] }
foreach j {0 1 2 3 4 5} x [list [lindex $d1 1] [lindex $d1 3] [lindex $d2 1] [lindex $d2 3] [lindex $d3 1] [lindex $d3 3]] {
    set g($j) $x
}

# gate contacts; the inner gates of a row are joined in li past the contact column
# between them
foreach {y side outer inner vss} [list $y1 1 rbl_t refl_t vss_t $y2 -1 refl_b rbl_b vss_b] {
    set yp [expr {$y+$side*0.775}]
    rect locali [expr {$g(2)-0.25}] [expr {$yp-0.085}] [expr {$g(3)+0.25}] [expr {$yp+0.085}]
    stub $axis $yp $inner
    foreach j {1 4} {
        if {$side > 0 && $j == 1} {
            rect locali [expr {$g(1)-0.085}] $yp [expr {$g(1)+0.085}] [expr {$ty(rbl_t)+0.085}]
        } else {
            stub $g($j) $yp $outer
        }
    }
    foreach j {0 5} { stub $g($j) $yp $vss }
}

# sources and drains; the tail's columns run straight through the middle channel
foreach i {0 1 4 7 8} net1 {dr_u dr_u df_u dr_u dr_u} net2 {df_l df_l dr_l df_l df_l} {
    stub [lindex $cols $i] [expr {$y1-0.3}] $net1
    stub [lindex $cols $i] [expr {$y2+0.3}] $net2
}
foreach i {2 3 5 6} {
    set x [lindex $cols $i]
    rect locali [expr {$x-0.085}] $y2 [expr {$x+0.085}] $y1
    mcon $x $ty(tail)
    lappend reach(tail) $x
}

# risers land on their tracks. REFL and RBL run down through the pair with the shield
# between them and a vss track on their other sides
foreach {track x} [list dr_u $x_dr dr_l $x_dr df_u $x_df df_l $x_df tail $x_tl tail $x_tr \
        rbl_t $x_rbl rbl_b $x_rbl refl_t $x_refl refl_b $x_refl \
        vss_t $x_shield vss_b $x_shield vss_t $x_vssl vss_b $x_vssl vss_t $x_vssr vss_b $x_vssr] {
    via1 $x $ty($track)
    lappend reach($track) $x
}

# REFL crosses RBL's upper track once; there RBL drops to li under a vss patch
set x_cross [expr {$x_shield+0.07}]
rect locali [expr {$g(1)-0.085}] [expr {$ty(rbl_t)-0.085}] [expr {$x_cross+0.085}] [expr {$ty(rbl_t)+0.085}]
mcon $x_cross $ty(rbl_t)
lappend reach(rbl_t) $x_cross
rect metal1 [expr {$x_refl-0.21}] $ty(vss_t) [expr {$x_refl+0.21}] [expr {$ty(rbl_t)+0.13}]

# both lines cross all four drain tracks of the middle channel
lappend reach(dr_l) [expr {$x_rbl+0.3}]
lappend reach(df_u) [expr {$x_refl-0.3}]
tracks

# sense amplifier, mirror-symmetric about the axis
set x_vdd3 0.35
set x_vss3 6.25
set y0 $ty(refl_b)

# vdd rail over the reset pfets' well tap
set yA [expr {$y0-0.53}]
tap n 0.18 6.2 $yA
rect metal1 0 [expr {$yA-0.2}] $width [expr {$yA+0.2}]
label_at vdd metal1 0.1 $yA
foreach x [list $x_vdd_l $x_vdd_r] { via1 $x $yA }
tapstack $x_vdd3 $yA
rect metal2 [expr {$x_vdd3-0.14}] [expr {$yA-0.185}] [expr {$x_vdd_l+0.14}] [expr {$yA+0.185}]

# the tail's two risers meet below the vdd rail, clear of REFL's lower track, and go on
# down the axis
set y_tm [expr {$yA-0.53}]
set x_tail $axis
foreach x [list $x_tl $x_tr $x_tail] { via1 $x $y_tm }
rect metal1 [expr {$x_tl-0.16}] [expr {$y_tm-0.13}] [expr {$x_tr+0.16}] [expr {$y_tm+0.13}]

# reset pfets, gates on the sae line
set yR [expr {$yA-1.05}]
set yS [expr {$yR-0.53}]
rect nwell 0 [expr {$yR-0.39}] $width [expr {$yA+0.35}]
set rl [fet xrl pfet 0.42 0.5 2 1.505 $yR 0 topc 0 botc 1]
set rc [fet xrc pfet 0.42 0.5 1 $axis $yR 0 topc 0 botc 1]
set rr [fet xrr pfet 0.42 0.5 2 4.995 $yR 0 topc 0 botc 1]
foreach x [list [lindex $rl 1] [lindex $rl 3] [lindex $rc 1] [lindex $rr 1] [lindex $rr 3]] {
    mcon $x $yS
}
rect metal1 0 [expr {$yS-0.13}] $width [expr {$yS+0.13}]
label_at sae metal1 0.1 $yS
foreach x [list [lindex $rl 2] [lindex $rc 0] [lindex $rr 2]] {
    rect locali [expr {$x-0.085}] $yR [expr {$x+0.085}] $yA
}
mcon [lindex $rl 4] $yR
via1 $x_dr $yR
rect metal1 [expr {$x_dr-0.16}] [expr {$yR-0.13}] [expr {[lindex $rl 4]+0.145}] [expr {$yR+0.13}]
mcon [lindex $rr 0] $yR
via1 $x_df $yR
rect metal1 [expr {[lindex $rr 0]-0.145}] [expr {$yR-0.13}] [expr {$x_df+0.16}] [expr {$yR+0.13}]
set x_outr_r [lindex $rl 0]
set x_outf_r [lindex $rr 4]
foreach x [list $x_outr_r $x_outf_r] { drop $x $yR }
mcon [lindex $rc 2] $yR
via1 $x_tail $yR
rect metal1 [expr {$x_tail-0.16}] [expr {$yR-0.13}] [expr {[lindex $rc 2]+0.145}] [expr {$yR+0.13}]
set x_sae [expr {$axis-0.44}]
set x_saer [expr {$axis+0.44}]
foreach x [list $x_sae $x_saer] { via1 $x $yS }

# vss rail over the latch's substrate tap
set yB [expr {$yS-0.55}]
tap p 0.3 6.35 $yB
rect metal1 0 [expr {$yB-0.2}] $width [expr {$yB+0.2}]
label_at vss metal1 0.1 $yB
tapstack $x_vss3 $yB

# Cross-coupled nfets and the tail, upside down: the dummies' gates face the vss rail,
# the devices' gates the pfets below. The generator contacts the fingers of a short
# device on alternate sides, which puts the middle one on its own side. The tail is
# two single fingers mirrored about the axis, so that both gates face down
set yNt [expr {$yB-0.77}]
set yN [expr {$yNt-1.5}]
set yNb [expr {$yN-1.5}]
set ln [fet xln nfet 3 0.15 3 1.25 $yN v]
set tl [fet xtl nfet 1.5 0.15 1 [expr {$axis-0.5}] $yN 0 topc 0 botc 1]
set tr [fet xtr nfet 1.5 0.15 1 [expr {$axis+0.5}] $yN 0 topc 0 botc 1]
set rn [fet xrn nfet 3 0.15 3 5.25 $yN v]
foreach x [list [lindex $ln 1] [lindex $ln 5] [lindex $rn 1] [lindex $rn 5]] {
    rect locali [expr {$x-0.085}] [expr {$yNt+0.275}] [expr {$x+0.085}] $yB
}
foreach x [list [lindex $tl 0] [lindex $tr 2]] {
    rect locali [expr {$x-0.085}] $yN [expr {$x+0.085}] $yB
}
set y_gn [expr {$yNb-0.275}]
foreach x [list [lindex $ln 3] [lindex $rn 3]] { mcon $x $y_gn }

# the tail's gates are joined in li, and sae reaches them in m2 from both sides
set y_tp [expr {$yN-1.025}]
rect locali [expr {[lindex $tl 1]-0.165}] [expr {$y_tp-0.085}] [expr {[lindex $tr 1]+0.165}] [expr {$y_tp+0.085}]
mcon $axis $y_tp
rect metal1 [expr {$x_sae-0.16}] [expr {$y_tp-0.13}] [expr {$x_saer+0.16}] [expr {$y_tp+0.13}]
foreach x [list $x_sae $x_saer] { via1 $x $y_tp }

# straps over the nfets, where the risers land
set y_o [expr {$yN+1.2}]
set y_d [expr {$yN+0.65}]
set y_t [expr {$yN+0.1}]
foreach {xs vias y} [list [lrange $ln 0 2] [list $x_outr_r] $y_o [lrange $ln 4 6] [list $x_dr] $y_d \
        [list [lindex $tl 2] [lindex $tr 0]] [list $x_tail] $y_t [lrange $rn 0 2] [list $x_df] $y_d \
        [lrange $rn 4 6] [list $x_outf_r] $y_o] {
    set xs [list [lindex $xs 0] [lindex $xs end]]
    foreach x $xs { mcon $x $y }
    foreach x $vias { via1 $x $y }
    set all [concat $xs $vias]
    rect metal1 [expr {[tcl::mathfunc::min {*}$all]-0.16}] [expr {$y-0.13}] [expr {[tcl::mathfunc::max {*}$all]+0.16}] [expr {$y+0.13}]
}

# cross-coupled pfets, the devices' gates facing the nfets; the dummy on the vdd side
# is shorted
set yPt [expr {$yNb-1.75}]
set yP [expr {$yPt-0.5}]
set yPb [expr {$yPt-1.0}]
set lp [fet xlp pfet 1 0.15 3 1.25 $yP]
set rp [fet xrp pfet 1 0.15 3 5.25 $yP]
set y_gp [expr {$yPt+0.32}]
foreach x [list [lindex $lp 3] [lindex $rp 3]] {
    mcon $x $y_gp
    rect metal1 [expr {$x-0.145}] [expr {$y_gp-0.115}] [expr {$x+0.145}] [expr {$y_gn+0.115}]
}
set yC [expr {$yPb-0.81}]
foreach x [list [lindex $lp 1] [lindex $rp 5]] {
    rect locali [expr {$x-0.085}] $yC [expr {$x+0.085}] [expr {$yPb-0.32}]
}
foreach {a c} [list [lindex $lp 4] [lindex $lp 6] [lindex $rp 0] [lindex $rp 2]] {
    rect locali [expr {$a-0.085}] $yC [expr {$c+0.085}] $yPb
}
rect nwell 0 [expr {$yC-0.35}] $width [expr {$yNb-0.5}]
tap n 0.18 6.2 $yC

# each side's drain runs from the nfets down to the pfets in m1, and the sides cross
# to the opposite gate straps in m2
foreach {x1 x2} [list [lindex $lp 0] [lindex $lp 2] [lindex $rp 4] [lindex $rp 6]] {
    foreach x [list $x1 $x2] { mcon $x $yP }
    rect metal1 [expr {$x1-0.145}] [expr {$yP-0.13}] [expr {$x2+0.145}] [expr {$yP+0.13}]
}
set x_outr [lindex $ln 0]
set x_outf [lindex $rn 6]
foreach x [list $x_outr $x_outf] {
    rect metal1 [expr {$x-0.13}] $yP [expr {$x+0.13}] $y_o
}
set y_c1 [expr {$yNb-0.72}]
set y_c2 [expr {$yNb-1.20}]
foreach {xa xb y} [list $x_outr [lindex $rn 3] $y_c1 $x_outf [lindex $ln 3] $y_c2] {
    via1 $xa $y
    via1 $xb $y
    rect metal2 [expr {min($xa,$xb)-0.14}] [expr {$y-0.15}] [expr {max($xa,$xb)+0.14}] [expr {$y+0.15}]
}
set x_outr_n 0.75
set x_outf_n 5.75
foreach x [list $x_outr_n $x_outf_n] { via1 $x $yP }

# Output stage. The generator contacts two short fingers of one device on opposite
# sides, so the inverter pfets and the pull-ups are single fingers with their gates
# facing up, joined in li. They fill their row, and the keepers' pfets (two in series
# a side) sit in a row of their own under the well tap. Below the wide pfets are a
# channel of m1 tracks and the nfets. The keepers' nets come down in m2 straight to
# the nfets' gates and to their tracks
set y_k [expr {$yC-0.98}]
set cl [fet xcl pfet 0.42 0.15 2 1.77 $y_k]
set cr [fet xcr pfet 0.42 0.15 2 4.73 $y_k h]
foreach x [list [lindex $cl 0] [lindex $cr 4]] {
    rect locali [expr {$x-0.085}] $y_k [expr {$x+0.085}] $yC
}
set y_kb [expr {$y_k-0.53}]
set y_kt [expr {$y_k+0.53}]
foreach {x1 x2 y xdrop} [list [expr {[lindex $cl 1]-0.165}] 1.835 $y_kb 1.75 \
        [expr {[lindex $cl 3]-0.165}] 2.835 $y_kt 2.75 \
        3.665 [expr {[lindex $cr 1]+0.165}] $y_kt 3.75 \
        4.665 [expr {[lindex $cr 3]+0.165}] $y_kb 4.75] {
    rect locali $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    drop $xdrop $y
}
foreach x [list [lindex $cl 4] [lindex $cr 0]] { drop $x $y_k }

set y_gt [expr {$yC-2.40}]
set y_g [expr {$y_gt-0.84}]
set y_gb [expr {$y_gt-1.68}]
set il [fet xil pfet 1.68 0.15 1 1.75 $y_g 0 topc 1 botc 0]
set ul [fet xul pfet 1.68 0.15 1 2.75 $y_g 0 topc 1 botc 0]
set ur [fet xur pfet 1.68 0.15 1 3.75 $y_g 0 topc 1 botc 0]
set ir [fet xir pfet 1.68 0.15 1 4.75 $y_g 0 topc 1 botc 0]
set y_bar [expr {$y_gt+0.32}]
rect locali [expr {$x_outr_n-0.085}] [expr {$y_bar-0.085}] [expr {[lindex $ul 1]+0.165}] [expr {$y_bar+0.085}]
rect locali [expr {[lindex $ur 1]-0.165}] [expr {$y_bar-0.085}] [expr {$x_outf_n+0.085}] [expr {$y_bar+0.085}]
foreach x [list $x_outr_n $x_outf_n] { drop $x $y_bar }
rect nwell 0 [expr {$y_gb-0.35}] $width [expr {$yC-0.3}]

# channel between the output stage's pfets and nfets. Stubs from the pfets land on
# tracks above those of the nfets' stubs in the same column, and two stubs of one net
# that meet on their track share an mcon
set ty(vdd) [expr {$y_gb-0.35}]
set ty(reset) [expr {$y_gb-0.75}]
set ty(set) [expr {$y_gb-1.15}]
set ty(qb) [expr {$y_gb-1.55}]
set ty(q) [expr {$y_gb-1.95}]
set ty(vss) [expr {$y_gb-2.35}]
proc land {x y net} {
    global ty reach
    set yt $ty($net)
    rect locali [expr {$x-0.085}] $y [expr {$x+0.085}] [expr {$yt+($yt > $y ? 0.085 : -0.085)}]
    set near 0
    if {[info exists reach($net)]} {
        foreach other $reach($net) { if {abs($other-$x) < 0.36} { set near 1 } }
    }
    if {!$near} { mcon $x $yt }
    lappend reach($net) $x
}
foreach {device nets} [list $il {reset vdd} $ul {vdd qb} $ur {q vdd} $ir {vdd set}] {
    foreach i {0 2} net $nets { land [lindex $device $i] $y_g $net }
}

set yN2t [expr {$ty(vss)-0.30}]
foreach {name x w nets gate} {xon1 0.75 1 {reset vss} outr xon2 1.75 0.84 {vss q} reset
        xon3 2.75 0.42 {q vss} qb xon4 3.75 0.42 {vss qb} q xon5 4.75 0.84 {qb vss} set
        xon6 5.75 1 {vss set} outf} {
    set yc [expr {$yN2t-$w/2.0}]
    set d [fet $name nfet $w 0.15 1 $x $yc 0 topc 0 botc 1]
    land [lindex $d 0] $yc [lindex $nets 0]
    land [lindex $d 2] $yc [lindex $nets 1]
    set yg [expr {$yN2t-$w-0.275}]
    drop $x $yg
    set gy($gate) $yg
}

# The nfets' gates: outr and outf from the latch, the others from the keepers' gates.
# outr and outf are 0.2 um wide, to clear the vdd trunk's vias at the channel
track $x_outr_n $gy(outr) $yP 0.2
track $x_outf_n $gy(outf) $yP 0.2
foreach {x net y} [list 1.75 reset $y_kb 2.75 qb $y_kt 3.75 q $y_kt 4.75 set $y_kb] {
    track $x $gy($net) $y
    via1 $x $ty($net)
    lappend reach($net) $x
}
foreach {x net} [list [lindex $cl 4] q [lindex $cr 0] qb] {
    track $x $ty($net) $y_k
    via1 $x $ty($net)
    lappend reach($net) $x
}

# supplies of the channel and the bottom vss rail
lappend reach(vdd) $x_vdd3
via1 $x_vdd3 $ty(vdd)
via2 $x_vdd3 $ty(vdd)
drop $axis $yC
via1 $axis $ty(vdd)
lappend reach(vdd) $axis
track $axis $ty(vdd) $yC
set yE [expr {$yN2t-1.84}]
tap p 0.3 6.35 $yE
rect metal1 0 [expr {$yE-0.2}] $width [expr {$yE+0.2}]
tapstack $x_vss3 $yE
foreach x {1.25 5.25} {
    via1 $x $ty(vss)
    via1 $x $yE
    lappend reach(vss) $x
    track $x $yE $ty(vss)
}
tracks
label_at q metal1 2.53 $ty(q)

# supplies between the rails in m3
rect metal1 5.2 [expr {$ty(vss_b)-0.13}] [expr {$x_vss3+0.16}] [expr {$ty(vss_b)+0.13}]
via1 $x_vss3 $ty(vss_b)
via2 $x_vss3 $ty(vss_b)
rect metal3 [expr {$x_vss3-0.15}] [expr {$yE-0.17}] [expr {$x_vss3+0.15}] [expr {$ty(vss_b)+0.17}]
rect metal3 [expr {$x_vdd3-0.15}] [expr {$ty(vdd)-0.17}] [expr {$x_vdd3+0.15}] [expr {$yA+0.17}]
set bottom [expr {$yE-0.2}]

# REFL's capacitor sits over the first cells of the array and takes no area of its
# own. Other m3 must keep 1.2 um from its bottom plate and 1.34 um from its top plate,
# so the top plate comes down to REFL in m4 and meets it in the precharge rows, and the
# bottom plate reaches vss through the array's second substrate tap
set mim_w 2.65
set mim_l 2.65
set y_mim [expr {$mim_l/2.0+0.82}]
box 0um -200um 0um -200um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $mim_w l $mim_l
select cell scratch
set capdef [instance list celldef]
delete
box 0 0 0 0
select cell [getcell $capdef child 0 0 parent [format %.3fum $axis] [format %.3fum $y_mim]]
identify xcrefl
select clear
set x_plate 5.0
drop $x_plate [expr {2*$pitch}]
via2 $x_plate [expr {2*$pitch}]
set y_reflm -0.75
rect metal4 [expr {$x_refl-0.165}] [expr {$y_reflm-0.165}] [expr {$x_refl+0.165}] $y_mim
rect metal3 [expr {$x_refl-0.4}] [expr {$y_reflm-0.17}] [expr {$x_refl+0.4}] [expr {$y_reflm+0.17}]
via2 $x_refl $y_reflm
via3 $x_refl $y_reflm

# column tracks; REFL and RBL narrow to 0.2 um over the pair, clear of the gates beside them
track $x_wbl 0.5 $top
track $x_vddt $y_pp $y_ntap
track $x_vdd_l $y_pp $yA
track $x_vdd_r $y_pp $yA
track $x_vrs 0.5 $y_vrs
track $x_shield $ty(vss_b) $top
track $x_rbl $ty(rbl_t) [expr {$y_pp+0.16}]
track $x_rbla [expr {$y_pp-0.16}] [expr {$top-0.8}]
track $x_rbl $ty(rbl_b) $ty(rbl_t) 0.2
track $x_refl $ty(refl_t) [expr {$y_reflm+0.185}]
track $x_refl $ty(refl_b) $ty(refl_t) 0.2
track $x_vssl $ty(vss_b) $ty(vss_t)
track $x_vssr $ty(vss_b) $ty(vss_t)
track $x_dr $y_d $ty(dr_u)
track $x_df $y_d $ty(df_u)
track $x_tl $y_tm $ty(tail)
track $x_tr $y_tm $ty(tail)
track $x_tail $y_t $y_tm
track $x_outr_r $y_o $yR
track $x_outf_r $y_o $yR
track $x_sae $y_tp $yS
track $x_saer $y_tp $yS

# ports and probed nets
label_at wbl metal2 $x_wbl [expr {$top-0.5}]
label_at rbl metal2 $x_rbla [expr {$top-1.0}]
label_at refl metal2 $x_refl $y_pn

select top cell
expand
gds write $out/saurel_column.gds
puts "column: width $width um, height [format %.2f [expr {$y_vrs+0.2-$bottom}]] um"
quit -noprompt
