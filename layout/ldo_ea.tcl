# ============================================================================
# ldo_ea.tcl  -  error amplifier layout from the kit generators
# ============================================================================
# Every coordinate is in um. Metal3 straps run over each device, Metal4 runs
# between rows, and the capacitors sit above the transistors.

load ldo_ea -force
box 0 0 0 0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# One cut of a contact layer, 0.2 um square, with 0.4 um pads on both metals
proc cut {via low high x y} {
    rect $low  [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $high [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $via  [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} { cut via2 metal2 metal3 $x $y }
proc via3 {x y} { cut via3 metal3 metal4 $x $y }
proc via4 {x y} { cut via4 metal4 metal5 $x $y }

# Via2 onto a generator gate bar, which is Metal2 already
proc barvia {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Places a generator cell with its lower-left corner at x y and returns
# {name x1 y1 x2 y2}
proc place {name type x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    set inst [magic::gencell_create $type sg13g2 $params]
    select cell $inst
    identify $name
    move to ${x}um ${y}um
    select cell $name
    return [concat $name [box values]]
}

# MOS device: Metal2 strips on every diffusion stripe, gates joined on
# Metal2 bars above and below. Returns {cx cy pitch nf w}.
proc mos {name type w l nf x y} {
    set cell [place $name $type $x $y [list w $w l $l nf $nf conn_gates 1 \
        viasrc 80 viadrn 80]]
    lassign [lrange $cell 1 4] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {$l + 0.38}] $nf $w]
}

proc stripe {device index} {
    lassign $device cx cy pitch nf
    return [expr {$cx + ($index - $nf / 2.0) * $pitch}]
}

# Metal3 strap across the whole device between y1 and y2 (from its centre),
# with Via2 down to the listed stripes
proc strap {device stripes y1 y2} {
    lassign $device cx cy pitch nf
    foreach index $stripes {
        set x [stripe $device $index]
        rect via2 [expr {$x - 0.1}] [expr {$cy + $y1 + 0.05}] \
            [expr {$x + 0.1}] [expr {$cy + $y2 - 0.05}]
    }
    rect metal3 [expr {[stripe $device 0] - 0.15}] [expr {$cy + $y1}] \
        [expr {[stripe $device $nf] + 0.15}] [expr {$cy + $y2}]
}

proc even {nf} {
    set list {}
    for {set i 0} {$i <= $nf} {incr i 2} { lappend list $i }
    return $list
}

proc odd {nf} {
    set list {}
    for {set i 1} {$i <= $nf} {incr i 2} { lappend list $i }
    return $list
}

# Gate bar centre, top (1) or bottom (-1)
proc gate_y {device side} {
    lassign $device cx cy pitch nf w
    set half [expr {round($w / 2.0 / 0.005) * 0.005}]
    return [expr {$cy + $side * ($half + 0.22)}]
}

# Centre of finger i, between stripes i and i + 1
proc finger {device index} {
    return [expr {[stripe $device $index] + [lindex $device 2] / 2.0}]
}

# Dummy: gate, stripes and bars shorted on Metal2, strapped on Metal3
proc dummy {device y1 y2} {
    lassign $device cx cy pitch nf w
    set left  [expr {[stripe $device 0] - 0.1}]
    set right [expr {[stripe $device $nf] + 0.1}]
    rect metal2 $left [gate_y $device -1] $right [gate_y $device 1]
    strap $device [concat [even $nf] [odd $nf]] $y1 $y2
}

# Tap strip with contacts, stacked up to a Metal3 rail of the same size
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff    $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1   [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal2   [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect via1     [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via2     [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal3   $x1 $y1 $x2 $y2
}

# Metal4 wire, 0.5 um wide, between two points on one vertical
proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# row 1 (NMOS): second-stage mirror at the left, tail at the right
# row 2 (NMOS): input pair A B B A with a dummy at each end
# row 3 (PMOS): second-stage pair at the left, loads at the right
set y1 2.5
set y2 11.0
set y3 21.5

# ----------------------------------------------------------------------------
# Row 1: M7 and M8 side by side, tail
# ----------------------------------------------------------------------------
set dm7a [mos XD7A sg13_lv_nmos 4 0.35 1  2.0  $y1]
set m7   [mos XM7  sg13_lv_nmos 4 0.35 2  3.43 $y1]
set m8   [mos XM8  sg13_lv_nmos 4 0.35 2  5.59 $y1]
set dm8b [mos XD8B sg13_lv_nmos 4 0.35 1  7.75 $y1]
set mt   [mos XMT  sg13_lv_nmos 4 2    10 16.0 $y1]

foreach device [list $m7 $m8] {
    strap $device {1} 0.15 1.4
    strap $device {0 2} -1.4 -0.15
}
foreach device [list $dm7a $dm8b] { dummy $device -1.4 -0.15 }
strap $mt [odd 10] 0.15 1.4
strap $mt [even 10] -1.4 -0.15

# sources down to the VSS rail
foreach device [list $dm7a $m7 $m8 $dm8b $mt] {
    lassign $device cx cy pitch nf
    rect metal3 [expr {[stripe $device 0] - 0.15}] 0 \
        [expr {[stripe $device $nf] + 0.15}] [expr {$cy - 0.15}]
}

# M7 and M8 gates joined to D7 on the top bars
rect metal2 [expr {[stripe $m7 0] - 0.1}] [expr {[gate_y $m7 1] - 0.145}] \
    [expr {[stripe $m8 2] + 0.1}] [expr {[gate_y $m7 1] + 0.145}]

# ----------------------------------------------------------------------------
# Row 2: input pair, common centroid
# ----------------------------------------------------------------------------
set d1 [mos XD1  sg13_lv_nmos 5 1.1 2 14.0  $y2]
set a1 [mos XM1A sg13_lv_nmos 5 1.1 9 17.76 $y2]
set b1 [mos XM2A sg13_lv_nmos 5 1.1 9 31.88 $y2]
set b2 [mos XM2B sg13_lv_nmos 5 1.1 9 46.0  $y2]
set a2 [mos XM1B sg13_lv_nmos 5 1.1 9 60.12 $y2]
set d2 [mos XD2  sg13_lv_nmos 5 1.1 2 74.24 $y2]

foreach device [list $a1 $b1 $b2 $a2] {
    strap $device [even 9] 0.15 1.8
    strap $device [odd 9] -1.8 -0.15
}
foreach device [list $d1 $d2] { dummy $device -1.8 -0.15 }

set cy2 [lindex $a1 1]
rect metal3 [expr {[stripe $d1 0] - 0.15}] [expr {$cy2 - 1.8}] \
    [expr {[stripe $d2 2] + 0.15}] [expr {$cy2 - 0.15}]
rect metal3 [expr {[stripe $b1 0] - 0.15}] [expr {$cy2 + 0.15}] \
    [expr {[stripe $b2 9] + 0.15}] [expr {$cy2 + 1.8}]

# INP on the bottom bars of the A units, INN on the top bars of the B units
set inp_y [gate_y $a1 -1]
rect metal3 [expr {[stripe $a1 0] - 0.15}] [expr {$inp_y - 0.145}] \
    [expr {[stripe $a2 9] + 0.15}] [expr {$inp_y + 0.145}]
foreach device [list $a1 $a2] {
    foreach index {1 3 5 7} {
        barvia [finger $device $index] $inp_y
    }
}
set inn_y [gate_y $b1 1]
rect metal2 [expr {[stripe $b1 0] - 0.1}] [expr {$inn_y - 0.145}] \
    [expr {[stripe $b2 9] + 0.1}] [expr {$inn_y + 0.145}]

# tail risers
set tail_y1 [expr {[lindex $mt 1] + 0.85}]
set tail_y2 [expr {$cy2 - 1.05}]
foreach x {20.0 28.0 36.0} {
    riser $x $tail_y1 $tail_y2
    via3 $x $tail_y1
    via3 $x $tail_y2
}

# ----------------------------------------------------------------------------
# Row 3: M5 and M6 side by side, loads interdigitated
# ----------------------------------------------------------------------------
# M3 and M4 share gate and source, so one 18-finger device carries both:
# drains 0 4 8 12 16 are A and 2 6 10 14 18 are B, nine fingers each.
set d5 [mos XD5  sg13_lv_pmos 4.335 0.13 1  1.0   21.83]
set m5 [mos XM5  sg13_lv_pmos 4.335 0.13 6  2.43  21.83]
set m6 [mos XM6  sg13_lv_pmos 4.335 0.13 6  6.41  21.83]
set d6 [mos XD6  sg13_lv_pmos 4.335 0.13 1  10.39 21.83]
set dla [mos XD3 sg13_lv_pmos 5 0.56 2  34.0  $y3]
set m34 [mos XM3 sg13_lv_pmos 5 0.56 18 36.8  $y3]
set dlb [mos XD4 sg13_lv_pmos 5 0.56 2  54.64 $y3]

foreach device [list $m5 $m6] {
    strap $device [odd 6] 0.15 1.53
    strap $device [even 6] -1.53 -0.15
}
foreach device [list $d5 $d6] { dummy $device 0.15 1.53 }
strap $m34 {0 4 8 12 16} 0.8 1.8
strap $m34 [odd 18] -0.55 0.55
strap $m34 {2 6 10 14 18} -1.8 -0.8
foreach device [list $dla $dlb] { dummy $device -0.55 0.55 }

set cy3 [lindex $m34 1]
set vin_y1 28.0
set vin_y2 29.0

# wells and ties
rect nwell 0.4 $y3 57.9 29.4
tap nsd nsc 0.8 $vin_y1 57.5 $vin_y2
tap psd psc -5.0 0 144.0 1.0

# sources up to the VIN rail
rect metal3 [expr {[stripe $d5 0] - 0.15}] [expr {$cy3 + 0.15}] \
    [expr {[stripe $d6 1] + 0.15}] $vin_y1
foreach device [list $dla $dlb] {
    lassign $device cx cy pitch nf
    rect metal3 [expr {[stripe $device 0] - 0.15}] $cy \
        [expr {[stripe $device $nf] + 0.15}] $vin_y1
}
foreach x {39.5 50.0} {
    riser $x $cy3 [expr {($vin_y1 + $vin_y2) / 2.0}]
    via3 $x $cy3
    via3 $x [expr {($vin_y1 + $vin_y2) / 2.0}]
}

# ----------------------------------------------------------------------------
# Second stage: D7 and GATE
# ----------------------------------------------------------------------------
set cy1 [lindex $m7 1]
set d7_x [finger $m7 1]
riser $d7_x [expr {$cy1 + 0.775}] [expr {$cy3 - 0.84}]
via3 $d7_x [expr {$cy1 + 0.775}]
barvia $d7_x [gate_y $m7 1]
via3 $d7_x [gate_y $m7 1]
via3 $d7_x [expr {$cy3 - 0.84}]

set gate_x 7.0
set gate_y1 8.3
set gate_y2 9.3
riser $gate_x [expr {$cy1 + 0.775}] [expr {$cy3 - 0.84}]
via3 $gate_x [expr {$cy1 + 0.775}]
via3 $gate_x [expr {$cy3 - 0.84}]
via3 $gate_x [expr {($gate_y1 + $gate_y2) / 2.0}]

# ----------------------------------------------------------------------------
# A and B between the rows
# ----------------------------------------------------------------------------
set a_y 18.3
set b_y 19.7
rect metal3 5.35 [expr {$a_y - 0.3}] 87.72 [expr {$a_y + 0.3}]
rect metal3 9.05 [expr {$b_y - 0.3}] 84.51 [expr {$b_y + 0.3}]

# M5 gate from A, M6 gate from B, on their bottom bars
foreach {device x wire_y} [list $m5 [finger $m5 5] $a_y $m6 [finger $m6 4] $b_y] {
    set bar [gate_y $device -1]
    riser $x $wire_y $bar
    via3 $x $wire_y
    barvia $x $bar
    via3 $x $bar
}

# input drains
foreach device [list $a1 $a2] {
    set x [lindex $device 0]
    riser $x [expr {$cy2 + 0.975}] $a_y
    via3 $x [expr {$cy2 + 0.975}]
    via3 $x $a_y
}
set b_x 44.75
riser $b_x [expr {$cy2 + 0.975}] [expr {$cy3 - 1.29}]
via3 $b_x [expr {$cy2 + 0.975}]
via3 $b_x $b_y
via3 $b_x [expr {$cy3 - 1.29}]

# load drains
riser 42.0 $a_y [expr {$cy3 + 1.29}]
via3 42.0 $a_y
via3 42.0 [expr {$cy3 + 1.29}]

# CM from the load gates
set cm_y 30.2
set cm_x [finger $m34 10]
set cm_bar [gate_y $m34 1]
barvia $cm_x $cm_bar
via3 $cm_x $cm_bar
riser $cm_x $cm_bar $cm_y
via3 $cm_x $cm_y
