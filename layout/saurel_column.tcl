# run from the project's root (make layout)
# lengths are in um, and every device is placed by the centre of its diffusion

set out build/layout
file mkdir $out
load saurel_column -force
units internal
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# contacts with their metal enclosures
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via1v {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    rect metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc label_at {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

# kit device, its diffusion centred on x y; orient v turns it upside down
set defs [dict create]
proc dev {name type w l nf x y {orient 0}} {
    global defs
    set key "$type $w $l $nf"
    if {![dict exists $defs $key]} {
        box 0um -200um 0um -200um
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 scratch w $w l $l nf $nf guard 0 topc 1 botc 0
        select cell scratch
        dict set defs $key [instance list celldef]
        delete
    }
    set shift 0
    if {$nf == 1} { set shift [expr {$type eq "nfet" ? 0.155 : 0.18}] }
    if {$orient eq "v"} { set shift [expr {-$shift}] }
    box 0 0 0 0
    set inst [getcell [dict get $defs $key] $orient child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y+$shift}]]]
    select cell $inst
    identify $name
    select clear
}

# strips of substrate or well tap with their m1 rail
proc tapstrip {type x1 x2 y} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    rect locali $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
    rect metal1 0 [expr {$y-0.2}] $::width [expr {$y+0.2}]
    for {set x [expr {$x1+0.2}]} {$x < $x2-0.3} {set x [expr {$x+0.5}]} {
        rect $cont $x [expr {$y-0.085}] [expr {$x+0.17}] [expr {$y+0.085}]
        rect mcon $x [expr {$y-0.085}] [expr {$x+0.17}] [expr {$y+0.085}]
    }
}
proc tapblock {type x y} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    rect locali [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect metal1 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect $cont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via1 $x $y
}

# column tracks (m2) and width
set width 13.5
set x_wbl 7.645
set x_vss1 8.65
set x_rbl 9.82
set x_vss2 10.55
set x_refl 11.28
set x_ref 11.5
set x_vss3 12.6
set x_vdd 13.1
set nfet_width 0.55
set pair 7.15
set top [expr {8*$pair}]

