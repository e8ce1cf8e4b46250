# ============================================================================
# ldo_ea.tcl  -  error amplifier layout from the kit generators
# ============================================================================
# Coordinates are in um.

load ldo_ea -force
box 0 0 0 0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Not named port, which would replace Magic's own command under the generators
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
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

# TopVia1 with the wide pads that TopMetal1 needs
proc via5 {x y} {
    rect metal5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5   [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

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
# The strips cover 80% of the finger, because full-length ones come within
# 0.1 um of the gate bars (M2.b). On a 1 um finger even 80% leaves 0.19 um,
# so such devices take 70%.
proc mos {name type w l nf x y {cover 80}} {
    set cell [place $name $type $x $y [list w $w l $l nf $nf conn_gates 1 \
        viasrc $cover viadrn $cover]]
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

# Via2 on one stripe of a 1 um finger, between y1 and y2 from its centre.
# The strip is too short for the cut's 0.05 um endcap, so a 0.3 um wide
# Metal2 pad gives it at the sides instead.
proc pad {device index y1 y2} {
    lassign $device cx cy
    set x [stripe $device $index]
    rect via2 [expr {$x - 0.15}] [expr {$cy + $y1}] [expr {$x + 0.15}] [expr {$cy + $y2}]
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
# M7 and M8 are centred under the D7 and GATE risers, whose places row 3
# fixes.
set dm7a [mos XD7A sg13_lv_nmos 1 0.5  1  2.505 $y1 70]
set m7   [mos XM7  sg13_lv_nmos 1 0.5  1  4.085 $y1 70]
set m8   [mos XM8  sg13_lv_nmos 1 0.5  1  6.41  $y1 70]
set dm8b [mos XD8B sg13_lv_nmos 1 0.5  1  7.99  $y1 70]
set mt   [mos XMT  sg13_lv_nmos 4 2    10 16.0  $y1]

# drains strapped up over the top gate bar, sources onto the VSS wire below
foreach device [list $m7 $m8] {
    lassign $device cx cy
    pad $device 1 0.155 0.355
    pad $device 0 -0.355 -0.155
    rect metal3 [expr {[stripe $device 0] - 0.15}] [expr {$cy + 0.15}] \
        [expr {[stripe $device 1] + 0.15}] [expr {[gate_y $device 1] + 0.2}]
}
foreach device [list $dm7a $dm8b] { dummy $device -0.45 -0.15 }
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
    [expr {[stripe $m8 1] + 0.1}] [expr {[gate_y $m7 1] + 0.145}]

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

# supply rails widened on Metal3
rect metal3 -5.0 -1.0 144.0 0
rect metal3 0.8 $vin_y2 57.5 29.5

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
# The M7 drain strap covers its gate bar, so one via stack takes D7 up.
set bar1 [gate_y $m7 1]
set d7_x [finger $m7 0]
riser $d7_x $bar1 [expr {$cy3 - 0.84}]
barvia $d7_x $bar1
via3 $d7_x $bar1
via3 $d7_x [expr {$cy3 - 0.84}]

set gate_x 7.0
set gate_y1 8.3
set gate_y2 9.3
rect metal4 [expr {$gate_x - 0.5}] $bar1 [expr {$gate_x + 0.5}] [expr {$cy3 - 0.84}]
via3 $gate_x $bar1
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

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# The generator centres each contact l/2 + 0.24 um from the body's middle.
# RA and RB stand side by side, their A and B ends on the wires below.
proc resistor {name w l x y} {
    lassign [place $name rppd $x $y [list w $w l $l bar 0]] name x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set end [expr {$l / 2.0 + 0.24}]
    return [list $cx [expr {$cy - $end}] [expr {$cy + $end}]]
}

lassign [resistor XRA 0.5 100  80.0  17.09] ra_x ra_low ra_high
lassign [resistor XRB 0.5 100  83.04 18.49] rb_x rb_low rb_high
lassign [resistor XRC 1   0.8  86.0  17.09] rc_x rc_low rc_high
lassign [resistor XRZ 1   22.8 -4.5  7.59]  rz_x rz_low rz_high

via2 $ra_x $ra_low
via2 $rb_x $rb_low
via2 $rc_x $rc_low

# guard rings down to the VSS tap strip on Metal1
foreach {x y} {80.0 17.09  83.04 18.49  86.0 17.09  -4.5 7.59} {
    rect metal1 [expr {$x + 0.36}] 0.9 [expr {$x + 0.56}] [expr {$y + 0.7}]
}

# CM joins the far ends and returns to the load gates
via2 $ra_x $ra_high
via2 $rb_x $rb_high
set cm_riser [expr {($ra_x + $rb_x) / 2.0}]
rect metal3 [expr {$ra_x - 0.2}] [expr {$ra_high - 0.2}] \
    [expr {$rb_x + 0.2}] [expr {$rb_high + 0.2}]
via3 $cm_riser [expr {($ra_high + $rb_high) / 2.0}]
riser $cm_riser $cm_y [expr {($ra_high + $rb_high) / 2.0}]
via3 $cm_riser $cm_y
rect metal3 [expr {$cm_x - 0.25}] [expr {$cm_y - 0.3}] \
    [expr {$cm_riser + 0.25}] [expr {$cm_y + 0.3}]

# GATE into RZ
via2 $rz_x $rz_low
rect metal3 [expr {$rz_x - 0.2}] $gate_y1 [expr {$gate_x + 0.25}] $gate_y2

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# The generator stops at 30 um a side by default. The kit's MIM rule allows
# 5625 um2 in one plate, so its limit is raised to draw each size as one device.
proc capacitor {name w l x y} {
    return [place $name cap_cmim $x $y [list w $w l $l wmax 75 lmax 75]]
}

capacitor XCZ 70.7 70.7 -5.0 34.0
capacitor XCC 50   50   90.0 0.0
capacitor XCB 50   50   90.0 55.0

# NZ, RZ to the bottom plate of CZ
via2 $rz_x $rz_high
via3 $rz_x $rz_high
via4 $rz_x $rz_high
rect metal5 [expr {$rz_x - 0.2}] $rz_high [expr {$rz_x + 0.2}] 34.6

# NC, RC to the bottom plate of CC
via2 $rc_x $rc_high
via3 $rc_x $rc_high
via4 $rc_x $rc_high
rect metal5 $rc_x [expr {$rc_high - 0.2}] 90.6 [expr {$rc_high + 0.2}]

# VIN to the top plate of CZ
set vin_x 30.0
set vin_top 32.6
via3 $vin_x [expr {($vin_y1 + $vin_y2) / 2.0}]
riser $vin_x [expr {($vin_y1 + $vin_y2) / 2.0}] $vin_top
via4 $vin_x $vin_top
via5 $vin_x $vin_top
rect metal6 [expr {$vin_x - 1.0}] $vin_top [expr {$vin_x + 1.0}] 35.6

# B to the top plate of CB
set cb_x 78.5
set cb_y 58.0
via3 $cb_x $b_y
riser $cb_x $b_y $cb_y
via4 $cb_x $cb_y
rect metal5 $cb_x [expr {$cb_y - 0.2}] 88.0 [expr {$cb_y + 0.2}]
via5 88.0 $cb_y
rect metal6 88.0 [expr {$cb_y - 1.0}] 91.6 [expr {$cb_y + 1.0}]

# VSS to the bottom plate of CB
set vss_x 143.5
via3 $vss_x 0.5
riser $vss_x 0.5 60.0
via4 $vss_x 60.0
rect metal5 140.6 59.8 $vss_x 60.2

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin VIN  metal3 2.0 $vin_y1 4.0 $vin_y2
pin VSS  metal3 -4.0 0 -2.0 1.0
pin INP  metal3 [expr {[stripe $a1 0]}] [expr {$inp_y - 0.145}] \
    [expr {[stripe $a1 0] + 1.0}] [expr {$inp_y + 0.145}]
pin INN  metal2 [expr {[stripe $b1 0]}] [expr {$inn_y - 0.145}] \
    [expr {[stripe $b1 0] + 1.0}] [expr {$inn_y + 0.145}]
set vbn_y [gate_y $mt -1]
rect metal2 [stripe $mt 0] [expr {$vbn_y - 0.1}] [stripe $mt 10] [expr {$vbn_y + 0.1}]
pin VBN  metal2 [stripe $mt 0] [expr {$vbn_y - 0.1}] \
    [expr {[stripe $mt 0] + 1.0}] [expr {$vbn_y + 0.1}]
pin A    metal3 70.0 [expr {$a_y - 0.3}] 71.0 [expr {$a_y + 0.3}]
pin B    metal3 70.0 [expr {$b_y - 0.3}] 71.0 [expr {$b_y + 0.3}]
pin GATE metal3 -2.0 $gate_y1 -1.0 $gate_y2
rect metal6 110.0 20.0 120.0 30.0
pin VOUT metal6 110.0 20.0 120.0 30.0
