set root [pwd]
file mkdir build/layout
cd build/layout
file delete -force fujel_pump.mag fujel_pump.gds
load fujel_pump -force

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# one generated cell per device size
set cells [dict create]

proc device {kind args} {
    global cells
    set key "$kind $args"
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$args
        select cell scratch
        set def [instance list celldef]
        delete
        dict set cells $key $def
    }
    return [dict get $cells $key]
}

proc place {name def x y {orient 0}} {
    box 0 0 0 0
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc halfsize {def} {
    lassign [cellname list property $def FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

# met2 bus heights, below and above the deep n-wells
set level [dict create \
    bottom,VSS 18.0 bottom,VDD 19.0 bottom,Y 20.0 bottom,X 21.0 bottom,G 22.0 bottom,B 23.0 bottom,A 24.0 \
    top,A 43.5 top,B 44.5 top,G 45.5 top,PW 46.5 top,PA 47.5 top,X 48.5]
set points [dict create]

proc tap {channel role net x} {
    global level points
    set y [dict get $level $channel,$role]
    dict lappend points $channel,$role,$net $x
    return $y
}

# terminal to bus on met1
proc stub {channel role net x y} {
    set bus [tap $channel $role $net $x]
    if {$bus > $y} {rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$bus + 0.19}]} \
    else {rect metal1 [expr {$x - 0.13}] [expr {$bus - 0.19}] [expr {$x + 0.13}] $y}
    rect via1 [expr {$x - 0.13}] [expr {$bus - 0.13}] [expr {$x + 0.13}] [expr {$bus + 0.13}]
}

# met3 strap between buses
proc link {net x args} {
    set ys {}
    foreach {channel role} $args {
        set y [tap $channel $role $net $x]
        lappend ys $y
        rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect metal3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# capacitor plate down to a top bus
proc drop {role net x y} {
    set bus [tap top $role $net $x]
    rect metal4 [expr {$x - 0.4}] [expr {$bus - 0.4}] [expr {$x + 0.4}] $y
    rect metal3 [expr {$x - 0.4}] [expr {$bus - 0.4}] [expr {$x + 0.4}] [expr {$bus + 0.4}]
    rect via3 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$bus - 0.16}] [expr {$x + 0.16}] [expr {$bus + 0.16}]
}

# tap ring, contacted all round
proc ring {diff contact x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.17) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] $x1 [expr {$y2 - $width}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + $width}] $y2 [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# left side of a ring to a bus
proc ring_tie {channel role net x y1 y2} {
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
    rect metal1 [expr {$x - 0.15}] [expr {$y1 + 0.3}] [expr {$x + 0.15}] [expr {$y2 - 0.3}]
    stub $channel $role $net $x [expr {$y1 + 0.3}]
}

# drains and sources go up, the gate goes down
proc mos {name x y w nf strips gate {up top}} {
    set def [device nfet_g5v0d10v5 w $w l 0.5 nf $nf guard 0 topc 0 botc 1]
    place $name $def $x [expr {$y + $w / 2.0 - 0.155}]
    set k 0
    foreach role $strips {
        set sx [expr {$x + ($k - $nf / 2.0) * 0.79}]
        stub $up {*}$role $sx [expr {$y + $w - min(0.5, $w / 2.0)}]
        incr k
    }
    set half [expr {($nf - 1) * 0.395 + 0.23}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.39}] [expr {$x + $half}] [expr {$y - 0.16}]
    if {$gate ne "-"} {stub bottom {*}$gate $x [expr {$y - 0.3}]}
}

set pitch 48.0
set dnw_x 10.0
set dnw_y 26.0
set dnw_w 27.8
set dnw_h 9.6
# Each stage's input and output buses swap levels A and B from one stage to the next, so every
# pump node runs straight on from the stage that drives it into the stage that it feeds.
set in_levels {A B}