# gain cells, mirrored in pairs about the shared n-well tap
for {set k 0} {$k < 8} {incr k} {
    set y0 [expr {$k*$pair}]
    tapstrip p 0.3 [expr {$width-0.3}] $y0
    tapstrip n 0.3 [expr {$width-0.3}] [expr {$y0+3.575}]
    rect nwell 0 [expr {$y0+1.89}] $width [expr {$y0+5.26}]
    foreach {cell sign base} [list [expr {2*$k}] 1 $y0 [expr {2*$k+1}] -1 [expr {$y0+$pair}]] {
        # the cell's nfets keep their edge toward the n-well and widen toward the substrate tap
        set yn [expr {$base+$sign*(1.55-$nfet_width/2)}]
        set yp [expr {$base+$sign*2.59}]
        set up [expr {$sign > 0 ? "0" : "v"}]
        set down [expr {$sign > 0 ? "v" : "0"}]
        dev xs$cell nfet $nfet_width 8 1 4.6 $yn $up
        dev xr$cell nfet $nfet_width 0.15 1 9.6 $yn $down
        dev xd$cell nfet $nfet_width 0.15 1 $x_ref $yn $up
        dev xw$cell pfet 0.42 1 1 7.0 $yp $up

        # read word line and its gate strap
        set ra [expr {$base+$sign*0.34}]
        set rb [expr {$base+$sign*0.60}]
        rect metal1 0 [expr {min($ra,$rb)}] $width [expr {max($ra,$rb)}]
        set ga [expr {$base+$sign*0.34}]
        set gb [expr {$yn-$sign*($nfet_width/2+0.16)}]
        rect metal1 9.455 [expr {min($ga,$gb)}] 9.745 [expr {max($ga,$gb)}]
        label_at rwl$cell metal1 0.3 [expr {($ra+$rb)/2}]

        # write word line through the write device's gate contact
        set wa [expr {$yp+$sign*0.415}]
        set wb [expr {$yp+$sign*0.645}]
        rect metal1 0 [expr {min($wa,$wb)}] $width [expr {max($wa,$wb)}]
        label_at wwlb$cell metal1 0.3 [expr {($wa+$wb)/2}]

        # storage source and the reference device to the vss tap in li
        set lt [expr {$base+$sign*0.17}]
        rect locali 0.37 [expr {min($lt,$yn)}] 0.54 [expr {max($lt,$yn)}]
        set gt [expr {$yn+$sign*($nfet_width/2+0.36)}]
        rect locali [expr {$x_ref+0.135}] [expr {min($lt,$gt)}] [expr {$x_ref+0.305}] [expr {max($lt,$gt)}]

        # the reference gate contact faces the n-well, because below the diffusion its pad would meet rwl
        set pa [expr {$yn+$sign*($nfet_width/2+0.16)}]
        set pb [expr {$yn+$sign*($nfet_width/2+0.39)}]
        rect metal1 [expr {$x_ref-0.25}] [expr {min($pa,$pb)}] [expr {$x_ref+0.25}] [expr {max($pa,$pb)}]

        # vss between the read drain and the reference drain, in li and m1
        set sa [expr {$yn-$sign*0.45}]
        set sb [expr {$yn+$sign*0.45}]
        rect locali [expr {$x_vss2-0.085}] [expr {min($lt,$sb)}] [expr {$x_vss2+0.085}] [expr {max($lt,$sb)}]
        rect metal1 [expr {$x_vss2-0.15}] [expr {min($sa,$sb)}] [expr {$x_vss2+0.15}] [expr {max($sa,$sb)}]
        rect mcon [expr {$x_vss2-0.085}] [expr {$yn+0.1}] [expr {$x_vss2+0.085}] [expr {$yn+0.27}]
        via1v $x_vss2 [expr {$yn-0.1}]

        # mid node, read bit line, reference line, write bit line
        rect metal1 8.63 [expr {$yn-0.21}] 9.495 [expr {$yn+0.21}]
        via1v $x_rbl $yn
        via1v $x_refl $yn
        via1v $x_wbl $yp

        # storage node from the write device to the storage gate
        set sa [expr {$yn+$sign*($nfet_width/2+0.16)}]
        set sb [expr {$yp-$sign*0.21}]
        rect metal1 6.24 [expr {min($sa,$sb)}] 6.47 [expr {max($sa,$sb)}]
        label_at sn$cell metal1 6.355 [expr {($sa+$sb)/2}]
    }
    foreach x [list $x_vss1 $x_vss2 $x_vss3] { via1 $x $y0 }
    via1 $x_vdd [expr {$y0+3.575}]
}
tapstrip p 0.3 [expr {$width-0.3}] $top
foreach x [list $x_vss1 $x_vss2 $x_vss3] { via1 $x $top }

# bit line capacitors over the array; the top plate goes to its line in m4
proc mim {name xc yc xline shield} {
    global x_vss1
    box 0um -200um 0um -200um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w 2 l 2
    select cell scratch
    set def [instance list celldef]
    delete
    box 0 0 0 0
    select cell [getcell $def child 0 0 parent [format %.3fum $xc] [format %.3fum $yc]]
    identify $name
    select clear
    rect metal4 [expr {$xc-1.0}] [expr {$yc+0.5}] [expr {$xc-0.3}] [expr {$yc+1.83}]
    rect metal4 [expr {$xc-1.0}] [expr {$yc+1.49}] [expr {$xline+0.165}] [expr {$yc+1.83}]
    rect metal3 [expr {$xline-0.25}] [expr {$yc+1.41}] [expr {$xline+0.25}] [expr {$yc+1.91}]
    via2 $xline [expr {$yc+1.66}]
    via3 $xline [expr {$yc+1.66}]
    rect metal3 [expr {$xc+1.93}] [expr {$yc-0.3}] [expr {$x_vss1+0.17}] [expr {$yc+0.3}]
    via2 $x_vss1 $yc
    # a refl strap crosses rbl, so vss m3 is laid under the crossing
    if {$shield} {
        rect metal3 [expr {$x_vss1-0.17}] [expr {$yc+1.39}] 10.3 [expr {$yc+1.93}]
        via2 $x_vss1 [expr {$yc+1.66}]
    }
}
mim xcrbl 4.8 [expr {6*$pair+3.575}] $x_rbl 0
mim xcrefl 4.8 [expr {1*$pair+3.575}] $x_refl 1

