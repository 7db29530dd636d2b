drc off
cellname rename (UNNAMED) quad_div

# DRAWING HELPERS
proc grid {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {format %.3fum [grid $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# cut area centred on x y, by default with 0.06 um of metal round it on both layers
proc via {level x y {wx 0} {wy 0} {marginx 0.06} {marginy 0.06}} {
    set size [lindex {0 0.26 0.28 0.32} $level]
    set lower [lindex {0 m1 m2 m3} $level]
    set upper [lindex {0 m2 m3 m4} $level]
    set hx [expr {max($wx, $size) / 2.0}]
    set hy [expr {max($wy, $size) / 2.0}]
    set mx [expr {$hx + $marginx}]
    set my [expr {$hy + $marginy}]
    rect $lower [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect $upper [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect via$level [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc stack {from to x y {wx 0} {wy 0}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $wx $wy
    }
}

# substrate tap
proc tap {xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc label_port {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# DEVICES
# A generator cell is centred on x y. Its source and drain strips sit at
# x0 + i * pitch, with the poly contacts of odd fingers above the diffusion
# and of even fingers below it (mirrored when flipped).
proc pitch {l} {expr {$l <= 0.15 ? 0.48 : $l + 0.29}}

proc device {name generator params x y {flip 0}} {
    set p [sky130::${generator}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$p
    select cell $name
    if {$flip} {sideways}
    select cell $name
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

proc fet {name generator w l nf x y {flip 0} {contacts {}}} {
    device $name $generator [concat [list w $w l $l nf $nf guard 0] $contacts] $x $y $flip
}

# Metal1 on the even strips covers their lower half only and on the odd strips
# their upper half, where the source and drain vias land. Sources and drains
# then never run side by side on metal1, which takes about 3.8 fF off each
# output, at the cost of a local interconnect spine along the other half.
set halfmetal {viadrn +47 viasrc -47}

# gate buses above and below the diffusion, joined by a bar on one side
proc gates {x y w l nf side} {
    set x0 [expr {$x - $nf * [pitch $l] / 2.0}]
    set xn [expr {$x + $nf * [pitch $l] / 2.0}]
    set left [expr {$side eq "left" ? $x0 - 0.6 : $x0 - 0.115}]
    set right [expr {$side eq "right" ? $xn + 0.6 : $xn + 0.115}]
    set top [expr {$y + $w / 2.0 + 0.45}]
    set bottom [expr {$y - $w / 2.0 - 0.45}]
    rect m1 $left [expr {$top - 0.29}] $right $top
    rect m1 $left $bottom $right [expr {$bottom + 0.29}]
    if {$side eq "left"} {
        rect m1 $left $bottom [expr {$left + 0.3}] $top
    } else {
        rect m1 [expr {$right - 0.3}] $bottom $right $top
    }
}

# centre of the gate side bar
proc gatebar {x l nf side} {
    set half [expr {$nf * [pitch $l] / 2.0 + 0.45}]
    expr {$side eq "left" ? $x - $half : $x + $half}
}

# via1 on a source or drain strip, no wider than the strip's contacts
proc stripvia {x y height} {
    via 1 $x $y 0.26 $height 0 0.06
}

# metal2 bar over the lower or upper half of the strips, with via1 on
# the even (source) or odd (drain) strips
proc band {x y w l nf parity half} {
    set p [pitch $l]
    set x0 [expr {$x - $nf * $p / 2.0}]
    set xn [expr {$x + $nf * $p / 2.0}]
    if {$half eq "lower"} {
        set y1 [expr {$y - $w / 2.0 + 0.1}]
        set y2 [expr {$y - 0.25}]
    } else {
        set y1 [expr {$y + 0.25}]
        set y2 [expr {$y + $w / 2.0 - 0.1}]
    }
    rect m2 [expr {$x0 - 0.19}] [expr {$y1 - 0.06}] [expr {$xn + 0.19}] [expr {$y2 + 0.06}]
    set first [expr {$parity eq "even" ? 0 : 1}]
    for {set i $first} {$i <= $nf} {incr i 2} {
        stripvia [expr {$x0 + $i * $p}] [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1}]
    }
}

# Beside the gate bar of each end device, a metal1 strip on the quad's source
# net stands in for the lower half of the neighbour's source strip that the
# inner devices see, so that both devices of a pair have the same gate to
# source coupling.
proc matchstrip {x y w} {
    rect m1 [expr {$x - 0.115}] [expr {$y - $w / 2.0 + 0.085}] [expr {$x + 0.115}] [expr {$y + 0.03}]
    stripvia $x [expr {$y - $w / 4.0 - 0.075}] [expr {$w / 2.0 - 0.35}]
}

proc bandcentre {y w half} {
    expr {$half eq "lower" ? $y - $w / 4.0 - 0.075 : $y + $w / 4.0 + 0.075}
}

# FLOORPLAN
# Coordinates are in um. The quadrature axis is x = 0, with the I latch at x < 0
# and the Q latch drawn as its mirror image at x > 0.
set yclock 6.25
set ylatch 13.55
set ytailb 7.55
set ytaila 14.55
set yres 29.97
set ytop 39.65

# output tracks and their vss shields
set bus {0 18.55 20.25 21.95 23.65}
set shields {17.7 19.4 21.1 22.8 24.5}

# Clock input bars under the clock row. The clock devices take the upper bar,
# which carries inp on the I side and inn on the Q side.
set ylower 2.8
set yupper 3.6

# finger width of the track and hold pairs
set latchw 5.6

# centres of the clock quad and latch quads, distance from the axis
set clockx {18.785 22.755 26.725 30.695}
set holdx {17.825 19.675 21.525 23.375}
set trackx {26.845 28.695 30.545 32.395}

# TAIL MIRROR
# Cross-quad: each tail is two 22-finger halves on a diagonal, with the diode
# split in two between them. Every outer strip is vss. The diode keeps its
# 4 um fingers, centred on the taller tail rows.
set tailw 5.6
set diodew 4
set taill 0.25
fet xtaili_a sky130_fd_pr__nfet_01v8 $tailw $taill 22 -7.27 $ytaila
fet xbias_a sky130_fd_pr__nfet_01v8 $diodew $taill 2 0 $ytaila
fet xtailq_a sky130_fd_pr__nfet_01v8 $tailw $taill 22 7.27 $ytaila 1
fet xtailq_b sky130_fd_pr__nfet_01v8 $tailw $taill 22 -7.27 $ytailb
fet xbias_b sky130_fd_pr__nfet_01v8 $diodew $taill 2 0 $ytailb
fet xtaili_b sky130_fd_pr__nfet_01v8 $tailw $taill 22 7.27 $ytailb 1

# ib_cml gate ring round both rows, reaching down to the shorter diode
set ring [expr {$tailw / 2.0 + 0.45}]
set diodering [expr {$diodew / 2.0 + 0.16}]
foreach y [list $ytaila $ytailb] {
    rect m1 -13.81 [expr {$y + $ring - 0.29}] 13.81 [expr {$y + $ring}]
    rect m1 -13.81 [expr {$y - $ring}] 13.81 [expr {$y - $ring + 0.29}]
    rect m1 -0.7 [expr {$y + $diodering}] 0.7 [expr {$y + $ring}]
    rect m1 -0.7 [expr {$y - $ring}] 0.7 [expr {$y - $diodering}]
    rect m1 -0.115 [expr {$y + $diodering - 0.26}] 0.115 [expr {$y + $diodering + 0.04}]
}
rect m1 -13.81 [expr {$ytailb - $ring}] -13.51 [expr {$ytaila + $ring}]
rect m1 13.51 [expr {$ytailb - $ring}] 13.81 [expr {$ytaila + $ring}]

# sources face each other between the rows and share one metal2 plate
foreach x {-7.27 7.27} {
    band $x $ytaila $tailw $taill 22 even lower
    band $x $ytaila $tailw $taill 22 odd upper
    band $x $ytailb $tailw $taill 22 even upper
    band $x $ytailb $tailw $taill 22 odd lower
}
band 0 $ytaila $diodew $taill 2 even lower
band 0 $ytailb $diodew $taill 2 even upper
rect m2 -15.6 [expr {$ytailb + 0.19}] 15.6 [expr {$ytaila - 0.19}]

# ib_cml down to the lower edge, off the axis where the clock bars cross
rect m1 -12.15 2.6 -11.85 [expr {$ytailb - $ring + 0.29}]

# taps beside the tail block carry the tail current to the ring, 2 um for 1.45 mA each
foreach s {-1 1} {
    tap [expr {$s * 13.95}] 1.0 [expr {$s * 15.98}] [expr {$ytaila + $ring}]
    via 1 [expr {$s * 14.865}] [expr {($ytailb + $ytaila) / 2.0}] 1.2 [expr {$ytaila - $ytailb - 0.6}]
}

# Tail drains. Row a leaves straight out, row b crosses the block on two tracks.
proc taildrain {s ya yb w} {
    # row a, upper band
    set yd [bandcentre $ya $w upper]
    via 2 [expr {$s * 7.27}] $yd 2.0 0.4
    rect m3 [expr {$s * 14.8}] [expr {$yd - 0.25}] [expr {$s * 6.21}] [expr {$yd + 0.25}]
    # row b, lower band, from the far side of the block
    set yb1 [expr {$s < 0 ? 5.25 : 6.15}]
    via 2 [expr {-$s * 7.27}] $yb1 2.0 0.4
    rect m3 [expr {$s * 14.8}] [expr {$yb1 - 0.26}] [expr {-$s * 8.33}] [expr {$yb1 + 0.26}]
    # collector over the tap, down to the clock sources
    rect m3 [expr {$s * 14.8}] 4.99 [expr {$s * 14.3}] [expr {$yd + 0.25}]
    via 2 [expr {$s * 14.55}] 5.475 0.28 1.05
}
taildrain -1 $ytaila $ytailb $tailw
taildrain 1 $ytaila $ytailb $tailw

# ONE LATCH
# s = -1 draws the I latch and s = 1 its mirror, the Q latch. Device names are
# the latch's own, and output bus tracks are numbered from the bottom.
proc latch {s track hold clock holdgate crossgates} {
    global yclock ylatch latchw bus ylower yupper clockx holdx trackx halfmetal
    set flip [expr {$s > 0}]
    set outer [expr {$s < 0 ? "left" : "right"}]
    set inner [expr {$s < 0 ? "right" : "left"}]

    # clock quad: clock, hold, hold, clock
    set names [list ${clock}_b ${holdgate}_b ${holdgate}_a ${clock}_a]
    set gatebars {}
    foreach xc $clockx name $names k {0 1 2 3} {
        set x [expr {$s * $xc}]
        set side [expr {$k < 2 ? $inner : $outer}]
        fet $name sky130_fd_pr__nfet_01v8_lvt 3 0.15 6 $x $yclock $flip $halfmetal
        gates $x $yclock 3 0.15 6 $side
        band $x $yclock 3 0.15 6 odd upper
        lappend gatebars [gatebar $x 0.15 6 $side]
        if {$k == 0 || $k == 3} {
            matchstrip [expr {$x + ($side eq "right" ? 2.53 : -2.53)}] $yclock 3
        }
    }

    # clock gates down to inp and inn
    foreach xb $gatebars k {0 1 2 3} {
        set yb [expr {($k == 0 || $k == 3) ? $yupper : $ylower}]
        rect m1 [expr {$xb - 0.15}] [expr {$yb - 0.19}] [expr {$xb + 0.15}] [expr {$yclock - 1.8}]
        via 1 $xb $yb
    }

    # Tail line through the clock sources to the collector. It covers the outer
    # gate bar as well, so that every clock device has the same gate to tail overlap.
    set x0 [expr {$s * ([lindex $clockx 3] + 2.72)}]
    rect m2 $x0 [expr {$yclock - 1.46}] [expr {$s * 14.2}] [expr {$yclock - 0.19}]
    foreach xc $clockx {
        set p 0.48
        set x1 [expr {$s * $xc - 3 * $p}]
        for {set i 0} {$i <= 6} {incr i 2} {
            stripvia [expr {$x1 + $i * $p}] [expr {$yclock - 0.825}] 1.15
        }
    }

    # clock drains up to the hold and track lines
    set ydrain [bandcentre $yclock 3 upper]
    foreach xc $clockx k {0 1 2 3} {
        set x [expr {$s * $xc}]
        set yt [expr {($k == 0 || $k == 3) ? 9.7 : 8.9}]
        via 2 $x $ydrain 0.28 1.0
        rect m3 [expr {$x - 0.2}] [expr {$ydrain - 0.5}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
        via 2 $x $yt
    }
    rect m2 [expr {$s * 26.95}] 8.7 [expr {$s * 20.38}] 9.1
    rect m2 [expr {$s * 30.92}] 9.5 [expr {$s * 18.56}] 9.9

    # latch pairs: track pair outside, hold pair inside, each ABBA
    # {name drain gate} with drain and gate as output bus tracks
    set trackpair [list [list ${track}1 1 [lindex $crossgates 0]] [list ${track}2 2 [lindex $crossgates 1]]]
    set holdpair [list [list ${hold}1 1 2] [list ${hold}2 2 1]]
    foreach quad [list $holdx $trackx] pair [list $holdpair $trackpair] {
        set order [list [lindex $pair 0] [lindex $pair 1] [lindex $pair 1] [lindex $pair 0]]
        foreach xc $quad device $order k {0 1 2 3} {
            set x [expr {$s * $xc}]
            set side [expr {$k < 2 ? $inner : $outer}]
            set name [lindex $device 0][lindex {_a _a _b _b} $k]
            fet $name sky130_fd_pr__nfet_01v8 $latchw 0.15 2 $x $ylatch $flip $halfmetal
            gates $x $ylatch $latchw 0.15 2 $side
            band $x $ylatch $latchw 0.15 2 even lower
            band $x $ylatch $latchw 0.15 2 odd upper
            if {$k == 0 || $k == 3} {
                matchstrip [expr {$x + ($side eq "right" ? 1.37 : -1.37)}] $ylatch $latchw
            }

            # drain up to its output track
            set yd [lindex $bus [lindex $device 1]]
            set yb [bandcentre $ylatch $latchw upper]
            via 2 $x $yb 0.28 1.2
            rect m3 [expr {$x - 0.2}] [expr {$yb - 0.6}] [expr {$x + 0.2}] [expr {$yd + 0.2}]
            via 2 $x $yd

            # gate from the side bar up to its output track
            set xg [gatebar $x 0.15 2 $side]
            set yg [lindex $bus [lindex $device 2]]
            set ybus [expr {$ylatch + $latchw / 2.0 + 0.45}]
            via 1 $xg $ybus 0 0 0 0.06
            via 2 $xg $ybus
            rect m3 [expr {$xg - 0.2}] [expr {$ybus - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
            via 2 $xg $yg
        }
        # Sources of the quad joined along the lower band, over the outer gate bars
        # too, so that A and B devices see the same gate to source overlap.
        set lo [expr {min($s * [lindex $quad 0], $s * [lindex $quad 3]) - 1.56}]
        set hi [expr {max($s * [lindex $quad 0], $s * [lindex $quad 3]) + 1.56}]
        rect m2 $lo [expr {$ylatch - $latchw / 2.0 + 0.04}] $hi [expr {$ylatch - 0.19}]
    }

    # track pair sources straight down to the track line
    set lo [expr {min($s * [lindex $trackx 0], $s * [lindex $trackx 3]) - 1.56}]
    set hi [expr {max($s * [lindex $trackx 0], $s * [lindex $trackx 3]) + 1.56}]
    rect m2 $lo 9.5 $hi [expr {$ylatch - 1.0}]

    # hold pair sources down to the hold line
    set x [expr {$s * 20.6}]
    set ysource [bandcentre $ylatch $latchw lower]
    via 2 $x $ysource 0.28 1.2
    rect m3 [expr {$x - 0.2}] 8.7 [expr {$x + 0.2}] [expr {$ysource + 0.6}]
    via 2 $x 8.9
}

# The loop's one inversion shows here. On the I side track 4 (qn) drives the
# first track device, and on the Q side track 4 (in) drives the second.
latch -1 xti xhi xclki xholdi {4 3}
latch 1 xtq xhq xclkq xholdq {3 4}

# CLOCK INPUT BARS
# The bars swap at the axis so that the two sides are mirror images. inp jogs
# down on metal3 and inn up on metal1.
rect m2 -32.8 [expr {$yupper - 0.2}] -0.3 [expr {$yupper + 0.2}]
via 2 -0.5 $yupper
rect m3 -0.7 $ylower -0.3 $yupper
via 2 -0.5 $ylower
rect m2 -0.7 [expr {$ylower - 0.2}] 32.8 [expr {$ylower + 0.2}]

rect m2 -32.8 [expr {$ylower - 0.2}] -1.31 [expr {$ylower + 0.2}]
via 1 -1.5 $ylower
rect m1 -1.65 $ylower -1.35 $yupper
rect m1 -1.65 [expr {$yupper - 0.15}] 0.65 [expr {$yupper + 0.15}]
via 1 0.5 $yupper
rect m2 0.31 [expr {$yupper - 0.2}] 32.8 [expr {$yupper + 0.2}]

# OUTPUT BUS
# From the bottom, the tracks carry in, ip, qp and qn left of the axis and qn,
# qp, ip and in right of it. in and ip jog on metal3, and qn and qp cross them
# on metal4.
set t1 [lindex $bus 1]
set t2 [lindex $bus 2]
set t3 [lindex $bus 3]
set t4 [lindex $bus 4]
proc line {x1 x2 y} {rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}

# Every track runs between two vss shields, so that each output sees the same
# neighbours and no output couples to another along the bus. The shields stand
# 0.6 um off the tracks, which halves their load against minimum spacing.
foreach y $shields {
    rect m2 -35.1 [expr {$y - 0.1}] 35.1 [expr {$y + 0.1}]
    via 1 -35.1 $y 0 0 0.06 0
    via 1 35.1 $y 0 0 0.06 0
}

# in: track 1 to track 4
line -33.6 -0.8 $t1
via 2 -1.0 $t1
rect m3 -1.2 [expr {$t1 - 0.2}] -0.8 [expr {$t4 + 0.2}]
via 2 -1.0 $t4
line -1.2 34.5 $t4

# qn: track 4 to track 1, on metal4 over the lowest shield
set s0 [lindex $shields 0]
line -33.6 -2.8 $t4
stack 2 4 -3.0 $t4 0.4 0.4
rect m4 -3.2 [expr {$s0 - 0.2}] -2.8 [expr {$t4 + 0.2}]
rect m4 -3.2 [expr {$s0 - 0.2}] 1.2 [expr {$s0 + 0.2}]
rect m4 0.8 [expr {$s0 - 0.2}] 1.2 $t1
stack 2 4 1.0 $t1 0.4 0.4
line 0.8 34.5 $t1

# ip: track 2 to track 3
line -33.6 0.2 $t2
via 2 0 $t2
rect m3 -0.2 [expr {$t2 - 0.2}] 0.2 [expr {$t3 + 0.2}]
via 2 0 $t3
line -0.2 34.5 $t3

# qp: track 3 to track 2, on metal4 over the middle shield
set s2 [lindex $shields 2]
line -33.6 -1.8 $t3
stack 2 4 -2.0 $t3 0.4 0.4
rect m4 -2.2 [expr {$s2 - 0.2}] -1.8 $t3
rect m4 -2.2 [expr {$s2 - 0.2}] 2.2 [expr {$s2 + 0.2}]
rect m4 1.8 $t2 2.2 [expr {$s2 + 0.2}]
stack 2 4 2.0 $t2 0.4 0.4
line 1.8 34.5 $t2

# LOAD RESISTORS
# rin, rip, rqp, rqn from the left, vdd on the upper heads
set resistors {xrin -10.845 1 -10.845 xrip -3.615 2 -5.5 xrqp 3.615 2 5.5 xrqn 10.845 1 10.845}
foreach {name x track xs} $resistors {
    device $name sky130_fd_pr__res_high_po_5p73 {l 5.38 guard 0} $x $yres
    set yp [expr {$yres - 3.685}]
    stack 1 3 $xs $yp 1.2 1.3
    rect m3 [expr {$xs - 0.4}] [expr {[lindex $bus $track] - 0.2}] [expr {$xs + 0.4}] [expr {$yp + 0.6}]
    via 2 $xs [lindex $bus $track] 0.6 0.28
}

# vdd strap, 4.2 um for 2.8 mA
rect m1 -13.71 33.85 13.71 38.05

# GUARD RING
tap -35.6 0 35.6 2.0
tap -35.6 [expr {$ytop - 1.0}] 35.6 $ytop
tap -35.6 0 -34.6 $ytop
tap 34.6 0 35.6 $ytop

# PORTS
label_port vdd m1 0 35.95 1
label_port vss m1 0 1.0 2
label_port inp m2 -2.5 $yupper 3
label_port inn m2 2.5 $yupper 4
label_port ib_cml m1 -12.0 3.2 5
label_port ip m2 34.2 $t3 6
label_port in m2 34.2 $t4 7
label_port qp m2 34.2 $t2 8
label_port qn m2 34.2 $t1 9

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/quad_div.gds
quit -noprompt