for {set i 0} {$i <= 4} {incr i} {
    set x0 [expr {$i * $pitch}]
    set in [expr {$i == 0 ? "VDD" : "n$i"}]
    set out [expr {$i == 4 ? "VOUT" : "n[expr {$i + 1}]"}]
    set ia [lindex $in_levels [expr {$i % 2}]]
    set oa [lindex $in_levels [expr {1 - $i % 2}]]
    set g g$i
    set pw pw$i
    set pa pa$i

    # deep n-well with two p-wells
    set dx [expr {$x0 + $dnw_x}]
    set dy $dnw_y
    set dx2 [expr {$dx + $dnw_w}]
    set dy2 [expr {$dy + $dnw_h}]
    rect dnwell $dx $dy $dx2 $dy2
    rect nwell [expr {$dx - 0.4}] [expr {$dy - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
    rect pwell [expr {$dx + 1.03}] [expr {$dy + 1.03}] [expr {$dx + 14.32}] [expr {$dy2 - 1.03}]
    rect pwell [expr {$dx + 15.82}] [expr {$dy + 1.03}] [expr {$dx2 - 1.03}] [expr {$dy2 - 1.03}]
    ring mvnsd mvnsc $dx $dy $dx2 $dy2 0.6
    ring_tie top $ia $in [expr {$dx + 0.3}] $dy $dy2
    ring mvpsd mvpsc [expr {$dx + 1.43}] [expr {$dy + 1.43}] [expr {$dx + 13.92}] [expr {$dy2 - 1.43}] 0.5
    ring_tie top PW $pw [expr {$dx + 1.68}] [expr {$dy + 1.43}] [expr {$dy2 - 1.43}]
    ring mvpsd mvpsc [expr {$dx + 16.22}] [expr {$dy + 1.43}] [expr {$dx2 - 1.43}] [expr {$dy2 - 1.43}] 0.5
    ring_tie top PA $pa [expr {$dx + 16.47}] [expr {$dy + 1.43}] [expr {$dy2 - 1.43}]

    # main p-well
    set yd [expr {$dy + 3.0}]
    mos Mpass$i [expr {$dx + 4.255}] $yd 4 4 [list "$oa $out" "$ia $in" "$oa $out" "$ia $in" "$oa $out"] "G $g"
    mos Mbulka$i [expr {$dx + 7.72}] $yd 1 1 [list "$ia $in" "PW $pw"] "$oa $out"
    mos Mbulkb$i [expr {$dx + 10.0}] $yd 1 1 [list "PW $pw" "$oa $out"] "$ia $in"
    if {$i == 4} {
        mos Mfol4 [expr {$dx + 12.28}] $yd 1 1 [list "$oa $out" "X n5"] "G $g"
        set auxgate "X n5"
        set ref "PW $pw"
        set refgate "Y $pw"
    } else {
        set auxgate "$oa $out"
        set ref "$ia $in"
        set refgate "$ia $in"
    }

    # auxiliary p-well
    mos Maux$i [expr {$dx + 17.86}] $yd 4 1 [list "$ia $in" "G $g"] $auxgate
    mos Mauxa$i [expr {$dx + 20.14}] $yd 1 1 [list $ref "PA $pa"] "G $g"
    mos Mauxb$i [expr {$dx + 22.42}] $yd 1 1 [list "PA $pa" "G $g"] $refgate
    if {$i < 4} {mos Mpre$i [expr {$dx + 24.70}] $yd 1 1 [list "$ia $in" "G $g"] "$ia $in"}

    # straps
    link $g [expr {$x0 + 24.8}] top G bottom G
    link $out [expr {$x0 + 43.0}] top $oa bottom $oa
    if {$i == 0} {link VDD [expr {$x0 + 3.0}] top A bottom A bottom VDD}
    if {$i == 4} {
        link n5 [expr {$x0 + 25.8}] top X bottom X
        link pw4 [expr {$x0 + 26.8}] top PW bottom Y
    }

    # gate bleed
    if {$i == 4} {
        set def [device res_xhigh_po_0p35 w 0.35 l 12.34 nx 32 snake 1 guard 1]
        set ends [list "VSS VSS" "G $g"]
    } else {
        set def [device res_high_po_0p35 w 0.35 l 12.5 nx 32 snake 1 guard 1]
        set ends [list "$ia $in" "G $g"]
    }
    lassign [halfsize $def] hw hh
    set rx [expr {$x0 + 13.9}]
    set ry [expr {$hh + 0.085}]
    place Rbleed$i $def $rx $ry 180
    set top [expr {$ry + $hh - 0.565}]
    foreach side {-1 1} end $ends {
        set cx [expr {$rx + $side * 12.865}]
        rect mcon [expr {$cx - 0.085}] [expr {$top - 0.5}] [expr {$cx + 0.085}] [expr {$top - 0.25}]
        stub bottom {*}$end $cx [expr {$top - 0.6}]
    }
    set lx [expr {$rx - $hw}]
    rect mcon [expr {$lx - 0.085}] [expr {$ry - 4.0}] [expr {$lx + 0.085}] [expr {$ry + 4.0}]
    rect metal1 [expr {$lx - 0.13}] [expr {$ry - 4.1}] [expr {$lx + 0.13}] [expr {$ry + 4.1}]
    stub bottom VSS VSS $lx [expr {$ry + 4.0}]

    # precharge diode, its gate tied to the VDD drain; the one on n4 is two fingers of 12 um with
    # the drain in the middle: finger width, fingers, strips, gate tie, ring half width and top
    if {$i > 0} {
        set mx [expr {$x0 + 40.5}]
        if {$i < 4} {
            lassign [list 8 1 [list "$ia $in" "VDD VDD"] $mx 0.51 1.64 12.1] w nf strips tx tw half top
        } else {
            lassign [list 12 2 [list "$ia $in" "VDD VDD" "$ia $in"] [expr {$mx - 0.13}] 0.26 2.04 16.1] \
                w nf strips tx tw half top
        }
        mos Mpc$i $mx 3.0 $w $nf $strips "-" bottom
        rect metal1 $tx 2.61 [expr {$tx + $tw}] 3.3
        ring mvpsd mvpsc [expr {$mx - $half}] 1.43 [expr {$mx + $half}] $top 0.5
        rect pwell [expr {$mx - $half}] 1.43 [expr {$mx + $half}] $top
        ring_tie bottom VSS VSS [expr {$mx - $half + 0.25}] 1.43 $top
    }
}

# placed by the lower left corner of the MIM layer
proc mim {name w l x y {orient 0}} {
    set def [device cap_mim_m3_1 w $w l $l wmax 40 lmax 40]
    set shift [expr {$orient == 0 ? 0.73 : -0.73}]
    place $name $def [expr {$x + $w / 2.0 + $shift}] [expr {$y + $l / 2.0}] $orient
    return [expr {$x + $w / 2.0 + $shift}]
}

# clock rails
set rails [dict create p1 70.9 p2 74.3 b1 77.7 b2 81.1]
set width [expr {5 * $pitch}]
dict for {net y} $rails {rect metal5 0 [expr {$y - 0.9}] $width [expr {$y + 0.9}]}

proc to_rail {net x y} {
    global rails
    set rail [dict get $rails $net]
    if {$y < $rail} {rect metal4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] [expr {$rail + 0.65}]} \
    else {rect metal4 [expr {$x - 0.24}] [expr {$rail - 0.65}] [expr {$x + 0.24}] $y}
    rect metal4 [expr {$x - 0.65}] [expr {$rail - 0.65}] [expr {$x + 0.65}] [expr {$rail + 0.65}]
    rect via4 [expr {$x - 0.6}] [expr {$rail - 0.6}] [expr {$x + 0.6}] [expr {$rail + 0.6}]
}

for {set i 0} {$i <= 4} {incr i} {
    set x0 [expr {$i * $pitch}]
    set in [expr {$i == 0 ? "VDD" : "n$i"}]
    set ia [lindex $in_levels [expr {$i % 2}]]
    set oa [lindex $in_levels [expr {1 - $i % 2}]]
    set boost [expr {$i % 2 ? "b1" : "b2"}]
    set phase [expr {$i % 2 ? "p1" : "p2"}]

    # lower row
    set cx [mim Cmid$i 16 16 [expr {$x0 + 0.7}] 50.5]
    drop PW pw$i [expr {$x0 + 5.0}] 51.0
    drop $ia $in [expr {$cx + 8.67}] 50.6
    set cx [mim Cwell$i 8 8 [expr {$x0 + 19.9}] 50.5]
    drop PA pa$i [expr {$x0 + 23.0}] 51.0
    drop $ia $in [expr {$cx + 4.67}] 50.6
    set cx [mim Caux$i 10 10 [expr {$x0 + 31.1}] 50.5]
    drop G g$i [expr {$x0 + 39.0}] 51.0
    to_rail $boost [expr {$cx + 5.67}] 60.5
    set cx [mim Cblnc$i 2 2 [expr {$x0 + 31.1}] 64.3]
    rect metal4 [expr {$x0 + 31.5}] 60.0 [expr {$x0 + 33.0}] 65.0
    to_rail $phase [expr {$cx + 1.67}] 66.3

    # pump capacitor of the output node
    if {$i < 4} {
        set cx [mim Cp[expr {$i + 1}] 38.7 38.7 [expr {$x0 + 3.88}] 84.0 180]
        to_rail [expr {$i % 2 ? "p2" : "p1"}] [expr {$cx - 20.02}] 84.2
        rect metal4 [expr {$x0 + 42.0}] 84.4 [expr {$x0 + 47.2}] 86.4
        drop $oa n[expr {$i + 1}] [expr {$x0 + 46.45}] 86.0
    } else {
        set cx [mim C5 10 10 [expr {$x0 + 32.58}] 84.0 180]
        to_rail p1 [expr {$cx - 5.67}] 84.2
        rect metal4 [expr {$x0 + 42.0}] 84.4 [expr {$x0 + 47.2}] 86.4
        drop X n5 [expr {$x0 + 46.45}] 86.0
    }
}

# buses
set spans [dict create]
dict for {key xs} $points {
    lassign [split $key ,] channel role net
    set y [dict get $level $channel,$role]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {[dict exists $spans $channel,$role]} {
        foreach {other a b} [dict get $spans $channel,$role] {
            if {$x1 < $b + 0.3 && $a < $x2 + 0.3} {error "$net and $other overlap on $channel $role"}
        }
    }
    dict lappend spans $channel,$role $net $x1 $x2
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# ports in schematic order
proc pin {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

set index 1
foreach name {VDD VSS p1 p2 b1 b2 VOUT n1 n2 n3 n4 pw0 pw1 pw2 pw3 pw4 pa0 pa1 pa2 pa3 pa4} {
    if {[dict exists $rails $name]} {
        pin $name metal5 1.0 [dict get $rails $name] $index
    } else {
        foreach {key xs} $points {
            lassign [split $key ,] channel role net
            if {$net eq $name} {break}
        }
        pin $name metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [dict get $level $channel,$role] $index
    }
    incr index
}

foreach def [dict values $cells] {
    load $def
    save $def
}
load fujel_pump
select top cell
save fujel_pump
gds write fujel_pump
cd $root
quit -noprompt