# precharge, reference sampling and the dummy sampling gate on rbl
rect metal1 0 -0.60 $width -0.34
label_at pre metal1 0.3 -0.47
dev xdsn nfet 0.42 0.15 1 9.6 -1.34
dev xsn nfet 0.42 0.15 1 $x_ref -1.34
rect metal1 9.455 -0.97 9.745 -0.34
rect metal1 [expr {$x_ref-0.145}] -0.97 [expr {$x_ref+0.145}] -0.34
rect metal1 9.265 -1.55 9.935 -1.13
via1v $x_rbl -1.34
via1v $x_refl -1.34
rect metal1 [expr {$x_ref+0.105}] -1.69 [expr {$x_ref+0.335}] -1.34
rect metal1 0 -1.95 $width -1.69
label_at vref metal1 0.3 -1.82

# vss between the rbl and refl diffusions, as in the array
rect locali [expr {$x_vss2-0.085}] -1.6 [expr {$x_vss2+0.085}] 0
rect metal1 [expr {$x_vss2-0.15}] -1.55 [expr {$x_vss2+0.15}] -0.8
rect mcon [expr {$x_vss2-0.085}] -1.5 [expr {$x_vss2+0.085}] -1.33
via1v $x_vss2 -1.05

rect nwell 0 -5.3 $width -1.89
dev xdsp pfet 0.42 0.15 1 9.6 -2.45 v
dev xsp pfet 0.42 0.15 1 $x_ref -2.45 v
rect metal1 9.265 -2.66 9.935 -2.24
via1v $x_rbl -2.45
via1v $x_refl -2.45
rect metal1 [expr {$x_ref+0.105}] -2.45 [expr {$x_ref+0.335}] -1.95
rect metal1 [expr {$x_vss2-0.15}] -2.69 [expr {$x_vss2+0.15}] -2.21
via1v $x_vss2 -2.45
rect metal1 0 -3.095 $width -2.865
label_at preb metal1 0.3 -2.98
dev xpre pfet 1 0.15 1 9.6 -3.8
via1v $x_rbl -3.8
rect metal1 9.265 -4.68 9.495 -3.8
tapstrip n 0.3 [expr {$width-0.3}] -4.88
via1 $x_vdd -4.88

# sense amplifier below the array, mirror-symmetric about the axis of the input
# pair. The input pair and the output latch reach their nets through channels of
# m3 tracks, where a stub from the row above a channel ends on one of its upper
# tracks and a stub from the row below on a lower one, so that no two stubs meet
set axis 5.975
set pitch 0.64
set reach [dict create]
set risers [list rbl m2 0.35 q m4 [expr {$axis+0.35}] qb m4 [expr {$axis-0.35}] \
    reset m2 [expr {$axis-3.67}] set m2 [expr {$axis+3.67}] vss m2 12.6 vdd m2 13.1]

