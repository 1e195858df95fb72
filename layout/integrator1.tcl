units internal
snap internal
drc off
load integrator1 -silent

# coordinates in um, drawn in internal units of 5 nm
proc iu {v} { return [expr {int(round($v / 0.005))}] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# square pad of size s centred on x y
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with their metal pads
proc v1 {x y} { sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26 }
proc v2 {x y} { sq m2 $x $y 0.38; sq m3 $x $y 0.38; sq via2 $x $y 0.28 }
proc v3 {x y} { sq m3 $x $y 0.4; sq m4 $x $y 0.4; sq via3 $x $y 0.32 }
proc v4 {x y} { sq m4 $x $y 1.3; sq m5 $x $y 1.6; sq via4 $x $y 1.18 }

# wire of width w from x1 y1 to x2 y2, horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        r $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        r $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# place a generator cell with its origin at x y
proc place {name dev x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [iu $x] [iu $y]
    identify $name
    select clear
}

proc portlabel {name layer x y} {
    sq $layer $x $y 0.4
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
    port make
}

# metal claimed by each net, so that a slip in the coordinates below stops the script
# instead of shorting two nets
set claims [dict create]
set clashes 0
set spacing [dict create m2 0.14 m3 0.3 m4 0.3 m5 1.6]
proc claim {layer net x1 y1 x2 y2} {
    global claims spacing
    set s [dict get $spacing $layer]
    if {[dict exists $claims $layer]} {
        foreach c [dict get $claims $layer] {
            lassign $c n a1 b1 a2 b2
            if {$n ne $net && $x1 < $a2 + $s && $a1 < $x2 + $s && $y1 < $b2 + $s && $b1 < $y2 + $s} {
                puts "clash on $layer: $net at {$x1 $y1 $x2 $y2} with $n at {$a1 $b1 $a2 $b2}"
                incr ::clashes
            }
        }
    }
    dict lappend claims $layer [list $net $x1 $y1 $x2 $y2]
}

# a kit transistor with its origin at x y, wired. strips names the net of each source and
# drain strip (- for none), gates the net of each finger (d for a dummy, tied with the next
# dummy to the strip between them). pins gives each net its pin: L n or R n is its bar led
# out to the left or right (slot n), X dx a point on its bar, T dx or B dx a gate pin above
# or below the ring. Options: tie {side net} contacts the guard ring on that side to the
# net's bar, diode j ties strip j to the gate, flip 1 stacks the bars the other way up and
# ties the dummies on top. Fingers under 0.26 um alternate their gate contacts, the first
# one below, and a gate net on both kinds of finger gets a bar on each side, joined on metal3.
# Under 0.8 um wide the two bars of a finger would touch, so the second net's via moves
# 0.1 um off its strip.
proc mos {name model w l x y strips gates pins args} {
    global PIN
    set nf [llength $gates]
    # alternating gate contacts widen the finger pitch
    set p [expr {$l + ($nf > 1 && $l < 0.26 ? 0.33 : 0.29)}]
    set pch [string match p* $model]
    set fbx [expr {$nf * $p / 2.0 + 0.57}]
    set fby [expr {$w / 2.0 + ($pch ? 0.83 : 0.785)}]
    set pad0 [expr {$w / 2.0 + ($pch ? 0.205 : 0.16)}]
    set pad1 [expr {$pad0 + 0.23}]
    set hp [expr {max($l / 2.0 - 0.02, 0.145)}]
    set opts [dict create]
    foreach {k v} $args { dict set opts $k $v }
    set fs [expr {[dict exists $opts flip] ? -1 : 1}]
    set gen [list w $w l $l nf $nf]
    foreach {k v} [dict get [dict merge {tie {}} $opts] tie] {
        dict set gen [expr {$k eq "L" ? "viagl" : "viagr"}] 100
    }
    place $name sky130_fd_pr__$model $x $y {*}$gen
    # strips to bars
    set snets {}
    foreach n $strips { if {$n ne "-" && [lsearch $snets $n] < 0} { lappend snets $n } }
    set k [llength $snets]
    set i 0
    foreach n $snets {
        set yb [expr {$k == 1 ? $y : $y + $fs * (($w / 2.0 - 0.2) - $i * ($w - 0.4) / ($k - 1))}]
        set thin [expr {$w < 0.8 && $i == 1}]
        set xs {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {[lindex $strips $j] eq $n} {
                set sx [expr {$x + ($j - $nf / 2.0) * $p}]
                if {$thin} { set sx [expr {$sx + 0.1}] }
                v1 $sx $yb
                lappend xs $sx
            }
        }
        set xa [expr {[::tcl::mathfunc::min {*}$xs]}]
        set xb [expr {[::tcl::mathfunc::max {*}$xs]}]
        lassign [dict get $pins $n] side sl
        if {$side eq "L"} {
            set px [expr {$x - $fbx - 0.6 - 0.8 * $sl}]
            set xa $px
        } elseif {$side eq "R"} {
            set px [expr {$x + $fbx + 0.6 + 0.8 * $sl}]
            set xb $px
        } else {
            set px [expr {$x + $sl}]
        }
        wire m2 0.26 $xa $yb $xb $yb
        claim m2 $n [expr {$xa - 0.19}] [expr {$yb - 0.19}] [expr {$xb + 0.19}] [expr {$yb + 0.19}]
        set PIN($name,$n) [list $px $yb]
        if {[dict exists $opts tie] && [dict exists [dict get $opts tie] $side] && [dict get [dict get $opts tie] $side] eq $n} {
            v1 [expr {$side eq "L" ? $x - $fbx : $x + $fbx}] $yb
        }
        incr i
    }
    # gates to bars, on the side that their pins name
    set gnets {}
    foreach n $gates { if {$n ne "d" && [lsearch $gnets $n] < 0} { lappend gnets $n } }
    foreach n $gnets {
        set sgn [expr {[lindex [dict get $pins $n] 0] eq "T" ? 1 : -1}]
        set mixed [expr {[llength [lsearch -all -exact $gates $n]] != $nf}]
        set ya [expr {$y + $sgn * $pad0}]
        set yb [expr {$y + $sgn * ($mixed ? $pad1 + 0.37 : $pad1)}]
        set xs {}
        for {set j 0} {$j < $nf} {incr j} {
            if {[lindex $gates $j] eq $n} {
                set fx [expr {$x + ($j + 0.5 - $nf / 2.0) * $p}]
                r m1 [expr {$fx - $hp}] $ya [expr {$fx + $hp}] $yb
                set used($sgn,$j) 1
                lappend xs $fx
            }
        }
        set ybar [expr {$mixed ? $yb - $sgn * 0.085 : ($ya + $yb) / 2.0}]
        set hb [expr {$mixed ? 0.085 : 0.115}]
        lassign [dict get $pins $n] side dx
        set px [expr {$x + $dx}]
        r m1 [expr {min([::tcl::mathfunc::min {*}$xs] - $hp, $px - 0.115)}] [expr {$ybar - $hb}] [expr {max([::tcl::mathfunc::max {*}$xs] + $hp, $px + 0.115)}] [expr {$ybar + $hb}]
        set py [expr {$y + $sgn * ($fby + 0.5)}]
        r m1 [expr {$px - 0.115}] $ybar [expr {$px + 0.115}] $py
        v1 $px $py
        claim m2 $n [expr {$px - 0.19}] [expr {$py - 0.19}] [expr {$px + 0.19}] [expr {$py + 0.19}]
        set PIN($name,$n) [list $px $py]
        # far bar for the fingers whose contacts sit on the other side
        set far {}
        for {set j 0} {$j < $nf} {incr j} {
            if {$nf > 1 && $l < 0.26 && [lindex $gates $j] eq $n && ($j % 2 == 0 ? -1 : 1) != $sgn} { lappend far $j }
        }
        if {$mixed || $far eq {}} continue
        set fa [expr {$y - $sgn * $pad0}]
        set fb [expr {$y - $sgn * $pad1}]
        set xs {}
        foreach j $far {
            set fx [expr {$x + ($j + 0.5 - $nf / 2.0) * $p}]
            r m1 [expr {$fx - $hp}] $fa [expr {$fx + $hp}] $fb
            set used([expr {-$sgn}],$j) 1
            lappend xs $fx
        }
        set fbar [expr {($fa + $fb) / 2.0}]
        r m1 [expr {min([::tcl::mathfunc::min {*}$xs] - $hp, $px - 0.115)}] [expr {$fbar - 0.115}] [expr {max([::tcl::mathfunc::max {*}$xs] + $hp, $px + 0.115)}] [expr {$fbar + 0.115}]
        set fy [expr {$y - $sgn * ($fby + 0.5)}]
        r m1 [expr {$px - 0.115}] $fbar [expr {$px + 0.115}] $fy
        v1 $px $fy
        v2 $px $fy
        v2 $px $py
        wire m3 0.3 $px $fy $px $py
        claim m2 $n [expr {$px - 0.19}] [expr {$fy - 0.19}] [expr {$px + 0.19}] [expr {$fy + 0.19}]
        claim m3 $n [expr {$px - 0.2}] [expr {min($fy, $py) - 0.2}] [expr {$px + 0.2}] [expr {max($fy, $py) + 0.2}]
    }
    # unused gate contacts grown to the least metal1 area
    # short fingers alternate their gate contacts, and a pad where no contact lies would be a
    # floating island of metal1 that the extraction ties to ground through 1e15 ohm
    set alt [expr {$nf > 1 && $l < 0.26}]
    for {set j 0} {$j < $nf} {incr j} {
        if {[lindex $gates $j] eq "d"} { set used([expr {-$fs}],$j) 1 }
    }
    foreach sg {1 -1} {
        for {set j 0} {$j < $nf} {incr j} {
            if {[info exists used($sg,$j)]} continue
            if {$alt && ($j % 2 == 0 ? -1 : 1) != $sg} continue
            set fx [expr {$x + ($j + 0.5 - $nf / 2.0) * $p}]
            r m1 [expr {$fx - $hp}] [expr {$y + $sg * $pad0}] [expr {$fx + $hp}] [expr {$y + $sg * ($pad1 + 0.06)}]
        }
    }
    # dummy pairs, both gates to the strip between them
    for {set j 1} {$j < $nf} {incr j} {
        if {[lindex $gates [expr {$j - 1}]] eq "d" && [lindex $gates $j] eq "d"} {
            set sx [expr {$x + ($j - $nf / 2.0) * $p}]
            r m1 [expr {$sx - 0.115}] [expr {$y - $fs * ($w / 2.0 - 0.1)}] [expr {$sx + 0.115}] [expr {$y - $fs * $pad1}]
            r m1 [expr {$sx - $p / 2.0 - $hp}] [expr {$y - $fs * $pad1}] [expr {$sx + $p / 2.0 + $hp}] [expr {$y - $fs * $pad0}]
        }
    }
    # diode, strip to the top gate bar
    if {[dict exists $opts diode]} {
        set j [dict get $opts diode]
        set sx [expr {$x + ($j - $nf / 2.0) * $p}]
        set fx [expr {$x + ($j + ($j == $nf ? -0.5 : 0.5) - $nf / 2.0) * $p}]
        r m1 [expr {$sx - 0.115}] [expr {$y + $fs * ($w / 2.0 - 0.1)}] [expr {$sx + 0.115}] [expr {$y + $fs * $pad1}]
        r m1 [expr {min($sx, $fx) - 0.115}] [expr {$y + $fs * $pad0}] [expr {max($sx, $fx) + 0.115}] [expr {$y + $fs * $pad1}]
    }
}

proc pin {dev net} { global PIN; return $PIN($dev,$net) }

# one net: a trunk on m2 or m4 at y, and an m3 drop from every pin to it
proc net {name layer y pins} {
    set xs {}
    foreach pt $pins {
        lassign $pt px py bus
        lappend xs $px
        if {$bus eq ""} {
            v2 $px $py
            if {abs($py - $y) >= 0.8} {
                wire m3 0.3 $px $py $px $y
            } else {
                # short drop, filled to the pad width so that no notch is left
                r m3 [expr {$px - 0.19}] [expr {min($py, $y) - 0.4}] [expr {$px + 0.19}] [expr {max($py, $y) + 0.4}]
                if {$layer eq "m2"} { r m2 [expr {$px - 0.19}] $py [expr {$px + 0.19}] $y }
            }
            claim m3 $name [expr {$px - 0.2}] [expr {min($py, $y) - 0.2}] [expr {$px + 0.2}] [expr {max($py, $y) + 0.2}]
        }
        if {$bus eq "s"} {
        } elseif {$layer eq "m2"} {
            v2 $px $y
        } else {
            v3 $px $y
        }
    }
    set xa [expr {[::tcl::mathfunc::min {*}$xs]}]
    set xb [expr {[::tcl::mathfunc::max {*}$xs]}]
    if {$xb > $xa} {
        if {$layer eq "m2"} { wire m2 0.3 $xa $y $xb $y } else { wire m4 0.4 $xa $y $xb $y }
    }
    claim $layer $name [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
}

# left to right placement in a row: the centre of the next device from its half width
# and the gap between guard rings
proc at {fbx gap} {
    global cx
    set x [expr {$cx + $gap + $fbx}]
    set cx [expr {$x + $fbx}]
    return $x
}

# vertical bus on metal3 beside the rows
proc bus {name x y1 y2} {
    wire m3 0.3 $x $y1 $x $y2
    claim m3 $name [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

# capacitor array, 8 x 8 units of 0.25 pF in a ring of dummies, first line the bottom row.
# P and N Ci1 of outp and outn, S s Cs1, D d Cd1 (Dx dx the fifth unit of each side),
# K k CMFB sense, R r refresh, V vcmi decoupling. Every group is point symmetric about the
# centre except the fifth Cd1 units, which sit next to it.
set PX 14.2
set PY 12.8
set AX 24
set AY 8
set core {
    {P N N S s N N k}
    {P P N D d N P r}
    {P N P s S P N P}
    {P V N d D dx N P}
    {P N Dx D d N V P}
    {P N P S s P N P}
    {R P N d D N P P}
    {K N N s S N N P}
}
set unit_nets {
    P {sumn outp} N {sump outn} S {botp csp} s {botn csn} D {botp dacp} d {botn dacn}
    Dx {botp dacp} dx {botn dacn} K {cmc outp} k {cmc outn} R {rcp rop} r {rcn ron} V {vcmi vss}
}
# metal5 straps of the top plates over each column, with their offsets
set straps {
    {sumn -4.6 cmc -0.73 rcp 3.14}
    {sump -4.6 sumn -0.73 vcmi 3.14}
    {sump -4.6 sumn -0.73 botp 3.14}
    {botp -4.0 botn 2.5}
    {botp -4.0 botn 2.5}
    {sump -4.6 sumn -0.73 botn 3.14}
    {sump -4.6 sumn -0.73 vcmi 3.14}
    {sumn -4.6 cmc -0.73 rcn 3.14}
}
# metal2 tracks of the bottom plates under each row, and the buses they end on
set slots {vss -4.5 outp -3.5 outn -2.5 csp -1.5 csn -0.5 dacp 0.5 dacn 1.5 rop 2.5 ron 3.5}
set side {vss 2 rop 4 dacp 5 csp 6 outp 7 outn 160 csn 161 dacn 162 ron 163}
proc ax {c} { global AX PX; return [expr {$AX + $c * $PX}] }
proc ay {r} { global AY PY; return [expr {$AY + $r * $PY}] }
set ATOP [expr {[ay 9] + 5.715}]
set i 0
for {set r 0} {$r < 10} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set x [ax $c]
        set y [ay $r]
        place cu$i sky130_fd_pr__cap_mim_m3_1 $x $y w 11.03 l 11.03
        incr i
        if {$r == 0 || $r == 9 || $c == 0 || $c == 9} {
            # dummy, top plate to the bottom one, both at vss
            r m4 [expr {$x + 4.4}] [expr {$y - 1}] [expr {$x + 6.1}] [expr {$y + 1}]
            set bot vss
        } else {
            lassign [dict get $unit_nets [lindex $core [expr {$r - 1}] [expr {$c - 1}]]] top bot
            set off [dict get [lindex $straps [expr {$c - 1}]] $top]
            # metal4 tab from the top plate into the gap above, where via4 clears the cap contact
            r m4 [expr {$x + $off - 0.65}] [expr {$y + 5.0}] [expr {$x + $off + 0.65}] [expr {$y + 7.05}]
            v4 [expr {$x + $off}] [expr {$y + 6.4}]
            dict lappend strapy "$c $top" [expr {$y + 6.4}]
        }
        set ty [expr {$y + [dict get $slots $bot]}]
        v2 [expr {$x + 5.4}] $ty
        dict lappend tracks "$r $bot" [expr {$x + 5.4}]
    }
}
dict for {key xs} $tracks {
    lassign $key r n
    set y [expr {[ay $r] + [dict get $slots $n]}]
    set cx [dict get $side $n]
    set xs [concat $xs $cx]
    foreach x $cx { v2 $x $y }
    wire m2 0.3 [::tcl::mathfunc::min {*}$xs] $y [::tcl::mathfunc::max {*}$xs] $y
    dict lappend colly $n $y
}
# top-plate straps to their metal4 collectors above the array; the sensing and refresh caps
# of the n side sit in the bottom row and leave downwards, so that no strap of the common-mode
# loop crosses a unit of Ci1
set k 0
foreach n {sumn botp cmc rcp vcmi rcn botn sump} {
    dict set coll $n [expr {$ATOP + 2.5 + 2.0 * $k}]
    incr k
}
set collb {cmc -0.5 rcn -2.5}
dict for {key ys} $strapy {
    lassign $key c n
    set x [expr {[ax $c] + [dict get [lindex $straps [expr {$c - 1}]] $n]}]
    if {$c == 8 && [dict exists $collb $n]} {
        set yc [dict get $collb $n]
        r m5 [expr {$x - 0.8}] [expr {$yc - 0.8}] [expr {$x + 0.8}] [expr {[::tcl::mathfunc::max {*}$ys] + 0.8}]
        claim m5 $n [expr {$x - 0.8}] $yc [expr {$x + 0.8}] [::tcl::mathfunc::max {*}$ys]
        v4 $x $yc
        dict set collbx $n $x
        continue
    }
    set yc [dict get $coll $n]
    # botp's straps run on to the height of botn's collector, for equal metal on both sides
    set yt [expr {$n eq "botp" ? [dict get $coll botn] : $yc}]
    r m5 [expr {$x - 0.8}] [expr {[::tcl::mathfunc::min {*}$ys] - 0.8}] [expr {$x + 0.8}] [expr {$yt + 0.8}]
    claim m5 $n [expr {$x - 0.8}] [::tcl::mathfunc::min {*}$ys] [expr {$x + 0.8}] $yt
    v4 $x $yc
    dict lappend collx $n $x
}
dict for {n xs} $collx {
    set y [dict get $coll $n]
    wire m4 0.4 [::tcl::mathfunc::min {*}$xs] $y [::tcl::mathfunc::max {*}$xs] $y
    claim m4 $n [expr {[::tcl::mathfunc::min {*}$xs] - 0.65}] [expr {$y - 0.65}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.65}] [expr {$y + 0.65}]
}

# switch rows: nmos above the array, pmos above them, gates into the channel between
set Y1 151.0
set Y2 166.5
# nmos switches, sources and drains down to the channel over the array
set cx 18
mos mr2npc nfet_01v8_lvt 1 0.15 [at 0.79 0] $Y1 {vbcm rcp} {phi2} {vbcm {L 0} rcp {R 0} phi2 {T 0}}
mos mr1npc nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {rcp cmc} {phi1} {rcp {L 0} cmc {R 0} phi1 {T 0}}
mos mr1npo nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {outp rop} {phi1} {outp {L 0} rop {R 0} phi1 {T 0}}
mos mr2npo nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {rop vcm} {phi2} {rop {L 0} vcm {R 0} phi2 {T 0}}
mos mronpa nfet_01v8_lvt 4 0.15 [at 0.79 2] $Y1 {vcm outp} {rstl} {vcm {L 0} outp {R 0} rstl {T 0}}
mos mronpb nfet_01v8_lvt 4 0.15 [at 0.79 2] $Y1 {outp vcm} {rstl} {outp {L 0} vcm {R 0} rstl {T 0}}
mos mdcnp nfet_01v8_lvt 6 0.15 [at 0.79 2] $Y1 {vcm dacp} {phi1d} {vcm {L 0} dacp {R 0} phi1d {T 0}}
mos mdrnp nfet_01v8 6 0.15 [at 0.79 2] $Y1 {dacp vrefn} {dn_g} {dacp {L 0} vrefn {R 0} dn_g {T 0}}
mos mstnpa nfet_01v8_lvt 5 0.15 [at 0.79 2] $Y1 {csp vcm} {phi2d} {csp {L 0} vcm {R 0} phi2d {T 0}}
mos mstnpb nfet_01v8_lvt 5 0.15 [at 0.79 2] $Y1 {vcm csp} {phi2d} {vcm {L 0} csp {R 0} phi2d {T 0}}
mos msbp1a nfet_01v8 4 0.15 [at 0.79 2] $Y1 {vcmi botp} {phi1} {vcmi {L 0} botp {R 0} phi1 {T 0}}
# one bottom-plate switch a side and phase, each beside an empty column that keeps the row pitch
at 0.79 2
mos msbp2a nfet_01v8 4 0.15 [at 0.79 2] $Y1 {sumn botp} {phi2} {sumn {L 0} botp {R 0} phi2 {T 0}}
at 0.79 2
mos mrs nfet_01v8 2 0.15 [at 0.79 2] $Y1 {sumn sump} {rstl} {sumn {L 0} sump {R 0} rstl {T 0}}
mos mrcn nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {cmc vbcm} {rstl} {cmc {L 0} vbcm {R 0} rstl {T 0}}
# inverters and nand gates: drains up to the gate channel, sources down
mos iphi1n nfet_01v8 1 0.15 [at 0.79 2] $Y1 {vss phi1b} {phi1} {vss {L 0} phi1b {R 0} phi1 {T 0}} tie {L vss}
mos iphi1dn nfet_01v8 1 0.15 [at 0.79 2] $Y1 {vss phi1db} {phi1d} {vss {L 0} phi1db {R 0} phi1d {T 0}} tie {L vss}
mos iphi2n nfet_01v8 1 0.15 [at 0.79 2] $Y1 {vss phi2b} {phi2} {vss {L 0} phi2b {R 0} phi2 {T 0}} tie {L vss}
mos iphi2dn nfet_01v8 1 0.15 [at 0.79 2] $Y1 {vss phi2db} {phi2d} {vss {L 0} phi2db {R 0} phi2d {T 0}} tie {L vss}
mos irstn nfet_01v8 1 0.15 [at 0.79 2] $Y1 {vss rstb} {rstl} {vss {L 0} rstb {R 0} rstl {T 0}} tie {L vss}
mos gdpn nfet_01v8 2 0.15 [at 1.01 2] $Y1 {vss - dpb_g} {dp phi2d} {vss {L 0} dpb_g {R 0} dp {B 0.5} phi2d {T -0.5}} tie {L vss} flip 1
mos idpn nfet_01v8 1 0.15 [at 0.79 2] $Y1 {vss dp_g} {dpb_g} {vss {L 0} dp_g {R 0} dpb_g {T 0}} tie {L vss}
mos gdnn nfet_01v8 2 0.15 [at 1.01 2] $Y1 {vss - dnb_g} {dn phi2d} {vss {L 0} dnb_g {R 0} dn {B 0.5} phi2d {T -0.5}} tie {L vss} flip 1
mos idnn nfet_01v8 1 0.15 [at 0.79 2] $Y1 {vss dn_g} {dnb_g} {vss {L 0} dn_g {R 0} dnb_g {T 0}} tie {L vss}
# n side, mirror of the p side
at 0.79 2
mos msbn2a nfet_01v8 4 0.15 [at 0.79 2] $Y1 {botn sump} {phi2} {botn {L 0} sump {R 0} phi2 {T 0}}
at 0.79 2
mos msbn1a nfet_01v8 4 0.15 [at 0.79 2] $Y1 {vcmi botn} {phi1} {vcmi {L 0} botn {R 0} phi1 {T 0}}
mos mstnnb nfet_01v8_lvt 5 0.15 [at 0.79 2] $Y1 {csn vcm} {phi2d} {csn {L 0} vcm {R 0} phi2d {T 0}}
mos mstnna nfet_01v8_lvt 5 0.15 [at 0.79 2] $Y1 {vcm csn} {phi2d} {vcm {L 0} csn {R 0} phi2d {T 0}}
mos mdrnn nfet_01v8 6 0.15 [at 0.79 2] $Y1 {vrefn dacn} {dp_g} {vrefn {L 0} dacn {R 0} dp_g {T 0}}
mos mdcnn nfet_01v8_lvt 6 0.15 [at 0.79 2] $Y1 {dacn vcm} {phi1d} {dacn {L 0} vcm {R 0} phi1d {T 0}}
mos mronnb nfet_01v8_lvt 4 0.15 [at 0.79 2] $Y1 {vcm outn} {rstl} {vcm {L 0} outn {R 0} rstl {T 0}}
mos mronna nfet_01v8_lvt 4 0.15 [at 0.79 2] $Y1 {outn vcm} {rstl} {outn {L 0} vcm {R 0} rstl {T 0}}
mos mr2nno nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {vcm ron} {phi2} {vcm {L 0} ron {R 0} phi2 {T 0}}
mos mr1nno nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {ron outn} {phi1} {ron {L 0} outn {R 0} phi1 {T 0}}
mos mr1nnc nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {cmc rcn} {phi1} {cmc {L 0} rcn {R 0} phi1 {T 0}}
mos mr2nnc nfet_01v8_lvt 1 0.15 [at 0.79 2] $Y1 {rcn vbcm} {phi2} {rcn {L 0} vbcm {R 0} phi2 {T 0}}
# pmos switches, gates down to the gate channel, sources and drains up; the inverters and
# nand gates sit over their nmos halves, so that the pins they share coincide
set cx 18
mos mr2ppc pfet_01v8_lvt 2 0.35 [at 0.89 0] $Y2 {vbcm rcp} {phi2b} {vbcm {L 0} rcp {R 0} phi2b {B 0}} flip 1
mos mr1ppc pfet_01v8_lvt 2 0.35 [at 0.89 2] $Y2 {rcp cmc} {phi1b} {rcp {L 0} cmc {R 0} phi1b {B 0}} flip 1
mos mr1ppo pfet_01v8_lvt 2 0.35 [at 0.89 2] $Y2 {outp rop} {phi1b} {outp {L 0} rop {R 0} phi1b {B 0}} flip 1
mos mr2ppo pfet_01v8_lvt 2 0.35 [at 0.89 2] $Y2 {rop vcm} {phi2b} {rop {L 0} vcm {R 0} phi2b {B 0}} flip 1
mos mropp pfet_01v8_lvt 4 0.35 [at 1.85 2] $Y2 {vcm outp vcm outp vcm} {rstb rstb rstb rstb} {vcm {L 0} outp {R 0} rstb {B 0}} flip 1
mos mdcpp pfet_01v8_lvt 6 0.35 [at 1.21 2] $Y2 {vcm dacp vcm} {phi1db phi1db} {vcm {L 0} dacp {R 0} phi1db {B 0}} flip 1
mos mdrpp pfet_01v8_lvt 6 0.35 [at 1.21 2] $Y2 {vrefp dacp vrefp} {dpb_g dpb_g} {vrefp {L 0} dacp {R 0} dpb_g {B 0.8}} flip 1
mos mstpp pfet_01v8_lvt 5 0.7 [at 4.53 2] $Y2 {vcm csp vcm csp vcm csp vcm csp vcm} {phi2db phi2db phi2db phi2db phi2db phi2db phi2db phi2db} {vcm {L 0} csp {R 0} phi2db {B 0}} flip 1
mos iphi1p pfet_01v8 2 0.15 [at 0.79 18.56] $Y2 {vdd phi1b} {phi1} {vdd {L 0} phi1b {R 0} phi1 {B 0}} flip 1 tie {L vdd}
mos iphi1dp pfet_01v8 2 0.15 [at 0.79 2] $Y2 {vdd phi1db} {phi1d} {vdd {L 0} phi1db {R 0} phi1d {B 0}} flip 1 tie {L vdd}
mos iphi2p pfet_01v8 2 0.15 [at 0.79 2] $Y2 {vdd phi2b} {phi2} {vdd {L 0} phi2b {R 0} phi2 {B 0}} flip 1 tie {L vdd}
mos iphi2dp pfet_01v8 2 0.15 [at 0.79 2] $Y2 {vdd phi2db} {phi2d} {vdd {L 0} phi2db {R 0} phi2d {B 0}} flip 1 tie {L vdd}
mos irstp pfet_01v8 2 0.15 [at 0.79 2] $Y2 {vdd rstb} {rstl} {vdd {L 0} rstb {R 0} rstl {B 0}} flip 1 tie {L vdd}
mos gdpp pfet_01v8 2 0.15 [at 1.01 2] $Y2 {vdd dpb_g vdd} {dp phi2d} {vdd {L 0} dpb_g {R 0} dp {B 0.5} phi2d {T -0.5}} tie {L vdd} flip 1
mos idpp pfet_01v8 2 0.15 [at 0.79 2] $Y2 {vdd dp_g} {dpb_g} {vdd {L 0} dp_g {R 0} dpb_g {B 0}} flip 1 tie {L vdd}
mos gdnp pfet_01v8 2 0.15 [at 1.01 2] $Y2 {vdd dnb_g vdd} {dn phi2d} {vdd {L 0} dnb_g {R 0} dn {B 0.5} phi2d {T -0.5}} tie {L vdd} flip 1
mos idnp pfet_01v8 2 0.15 [at 0.79 2] $Y2 {vdd dn_g} {dnb_g} {vdd {L 0} dn_g {R 0} dnb_g {B 0}} flip 1 tie {L vdd}
mos mstpn pfet_01v8_lvt 5 0.7 [at 4.53 5.64] $Y2 {vcm csn vcm csn vcm csn vcm csn vcm} {phi2db phi2db phi2db phi2db phi2db phi2db phi2db phi2db} {vcm {L 0} csn {R 0} phi2db {B 0}} flip 1
mos mdrpn pfet_01v8_lvt 6 0.35 [at 1.21 2] $Y2 {vrefp dacn vrefp} {dnb_g dnb_g} {vrefp {L 0} dacn {R 0} dnb_g {B 0}} flip 1
mos mdcpn pfet_01v8_lvt 6 0.35 [at 1.21 2] $Y2 {vcm dacn vcm} {phi1db phi1db} {vcm {L 0} dacn {R 0} phi1db {B 0}} flip 1
mos mropn pfet_01v8_lvt 4 0.35 [at 1.85 2] $Y2 {vcm outn vcm outn vcm} {rstb rstb rstb rstb} {vcm {L 0} outn {R 0} rstb {B 0}} flip 1
mos mr2pno pfet_01v8_lvt 2 0.35 [at 0.89 2] $Y2 {vcm ron} {phi2b} {vcm {L 0} ron {R 0} phi2b {B 0.5}} flip 1
mos mr1pno pfet_01v8_lvt 2 0.35 [at 0.89 2] $Y2 {ron outn} {phi1b} {ron {L 0} outn {R 0} phi1b {B 0}} flip 1
mos mr1pnc pfet_01v8_lvt 2 0.35 [at 0.89 2] $Y2 {cmc rcn} {phi1b} {cmc {L 0} rcn {R 0} phi1b {B 0}} flip 1
mos mr2pnc pfet_01v8_lvt 2 0.35 [at 0.89 2] $Y2 {rcn vbcm} {phi2b} {rcn {L 0} vbcm {R 0} phi2b {B 0}} flip 1
# one well for the row
r nwell 17.5 [expr {$Y2 - 4.1}] [expr {$cx + 0.3}] [expr {$Y2 + 4.1}]

# ota rows over the switch rows
set YO1 184.4
set YO2 195.0
set YO3 207.8
set YO4 226.9
set YO5 247.0
set YO6 266.5
# folding sinks, two rows of seven finger pairs, ABBABBA and BAABAAB, dummies at the ends
set sa {vss vss vss foldn vss foldp vss foldp vss foldn vss foldp vss foldp vss foldn vss vss vss}
set sb {vss vss vss foldp vss foldn vss foldn vss foldp vss foldn vss foldn vss foldp vss vss vss}
set gs [concat d d [lrepeat 14 ibias] d d]
mos msinka nfet_01v8 8 6 87.5 $YO1 $sa $gs {vss {R 1} foldn {R 0} foldp {L 0} ibias {T 0}} tie {R vss}
mos msinkb nfet_01v8 8 6 87.5 $YO2 $sb $gs {vss {R 1} foldn {R 0} foldp {L 0} ibias {T 0}} tie {R vss}
# cascodes and bias sinks
set cx 44
mos mcp nfet_01v8 5 0.5 [at 2.15 0] $YO3 {op foldp op foldp op} {vbnc vbnc vbnc vbnc} {foldp {L 0} op {L 1} vbnc {T 0}}
mos mb1c nfet_01v8 3.3 0.5 [at 0.965 3.8] $YO3 {vbcm sinkt} {vbnc} {vbcm {L 0} sinkt {R 0} vbnc {T 0}}
mos mb1 nfet_01v8 8 6 [at 3.715 3.8] $YO3 {sinkt vss} {ibias} {sinkt {L 0} vss {R 0} ibias {T 0}} tie {R vss}
mos mb0 nfet_01v8 8 6 [at 3.715 3.8] $YO3 {- vss} {ibias} {vss {R 0} ibias {T 0}} tie {R vss} diode 0
mos mb3 nfet_01v8 8 6 [at 3.715 3.8] $YO3 {vbpc vss} {ibias} {vbpc {L 0} vss {R 0} ibias {T 0}} tie {R vss}
mos mb7 nfet_01v8 8 6 [at 3.715 3.8] $YO3 {vcmi vss} {ibias} {vcmi {L 0} vss {R 0} ibias {T 0}} tie {R vss}
mos mb9c nfet_01v8 3.3 0.5 [at 0.965 3.8] $YO3 {vbtop sinkb} {vbnc} {vbtop {L 0} sinkb {R 0} vbnc {T 0}}
mos mb9 nfet_01v8 8 6 [at 3.715 3.8] $YO3 {sinkb vss} {ibias} {sinkb {L 0} vss {R 0} ibias {T 0}} tie {R vss}
mos mb6 nfet_01v8 0.5 2 [at 1.715 3.8] $YO3 {- vss} {vbnc} {vss {R 0} vbnc {T 0}} tie {R vss} diode 0
mos mcn nfet_01v8 5 0.5 [at 2.15 3.8] $YO3 {on foldn on foldn on} {vbnc vbnc vbnc vbnc} {foldn {R 0} on {R 1} vbnc {T 0}}
# input pair, 56 drain strips in ABBA order, A the inp half (gp, foldn), two dummies at each end
set sp {tail tail tail}
set gp {d d}
foreach q [lrepeat 14 {A B B A}] {
    foreach h $q {
        lappend sp [expr {$h eq "A" ? "foldn" : "foldp"}] tail
        lappend gp {*}[lrepeat 2 [expr {$h eq "A" ? "gp" : "gn"}]]
    }
}
lappend sp tail tail
lappend gp d d
mos mpair pfet_01v8 10 0.5 87.5 $YO4 $sp $gp {tail {L 1} foldn {R 0} foldp {L 0} gp {T 0} gn {B 0}} tie {L tail}
# the bias device of the tail copy, in a well of its own at rtail
mos mb2c pfet_01v8 10 0.5 35.0 $YO4 {vbcm rtail vbcm rtail vbcm rtail vbcm rtail} [lrepeat 7 vcmi] {vbcm {L 0} rtail {L 1} vcmi {B 0}} tie {L rtail} flip 1
# bias sources, output cascodes and the tail, in one well at vdd
set cx 30
mos mb8 pfet_01v8 3 1 [at 1.215 0] $YO5 {- vdd} {vcmi} {vdd {R 0} vcmi {B 0}} tie {R vdd} diode 0 flip 1
mos mb4 pfet_01v8 1.4 1 [at 1.215 3] $YO5 {- vdd} {vbpc} {vdd {R 0} vbpc {T 0}} tie {R vdd} diode 0
mos mb5 pfet_01v8 1.4 1 [at 1.215 3] $YO5 {vbnc vdd} {vbpc} {vbnc {L 0} vdd {R 0} vbpc {T 0}} tie {R vdd}
mos mb10c pfet_01v8 13.3 0.5 [at 0.965 3] $YO5 {vbtop rtop} {vbpc} {vbtop {L 0} rtop {R 0} vbpc {T 0}}
mos mb10 pfet_01v8 10 2 [at 5.15 3] $YO5 {rtop vdd rtop vdd rtop} {vbtop vbtop vbtop vbtop} {rtop {L 0} vdd {R 0} vbtop {T 0}} tie {R vdd}
mos mb2 pfet_01v8 11 0.5 [at 0.965 3] $YO5 {rtail vdd} {vbcm} {rtail {L 0} vdd {R 0} vbcm {T 0}} tie {R vdd}
mos mpcp pfet_01v8 10 0.5 [at 3.73 3] $YO5 {op srcp op srcp op srcp op srcp op} [lrepeat 8 vbpc] {srcp {L 0} op {L 1} vbpc {T 0}}
# tail halves, fingers in ABBA order, A the fixed half at vbcm, B the common-mode half at cmc
set st {vdd vdd vdd}
set gt {d d}
foreach q [lrepeat 4 {A B B A}] {
    foreach h $q {
        lappend gt [expr {$h eq "A" ? "vbcm" : "cmc"}]
    }
}
for {set j 3} {$j <= 17} {incr j} { lappend st [expr {$j % 2 ? "tail" : "vdd"}] }
lappend st vdd vdd vdd
lappend gt d d
mos mtail pfet_01v8 11 0.5 87.5 $YO5 $st $gt {vdd {R 0} tail {X 3.0} vbcm {T -3.0} cmc {B -3.0}} tie {R vdd}
mos mpcn pfet_01v8 10 0.5 [expr {87.5 + 8.47 + 3 + 3.73}] $YO5 {on srcn on srcn on srcn on srcn on} [lrepeat 8 vbpc] {srcn {R 0} on {R 1} vbpc {T 0}}
r nwell [expr {30 - 0.3}] [expr {$YO5 - 7.8}] [expr {87.5 + 8.47 + 6 + 7.46 + 0.3}] [expr {$YO5 + 7.8}]
# top sources, 24 drain strips in ABBA order, A the srcn half, gates below
set sm {vdd vdd vdd}
set gm {d d}
foreach q [lrepeat 6 {A B B A}] {
    foreach h $q {
        lappend sm [expr {$h eq "A" ? "srcn" : "srcp"}] vdd
        lappend gm vbtop vbtop
    }
}
lappend sm vdd vdd
lappend gm d d
mos mtop pfet_01v8 10 2 87.5 $YO6 $sm $gm {vdd {R 1} srcn {R 0} srcp {L 0} vbtop {B 0}} tie {R vdd} flip 1

# chopper sizes, total width and fingers of each device
set CHI {16 4}
set CHN {12 2}
set CHP {48 8}
# strips alternating between two nets
proc alt {a b nf} { set l {}; for {set j 0} {$j <= $nf} {incr j} { lappend l [expr {$j % 2 ? $b : $a}] }; return $l }
# a device on the p side and its mirror image about the centre line on the n side
set twins {sumn sump sump sumn gp gn gn gp op on on op outp outn outn outp}
proc twin {nl nr model w l x y strips gates pins args} {
    global twins
    mos $nl $model $w $l $x $y $strips $gates $pins {*}$args
    set ms {}
    foreach n [lreverse $strips] { lappend ms [expr {[dict exists $twins $n] ? [dict get $twins $n] : $n}] }
    set mp {}
    dict for {n pn} $pins {
        lassign $pn side d
        set side [dict get {L R R L X X T T B B} $side]
        if {$side in {X T B}} { set d [expr {-$d}] }
        dict set mp [expr {[dict exists $twins $n] ? [dict get $twins $n] : $n}] [list $side $d]
    }
    mos $nr $model $w $l [expr {175.0 - $x}] $y $ms [lreverse $gates] $mp {*}$args
}
# input chopper beside the pair, a pair of switches at each end of its row
lassign $CHI w nf
set w [expr {$w / double($nf)}]
set fbx [expr {$nf * 0.24 + 0.57}]
set cx 17.4
twin mian miap nfet_01v8 $w 0.15 [at $fbx 0] $YO4 [alt sumn gn $nf] [lrepeat $nf cia] {sumn {L 0} gn {R 0} cia {T 0}}
# gp leaves from its last strip, so that the row keeps clear of the tail device's pins
twin mibn mibp nfet_01v8 $w 0.15 [at $fbx 2] $YO4 [alt sumn gp $nf] [lrepeat $nf cib] [list sumn {L 0} gp [list X [expr {0.24 * ($nf - 2)}]] cib {T -0.48}]
# summing node resets to vcmi beside the cascodes
twin mrvn mrvp nfet_01v8 0.42 0.15 25.0 $YO3 {sumn vcmi} {rstl} {sumn {L 0} vcmi {R 0} rstl {T 0}}
# output chopper over the top sources, nmos row and pmos row
set YA1 283.0
set YA2 298.5
lassign $CHN w nf
set wn [expr {$w / double($nf)}]
set nfn $nf
lassign $CHP w nf
set wp [expr {$w / double($nf)}]
set nfp $nf
set fbx [expr {$nf * 0.32 + 0.57}]
set cx 16.5
set x [at $fbx 0]
twin mopap mopan pfet_01v8_lvt $wp 0.35 $x $YA2 [alt outp op $nfp] [lrepeat $nfp chab] {outp {L 0} op {R 0} chab {B 0}} flip 1
twin monap monan nfet_01v8_lvt $wn 0.15 $x $YA1 [alt outp op $nfn] [lrepeat $nfn cha] {outp {L 0} op {R 0} cha {T 0}}
set x [at $fbx 2]
twin mopbn mopbp pfet_01v8_lvt $wp 0.35 $x $YA2 [alt outp on $nfp] [lrepeat $nfp chbb] {outp {L 0} on {R 0} chbb {B 0}} flip 1
twin monbn monbp nfet_01v8_lvt $wn 0.15 $x $YA1 [alt outp on $nfn] [lrepeat $nfn chb] {outp {L 0} on {R 0} chb {T 0}}

# chopper gates, pmos row over the output chopper's pmos and nmos row over it
set YB2 308.6
set YB1 324.4
# one column of the logic rows, nmos and pmos of one gate
set rails {}
proc inv {n in out {wn 1} {wp 2} {l 0.15}} {
    global YB1 YB2
    lappend ::rails $n
    set x [at [expr {$l / 2.0 + 0.715}] 2]
    mos ${n}n nfet_01v8 $wn $l $x $YB1 [list vss $out] [list $in] [list vss {L 0} $out {R 0} $in {B 0}] tie {L vss}
    mos ${n}p pfet_01v8 $wp $l $x $YB2 [list vdd $out] [list $in] [list vdd {L 0} $out {R 0} $in {T 0}] tie {L vdd} flip 1
}
proc slow {n in out} { inv $n $in $out 0.5 1 1 }
proc drive {n in out} {
    global YB1 YB2
    lappend ::rails $n
    set x [at 1.05 2]
    mos ${n}n nfet_01v8 2 0.15 $x $YB1 [list vss $out vss] [list $in $in] [list vss {L 0} $out {R 0} $in {B 0}] tie {L vss}
    mos ${n}p pfet_01v8 4 0.15 $x $YB2 [list vdd $out vdd] [list $in $in] [list vdd {L 0} $out {R 0} $in {T 0}] tie {L vdd} flip 1
}
# a at the output, b at the rail of the series pair
proc nand {n a b out} {
    global YB1 YB2
    lappend ::rails $n
    set x [at 1.05 2]
    mos ${n}n nfet_01v8 2 0.15 $x $YB1 [list vss - $out] [list $b $a] [list vss {L 0} $out {R 0} $b {B 0.5} $a {T -0.5}] tie {L vss}
    mos ${n}p pfet_01v8 2 0.15 $x $YB2 [list vdd $out vdd] [list $b $a] [list vdd {L 0} $out {R 0} $b {B 0.5} $a {T -0.5}] tie {L vdd} flip 1
}
proc nor {n a b out} {
    global YB1 YB2
    lappend ::rails $n
    set x [at 1.05 2]
    mos ${n}n nfet_01v8 1 0.15 $x $YB1 [list vss $out vss] [list $a $b] [list vss {L 0} $out {R 0} $a {B -0.5} $b {T 0.5}] tie {L vss}
    mos ${n}p pfet_01v8 4 0.15 $x $YB2 [list vdd - $out] [list $a $b] [list vdd {L 0} $out {R 0} $a {B -0.5} $b {T 0.5}] tie {L vdd} flip 1
}
proc tgate {n d g gb q} {
    global YB1 YB2
    set x [at 0.79 2]
    mos ${n}n nfet_01v8 0.42 0.15 $x $YB1 [list $d $q] [list $g] [list $d {L 0} $q {R 0} $g {B 0.5}]
    mos ${n}p pfet_01v8 0.42 0.15 $x $YB2 [list $d $q] [list $gb] [list $d {L 0} $q {R 0} $gb {T -0.5}] flip 1
}
# off nmos that sets a latch's stored node low at power-up, gate tied to its source
proc leak {n q} {
    global YB1
    set x [at 1.215 2]
    mos ${n}n nfet_01v8 0.42 1 $x $YB1 [list $q vss] [list vss] [list $q {L 0} vss {R 0}] diode 1 tie {R vss}
}
# side a from the left edge, the latches, side b to the right edge
set cx 15.5
slow f3a f2a fbad
slow f2a f1a f2a
slow f1a chab f1a
slow d2a pd1a pda
slow d1a pa pd1a
nor nena q fbbd ena
inv b1a ena enba
inv b2a enba pa
nand nina pa pda inba
drive inia inba cia
nor nouta pa pda outba
drive o1a outba cha
drive o2a cha chab
inv gphi1 phi1 phi1c
tgate tgc chop late lateb mc
leak lkc mc
inv i1c mc mbc
inv i2c mbc q
inv iq q qb
tgate tgr rst phi1 phi1c mr
leak lkr mr
inv i1r mr mbr
inv i2r mbr rstl
drive o2b chb chbb
drive o1b outbb chb
nor noutb pb pdb outbb
drive inib inbb cib
nand ninb pb pdb inbb
inv b2b enbb pb
inv b1b enb enbb
nor nenb qb fbad enb
slow d1b pb pd1b
slow d2b pd1b pdb
slow f1b chbb f1b
slow f2b f1b f2b
slow f3b f2b fbbd
# one well for both pmos rows
r nwell 16.0 [expr {$YA2 - 4.1}] 159.5 [expr {$YB2 + 3.2}]
# late phase for the chop latch, a row pair of its own over the logic rows
set railsb $rails
set rails {}
set YB2 333.0
set YB1 341.5
set cx 60.0
inv w1 phi1 w1 0.5 1 6
inv w2 w1 w2 0.5 1 6
nand nlate phi1 w2 lateb
inv ilate lateb late
r nwell 59.5 [expr {$YB2 - 3.0}] [expr {$cx + 0.5}] [expr {$YB2 + 2.6}]

# routing: every net a trunk in a channel and a drop from each pin, the channels joined
# by buses at the sides
proc lowest {n} { global colly; return [::tcl::mathfunc::min {*}[dict get $colly $n]] }
proc b {x y} { return [list $x $y b] }
# the strap landings on a collector
proc straps {n} { global collx coll; set l {}; if {![dict exists $collx $n]} { return {} }; foreach x [dict get $collx $n] { lappend l [list $x [dict get $coll $n] s] }; return $l }
# channel over the array: metal2 levels and the metal4 collectors of the top plates
set C0 {vss 130.4 vcm 131.2 vbcm 132.0 vrefn 132.8 outp 133.6 outn 133.6 rop 134.4 ron 134.4 csp 135.2 csn 135.2 dacp 136.0 dacn 136.0}
proc c0 {n} { global C0; return [dict get $C0 $n] }
net vss m2 [c0 vss] [list [b 2 [c0 vss]] [pin iphi1n vss] [pin iphi1dn vss] [pin iphi2n vss] [pin iphi2dn vss] [pin irstn vss] [pin gdpn vss] [pin idpn vss] [pin gdnn vss] [pin idnn vss]]
net vcm m2 [c0 vcm] [list [b 10 [c0 vcm]] [pin mr2npo vcm] [pin mronpa vcm] [pin mronpb vcm] [pin mdcnp vcm] [pin mstnpa vcm] [pin mstnpb vcm] [pin mstnnb vcm] [pin mstnna vcm] [pin mdcnn vcm] [pin mronnb vcm] [pin mronna vcm] [pin mr2nno vcm]]
net vbcm m2 [c0 vbcm] [list [b 11 [c0 vbcm]] [pin mr2npc vbcm] [pin mrcn vbcm] [pin mr2nnc vbcm]]
net vrefn m2 [c0 vrefn] [list [pin mdrnp vrefn] [pin mdrnn vrefn]]
net outp m2 [c0 outp] [list [b 7 [c0 outp]] [pin mr1npo outp] [pin mronpa outp] [pin mronpb outp]]
net outn m2 [c0 outn] [list [b 160 [c0 outn]] [pin mr1nno outn] [pin mronnb outn] [pin mronna outn]]
net rop m2 [c0 rop] [list [b 4 [c0 rop]] [pin mr1npo rop] [pin mr2npo rop]]
net ron m2 [c0 ron] [list [b 163 [c0 ron]] [pin mr1nno ron] [pin mr2nno ron]]
net csp m2 [c0 csp] [list [b 6 [c0 csp]] [pin mstnpa csp] [pin mstnpb csp]]
net csn m2 [c0 csn] [list [b 161 [c0 csn]] [pin mstnna csn] [pin mstnnb csn]]
net dacp m2 [c0 dacp] [list [b 5 [c0 dacp]] [pin mdcnp dacp] [pin mdrnp dacp]]
net dacn m2 [c0 dacn] [list [b 162 [c0 dacn]] [pin mdcnn dacn] [pin mdrnn dacn]]
net sumn m4 [dict get $coll sumn] [list {*}[straps sumn] [b 12 [dict get $coll sumn]] [pin msbp2a sumn] [pin mrs sumn]]
net sump m4 [dict get $coll sump] [list {*}[straps sump] [b 165 [dict get $coll sump]] [pin msbn2a sump] [pin mrs sump]]
net botp m4 [dict get $coll botp] [list {*}[straps botp] [pin msbp1a botp] [pin msbp2a botp]]
net botn m4 [dict get $coll botn] [list {*}[straps botn] [pin msbn1a botn] [pin msbn2a botn]]
net vcmi m4 [dict get $coll vcmi] [list {*}[straps vcmi] [b 13 [dict get $coll vcmi]] [pin msbp1a vcmi] [pin msbn1a vcmi]]
net cmc m4 [dict get $coll cmc] [list {*}[straps cmc] [b 9 [dict get $coll cmc]] [pin mr1npc cmc] [pin mrcn cmc] [pin mr1nnc cmc]]
net rcp m4 [dict get $coll rcp] [list {*}[straps rcp] [b 8 [dict get $coll rcp]] [pin mr2npc rcp] [pin mr1npc rcp]]
net rcn m4 [dict get $coll rcn] [list {*}[straps rcn] [b 164 [dict get $coll rcn]] [pin mr2nnc rcn] [pin mr1nnc rcn]]
# gate channel, a metal2 and a metal4 trunk on each level
proc c1 {k} { return [expr {156.0 + 0.8 * $k}] }
net phi1 m2 [c1 0] [list [b 167 [c1 0]] [pin mr1npc phi1] [pin mr1npo phi1] [pin msbp1a phi1] [pin iphi1n phi1] [pin iphi1p phi1] [pin msbn1a phi1] [pin mr1nno phi1] [pin mr1nnc phi1]]
net phi2 m4 [c1 0] [list [pin mr2npc phi2] [pin mr2npo phi2] [pin msbp2a phi2] [pin iphi2n phi2] [pin iphi2p phi2] [pin msbn2a phi2] [pin mr2nno phi2] [pin mr2nnc phi2]]
net phi1b m2 [c1 1] [list [pin iphi1n phi1b] [pin iphi1p phi1b] [pin mr1ppc phi1b] [pin mr1ppo phi1b] [pin mr1pno phi1b] [pin mr1pnc phi1b]]
net phi2b m4 [c1 1] [list [pin iphi2n phi2b] [pin iphi2p phi2b] [pin mr2ppc phi2b] [pin mr2ppo phi2b] [pin mr2pno phi2b] [pin mr2pnc phi2b]]
net phi1d m2 [c1 2] [list [pin mdcnp phi1d] [pin iphi1dn phi1d] [pin iphi1dp phi1d] [pin mdcnn phi1d]]
net phi2d m4 [c1 2] [list [pin mstnpa phi2d] [pin mstnpb phi2d] [pin iphi2dn phi2d] [pin iphi2dp phi2d] [pin gdpn phi2d] [pin gdpp phi2d] [pin gdnn phi2d] [pin gdnp phi2d] [pin mstnnb phi2d] [pin mstnna phi2d]]
net phi1db m2 [c1 3] [list [pin iphi1dn phi1db] [pin iphi1dp phi1db] [pin mdcpp phi1db] [pin mdcpn phi1db]]
net phi2db m4 [c1 3] [list [pin iphi2dn phi2db] [pin iphi2dp phi2db] [pin mstpp phi2db] [pin mstpn phi2db]]
net rstl m2 [c1 4] [list [pin mronpa rstl] [pin mronpb rstl] [pin mrs rstl] [pin mrcn rstl] [pin irstn rstl] [pin irstp rstl] [pin mronnb rstl] [pin mronna rstl] [b 166 [c1 4]]]
net rstb m4 [c1 4] [list [pin irstn rstb] [pin irstp rstb] [pin mropp rstb] [pin mropn rstb]]
net dp m2 [c1 5] [list [pin gdpn dp] [pin gdpp dp]]
net dn m4 [c1 5] [list [pin gdnn dn] [pin gdnp dn]]
net dpb_g m2 [c1 6] [list [pin gdpn dpb_g] [pin gdpp dpb_g] [pin idpn dpb_g] [pin idpp dpb_g] [pin mdrpp dpb_g]]
net dnb_g m4 [c1 6] [list [pin gdnn dnb_g] [pin gdnp dnb_g] [pin idnn dnb_g] [pin idnp dnb_g] [pin mdrpn dnb_g]]
net dp_g m2 [c1 7] [list [pin idpn dp_g] [pin idpp dp_g] [pin mdrnn dp_g]]
net dn_g m4 [c1 7] [list [pin idnn dn_g] [pin idnp dn_g] [pin mdrnp dn_g]]
# channel over the pmos row
set C2 {vdd 171.0 vcm 171.8 vbcm 172.6 vrefp 173.4 outp 174.2 outn 174.2 rop 175.0 ron 175.0 csp 175.8 csn 175.8 dacp 176.6 dacn 176.6 rcp 177.4 rcn 177.4 cmc 178.2}
proc c2 {n} { global C2; return [dict get $C2 $n] }
net vdd m2 [c2 vdd] [list [b 3 [c2 vdd]] [pin iphi1p vdd] [pin iphi1dp vdd] [pin iphi2p vdd] [pin iphi2dp vdd] [pin irstp vdd] [pin gdpp vdd] [pin idpp vdd] [pin gdnp vdd] [pin idnp vdd]]
net vcm m2 [c2 vcm] [list [b 10 [c2 vcm]] [pin mr2ppo vcm] [pin mropp vcm] [pin mdcpp vcm] [pin mstpp vcm] [pin mstpn vcm] [pin mdcpn vcm] [pin mropn vcm] [pin mr2pno vcm]]
net vbcm m2 [c2 vbcm] [list [b 11 [c2 vbcm]] [pin mr2ppc vbcm] [pin mr2pnc vbcm]]
net vrefp m2 [c2 vrefp] [list [pin mdrpp vrefp] [pin mdrpn vrefp]]
net outp m2 [c2 outp] [list [b 7 [c2 outp]] [pin mr1ppo outp] [pin mropp outp]]
net outn m2 [c2 outn] [list [b 160 [c2 outn]] [pin mr1pno outn] [pin mropn outn]]
net rop m2 [c2 rop] [list [b 4 [c2 rop]] [pin mr1ppo rop] [pin mr2ppo rop]]
net ron m2 [c2 ron] [list [b 163 [c2 ron]] [pin mr1pno ron] [pin mr2pno ron]]
net csp m2 [c2 csp] [list [b 6 [c2 csp]] [pin mstpp csp]]
net csn m2 [c2 csn] [list [b 161 [c2 csn]] [pin mstpn csn]]
net dacp m2 [c2 dacp] [list [b 5 [c2 dacp]] [pin mdcpp dacp] [pin mdrpp dacp]]
net dacn m2 [c2 dacn] [list [b 162 [c2 dacn]] [pin mdcpn dacn] [pin mdrpn dacn]]
net rcp m2 [c2 rcp] [list [b 8 [c2 rcp]] [pin mr2ppc rcp] [pin mr1ppc rcp]]
net rcn m2 [c2 rcn] [list [b 164 [c2 rcn]] [pin mr2pnc rcn] [pin mr1pnc rcn]]
net cmc m2 [c2 cmc] [list [b 9 [c2 cmc]] [pin mr1ppc cmc] [pin mr1pnc cmc]]
# collectors under the array
net cmc m4 [dict get $collb cmc] [list [list [dict get $collbx cmc] [dict get $collb cmc] s] [b 9 [dict get $collb cmc]]]
net rcn m4 [dict get $collb rcn] [list [list [dict get $collbx rcn] [dict get $collb rcn] s] [b 164 [dict get $collb rcn]]]

# channels between the ota rows
net vss m2 179.0 [list [b 2 179.0] [pin msinka vss] [pin msinkb vss]]
net ibias m2 201.0 [list [pin msinka ibias] [pin msinkb ibias] [pin mb1 ibias] [pin mb0 ibias] [pin mb3 ibias] [pin mb7 ibias] [pin mb9 ibias]]
net vss m2 201.8 [list [b 2 201.8] [pin msinkb vss] [pin mb1 vss] [pin mb0 vss] [pin mb3 vss] [pin mb7 vss] [pin mb9 vss] [pin mb6 vss]]
net foldp m2 213.6 [list [pin msinka foldp] [pin msinkb foldp] [pin mcp foldp] [pin mpair foldp]]
net foldn m2 213.6 [list [pin msinka foldn] [pin msinkb foldn] [pin mcn foldn] [pin mpair foldn]]
net vbnc m2 214.4 [list [b 16 214.4] [pin mcp vbnc] [pin mb1c vbnc] [pin mb9c vbnc] [pin mb6 vbnc] [pin mcn vbnc]]
net op m2 215.2 [list [b 4 215.2] [pin mcp op]]
net on m2 215.2 [list [b 161 215.2] [pin mcn on]]
net vbcm m2 216.0 [list [b 11 216.0] [pin mb1c vbcm] [pin mb2c vbcm]]
net vbtop m2 216.8 [list [b 14 216.8] [pin mb9c vbtop]]
net vcmi m2 217.6 [list [b 13 217.6] [pin mrvn vcmi] [pin mb7 vcmi] [pin mb2c vcmi] [pin mrvp vcmi]]
net vbpc m2 218.4 [list [b 15 218.4] [pin mb3 vbpc]]
net sinkt m2 219.2 [list [pin mb1c sinkt] [pin mb1 sinkt]]
net sinkb m2 219.2 [list [pin mb9c sinkb] [pin mb9 sinkb]]
net tail m2 233.8 [list [pin mpair tail] [pin mtail tail]]
net cmc m2 235.4 [list [b 9 235.4] [pin mtail cmc]]
net op m2 236.2 [list [b 4 236.2] [pin mpcp op]]
net on m2 236.2 [list [b 161 236.2] [pin mpcn on]]
net rtail m2 237.0 [list [pin mb2c rtail] [pin mb2 rtail]]
net vcmi m2 237.8 [list [b 13 237.8] [pin mb8 vcmi]]
net vbnc m2 238.6 [list [b 16 238.6] [pin mb5 vbnc]]
net srcp m2 255.6 [list [pin mtop srcp] [pin mpcp srcp]]
net srcn m2 255.6 [list [pin mtop srcn] [pin mpcn srcn]]
net vbtop m2 256.4 [list [b 14 256.4] [pin mtop vbtop] [pin mb10 vbtop] [pin mb10c vbtop]]
net vbpc m2 257.2 [list [b 15 257.2] [pin mb4 vbpc] [pin mb5 vbpc] [pin mb10c vbpc] [pin mpcp vbpc] [pin mpcn vbpc]]
net vbcm m2 258.0 [list [b 11 258.0] [pin mtail vbcm] [pin mb2 vbcm]]
net vdd m2 258.8 [list [b 3 258.8] [pin mb8 vdd] [pin mb4 vdd] [pin mb5 vdd] [pin mb10 vdd] [pin mb2 vdd] [pin mtail vdd]]
net rtop m2 259.6 [list [pin mb10c rtop] [pin mb10 rtop]]
net vdd m2 273.3 [list [b 3 273.3] [pin mtop vdd]]

# input chopper and resets, the summing nodes in from the sides and the pair's gates across
net sumn m2 219.2 [list [b 12 219.2] [pin mian sumn] [pin mibn sumn] [pin mrvn sumn]]
net sump m2 219.2 [list [b 165 219.2] [pin miap sump] [pin mibp sump] [pin mrvp sump]]
net gn m2 220.0 [list [pin mian gn] [pin mpair gn] [pin mibp gn]]
net gp m2 234.6 [list [pin mibn gp] [pin mpair gp] [pin miap gp]]
net cia m4 231.4 [list [b 12 231.4] [pin mian cia]]
net cia m4 231.4 [list [b 163 231.4] [pin miap cia]]
net cib m4 232.2 [list [b 10 232.2] [pin mibn cib]]
net cib m4 232.2 [list [b 165 232.2] [pin mibp cib]]
net rstl m4 212.0 [list [pin mrvn rstl] [pin mrvp rstl] [b 166 212.0]]
# output chopper channel
proc ca {k} { return [expr {288.0 + 0.8 * $k}] }
net cha m2 [ca 0] [list [pin monap cha] [pin monan cha] [pin o1ap cha]]
net chb m4 [ca 0] [list [pin monbn chb] [pin monbp chb] [pin o1bp chb]]
net op m2 [ca 1] [list [b 4 [ca 1]] [pin monap op] [pin mopap op] [pin monbp op] [pin mopbp op]]
net on m2 [ca 2] [list [b 161 [ca 2]] [pin monbn on] [pin mopbn on] [pin monan on] [pin mopan on]]
net outp m2 [ca 3] [list [b 7 [ca 3]] [pin monap outp] [pin mopap outp] [pin monbn outp] [pin mopbn outp]]
net outn m2 [ca 3] [list [b 160 [ca 3]] [pin monan outn] [pin mopan outn] [pin monbp outn] [pin mopbp outn]]
net chab m2 [ca 7] [list [pin mopap chab] [pin mopan chab] [pin o2ap chab]]
net chbb m4 [ca 7] [list [pin mopbn chbb] [pin mopbp chbb] [pin o2bp chbb]]
# chopper gate channel, both pins of a column for each net
proc cb {k} { return [expr {312.6 + 0.8 * $k}] }
proc both {args} { set l {}; foreach {c n} $args { lappend l [pin ${c}n $n] [pin ${c}p $n] }; return $l }
net vdd m2 304.2 [list [b 3 304.2] {*}[lmap c $railsb { pin ${c}p vdd }]]
net vss m2 327.6 [list [b 2 327.6] {*}[lmap c $railsb { pin ${c}n vss }] [pin lkcn vss] [pin lkrn vss]]
net fbad m2 [cb 0] [both f3a fbad nenb fbad]
net cia m4 [cb 0] [list [b 12 [cb 0]] {*}[both inia cia] [b 163 [cb 0]]]
net fbbd m2 [cb 1] [both nena fbbd f3b fbbd]
net cib m4 [cb 1] [list [b 10 [cb 1]] {*}[both inib cib] [b 165 [cb 1]]]
net rstl m2 [cb 2] [list {*}[both i2r rstl] [b 166 [cb 2]]]
net phi1 m4 [cb 2] [list {*}[both gphi1 phi1] [pin tgrn phi1] [b 167 [cb 2]]]
net q m2 [cb 3] [both nena q i2c q iq q]
net qb m4 [cb 3] [both iq qb nenb qb]
net ena m2 [cb 4] [both nena ena b1a ena]
net enb m2 [cb 4] [both b1b enb nenb enb]
net enba m4 [cb 4] [both b1a enba b2a enba]
net enbb m4 [cb 4] [both b2b enbb b1b enbb]
net pa m2 [cb 5] [both d1a pa b2a pa nina pa nouta pa]
net pb m2 [cb 5] [both noutb pb ninb pb b2b pb d1b pb]
net pd1a m4 [cb 5] [both d2a pd1a d1a pd1a]
net pd1b m4 [cb 5] [both d1b pd1b d2b pd1b]
net pda m2 [cb 6] [both d2a pda nina pda nouta pda]
net pdb m2 [cb 6] [both noutb pdb ninb pdb d2b pdb]
net inba m4 [cb 6] [both nina inba inia inba]
net inbb m4 [cb 6] [both inib inbb ninb inbb]
net outba m2 [cb 7] [both nouta outba o1a outba]
net outbb m2 [cb 7] [both o1b outbb noutb outbb]
net f1a m4 [cb 7] [both f2a f1a f1a f1a]
net f1b m4 [cb 7] [both f1b f1b f2b f1b]
net cha m2 [cb 8] [both o1a cha o2a cha]
net chb m2 [cb 8] [both o2b chb o1b chb]
net chab m4 [cb 8] [both f1a chab o2a chab]
net chbb m4 [cb 8] [both o2b chbb f1b chbb]
net f2a m2 [cb 9] [both f3a f2a f2a f2a]
net f2b m2 [cb 9] [both f2b f2b f3b f2b]
net phi1c m4 [cb 9] [list {*}[both gphi1 phi1c] [pin tgrp phi1c]]
net mc m2 [cb 10] [list {*}[both tgc mc i1c mc] [pin lkcn mc]]
net mr m2 [cb 10] [list {*}[both tgr mr i1r mr] [pin lkrn mr]]
net mbc m4 [cb 10] [both i1c mbc i2c mbc]
net mbr m4 [cb 10] [both i1r mbr i2r mbr]
net chop m4 [cb 11] [both tgc chop]
net rst m4 [cb 11] [both tgr rst]
net late m2 [cb 11] [list [b 5 [cb 11]] [pin tgcn late]]
net lateb m2 [cb 2] [list [b 6 [cb 2]] [pin tgcp lateb]]
# late phase channel
proc cc {k} { return [expr {336.0 + 0.8 * $k}] }
net vdd m2 329.0 [list [b 3 329.0] {*}[lmap c $rails { pin ${c}p vdd }]]
net vss m2 344.6 [list [b 2 344.6] {*}[lmap c $rails { pin ${c}n vss }]]
net phi1 m2 [cc 0] [list [b 167 [cc 0]] {*}[both w1 phi1 nlate phi1]]
net w1 m4 [cc 0] [both w1 w1 w2 w1]
net w2 m2 [cc 1] [both w2 w2 nlate w2]
net lateb m2 [cc 2] [list [b 6 [cc 2]] {*}[both nlate lateb ilate lateb]]
net late m2 [cc 3] [list [b 5 [cc 3]] {*}[both ilate late]]

# dummy metal on the lighter node of each pair, so that both sides carry the same capacitance
proc stub {net layer x y len} {
    set w [dict get {m2 0.3 m4 0.4} $layer]
    wire $layer $w $x $y [expr {$x + $len}] $y
    claim $layer $net [expr {min($x, $x + $len) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x + $len) + 0.2}] [expr {$y + 0.2}]
}
foreach n {botp sump} {
    set x [::tcl::mathfunc::min {*}[dict get $collx $n]]
    stub $n m4 $x [dict get $coll $n] [expr {14.0 - $x}]
}
stub gn m2 [lindex [pin mibp gn] 0] 220.0 9
stub gn m2 [lindex [pin mian gn] 0] 220.0 -3.3
stub gn m2 40.0 220.8 90
r m4 13.8 [dict get $coll sump] 14.2 146.6
stub sump m4 14.0 146.6 130
stub on m2 [lindex [pin mcn on] 0] 215.2 -89

