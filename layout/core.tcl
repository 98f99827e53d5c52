# laisense core layout

# Lengths are in microns. A device is placed by the lower left corner of
# its well or substrate box, and its guard ring comes from the generator.
# Metal2 runs in x and metal3 in y; metal4 and metal5 stay free.

# start from an empty build/layout
file mkdir build/layout
foreach stale [glob -nocomplain build/layout/*.mag build/layout/*.gds] {
    file delete $stale
}
cd build/layout
drc off
load laisense_core
cellname delete (UNNAMED)
select top cell
edit

# convert microns to internal units
proc i {value} {
    return [expr {round($value * 200.0)}]
}

# paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# name the kit devices
array set model {
    n  sky130_fd_pr__nfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8
    pl sky130_fd_pr__pfet_01v8_lvt
    r  sky130_fd_pr__res_high_po_0p35
}

# generate a device cell once for each set of parameters
proc generate {kind params} {
    global model made
    set key "$kind $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model($kind) {*}$params]
    }
    return $made($key)
}

# place a cell with its origin at x y
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
    identify $name
    select clear
}

# Every instance keeps a list of groups {net features}. The features of one
# group are joined in metal1, so a wire needs to reach only one of them. A
# feature is {v|h x1 y1 x2 y2}, a vertical or horizontal piece of metal1.
proc group {name net features} {
    global groups
    lappend groups($name) [list $net $features]
}

# Draw a MOS device from its strips (left to right, repeated to fill) and
# its gates (one net a finger, repeated). Strips on the bulk net run down
# to the guard ring's bottom bar when only the top gate contacts are drawn,
# and a gate on the net of a strip beside it is tied to that strip.
proc mos {name kind w l nf x y strips gates bulk options} {
    set dov 1
    set pads top
    set bars b
    dict with options {}
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set pmos [string match p* $kind]
    set gpc [expr {$pmos ? 0.32 : 0.275}]
    set topc [expr {$pads ne "bottom"}]
    set botc [expr {$pads ne "top"}]
    set dx [expr {$dov ? $l + 0.29 : $l + 0.86}]
    set corex [expr {($nf - 1) * $dx + $l + 0.58}]
    # size the ring as the generator does
    set above [expr {$w / 2 + ($topc ? $gpc + 0.165 : 0.13)}]
    set below [expr {$w / 2 + ($botc ? $gpc + 0.165 : 0.13)}]
    set gx [expr {$corex + 0.85}]
    set gy [expr {$above + $below + 0.69}]
    set ox [expr {$x + $gx / 2 + 0.265}]
    set oy [expr {$y + $gy / 2 + 0.265}]
    set yc [expr {$oy - ($above - $below) / 2}]
    set left [expr {[string match *l* $bars] ? 100 : 0}]
    set bottom [expr {[string match *b* $bars] ? 100 : 0}]
    set cell [generate $kind [list w $w l $l nf $nf doverlap $dov \
        topc $topc botc $botc viagl $left viagb $bottom]]
    place $cell $name $ox $oy
    set ::extent($name) [list $x $y [expr {$x + $gx + 0.53}] [expr {$y + $gy + 0.53}]]

    # collect the guard ring bars
    set ring {}
    set ybar [expr {$oy - $gy / 2}]
    set xbar [expr {$ox - $gx / 2}]
    if {$left} {
        lappend ring [list v [expr {$xbar - 0.115}] [expr {$ybar + 0.025}] \
            [expr {$xbar + 0.115}] [expr {$oy + $gy / 2 - 0.025}]]
    }
    set barx $ox

    # find the strips and tie the bulk ones to the ring
    set stripx {}
    set fingerx {}
    for {set k 0} {$k < $nf} {incr k} {
        set xk [expr {$ox + ($k - ($nf - 1) / 2.0) * $dx}]
        lappend fingerx $xk
        if {$dov} {
            if {$k == 0} {lappend stripx [expr {$xk - $dx / 2}]}
            lappend stripx [expr {$xk + $dx / 2}]
        } else {
            lappend stripx [expr {$xk - $l / 2 - 0.145}] [expr {$xk + $l / 2 + 0.145}]
        }
    }
    set stripnet {}
    set ns [llength $strips]
    for {set j 0} {$j < [llength $stripx]} {incr j} {
        lappend stripnet [lindex $strips [expr {$j % $ns}]]
    }
    set ::stripx($name) $stripx
    set ::stripy($name) [list [expr {$yc - $w / 2}] [expr {$yc + $w / 2}]]
    set stripgroup {}
    foreach sx $stripx net $stripnet {
        set f [list v [expr {$sx - 0.115}] [expr {$yc - $w / 2}] \
            [expr {$sx + 0.115}] [expr {$yc + $w / 2}]]
        if {$net eq $bulk && !$botc && $bottom} {
            rect m1 [expr {$sx - 0.115}] $ybar [expr {$sx + 0.115}] [expr {$yc - $w / 2 + 0.1}]
            lappend ring $f
            lappend stripgroup -1
            if {$barx == $ox} {set barx $sx}
        } elseif {$net eq $bulk && $left && $sx == [lindex $stripx 0]} {
            # the first strip joins the left bar of the ring
            rect m1 $xbar $ybar $sx [expr {$yc + $w / 2}]
            lappend ring $f
            lappend stripgroup -1
        } else {
            lappend stripgroup [list $net [list $f]]
        }
    }

    # join the gate contacts of a device with one gate net
    set half [expr {max($l / 2 - 0.02, 0.145)}]
    set padys {}
    if {$topc} {lappend padys [expr {$yc + $w / 2 + $gpc}]}
    if {$botc} {lappend padys [expr {$yc - $w / 2 - $gpc}]}
    set ng [llength $gates]
    set gatenet {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gatenet [lindex $gates [expr {$k % $ng}]]
    }
    set uniform [expr {[llength [lsort -unique $gatenet]] == 1}]
    if {$uniform} {
        set gx0 [expr {([lindex $fingerx 0] + [lindex $fingerx end]) / 2}]
        set j [lsearch -exact $stripnet [lindex $gatenet 0]]
        if {$j >= 0} {set gx0 [lindex $stripx $j]}
        set features {}
        foreach py $padys {
            set x1 [expr {[lindex $fingerx 0] - $half}]
            set x2 [expr {[lindex $fingerx end] + $half}]
            rect m1 $x1 [expr {$py - 0.115}] $x2 [expr {$py + 0.115}]
            lappend features [list h [expr {$gx0 - 0.16}] [expr {$py - 0.115}] \
                [expr {$gx0 + 0.16}] [expr {$py + 0.115}]]
        }
        set gategroup [list [lindex $gatenet 0] $features]
    }

    # tie gates to the strips beside them
    set up [expr {$topc ? 1 : -1}]
    for {set k 0} {$k < $nf} {incr k} {
        set xk [lindex $fingerx $k]
        set net [lindex $gatenet $k]
        set sides [expr {$dov ? [list $k [expr {$k + 1}]] : [list [expr {2 * $k}] [expr {2 * $k + 1}]]}]
        set features {}
        foreach py $padys {
            lappend features [list h [expr {$xk - $half}] [expr {$py - 0.115}] \
                [expr {$xk + $half}] [expr {$py + 0.115}]]
        }
        set tied 0
        foreach j $sides side {-1 1} {
            if {[lindex $stripnet $j] ne $net} continue
            set sx [lindex $stripx $j]
            set py [lindex $padys 0]
            set ys [list [expr {$yc + $up * ($w / 2 - 0.3)}] [expr {$py + $up * 0.115}]]
            set xs [list [expr {$xk + $side * ($half - 0.1)}] [expr {$sx + $side * 0.115}]]
            rect m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
            set tied 1
        }
        if {!$uniform && !$tied} {
            group $name $net $features
        }
    }
    # group the tied strips with the gate
    if {$uniform} {
        if {[lsearch -exact $stripnet [lindex $gatenet 0]] >= 0} {
            set features [lindex $gategroup 1]
            foreach j [lsearch -all -exact $stripnet [lindex $gatenet 0]] {
                set sg [lindex $stripgroup $j]
                if {$sg ne -1} {
                    set features [concat [lindex $sg 1] $features]
                    lset stripgroup $j -1
                }
            }
            group $name [lindex $gatenet 0] $features
        } else {
            group $name {*}$gategroup
        }
    }
    foreach sg $stripgroup {
        if {$sg ne -1} {group $name {*}$sg}
    }

    # A via on a bar goes where a strip joins it, clear of the notch
    # that a via patch beside a joining strip would leave.
    if {$bottom} {
        lappend ring [list h [expr {$barx - 0.16}] [expr {$ybar - 0.115}] \
            [expr {$barx + 0.16}] [expr {$ybar + 0.115}]]
    }
    group $name $bulk $ring
}

# Draw a high-resistance poly resistor of nx segments. Its strips are the
# bottom and top end of each segment in turn.
proc resistor {name l nx x y ends} {
    set l [expr {double($l)}]
    set cell [generate r [list l $l nx $nx viagl 100]]
    set gx [expr {1.48 + ($nx - 1) * 0.83}]
    set gy [expr {$l + 5.29}]
    set ox [expr {$x + $gx / 2 + 0.265}]
    set oy [expr {$y + $gy / 2 + 0.265}]
    place $cell $name $ox $oy
    set ::extent($name) [list $x $y [expr {$x + $gx + 0.53}] [expr {$y + $gy + 0.53}]]
    for {set k 0} {$k < $nx} {incr k} {
        set xk [expr {$ox + ($k - ($nx - 1) / 2.0) * 0.83}]
        foreach side {-1 1} net [lrange $ends [expr {2 * $k}] [expr {2 * $k + 1}]] {
            set y1 [expr {$oy + $side * ($l / 2 - 0.055)}]
            set y2 [expr {$oy + $side * ($l / 2 + 2.05)}]
            group $name $net [list [list v [expr {$xk - 0.125}] [expr {min($y1, $y2)}] \
                [expr {$xk + 0.125}] [expr {max($y1, $y2)}]]]
        }
    }
    set xbar [expr {$ox - $gx / 2}]
    group $name VSS [list [list v [expr {$xbar - 0.115}] [expr {$oy - $gy / 2 + 0.025}] \
        [expr {$xbar + 0.115}] [expr {$oy + $gy / 2 - 0.025}]]]
}

# draw a device of any kind
proc dev {name kind w l nf x y strips gates bulk args} {
    if {$kind eq "r"} {
        resistor $name $l $nf $x $y $strips
    } else {
        mos $name $kind $w $l $nf $x $y $strips $gates $bulk $args
    }
}

# Place a row of devices on one bulk net from left to right, each a gap
# after the one before. A device is NAME KIND W L NF GAP STRIPS GATES OPTIONS.
proc row {y x bulk devices} {
    foreach {name kind w l nf gap strips gates options} $devices {
        set x [expr {$x + $gap}]
        dev $name $kind $w $l $nf $x $y $strips $gates $bulk {*}$options
        set x [lindex $::extent($name) 2]
    }
}

# Vias. Metal1 must overlap via1 by 0.03 more in one direction, so the
# patch runs along the strip or bar that it sits on.
proc via1 {dir x y} {
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# draw a via2 square
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# run metal3 from y1 to y2, long enough for its minimum area
proc m3line {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.2}]
    set hi [expr {max($y1, $y2) + 0.2}]
    if {$hi - $lo < 0.72} {
        set mid [expr {($lo + $hi) / 2}]
        set lo [expr {$mid - 0.36}]
        set hi [expr {$mid + 0.36}]
    }
    rect m3 [expr {$x - 0.17}] $lo [expr {$x + 0.17}] $hi
}

# Rise from a feature to a track in metal3. The metal2 pad under the via
# stack lies along the feature, which keeps a riser from a strip clear of
# a track on the gate contact beside it.
proc riser {dir x yb y} {
    via1 $dir $x $yb
    set dx [expr {$dir eq "v" ? 0.14 : 0.185}]
    set dy [expr {$dir eq "v" ? 0.185 : 0.14}]
    rect m2 [expr {$x - $dx}] [expr {$yb - $dy}] [expr {$x + $dx}] [expr {$yb + $dy}]
    via2 $x $yb
    m3line $x $yb $y
    via2 $x $y
}

# A metal2 track at y joins every group of its net in the named instances,
# by a via where a feature crosses it and by a riser where none does. The
# track runs on to the x values in extra.
proc track {net y insts extra} {
    global groups
    set xs {}
    set points $extra
    foreach x $extra {lappend xs [expr {$x - 0.185}] [expr {$x + 0.185}]}
    set last {}
    foreach inst $insts {
        if {![info exists groups($inst)]} {error "no instance $inst"}
        foreach g $groups($inst) {
            lassign $g gnet features
            if {$gnet ne $net} continue
            set best {}
            foreach f $features {
                lassign $f dir x1 y1 x2 y2
                set x [expr {($x1 + $x2) / 2}]
                if {$dir eq "v"} {
                    set yb [expr {min(max($y, $y1 + 0.21), $y2 - 0.21)}]
                    if {$y >= $y1 + 0.16 && $y <= $y2 - 0.16} {set yb $y}
                } else {
                    set yb [expr {($y1 + $y2) / 2}]
                    if {abs($yb - $y) < 0.001} {set yb $y}
                }
                # prefer a direct via, then the feature nearest the last one
                set cost [expr {100 * abs($yb - $y) + ($last eq {} ? 0 : abs($x - $last))}]
                if {$best eq {} || $cost < [lindex $best 0]} {
                    set best [list $cost $dir $x $yb]
                }
            }
            if {$best eq {}} continue
            lassign $best cost dir x yb
            if {$yb == $y} {
                via1 $dir $x $y
                lappend xs [expr {$x - 0.13}] [expr {$x + 0.13}]
            } else {
                riser $dir $x $yb $y
                lappend xs [expr {$x - 0.185}] [expr {$x + 0.185}]
            }
            set last $x
            lappend points $x
        }
    }
    if {[llength $xs] == 0} {error "track $net at $y joins nothing"}
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    lappend ::tracks($net) [list $x1 $y $x2 [lsort -real $points]]
}

# Route one net. A track is {track Y INSTANCES ?X ...?} and runs on to the
# x values given, a link is {link X {Y ...}}, a metal3 line that joins the
# tracks of the net at those heights. Numbers may be expressions of the
# row variables.
proc route {net items} {
    foreach item $items {
        switch [lindex $item 0] {
            track {
                set extra {}
                foreach x [lrange $item 3 end] {lappend extra [uplevel #0 [list expr $x]]}
                track $net [uplevel #0 [list expr [lindex $item 1]]] [lindex $item 2] $extra
            }
            link {}
            default {error "unknown item $item"}
        }
    }
    foreach item $items {
        switch [lindex $item 0] {
            link {
                set x [uplevel #0 [list expr [lindex $item 1]]]
                set ys {}
                foreach y [lindex $item 2] {lappend ys [uplevel #0 [list expr $y]]}
                foreach y $ys {
                    set found 0
                    foreach t $::tracks($net) {
                        lassign $t x1 ty x2
                        if {abs($ty - $y) < 0.001 && $x >= $x1 + 0.18 && $x <= $x2 - 0.18} {set found 1}
                    }
                    if {!$found} {error "link of $net at $x meets no track at $y"}
                    via2 $x $y
                }
                m3line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            }
        }
    }
}

# find the x of a strip
proc strip {name j} {
    return [lindex $::stripx($name) $j]
}

# join a strip to the strip straight above it in metal1
proc strap {lower j upper k} {
    set x [strip $lower $j]
    if {abs([strip $upper $k] - $x) > 0.001} {error "strips of $lower and $upper are not aligned"}
    rect m1 [expr {$x - 0.115}] [expr {[lindex $::stripy($lower) 1] - 0.1}] \
        [expr {$x + 0.115}] [expr {[lindex $::stripy($upper) 0] + 0.1}]
}

# Place the current cell array
# Five rows of seven 10.4/2.9 fingers hold the IDAC units A to E (five
# fingers each) and the mirror reference R (eight). Every unit, R too, has
# its centroid at the centre of the array in x and in y. X marks a dummy,
# and every row ends in a dummy on both sides.
puts "core: placing the devices"
set pattern {
    {D R C E A R B}
    {B X A C E D R}
    {E D R A B R C}
    {A R B C D X E}
    {R C E B R D A}
}
set drain {A IDAC_SOURCE1 B IDAC_SOURCE2 C IDAC_SOURCE3 D IDAC_SOURCE4
    E IDAC_SOURCE5 R REF_SOURCE X VDD}
set gate {A PGATE B PGATE C PGATE D PGATE E PGATE R PREF X VDD}

# spell out the strips and gates of one row, drains alternating sides
proc unitrow {units} {
    global drain gate
    set strips {}
    set gates {}
    set k 0
    foreach unit [concat X $units X] {
        set d [dict get $drain $unit]
        if {$k % 2 == 0} {lappend strips VDD $d} else {lappend strips $d VDD}
        lappend gates [dict get $gate $unit]
        incr k
    }
    return [list $strips $gates]
}

set rowpitch 12.59
for {set r 0} {$r < 5} {incr r} {
    set units [lindex $pattern [expr {4 - $r}]]
    dev UNITS$r p 10.4 2.9 9 0 [expr {$r * $rowpitch}] {*}[unitrow $units] VDD \
        dov 0 pads both bars l
    set row$r [expr {$r * $rowpitch + 6.295}]
}

# Place the IFLOOR units above the array, each with its cascode straight
# above its drain. The gates are contacted at the bottom only, so that the drain
# strip runs up in metal1 to the cascode's source.
set floorunits {X 1 5 2 7 3 6 4 X}
set strips {}
set gates {}
foreach unit $floorunits {
    if {$unit eq "X"} {
        lappend strips VDD VDD
        lappend gates VDD
    } else {
        lappend strips VDD FLOOR_SOURCE$unit
        lappend gates PGATE
    }
}
set yfloor [expr {5 * $rowpitch}]
dev FLOOR p 1.86 2.9 9 0 $yfloor $strips $gates VDD dov 0 pads bottom bars l
set floorrow [expr {$yfloor + 2.025}]
set floorgate {1 CAS_FLOOR2 2 CAS_FLOOR2 3 CAS_FLOOR2 4 CAS_FLOOR2 5 CAS_FLOOR1
    6 CAS_FLOOR1 7 CAS_FLOOR0}
set k 0
foreach unit $floorunits {
    if {$unit ne "X"} {
        dev XFLOOR_CAS$unit pl 0.5 0.5 1 [expr {[strip FLOOR [expr {2 * $k + 1}]] - 0.835}] \
            [expr {$yfloor + 3.695}] [list FLOOR_SOURCE$unit SUM] [dict get $floorgate $unit] VDD \
            pads top bars l
        strap FLOOR [expr {2 * $k + 1}] XFLOOR_CAS$unit 0
    }
    incr k
}
set floorcas [expr {$yfloor + 3.695 + 0.99}]

# place the IDAC cascodes and the steering pair beside the middle row
set casrow $row2
set x 34.94
foreach {name kind w l nf strips gate} {
    XIDAC_CAS3 pl 10 0.5 1 {IDAC_SOURCE3 IDAC_DRAIN} CAS_IDAC0
    XIDAC_CAS4 pl 10 0.5 1 {IDAC_SOURCE4 IDAC_DRAIN} CAS_IDAC1
    XIDAC_CAS5 pl 10 0.5 1 {IDAC_SOURCE5 IDAC_DRAIN} CAS_IDAC1
    XIDAC_CAS1 pl 10 0.5 1 {IDAC_SOURCE1 IDAC_DRAIN} VCASP
    XIDAC_CAS2 pl 10 0.5 1 {IDAC_SOURCE2 IDAC_DRAIN} VCASP
    XREF_CAS pl 8 0.5 2 {REF_SOURCE PREF} VCASP
    XSTEER_SUM pl 10 0.35 2 {IDAC_DRAIN SUM} SWS
    XSTEER_DUMP pl 10 0.35 2 {IDAC_DRAIN DUMP} SWD
} {
    dev $name $kind $w $l $nf $x [expr {$casrow - $w / 2 - 0.74}] $strips $gate VDD bars l
    set x [lindex $extent($name) 2]
}

# Place the input stage
# The keep-alive diode, sink and pull are three fingers of one device in
# the same orientation, and the twin and its diode are interleaved.
row 0 35.4 VSS {
    XCASCODE nl 15 0.5 8 0 {SENSE SUM} GATE {}
    XOFF_REF n 0.42 0.15 1 0.3 {VSS MIRROR_REF} PD {}
    XMIRROR_REF n 2 4 2 0.3 {MIRROR_REF VSS GATE} MIRROR_REF {}
    XMIRROR_SENSE n 2 4 2 0.3 {MIRROR_UP VSS MIRROR_SENSE} MIRROR_SENSE {}
    XOFF_SENSE n 0.42 0.15 1 0.3 {MIRROR_SENSE VSS} PD {}
    XOFF_KEEP n 0.42 0.15 1 0.3 {VSS KEEP_BIAS} PD {}
    XKEEP n 6 8 3 0.3 {KEEP_BIAS VSS SENSE VSS KEEP_GATE VSS} KEEP_BIAS {dov 0}
}
row 5.1 43.69 VDD {
    XBIAS pl 4 1 4 0 {TAIL_REF VDD IBP VDD TAIL_SENSE} IBP {}
    XIN pl 4 1 4 0 {MIRROR_REF TAIL_REF TAIL_SENSE MIRROR_SENSE MIRROR_SENSE TAIL_SENSE TAIL_REF MIRROR_REF}
        {VSREF SENSEK SENSEK VSREF} {dov 0}
    XMIRROR_UP pl 4 2 4 0 {MIRROR_UP VDD GATE VDD MIRROR_UP} MIRROR_UP {}
}
row 8.1 [lindex $extent(XMIRROR_UP) 2] VDD {
    XOFF_GATE p 1 0.15 1 0 {VDD GATE} PDAB {}
    XOFF_UP p 0.42 0.15 1 0 {VDD MIRROR_UP} PDAB {}
    XOFF_BIAS p 0.42 0.15 1 0 {VDD IBP} PDAB {}
    XKEEP_FEED pl 0.8 1 4 0 {VDD KEEP_BIAS} IBP {}
    XPD_UP p 0.84 0.15 1 0 {VDD PD} PDAB {}
}
dev XPD_DOWN n 0.42 0.15 1 [expr {[lindex $extent(XPD_UP) 2] + 0.3}] 8.1 {VSS PD} PDAB VSS bars l

# place the gate capacitor and the degeneration resistor
# The segment lengths give the schematic's values with each segment's ends included.
dev XCOMP n 10 4 2 43.69 11.5 {VSS} GATE VSS
dev XDEGEN r 0.35 7.16 8 56.7 11.3 {TAIL_REF DEGEN1 DEGEN2 DEGEN1 DEGEN2 DEGEN3 DEGEN4 DEGEN3
    DEGEN4 DEGEN5 DEGEN6 DEGEN5 DEGEN6 DEGEN7 TAIL_SENSE DEGEN7} {} VSS

# place the dump follower, its replica and the hold capacitor
dev XDUMP_FOLLOW pl 20 0.35 20 57.69 25.4 {DUMP DUMP_RETURN} DUMP_GATE DUMP
dev XREPLICA pl 20 0.35 2 [expr {[lindex $extent(XDUMP_FOLLOW) 2] + 1.3}] 25.4 \
    {REPLICA VSS} DUMP_GATE REPLICA
dev XSERVO_CAP pl 20 20 1 [expr {[lindex $extent(XREPLICA) 2] + 1.3}] 25.4 \
    {VDD} DUMP_GATE VDD

# place the servo
row 11.5 65.0 VSS {
    XDUMP_OFF n 5 0.5 2 0 {VSS DUMP_RETURN} PDAB {}
    XOFF_DUMP n 0.42 0.15 1 0.3 {VSS DUMP_GATE} PD {}
    XSERVO nl 5 2 8 0.3 {SERVO_MIRROR SERVO_TAIL DUMP_GATE SERVO_TAIL} {VREF REPLICA REPLICA VREF} {pads both}
    XSERVO_TAIL n 5 2 2 0.3 {VSS SERVO_TAIL} NBIAS {}
}
row 18.9 [lindex $extent(XSERVO) 0] VDD {
    XSERVO_LOAD pl 2.5 2 4 0 {SERVO_MIRROR VDD DUMP_GATE VDD} SERVO_MIRROR {}
    XREPLICA_FEED pl 3 1 2 0 {VDD REPLICA} IBP {}
}

# place the SUM clamp and pull-up
dev XCLAMP_PAIR p 10 0.5 8 57.69 48.6 {CLAMP_MIRROR CLAMP_TAIL VSS CLAMP_TAIL} \
    {CLAMP_SUM CLAMP_REF CLAMP_REF CLAMP_SUM} CLAMP_TAIL pads both
row 48.6 [expr {[lindex $extent(XCLAMP_PAIR) 2] + 1.3}] VDD {
    XCLAMP_TAIL pl 4 1 1 0 {VDD CLAMP_TAIL} IBP {}
    XCLAMP_THRESH pl 8 1 1 0 {VDD CLAMP_GATE} IBP {}
    XCLAMP_OUT p 2 0.5 13 0 {CLAMP_GATE VDD SUM VDD SUM VDD SUM VDD SUM VDD SUM VDD SUM VDD}
        CLAMP_GATE {}
    XOFF_CLAMP p 0.42 0.15 1 0 {CLAMP_GATE VDD} PDAB {}
    XPULLUP p 4 0.5 4 0 {VDD SUM} PDSB {}
    XDUMP_STAND pl 6 1 4 0 {VDD DUMP} IBP {}
}

# place the keep-alive twin and its diode
row 62.1 57.69 VDD {
    XKEEP_REF p 5 2.5 8 0 {KEEP_GATE VDD SUM VDD} KEEP_GATE {}
    XOFF_TWIN p 0.42 0.15 1 0 {VDD KEEP_GATE} PDAB {}
}

# Place the code switches, cascode bias and NBIAS sinks
# The switches sit 3.6 apart, which leaves room beside each for the
# metal3 lines of its three nets and one more.
row 38.0 34.94 VSS {
    XPASS_IDAC0 n 0.42 0.15 1 0 {VCASP CAS_IDAC0} IDAC_CODE0 {}
    XPASS_IDAC1 n 0.42 0.15 1 1.49 {VCASP CAS_IDAC1} IDAC_CODE1 {}
    XPASS_FLOOR2 n 0.42 0.15 1 1.49 {VCASP CAS_FLOOR2} IFLOOR_CODE2 {}
    XPASS_FLOOR1 n 0.42 0.15 1 1.49 {VCASP CAS_FLOOR1} IFLOOR_CODE1 {}
    XPASS_FLOOR0 n 0.42 0.15 1 1.49 {VCASP CAS_FLOOR0} IFLOOR_CODE0 {}
    XOFF_NBIAS n 0.42 0.15 1 1.49 {VSS NBIAS} PD {}
}
row 40.6 34.94 VDD {
    XLIFT_IDAC0 p 0.42 0.15 1 0 {VDD CAS_IDAC0} IDAC_CODE0 {}
    XLIFT_IDAC1 p 0.42 0.15 1 1.49 {VDD CAS_IDAC1} IDAC_CODE1 {}
    XLIFT_FLOOR2 p 0.42 0.15 1 1.49 {VDD CAS_FLOOR2} IFLOOR_CODE2 {}
    XLIFT_FLOOR1 p 0.42 0.15 1 1.49 {VDD CAS_FLOOR1} IFLOOR_CODE1 {}
    XLIFT_FLOOR0 p 0.42 0.15 1 1.49 {VDD CAS_FLOOR0} IFLOOR_CODE0 {}
    XOFF_CAS p 0.42 0.15 1 1.49 {VCASP VDD} PDAB {}
}
row 43.2 34.94 VSS {
    XSINKS n 2 2 4 0 {VSS VCASP VSS NBIAS VSS CLAMP_SUM VSS CLAMP_REF} NBIAS {dov 0}
}
row 47.3 34.94 VDD {
    XCAS_DIODE pl 0.42 2 1 0 {VDD VCASP} VCASP {}
    XNBIAS_FEED pl 1.6 1 1 0 {VDD NBIAS} IBP {}
}
row 51.1 34.94 VSS {
    XCLAMP_FOLLOW nl 2 1 4 0 {CLAMP_SUM VDD CLAMP_TAP VDD} {SUM VREF VREF SUM} {pads both}
    XCLAMP_DIODE nl 1 1 5 0.3 {CLAMP_MIRROR VSS CLAMP_GATE VSS CLAMP_GATE VSS} CLAMP_MIRROR {}
}
dev XCLAMP_OFFSET r 0.35 6.63 10 34.94 55.5 {CLAMP_TAP OFFSET1 OFFSET2 OFFSET1 OFFSET2 OFFSET3
    OFFSET4 OFFSET3 OFFSET4 OFFSET5 OFFSET6 OFFSET5 OFFSET6 OFFSET7 OFFSET8 OFFSET7
    OFFSET8 OFFSET9 CLAMP_REF OFFSET9} {} VSS

# Wire the array
# Each unit has a track at its own height in every row, and a metal3 link
# over the array joins the rows.
puts "core: wiring"
foreach {net offset x} {
    IDAC_SOURCE1 4.0 14.0
    IDAC_SOURCE2 3.2 14.8
    IDAC_SOURCE3 2.4 15.6
    IDAC_SOURCE4 1.6 16.4
    IDAC_SOURCE5 0.8 17.2
    REF_SOURCE 0.0 18.0
} {
    set items {}
    set ys {}
    for {set r 0} {$r < 5} {incr r} {
        set insts UNITS$r
        if {$r == 2} {lappend insts {*}[dict get {
            IDAC_SOURCE1 XIDAC_CAS1 IDAC_SOURCE2 XIDAC_CAS2 IDAC_SOURCE3 XIDAC_CAS3
            IDAC_SOURCE4 XIDAC_CAS4 IDAC_SOURCE5 XIDAC_CAS5 REF_SOURCE XREF_CAS} $net]}
        lappend items [list track "\$row$r+$offset" $insts $x]
        lappend ys "\$row$r+$offset"
    }
    lappend items [list link $x $ys]
    route $net $items
}

route VDD {
    {track {$row0-4.0} {UNITS0} 1.2}
    {track {$row1-4.0} {UNITS1} 1.2}
    {track {$row2-4.0} {UNITS2 XIDAC_CAS3 XIDAC_CAS4 XIDAC_CAS5 XIDAC_CAS1 XIDAC_CAS2 XREF_CAS XSTEER_SUM XSTEER_DUMP} 1.2}
    {track {$row3-4.0} {UNITS3} 1.2}
    {track {$row4-4.0} {UNITS4} 1.2}
    {track {$floorrow-0.6} {FLOOR} 1.2}
    {link 1.2 {$row0-4.0 $row1-4.0 $row2-4.0 $row3-4.0 $row4-4.0 $floorrow-0.6}}
}

route PGATE {
    {track {$row0+5.52} {UNITS0} 19.6}
    {track {$row1+5.52} {UNITS1} 19.6}
    {track {$row2+5.52} {UNITS2} 19.6}
    {track {$row3+5.52} {UNITS3} 19.6}
    {track {$row4+5.52} {UNITS4} 19.6}
    {track {$floorrow-1.25} {FLOOR} 19.6}
    {link 19.6 {$row0+5.52 $row1+5.52 $row2+5.52 $row3+5.52 $row4+5.52 $floorrow-1.25}}
}

route PREF {
    {track {$row0-5.52} {UNITS0} 20.4}
    {track {$row1-5.52} {UNITS1} 20.4}
    {track {$row2-5.52} {UNITS2} 20.4}
    {track {$row3-5.52} {UNITS3} 20.4}
    {track {$row4-5.52} {UNITS4} 20.4}
    {track {$row2-0.8} {XREF_CAS} 20.4}
    {link 20.4 {$row0-5.52 $row1-5.52 $row2-5.52 $row3-5.52 $row4-5.52 $row2-0.8}}
}

# wire the input stage
route SENSE {
    {track 3.4 {XCASCODE XKEEP}}
}
route KEEP_BIAS {
    {track 0.95 {XOFF_KEEP XKEEP} 77.7}
    {track 9.05 {XKEEP_FEED} 77.7}
    {link 77.7 {0.95 9.05}}
}
route KEEP_GATE {
    {track 4.0 {XKEEP} 91.2}
    {track 66.4 {XKEEP_REF XOFF_TWIN} 91.2}
    {link 91.2 {4.0 66.4}}
}
route MIRROR_REF {
    {track 0.95 {XOFF_REF XMIRROR_REF} 50.0}
    {track 8.45 {XIN} 50.0}
    {link 50.0 {0.95 8.45}}
}
route MIRROR_SENSE {
    {track 0.95 {XMIRROR_SENSE XOFF_SENSE} 60.5}
    {track 7.85 {XIN} 60.5}
    {link 60.5 {0.95 7.85}}
}
route MIRROR_UP {
    {track 6.05 {XMIRROR_UP XMIRROR_SENSE}}
    {track 9.05 {XOFF_UP XMIRROR_UP}}
}
route GATE {
    {track 16.015 {XCASCODE XCOMP} 54.8 65.3}
    {track 2.15 {XMIRROR_REF} 54.8}
    {track 9.6 {XMIRROR_UP XOFF_GATE} 65.3}
    {link 54.8 {2.15 16.015}}
    {link 65.3 {9.6 16.015}}
}
route TAIL_REF {
    {track 9.65 {XBIAS XIN} 58.25}
    {track 12.9 {XDEGEN} 58.25}
    {link 58.25 {9.65 12.9}}
}
route TAIL_SENSE {
    {track 9.05 {XBIAS XIN} 62.9}
    {track 12.9 {XDEGEN} 62.9}
    {link 62.9 {9.05 12.9}}
}
foreach {net y} {DEGEN1 23.2 DEGEN3 23.2 DEGEN5 23.2 DEGEN7 23.2 DEGEN2 13.9 DEGEN4 13.9 DEGEN6 13.9} {
    route $net [list [list track $y XDEGEN]]
}
route SENSEK {
    {track 10.16 {XIN}}
}
route VSREF {
    {track 10.75 {XIN}}
}

# wire the power-down lines
route PD {
    {track 1.435 {XOFF_REF XOFF_SENSE XOFF_KEEP} 59.0 68.9 88.0}
    {track 9.05 {XPD_UP XPD_DOWN} 88.0}
    {track 12.935 {XOFF_DUMP} 68.9}
    {track 39.435 {XOFF_NBIAS} 59.0}
    {link 88.0 {1.435 9.05}}
    {link 68.9 {1.435 12.935}}
    {link 59.0 {1.435 39.435}}
}
route PDAB {
    {track 7.9 {XOFF_GATE XOFF_UP XOFF_BIAS XPD_UP XPD_DOWN} 61.9 67.3 89.0}
    {track 17.515 {XDUMP_OFF} 67.3}
    {track 42.08 {XOFF_CAS} 61.9}
    {track 50.08 {XOFF_CLAMP} 89.0}
    {track 63.58 {XOFF_TWIN} 89.0}
    {link 67.3 {7.9 17.515}}
    {link 61.9 {7.9 42.08}}
    {link 89.0 {7.9 50.08 63.58}}
}
route PDSB {
    {track 53.66 {XPULLUP} 89.965}
}

# wire the bias lines
route IBP {
    {track 11.3 {XBIAS XKEEP_FEED} 55.9 76.085 82.75}
    {track 9.05 {XOFF_BIAS} 76.085}
    {track 49.96 {XNBIAS_FEED} 55.9}
    {track 61.3 {XCLAMP_TAIL XCLAMP_THRESH XDUMP_STAND} 55.9 82.75}
    {track 22.96 {XREPLICA_FEED} 82.75}
    {link 76.085 {9.05 11.3}}
    {link 55.9 {11.3 49.96 61.3}}
    {link 82.75 {11.3 22.96 61.3}}
}
route NBIAS {
    {track 46.215 {XSINKS} 41.195 54.9}
    {track 48.4 {XNBIAS_FEED} 41.195}
    {track 38.95 {XOFF_NBIAS} 54.9}
    {track 24.5 {} 54.9 96.9}
    {track 17.515 {XSERVO_TAIL} 96.9}
    {link 41.195 {46.215 48.4}}
    {link 54.9 {24.5 38.95 46.215}}
    {link 96.9 {17.515 24.5}}
}
route VREF {
    {track 51.875 {XCLAMP_FOLLOW} 51.995}
    {track 23.9 {} 51.995 70.6}
    {track 17.825 {XSERVO} 70.6}
    {link 51.995 {23.9 51.875}}
    {link 70.6 {17.825 23.9}}
}

# Wire the cascode gates, code switches and VCASP
# Each switch pair has its code line at x-0.6, VCASP at x-1.3 and its
# cascode gate line at x+0.9 from the centre x of the pair.
foreach {code cas x} {
    IDAC_CODE0 CAS_IDAC0 35.995
    IDAC_CODE1 CAS_IDAC1 39.595
    IFLOOR_CODE2 CAS_FLOOR2 43.195
    IFLOOR_CODE1 CAS_FLOOR1 46.795
    IFLOOR_CODE0 CAS_FLOOR0 50.395
} {
    set unit [string map {_CODE _} [string map {IDAC_CODE IDAC IFLOOR_CODE FLOOR} $code]]
    route $code [list \
        [list track 42.08 [list XLIFT_$unit] [expr {$x - 0.6}]] \
        [list track 39.435 [list XPASS_$unit] [expr {$x - 0.6}]] \
        [list link [expr {$x - 0.6}] {39.435 42.08}]]
    route VCASP [list \
        [list track 38.95 [list XPASS_$unit] [expr {$x - 1.3}]] \
        [list track 37.8 {} [expr {$x - 1.3}]] \
        [list link [expr {$x - 1.3}] {37.8 38.95}]]
    route $cas [list [list track 41.55 [list XLIFT_$unit XPASS_$unit] [expr {$x + 0.9}]]]
    set casline($cas) [expr {$x + 0.9}]
}
route CAS_IDAC0 {
    {track 36.795 {XIDAC_CAS3} $casline(CAS_IDAC0)}
    {link $casline(CAS_IDAC0) {36.795 41.55}}
}
route CAS_IDAC1 {
    {track 36.795 {XIDAC_CAS4 XIDAC_CAS5} $casline(CAS_IDAC1)}
    {link $casline(CAS_IDAC1) {36.795 41.55}}
}
route CAS_FLOOR2 {
    {track {$floorcas+1.9} {XFLOOR_CAS1 XFLOOR_CAS2 XFLOOR_CAS3 XFLOOR_CAS4} $casline(CAS_FLOOR2)}
    {link $casline(CAS_FLOOR2) {41.55 $floorcas+1.9}}
}
route CAS_FLOOR1 {
    {track {$floorcas+2.5} {XFLOOR_CAS5 XFLOOR_CAS6} $casline(CAS_FLOOR1)}
    {link $casline(CAS_FLOOR1) {41.55 $floorcas+2.5}}
}
route CAS_FLOOR0 {
    {track {$floorcas+3.1} {XFLOOR_CAS7} $casline(CAS_FLOOR0)}
    {link $casline(CAS_FLOOR0) {41.55 $floorcas+3.1}}
}
route VCASP {
    {track 37.8 {} 34.695 52.695}
    {track 36.795 {XIDAC_CAS1 XIDAC_CAS2 XREF_CAS} 44.795}
    {track 44.3 {XSINKS} 37.595}
    {track 48.78 {XCAS_DIODE} 37.595}
    {track 41.55 {XOFF_CAS} 52.695}
    {link 37.595 {37.8 44.3 48.78}}
    {link 44.795 {36.795 37.8}}
    {link 52.695 {37.8 41.55}}
}
route IDAC_DRAIN {
    {track {$row2-1.6} {XIDAC_CAS3 XIDAC_CAS4 XIDAC_CAS5 XIDAC_CAS1 XIDAC_CAS2 XSTEER_SUM XSTEER_DUMP}}
}
route SWS {
    {track 36.795 {XSTEER_SUM} 52.565}
}
route SWD {
    {track 36.795 {XSTEER_DUMP} 55.515}
}

# wire SUM
route SUM {
    {track 6.05 {XCASCODE} 42.9}
    {track {$row2-2.4} {XSTEER_SUM} 42.9 56.6}
    {track {$floorcas} {XFLOOR_CAS1 XFLOOR_CAS2 XFLOOR_CAS3 XFLOOR_CAS4 XFLOOR_CAS5 XFLOOR_CAS6 XFLOOR_CAS7} 56.6}
    {track 54.425 {XCLAMP_FOLLOW} 56.6}
    {track 50.9 {XCLAMP_OUT XPULLUP} 56.6}
    {track 65.2 {XKEEP_REF} 56.6}
    {link 42.9 {6.05 $row2-2.4}}
    {link 56.6 {$row2-2.4 50.9 54.425 65.2 $floorcas}}
}

# wire the dump node and the servo
route DUMP {
    {track {$row2-3.2} {XSTEER_DUMP XDUMP_FOLLOW}}
    {track 44.0 {XDUMP_FOLLOW} 66.8}
    {track 54.5 {XDUMP_STAND} 66.8}
    {link 66.8 {44.0 54.5}}
}
route DUMP_RETURN {
    {track 44.5 {XDUMP_FOLLOW} 68.0}
    {track 16.6 {XDUMP_OFF} 68.0}
    {link 68.0 {16.6 44.5}}
}
route DUMP_GATE {
    {track 46.46 {XDUMP_FOLLOW XREPLICA XSERVO_CAP} 76.375}
    {track 15.0 {XSERVO XOFF_DUMP XSERVO_LOAD} 76.375}
    {link 76.375 {15.0 46.46}}
}
route REPLICA {
    {track 12.275 {XSERVO} 83.4}
    {track 20.5 {XREPLICA_FEED} 83.4}
    {track 27.8 {XREPLICA} 83.4}
    {link 83.4 {12.275 20.5 27.8}}
}
route SERVO_MIRROR {
    {track 16.4 {XSERVO XSERVO_LOAD}}
}
route SERVO_TAIL {
    {track 13.6 {XSERVO XSERVO_TAIL}}
}

# wire the SUM clamp
route CLAMP_SUM {
    {track 44.9 {XSINKS} 53.3}
    {track 53.6 {XCLAMP_FOLLOW} 53.3}
    {track 60.015 {XCLAMP_PAIR} 53.3}
    {link 53.3 {44.9 53.6 60.015}}
}
route CLAMP_REF {
    {track 45.5 {XSINKS} 54.0}
    {track 57.0 {XCLAMP_OFFSET} 54.0}
    {track 49.375 {XCLAMP_PAIR} 54.0}
    {link 54.0 {45.5 49.375 57.0}}
}
route CLAMP_TAP {
    {track 53.0 {XCLAMP_FOLLOW} 36.9}
    {track 57.0 {XCLAMP_OFFSET} 36.9}
    {link 36.9 {53.0 57.0}}
}
route CLAMP_MIRROR {
    {track 53.115 {XCLAMP_DIODE XCLAMP_PAIR}}
}
route CLAMP_GATE {
    {track 52.6 {XCLAMP_DIODE XCLAMP_THRESH XCLAMP_OUT XOFF_CLAMP}}
}
route CLAMP_TAIL {
    {track 55.2 {XCLAMP_PAIR XCLAMP_TAIL}}
}
foreach {net y} {OFFSET1 66.0 OFFSET3 66.0 OFFSET5 66.0 OFFSET7 66.0 OFFSET9 66.0
        OFFSET2 57.8 OFFSET4 57.8 OFFSET6 57.8 OFFSET8 57.8} {
    route $net [list [list track $y XCLAMP_OFFSET]]
}

# wire the supplies
route VDD {
    {track 5.365 {XBIAS XIN XMIRROR_UP} 44.2 70.3 98.9}
    {track 8.365 {XOFF_GATE XOFF_UP XOFF_BIAS XKEEP_FEED XPD_UP} 70.3}
    {track 62.365 {XKEEP_REF XOFF_TWIN} 98.9}
    {track 19.165 {XSERVO_LOAD XREPLICA_FEED} 98.9}
    {track 30.0 {XSERVO_CAP} 98.9}
    {track 48.865 {XCLAMP_TAIL XCLAMP_THRESH XCLAMP_OUT XOFF_CLAMP XPULLUP XDUMP_STAND} 98.9}
    {track 40.865 {XLIFT_IDAC0 XLIFT_IDAC1 XLIFT_FLOOR2 XLIFT_FLOOR1 XLIFT_FLOOR0 XOFF_CAS} 33.2}
    {track 47.565 {XCAS_DIODE XNBIAS_FEED} 33.2}
    {track 52.4 {XCLAMP_FOLLOW} 33.2}
    {track {$row2-4.0} {} 33.2 44.2}
    {track {$floorcas-0.535} {XFLOOR_CAS1 XFLOOR_CAS2 XFLOOR_CAS3 XFLOOR_CAS4 XFLOOR_CAS5 XFLOOR_CAS6 XFLOOR_CAS7} 1.2}
    {track {$floorrow-0.6} {} 1.2}
    {link 1.2 {$floorrow-0.6 $floorcas-0.535}}
    {link 33.2 {$row2-4.0 40.865 47.565 52.4}}
    {link 44.2 {5.365 $row2-4.0}}
    {link 70.3 {5.365 8.365}}
    {link 98.9 {5.365 19.165 30.0 48.865 62.365}}
}
route VSS {
    {track 0.265 {XCASCODE XOFF_REF XMIRROR_REF XMIRROR_SENSE XOFF_SENSE XOFF_KEEP XKEEP} 33.9}
    {track 11.765 {XCOMP XDEGEN XDUMP_OFF XOFF_DUMP XSERVO XPD_DOWN XSERVO_TAIL} 33.9 57.3}
    {track 27.0 {XREPLICA} 57.3}
    {track 38.265 {XPASS_IDAC0 XPASS_IDAC1 XPASS_FLOOR2 XPASS_FLOOR1 XPASS_FLOOR0 XOFF_NBIAS} 33.9}
    {track 43.465 {XSINKS} 33.9}
    {track 51.365 {XCLAMP_FOLLOW XCLAMP_DIODE} 33.9}
    {track 56.2 {XCLAMP_OFFSET} 33.9}
    {track 55.9 {XCLAMP_PAIR} 57.3}
    {link 33.9 {0.265 11.765 38.265 43.465 51.365 56.2}}
    {link 57.3 {11.765 27.0 55.9}}
}

# label the ports in the order of the subcircuit
set index 1
foreach name {VDD VSS SENSE SENSEK SUM VREF VSREF PREF PGATE IBP SWS SWD PDAB PDSB
        IFLOOR_CODE2 IFLOOR_CODE1 IFLOOR_CODE0 IDAC_CODE1 IDAC_CODE0} {
    # put the label in the widest gap between the vias of the track
    lassign [lindex $tracks($name) 0] x1 y x2 points
    set gap 0
    set last $x1
    foreach p [concat $points $x2] {
        if {$p - $last > $gap} {
            set gap [expr {$p - $last}]
            set x [expr {($p + $last) / 2}]
        }
        set last $p
    }
    if {$gap < 0.5} {error "no room for the label of $name"}
    box values [i $x] [i $y] [i $x] [i $y]
    label $name FreeSans 0.2 0 0 0 c m2
    port make $index
    incr index
}

# save the cells and the GDS
puts "core: writing build/layout"
select top cell
writeall force
gds write laisense_core.gds
quit -noprompt