proc channel {name first nets} {
    global pitch
    set y $first
    foreach net $nets {
        set ::ty($name,$net) $y
        set y [expr {$y-$pitch}]
    }
    return [expr {$y+$pitch}]
}
proc reach {chan net x} {
    global reach
    dict lappend reach "$chan $net" $x
}
proc stub {chan net x y} {
    set yt $::ty($chan,$net)
    set e [expr {$yt < $y ? -0.185 : 0.185}]
    rect metal2 [expr {$x-0.14}] [expr {min($y,$yt+$e)}] [expr {$x+0.14}] [expr {max($y,$yt+$e)}]
    via2 $x $yt
    reach $chan $net $x
}
proc stack {x y} {
    via1v $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x-0.36}] [expr {$y-0.17}] [expr {$x+0.36}] [expr {$y+0.17}]
}

# pad offsets of the kit's devices, relative to the diffusion centre
proc fingerpitch {l} { expr {$l > 0.19 ? $l+0.29 : 0.48} }
proc gatey {type w} { expr {$w/2.0 + ($type eq "nfet" ? 0.275 : 0.32)} }

# one device: sd lists the nets of its diffusions from left to right and gates
# those of its fingers. In sd, m1:NET is a diffusion that the caller joins in
# m1. In gates, vsstie ties the gate to the left diffusion, and m1:NET straps it
# in m1 past the row's own tracks, so that its stub cannot meet theirs
proc row_dev {name type w l x y orient sdchan sd gatechan gates} {
    set nf [llength $gates]
    dev $name $type $w $l $nf $x $y $orient
    set s [expr {$orient eq "v" ? -1 : 1}]
    if {$nf == 1} { set step [expr {$l+0.29}]; set x0 [expr {$x-$step/2}] } else {
        set step [fingerpitch $l]; set x0 [expr {$x-1.5*$step}] }
    set i 0
    foreach net $sd {
        set xp [expr {$x0+$i*$step}]
        if {![string match "m1:*" $net]} {
            via1v $xp $y
            stub $sdchan $net $xp $y
        }
        incr i
    }
    set gy [gatey $type $w]
    set i 0
    foreach net $gates {
        set xg [expr {$x0+($i+0.5)*$step}]
        set yg [expr {$y+$s*$gy}]
        if {$net eq "vsstie"} {
            set ya [expr {$y+$s*($w/2.0-0.15)}]
            set yb [expr {$yg+$s*0.115}]
            rect metal1 [expr {$x0-0.115}] [expr {min($ya,$yb)}] $x [expr {max($ya,$yb)}]
        } elseif {[string match "m1:*" $net]} {
            set net [string range $net 3 end]
            set yt $::ty($gatechan,$net)
            rect metal1 [expr {$xg-0.145}] [expr {min($yg,$yt)}] [expr {$xg+0.145}] [expr {max($yg,$yt)}]
            via1 $xg $yt
            via2 $xg $yt
            reach $gatechan $net $xg
        } else {
            via1 $xg $yg
            stub $gatechan $net $xg $yg
        }
        incr i
    }
}

# input pair, ABBA over BAAB with a dummy at each end of both rows
set y_i1 -6.2
channel c0 [expr {$y_i1+1.4}] {rbl}
set last [channel c1u [expr {$y_i1-0.8}] {tail dr df vss}]
set last [channel c1m [expr {$last-$pitch}] {refl}]
set last [channel c1l [expr {$last-$pitch}] {vss dr df tail}]
set y_i2 [expr {$last-0.8}]
set last [channel c2 [expr {$y_i2-1.4}] {rbl}]
set slots {2.6 3.95 5.3 6.65 8.0 9.35}
foreach {name orient sd gate chan} {
    xdi1a 0 {vss vss} vsstie c0
    xinr1 0 {dr tail} rbl c0
    xinf1 v {m1:tail m1:df} m1:refl c1m
    xinf2 v {df tail} m1:refl c1m
    xinr2 0 {m1:tail dr} rbl c0
    xdi1b 0 {vss vss} vsstie c0
} x $slots {
    row_dev $name nfet 1 0.5 $x $y_i1 $orient c1u $sd $chan [list $gate]
}
foreach {name orient sd gate chan} {
    xdi2a v {vss vss} vsstie c2
    xinf3 0 {df tail} m1:refl c1m
    xinr3 v {m1:tail dr} rbl c2
    xinr4 v {m1:dr tail} rbl c2
    xinf4 0 {m1:tail df} m1:refl c1m
    xdi2b v {vss vss} vsstie c2
} x $slots {
    row_dev $name nfet 1 0.5 $x $y_i2 $orient c1l $sd $chan [list $gate]
}