# buses at the sides
bus vss 2 [lowest vss] 344.6
bus vdd 3 [c2 vdd] 329.0
bus rop 4 [lowest rop] [c2 rop]
bus dacp 5 [lowest dacp] [c2 dacp]
bus csp 6 [lowest csp] [c2 csp]
bus outp 7 [lowest outp] [ca 3]
bus rcp 8 [dict get $coll rcp] [c2 rcp]
bus cmc 9 [dict get $collb cmc] 235.4
bus vcm 10 [c0 vcm] [c2 vcm]
bus vbcm 11 [c0 vbcm] 258.0
bus sumn 12 [dict get $coll sumn] 219.2
bus vcmi 13 [dict get $coll vcmi] 237.8
bus vbtop 14 216.8 256.4
bus vbpc 15 218.4 257.2
bus vbnc 16 214.4 238.6
bus outn 160 [lowest outn] [ca 3]
bus csn 161 [lowest csn] [c2 csn]
bus dacn 162 [lowest dacn] [c2 dacn]
bus ron 163 [lowest ron] [c2 ron]
bus rcn 164 [dict get $collb rcn] [c2 rcn]
bus sump 165 [dict get $coll sump] 219.2
bus op 4 215.2 [ca 1]
bus on 161 215.2 [ca 2]
bus cia 12 231.4 [cb 0]
bus cia 163 231.4 [cb 0]
bus cib 10 232.2 [cb 1]
bus cib 165 232.2 [cb 1]
bus rstl 166 [c1 4] [cb 2]
bus phi1 167 [c1 0] [cc 0]
bus late 5 [cb 11] [cc 3]
bus lateb 6 [cb 2] [cc 2]

