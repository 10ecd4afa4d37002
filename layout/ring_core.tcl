# Ring core of omega-inject-clock, drawn from the sky130 device generators and wired by hand.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl

set out build/layout
file mkdir $out
cellname create ring_core
load ring_core

# drawing helpers, in um on the 5 nm grid
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3 {x y} {
    box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

# vertical metal2 strap
proc m2v {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# one cell for each parameter set
proc device {type args} {
    global cells
    set key "$type $args"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    return $cells($key)
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    return [getcell $cell child 0 0]
}

# Channel tracks on metal3, top (PMOS side) to bottom (NMOS side). The ring nodes are two pitches
# apart, so that over the ring they couple to each other as little as the channel allows.
set channel 13.6
set order {ring2 pbias ring1 tail ring3 d1 d2 comp null x cko}
foreach net $order {
    set track($net) [expr {$channel - 0.8 - 1.2 * [lsearch $order $net]}]
}

proc reach {net x} {
    global reach
    if {![info exists reach($net)]} { set reach($net) [list $x $x] }
    lassign $reach($net) lo hi
    set reach($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

proc tap {net x y} {
    global track
    set t $track($net)
    m2v $x $y [expr {$t + ($t > $y ? 0.19 : -0.19)}]
    via2 $x $t
    reach $net $x
}

# Rails on metal2: vring and vdd above the PMOS row, vss below the NMOS row and below the second bank row
set rail_p {31.2 33.7}
set rail_n {-19.5 -17.5}
set rail_b {-38.6 -37.1}

# A transistor with its channel-side gate brought out on a jog. d = 1 puts the channel above the device,
# -1 below. Terminals: list of {pin net} where pin is s, d or g, net a track, a rail (vss, vdd, vring)
# or "" (wired by the caller). The body goes to its rail through the far guard ring.
proc mos {type w l cx cy d body terminals {rail ""}} {
    global rail_p rail_n
    set far [expr {$d > 0 ? "viagb" : "viagt"}]
    if {$rail eq ""} { set rail [expr {$d > 0 ? [lindex $rail_n 1] : [lindex $rail_p 0]}] }
    place [device $type w $w l $l nf 1 $far 100] $cx $cy
    set h [expr {$w / 2.0}]
    set e [expr {$l / 2.0 + 0.145}]
    set bar [expr {[string match p* $type] ? 0.83 : 0.785}]

    # gate jog past the guard ring
    set gx [expr {$cx - $e - 0.6}]
    set gy [expr {$cy + $d * ($h + 1.25)}]
    rect m1 [expr {$cx - 0.115}] [expr {$cy + $d * ($h + 0.2)}] [expr {$cx + 0.115}] [expr {$cy + $d * ($h + 1.38)}]
    rect m1 [expr {$gx - 0.18}] [expr {$gy - 0.13}] [expr {$cx + 0.115}] [expr {$gy + 0.13}]
    via1 $gx $gy

    # The far gate contact stays unused, so widen it to the metal1 minimum area.
    set pad [expr {[string match p* $type] ? 0.205 : 0.16}]
    rect m1 [expr {$cx - 0.25}] [expr {$cy - $d * ($h + $pad)}] [expr {$cx + 0.25}] [expr {$cy - $d * ($h + $pad + 0.23)}]

    set pins [dict create g [list $gx $gy]]
    set body_x [expr {$cx + $e}]
    foreach {pin net} $terminals {
        if {$pin eq "g"} {
            if {$net ne ""} { tap $net $gx $gy }
            continue
        }
        set x [expr {$pin eq "s" ? $cx - $e : $cx + $e}]
        if {$net in {vss vdd vring}} {
            set y [expr {$cy - $d * ($h - 0.18)}]
            via1 $x $y
            m2v $x $y $rail
            if {$net eq $body} { set body_x $x }
        } else {
            set y [expr {$cy + $d * ($h - 0.18)}]
            via1 $x $y
            if {$net ne ""} { tap $net $x $y }
        }
        dict set pins $pin [list $x $y]
    }

    # body through the far guard ring
    set by [expr {$cy - $d * ($h + $bar)}]
    via1 $body_x $by
    m2v $body_x $by $rail
    return $pins
}

proc pmos {type w l cx terminals {body vdd}} {
    global channel
    return [mos $type $w $l $cx [expr {$channel + 2.0 + $w / 2.0}] -1 $body $terminals]
}

proc nmos {type w l cx terminals} {
    return [mos $type $w $l $cx [expr {-2.0 - $w / 2.0}] 1 vss $terminals]
}

# Ring: three identical slices, each a stage over the bank of its input node
set slice 25.0
foreach k {1 2 3} {
    set x0 [expr {($k - 1) * $slice}]
    set in ring$k
    set next ring[expr {$k % 3 + 1}]
    set cx [expr {$x0 + 3.0}]
    pmos pfet_01v8_lvt 14 0.35 $cx [list s vring d $next g $in] vring
    nmos nfet_01v8_lvt 14 0.5 $cx [list s vss d $next g $in]
}

# injector across stage 1
set pins [nmos nfet_01v8 3 0.15 9.0 {s ring1 d ring2 g ""}]
lassign [dict get $pins g] x y
box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
label inj c metal2

# Band banks: each unit a MIM over its NMOS switch, with the plate dropped to the switch drain beside
# the cap. Units 0 to 3 sit above the band tracks with their gates down, units 4 to 6 below with their
# gates up. The top plates join on a metal4 bar in each row, and one riser between the first two
# columns takes both bars up to the node's track.
set rows {{-22.5 -1 -19.5 {-20.3 -19.5}} {-34.9 1 -37.1 {-33.0 -32.4}}}
set sizes {{2.2 1} {2.3 1} {2.4 1.1} {2.5 1.2} {2.6 1.2} {2.7 1.3} {2.8 1.4}}
foreach k {1 2 3} {
    set x0 [expr {($k - 1) * $slice}]
    set stubs(0) {}
    set stubs(1) {}
    foreach i {0 1 2 3 4 5 6} {
        lassign [lindex $sizes $i] c w
        set row [expr {$i < 4 ? 0 : 1}]
        lassign [lindex $rows $row] uy d rail bar
        set ux [expr {$x0 + 3.0 + 6.0 * ($i - 4 * $row)}]
        set h [expr {$w / 2.0}]
        set pins [mos nfet_01v8 $w 0.15 $ux $uy $d vss [list s vss d "" g ""] $rail]

        # gate line to its band track
        lassign [dict get $pins g] gx gy
        set gt [expr {-25.8 - 1.0 * $i}]
        m2v $gx $gy $gt
        via2 $gx $gt
        lappend gates($i) $gx

        # plate: drain via2 between the cap and its bottom-plate contact
        lassign [dict get $pins d] dx dy
        set vy [expr {$uy - $d * ($h - 0.19)}]
        m2v $dx $dy $vy
        via2 $dx $vy
        set mx [expr {$dx - $c / 2.0 + 0.1}]
        place [device cap_mim_m3_1 w $c l $c] $mx $uy

        # top plate stub to the row's metal4 bar
        set tx [expr {$mx - 0.73}]
        rect m4 [expr {$tx - 0.4}] $uy [expr {$tx + 0.4}] [lindex $bar 1]
        lappend stubs($row) $tx
    }
    foreach row {0 1} {
        lassign [lindex [lindex $rows $row] 3] lo hi
        rect m4 [expr {[lindex $stubs($row) 0] - 0.4}] $lo [expr {[lindex $stubs($row) end] + 0.4}] $hi
    }
    set riser [expr {$x0 + 3.0 + 6.0 + 0.22 + 1.9}]
    rect m4 [expr {$riser - 0.3}] [lindex [lindex $rows 1 3] 0] [expr {$riser + 0.3}] [expr {$track(ring$k) + 0.3}]
    via3 $riser $track(ring$k)
    reach ring$k $riser
}

# band tracks under the banks
foreach i {0 1 2 3 4 5 6} {
    set gt [expr {-25.8 - 1.0 * $i}]
    set lo [expr {[tcl::mathfunc::min {*}$gates($i)] - 1.0}]
    set hi [expr {[tcl::mathfunc::max {*}$gates($i)] + 1.0}]
    rect m3 -1.0 [expr {$gt - 0.2}] $hi [expr {$gt + 0.2}]
    box values -1.0um [grid [expr {$gt - 0.2}]]um -0.5um [grid [expr {$gt + 0.2}]]um
    label g$i c metal3
}

# Null detector and coupling buffer, right of the ring. The input pair and the coupling cap come first,
# next to the ring, so the ring nodes stay short; the inverter pairs share columns.
set xr 77.0
set pins [pmos pfet_01v8_lvt 4 0.35 [expr {$xr + 2.0}] {s tail d d1 g ring2}]
pmos pfet_01v8_lvt 4 0.35 [expr {$xr + 6.0}] {s tail d d2 g ring1}

# Run the ring2 gate line on to the ring1 track, so both input gates carry the same metal.
lassign [dict get $pins g] x y
m2v $x $y [expr {$track(ring1) - 0.19}]

pmos pfet_01v8 5 1 [expr {$xr + 10.0}] {s vdd d pbias g pbias}
set pins [nmos nfet_01v8 2 1 [expr {$xr + 10.0}] {s vss d pbias g ""}]
lassign [dict get $pins g] x y
box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
label vbn c metal2

# tail as eight parallel devices of w=10
foreach j {0 1 2 3 4 5 6 7} {
    pmos pfet_01v8 10 1 [expr {$xr + 14.5 + 4.5 * $j}] {s vdd d tail g pbias}
}

nmos nfet_01v8 1 0.15 [expr {$xr + 16.0}] {s vss d d1 g d1}
nmos nfet_01v8 1 0.15 [expr {$xr + 20.0}] {s vss d d2 g d2}
nmos nfet_01v8 0.75 0.15 [expr {$xr + 24.0}] {s vss d d2 g d1}
nmos nfet_01v8 0.75 0.15 [expr {$xr + 28.0}] {s vss d d1 g d2}
pmos pfet_01v8 2 0.35 [expr {$xr + 50.0}] {s vdd d comp g d2}
nmos nfet_01v8_lvt 2 0.15 [expr {$xr + 50.0}] {s vss d comp g d2}
pmos pfet_01v8 4 0.15 [expr {$xr + 54.0}] {s vdd d null g comp}
nmos nfet_01v8 2 0.15 [expr {$xr + 54.0}] {s vss d null g comp}

# coupling buffer
pmos pfet_01v8 3.5 0.15 [expr {$xr + 58.0}] {s vdd d cko g x}
nmos nfet_01v8 1 0.15 [expr {$xr + 58.0}] {s vss d cko g x}

# coupling cap under the input pair: top plate to ring3, bottom plate to x, both on metal4 risers
set cx [expr {$xr + 3.0}]
set cy -27.0
place [device cap_mim_m3_1 w 7 l 7] $cx $cy
set tx [expr {$cx - 0.73}]
rect m4 [expr {$tx - 0.5}] $cy [expr {$tx + 0.5}] [expr {$track(ring3) + 0.3}]
via3 $tx $track(ring3)
reach ring3 $tx
set bx [expr {$cx + 4.17}]
rect m4 [expr {$bx - 0.24}] $cy [expr {$bx + 0.24}] [expr {$track(x) + 0.3}]
via3 $bx $track(x)
reach x $bx

# Feedback resistor: four segments laid across under the detector, in series from cko (first row,
# left end) to x (last row, left end). The x end joins the coupling cap's bottom plate on metal3, and
# cko rises on metal3 to its track, the lowest in the channel, so it crosses no other.
set rx [expr {$xr + 37.0}]
set cell [device res_high_po_0p35 w 0.35 l 50]
foreach n {0 1 2 3} {
    set y [expr {-23.0 - 2.0 * $n}]
    box values [grid $rx]um [grid $y]um [grid $rx]um [grid $y]um
    getcell $cell 90 child 0 0
}
set left [expr {$rx - 26.0}]
set right [expr {$rx + 26.0}]
foreach {end a b} [list $right -23.0 -25.0 $left -25.0 -27.0 $right -27.0 -29.0] {
    rect m1 [expr {$end - 0.125}] $b [expr {$end + 0.125}] $a
}
foreach {net y} {cko -23.0 x -29.0} {
    via1 [expr {$left - 0.7}] $y
    rect m2 [expr {$left - 0.7}] [expr {$y - 0.13}] [expr {$left + 0.1}] [expr {$y + 0.13}]
    via2 [expr {$left + 0.1}] $y
}
rect m3 [expr {$cx + 4.3}] -29.2 [expr {$left + 0.3}] -28.8
rect m3 [expr {$left - 0.1}] -23.2 [expr {$left + 0.3}] [expr {$track(cko) + 0.2}]
reach cko $left

# channel tracks, as far as their taps reach; the three ring nodes run the same length
set ring_lo [tcl::mathfunc::min {*}[lmap n {ring1 ring2 ring3} {lindex $reach($n) 0}]]
set ring_hi [tcl::mathfunc::max {*}[lmap n {ring1 ring2 ring3} {lindex $reach($n) 1}]]
foreach net $order {
    lassign $reach($net) lo hi
    set width 0.4
    if {[string match ring* $net]} { lassign [list $ring_lo $ring_hi 0.5] lo hi width }
    rect m3 [expr {$lo - 0.6}] [expr {$track($net) - $width / 2}] [expr {$hi + 0.6}] [expr {$track($net) + $width / 2}]
}
foreach net {null cko} {
    lassign $reach($net) lo hi
    box values [grid [expr {$hi + 0.1}]]um [grid [expr {$track($net) - 0.2}]]um [grid [expr {$hi + 0.6}]]um [grid [expr {$track($net) + 0.2}]]um
    label $net c metal3
}

# rails
rect m2 -2.0 [lindex $rail_p 0] [expr {2 * $slice + 6.0}] [lindex $rail_p 1]
rect m2 [expr {$xr - 2.0}] [lindex $rail_p 0] [expr {$xr + 60.0}] [lindex $rail_p 1]
rect m2 -2.0 [lindex $rail_n 0] [expr {$xr + 60.0}] [lindex $rail_n 1]
rect m2 -2.0 [lindex $rail_b 0] [expr {2 * $slice + 17.0}] [lindex $rail_b 1]
rect m2 -2.0 [lindex $rail_b 0] -0.5 [lindex $rail_n 1]
foreach {net x y} [list vring -1.5 [lindex $rail_p 0] vdd [expr {$xr - 1.5}] [lindex $rail_p 0] vss -1.5 [lindex $rail_n 0]] {
    box values [grid $x]um [grid [expr {$y + 0.5}]]um [grid [expr {$x + 1.0}]]um [grid [expr {$y + 1.5}]]um
    label $net c metal2
}

select top cell
puts "ring_core bbox [box values]"
gds write $out/ring_core.gds
quit -noprompt