# neighbouring diffusions of one net are joined in m1, so that each pair has one stub
foreach y [list $y_i1 $y_i2] {
    foreach slot {1 2 3} {
        set x [expr {[lindex $slots $slot]+0.395}]
        rect metal1 [expr {$x-0.115}] [expr {$y-0.15}] [expr {$x+0.675}] [expr {$y+0.15}]
    }
}

# rows of the latch, from the top down
set y_vdd1 [expr {$y_i2-1.38}]
set y_p2 [expr {$y_i2-2.08}]
set y_sae [expr {$y_p2-[gatey pfet 0.42]}]
set y_vss1 [expr {$y_p2-1.2}]
set y_n1 [expr {$y_p2-3.6}]
set y_p1 [expr {$y_n1-3.97}]
set y_vdd2 [expr {$y_p1-1.33}]
set y_p3 [expr {$y_vdd2-3.45}]
set y_n2 [expr {$y_p3-2.7}]
tapstrip n 0.3 [expr {$width-0.3}] $y_vdd1
tapstrip p 0.3 [expr {$width-0.3}] $y_vss1
tapstrip n 0.3 [expr {$width-0.3}] $y_vdd2
via1 $x_vdd $y_vdd1
via1 $x_vss3 $y_vss1
via1 $x_vdd $y_vdd2

# reset pfets, their gates on one sae bar
foreach {name sd dx} {xror {vdd outr} -3.285 xrdr {vdd dr} -1.935 xrt {tail vdd} 0 xrdf {df vdd} 1.935 xrof {outf vdd} 3.285} {
    dev $name pfet 0.42 0.5 1 [expr {$axis+$dx}] $y_p2 v
    set vdd [expr {$axis+$dx+([lindex $sd 0] eq "vdd" ? -0.395 : 0.395)}]
    rect metal1 [expr {$vdd-0.115}] [expr {$y_p2+0.2}] [expr {$vdd+0.115}] [expr {$y_vdd1-0.15}]
}
rect metal1 [expr {$axis-3.43}] [expr {$y_sae-0.115}] [expr {$axis+3.43}] [expr {$y_sae+0.115}]

# latch nfets, the tail and the inverter nfets. The cross-coupled nfets are
# flipped so that their gates face the pfets below, and the end dummies' gates
# face the vss rail above
set x_lnr [expr {$axis-1.81}]
set x_lnf [expr {$axis+1.81}]
dev xirn nfet 1 0.15 1 [expr {$axis-3.45}] $y_n1 v
dev xlnr nfet 3 0.15 3 $x_lnr $y_n1 v
dev xtail nfet 3 0.15 1 [expr {$axis+0.22}] $y_n1 v
dev xlnf nfet 3 0.15 3 $x_lnf $y_n1 v
dev xisn nfet 1 0.15 1 [expr {$axis+3.45}] $y_n1 v
foreach x [list [expr {$axis-3.23}] [expr {$axis+0.44}] [expr {$axis+3.23}]] {
    rect metal1 [expr {$x-0.115}] [expr {$y_n1+0.4}] [expr {$x+0.115}] [expr {$y_vss1-0.15}]
}
foreach x [list $x_lnr $x_lnf] {
    foreach dx {-0.48 0.48} {
        rect metal1 [expr {$x+$dx-0.145}] [expr {$y_n1+1.7}] [expr {$x+$dx+0.145}] [expr {$y_vss1-0.15}]
    }
    foreach dx {-0.48 0.48} {
        rect metal1 [expr {$x+$dx-0.385}] [expr {$y_n1-0.15}] [expr {$x+$dx+0.385}] [expr {$y_n1+0.15}]
    }
}