# ports, labelled on plain metal of their trunks and buses
proc mid {dev net dy} { lassign [pin $dev $net] x y; return [list [expr {$x + 0.8}] $dy] }
portlabel vdd metal2 3.6 [c2 vdd]
portlabel vss metal2 2.6 [c0 vss]
portlabel csp metal3 6 150
portlabel csn metal3 161 150
portlabel outp metal3 7 150
portlabel outn metal3 160 150
portlabel vcm metal3 10 150
portlabel vrefn metal2 {*}[mid mdrnp vrefn [c0 vrefn]]
portlabel vrefp metal2 {*}[mid mdrpp vrefp [c2 vrefp]]
portlabel phi1 metal2 {*}[mid mr1npc phi1 [c1 0]]
portlabel phi2 metal4 {*}[mid mr2npc phi2 [c1 0]]
portlabel phi1d metal2 {*}[mid mdcnp phi1d [c1 2]]
portlabel phi2d metal4 {*}[mid mstnpa phi2d [c1 2]]
lassign [pin tgcn chop] x; wire m4 0.4 $x [cb 11] [expr {$x - 1}] [cb 11]; portlabel chop metal4 [expr {$x - 0.9}] [cb 11]
lassign [pin tgrn rst] x; wire m4 0.4 $x [cb 11] [expr {$x - 1}] [cb 11]; portlabel rst metal4 [expr {$x - 0.9}] [cb 11]
lassign [pin gdpn dp] x; wire m2 0.3 $x [c1 5] [expr {$x + 1}] [c1 5]; portlabel dp metal2 [expr {$x + 0.9}] [c1 5]
lassign [pin gdnn dn] x; wire m4 0.4 $x [c1 5] [expr {$x + 1}] [c1 5]; portlabel dn metal4 [expr {$x + 0.9}] [c1 5]
portlabel ibias metal2 {*}[mid mb1 ibias 201.0]

if {$clashes > 0} {
    puts stderr "integrator1: $clashes clashes between nets, no GDS written"
    exit 1
}
file mkdir build/gds
gds write build/gds/integrator1.gds
quit -noprompt