# latch pfets and the inverter pfets, gates facing the nfets above
set x_lpr $x_lnr
set x_lpf $x_lnf
dev xirp pfet 1.68 0.15 1 [expr {$axis-3.45}] $y_p1
dev xlpr pfet 1 0.15 3 $x_lpr $y_p1
dev xlpf pfet 1 0.15 3 $x_lpf $y_p1
dev xisp pfet 1.68 0.15 1 [expr {$axis+3.45}] $y_p1
foreach x [list [expr {$axis-3.23}] [expr {$axis+3.23}]] {
    rect metal1 [expr {$x-0.115}] [expr {$y_vdd2+0.15}] [expr {$x+0.115}] [expr {$y_p1-0.4}]
}
# the vdd-side dummy is shorted on its pads, the other dummy gets its own strap
foreach {x side} [list $x_lpr 1 $x_lpf -1] {
    set inner [expr {$x+$side*0.24}]
    set outer [expr {$x+$side*0.72}]
    rect metal1 [expr {min($inner,$outer)-0.115}] [expr {$y_vdd2+0.15}] [expr {max($inner,$outer)+0.115}] [expr {$y_p1-0.4}]
    set pad [expr {$x-$side*0.48}]
    rect metal1 [expr {$pad-0.145}] [expr {$y_vdd2+0.15}] [expr {$pad+0.145}] [expr {$y_p1-0.8}]
    set a [expr {$x-$side*0.835}]
    set b [expr {$x-$side*0.125}]
    rect metal1 [expr {min($a,$b)}] [expr {$y_p1-0.15}] [expr {max($a,$b)}] [expr {$y_p1+0.15}]
}

# drain, gate straps and crossing of each side
set gn [gatey nfet 3]
set gp [gatey pfet 1]
foreach side {-1 1} {
    set x_out [expr {$axis+$side*2.62}]
    set x_gate [expr {$axis+$side*1.81}]
    set x_up [expr {$axis+$side*2.89}]
    set y_inv [expr {$y_n1-[gatey nfet 1]}]
    via1v $x_up $y_p2
    via1 $x_up $y_inv
    set x_end [expr {$axis+$side*(1.81+0.72)}]
    rect metal1 [expr {min($x_end,$x_up)}] [expr {$y_inv-0.13}] [expr {max($x_end,$x_up)}] [expr {$y_inv+0.13}]
    rect metal2 [expr {$x_up-0.14}] [expr {$y_inv-0.14}] [expr {$x_up+0.14}] [expr {$y_p2+0.16}]
    rect metal1 [expr {$axis+$side*2.575-0.16}] [expr {$y_p1+0.3}] [expr {$axis+$side*2.575+0.16}] [expr {$y_n1-1.3}]
    rect metal1 [expr {$x_gate-0.145}] [expr {$y_p1+$gp}] [expr {$x_gate+0.145}] [expr {$y_n1-$gn}]
    set x_inv [expr {$axis+$side*3.45}]
    foreach {y g} [list $y_n1 [expr {-[gatey nfet 1]}] $y_p1 [gatey pfet 1.68]] {
        set yg [expr {$y+$g}]
        set a [expr {$x_inv+$side*0.145}]
        set b [expr {$x_out-$side*0.115}]
        rect metal1 [expr {min($a,$b)}] [expr {$yg-0.115}] [expr {max($a,$b)}] [expr {$yg+0.115}]
    }
    set y_cross [expr {$side < 0 ? $y_n1-2.25 : $y_n1-2.75}]
    set x_far [expr {$axis-$side*1.81}]
    via1 [expr {$axis+$side*2.575}] $y_cross
    via1 $x_far $y_cross
    rect metal2 [expr {min($x_far,$x_out)-0.14}] [expr {$y_cross-0.14}] [expr {max($x_far,$x_out)+0.14}] [expr {$y_cross+0.14}]
}

# dr, df and tail from the input pair, in m4 down to the reset pfets and the latch
foreach {net x} [list dr [expr {$axis-1.54}] tail $axis df [expr {$axis+1.54}]] {
    reach c1u $net $x
    reach c1l $net $x
    via3 $x $ty(c1u,$net)
    via3 $x $ty(c1l,$net)
    stack $x $y_p2
    stack $x $y_n1
    rect metal4 [expr {$x-0.165}] [expr {$y_n1-0.165}] [expr {$x+0.165}] [expr {$ty(c1u,$net)+0.165}]
}
rect metal1 [expr {$axis-0.51}] [expr {$y_p2-0.16}] [expr {$axis+0.13}] [expr {$y_p2+0.16}]

# sae from its bar down to the tail gate
via1 [expr {$axis+0.44}] $y_sae
via1 [expr {$axis+0.44}] [expr {$y_n1-[gatey nfet 3]}]
rect metal2 [expr {$axis+0.3}] [expr {$y_n1-[gatey nfet 3]}] [expr {$axis+0.58}] $y_sae

# output latch, pfets over nfets with the channel of their drains between
set y_g [expr {$y_vdd2-0.85}]
foreach net {reset qb q set} { set ty(c6,$net) $y_g }
reach c6 qb [expr {$axis-0.75}]
reach c6 q [expr {$axis+0.75}]
channel c7u [expr {$y_p3-0.4}] {vdd q qb vss}
set y_h [expr {$y_n2-1.3}]
foreach net {reset qb q set} { set ty(c8,$net) $y_h }
set bottom [expr {$y_h-0.6}]
foreach {name sd gate dx} {xqpa {vdd m1:qx} reset -1.5 xqpb {m1:qx q} qb -0.5 xqbpb {qb m1:qbx} q 0.5 xqbpa {m1:qbx vdd} set 1.5} {
    row_dev $name pfet 0.42 0.15 [expr {$axis+$dx}] $y_p3 0 c7u $sd c6 [list $gate]
}
rect metal1 [expr {$axis-1.395}] [expr {$y_p3-0.2}] [expr {$axis-0.605}] [expr {$y_p3+0.2}]
rect metal1 [expr {$axis+0.605}] [expr {$y_p3-0.2}] [expr {$axis+1.395}] [expr {$y_p3+0.2}]
foreach {name w sd gate dx} {xqna 0.84 {vss q} reset -1.75 xqnb 0.42 {q vss} qb -0.75 xqbnb 0.42 {vss qb} q 0.75 xqbna 0.84 {qb vss} set 1.75} {
    row_dev $name nfet $w 0.15 [expr {$axis+$dx}] $y_n2 v c7u $sd c8 [list $gate]
}

# pull-ups of q and qb beside the inverter pfets, on their gates, with vdd inside and the drain outside
foreach {name net side} {xqbpd qb -1 xqpd q 1} {
    set x [expr {$axis+$side*4.55}]
    dev $name pfet 1.68 0.15 1 $x $y_p1
    set yg [expr {$y_p1+[gatey pfet 1.68]}]
    set a [expr {$axis+$side*3.45}]
    rect metal1 [expr {min($a,$x)-0.145}] [expr {$yg-0.115}] [expr {max($a,$x)+0.145}] [expr {$yg+0.115}]
    set inner [expr {$x-$side*0.22}]
    rect metal1 [expr {$inner-0.115}] [expr {$y_vdd2+0.15}] [expr {$inner+0.115}] [expr {$y_p1-0.4}]
    set outer [expr {$x+$side*0.22}]
    via1v $outer $y_p1
    stub c7u $net $outer $y_p1
}

# reset and set from the inverters down to the output latch
foreach {net side} {reset -1 set 1} {
    set x [expr {$axis+$side*3.67}]
    via1v $x $y_n1
    via1v $x $y_p1
    rect metal2 [expr {$x-0.14}] $ty(c6,$net) [expr {$x+0.14}] [expr {$y_n1+0.16}]
}

# wells and taps of the amplifier
rect nwell 0 [expr {$y_p2-0.75}] $width [expr {$y_vdd1+0.4}]
rect nwell 0 [expr {$y_p3-1.85}] $width [expr {$y_n1-2.15}]
foreach y [list $y_i1 $y_i2 $ty(c7u,vss)] { tapblock p $x_vss3 $y }

# tracks, each from its first to its last stub or riser
foreach {net layer x} $risers { set riser($net) [list $layer $x] }
foreach key [dict keys $reach] {
    lassign $key chan net
    set xs [dict get $reach $key]
    if {[info exists riser($net)]} { lappend xs [lindex $riser($net) 1] }
    if {$net eq "rbl" && $chan eq "c0"} { lappend xs $x_rbl; via2 $x_rbl $ty($chan,$net) }
    if {$net eq "refl"} { lappend xs $x_refl; via2 $x_refl $ty($chan,$net) }
    if {$net eq "vss" && [string match c1* $chan]} { lappend xs $x_vss2; via2 $x_vss2 $ty($chan,$net) }
    set y $ty($chan,$net)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.19}] [expr {$y-0.17}] [expr {[tcl::mathfunc::max {*}$xs]+0.19}] [expr {$y+0.17}]
    dict lappend used $net $y
}

# risers
foreach {net layer x} $risers {
    if {$net in {vss vdd}} continue
    set ys [dict get $used $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {$layer eq "m2"} {
        rect metal2 [expr {$x-0.14}] [expr {$y1-0.185}] [expr {$x+0.14}] [expr {$y2+0.185}]
        foreach y $ys { via2 $x $y }
    } else {
        rect metal4 [expr {$x-0.165}] [expr {$y1-0.165}] [expr {$x+0.165}] [expr {$y2+0.165}]
        foreach y $ys { via3 $x $y }
    }
}
foreach y [dict get $used vss] { via2 $x_vss3 $y }
foreach y [dict get $used vdd] { via2 $x_vdd $y }

# column tracks in m2
set ytop [expr {$top+0.2}]
set c0 $ty(c0,rbl)
rect metal2 [expr {$x_wbl-0.15}] -0.2 [expr {$x_wbl+0.15}] $ytop
rect metal2 [expr {$x_vss1-0.15}] -0.2 [expr {$x_vss1+0.15}] $ytop
rect metal2 [expr {$x_rbl-0.15}] [expr {$c0-0.185}] [expr {$x_rbl+0.15}] $ytop
rect metal2 [expr {$x_vss2-0.15}] [expr {$ty(c1l,vss)-0.185}] [expr {$x_vss2+0.15}] $ytop
rect metal2 [expr {$x_refl-0.15}] [expr {$ty(c1m,refl)-0.185}] [expr {$x_refl+0.15}] $ytop
rect metal2 [expr {$x_vss3-0.15}] [expr {[tcl::mathfunc::min {*}[dict get $used vss]]-0.185}] [expr {$x_vss3+0.15}] $ytop
rect metal2 [expr {$x_vdd-0.15}] [expr {$ty(c7u,vdd)-0.185}] [expr {$x_vdd+0.15}] $ytop

# ports and probed nets
label_at wbl metal2 $x_wbl [expr {$top-0.5}]
label_at rbl metal2 $x_rbl [expr {$top-0.5}]
label_at refl metal2 $x_refl [expr {$top-0.5}]
label_at vss metal2 $x_vss3 [expr {$top-0.5}]
label_at vdd metal2 $x_vdd [expr {$top-0.5}]
label_at sae metal1 $axis $y_sae
label_at q metal3 [expr {$axis-1.0}] $ty(c7u,q)
select top cell
expand
gds write $out/saurel_column.gds
puts "column: width $width um, height [format %.2f [expr {$top+0.2-$bottom}]] um"
quit -noprompt
