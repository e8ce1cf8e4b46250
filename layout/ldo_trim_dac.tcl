# ============================================================================
# ldo_trim_dac.tcl  -  trim DAC layout from the kit's generators
# ============================================================================
units microns
snap internal
load ldo_trim_dac

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# vertical M2 track of 0.2 um, ends covering the vias at y1 and y2
proc track {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.145}]
}

# substrate or well tie strip with its metal
proc tie {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}

proc device {name type x y flip args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$args guard 0 gate_ring 0 doports 0 viasrc 0 viagate 0
    select cell $name
    foreach step $flip {$step}
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Two rows of 23 slots, 5 um apart. Each half row holds, from the end to the
# centre, the same mix of bits and diode units, so that every bit and the
# diode share one centroid. S1 is placed on the diagonal, and the half unit
# (NH over SH, two units in series) takes the centre column.
set pitch   5.0
set row_b   0.0
set row_a   1.6
set half    {S4 S3 S4 ND S2 S4 S3 S4 ND}
set units_a [concat dummy $half S1 NH S0 [lreverse $half] dummy]
set units_b [concat dummy $half dummy SH S1 [lreverse $half] dummy]
set width   [expr {22 * $pitch + 4.68}]

set bus_y {S4 -1.6 S3 -2.5 S2 -3.4 S1 -4.3 S0 -5.2 SH -6.1 ND -7.0 A -7.9 B -8.8}
set reach {}

proc connect {net x y} {
    global bus_y reach
    set bus [dict get $bus_y $net]
    track $x $y $bus
    via2 $x $bus
    dict lappend reach $net $x
}

set unit {w 0.5 l 4 nf 1 topc 1 botc 0 viadrn 100}

# A dummy has its gate contact on the far side from the gate rail, shifted
# so that its diffusion lines up with the units, and is covered in VSS metal.
# The sheet stops short of the contacts on the rail side, because a wide
# sheet there would need 0.22 um to the rail.
proc dummy {name x y flip top y1 y2 contact_y} {
    device $name sg13_lv_nmos $x $y $flip w 0.5 l 4 nf 1 topc $top botc [expr {1 - $top}] viadrn 0
    rect metal1 $x $y1 [expr {$x + 4.68}] $y2
    rect metal1 [expr {$x + 0.02}] $contact_y [expr {$x + 0.28}] [expr {$contact_y + 0.36}]
    rect metal1 [expr {$x + 4.4}] $contact_y [expr {$x + 4.66}] [expr {$contact_y + 0.36}]
}

for {set slot 0} {$slot < 23} {incr slot} {
    set x [expr {$slot * $pitch}]

    # row A, flipped so the gate faces the middle, drain on the left
    set net [lindex $units_a $slot]
    if {$net eq "dummy"} {
        dummy UA$slot $x [expr {$row_a + 0.19}] {} 1 [expr {$row_a + 0.8}] 3.0 [expr {$row_a + 0.44}]
        continue
    }
    device UA$slot sg13_lv_nmos $x $row_a upsidedown {*}$unit
    rect metal1 [expr {$x + 4.4}] [expr {$row_a + 0.44}] [expr {$x + 4.66}] 3.0
    if {$net eq "NH"} {
        track [expr {$x + 0.15}] [expr {$row_b + 0.43}] [expr {$row_a + 0.62}]
        via1 [expr {$x + 0.15}] [expr {$row_b + 0.43}]
    } else {
        connect $net [expr {$x + 0.15}] [expr {$row_a + 0.62}]
    }

    # row B, mirrored so the drain is on the right
    set net [lindex $units_b $slot]
    if {$net eq "dummy"} {
        dummy UB$slot $x [expr {$row_b - 0.19}] sideways 0 -0.44 [expr {$row_b + 0.25}] [expr {$row_b + 0.25}]
        continue
    }
    device UB$slot sg13_lv_nmos $x $row_b sideways {*}$unit
    if {$net ne "SH"} {
        rect metal1 [expr {$x + 0.02}] -0.44 [expr {$x + 0.28}] [expr {$row_b + 0.61}]
    }
    connect $net [expr {$x + 4.53}] [expr {$row_b + 0.43}]
}

# gate rail of both rows, and the VSS rails with their substrate ties
rect metal1 -0.3 0.82 [expr {$width + 1.7}] 1.83
rect metal1 -1.8 3.0 [expr {$width + 0.5}] 3.4
tie psc psd 0 3.12 $width 3.28
rect metal1 -1.8 -0.9 [expr {$width + 0.5}] -0.44
tie psc psd 0 -0.75 $width -0.59

# ----------------------------------------------------------------------------
# Steering pairs and bit inverters
# ----------------------------------------------------------------------------
# One column a bit: the pair shares its source Sk, with the A switch on the
# left. The inverter is drawn mirrored for the half unit, whose A switch
# takes CAL itself.
set pair_y   -11.4
set nmos_y   -13.9
set pmos_y   -15.66
set bottom   -17.0
set vss_top  -12.05
set vin_top  -15.83
set columns  {S4 T4 1 S3 T3 1 S2 T2 0.5 S1 T1 0.5 S0 T0 0.5 SH CAL 0.5}

set column 0
foreach {source input w} $columns {
    set cx [expr {(3 + $column) * $pitch + 1.88}]
    set mirror [expr {$input eq "CAL"}]
    incr column

    # pair, flipped so both gates face the inverter
    device P$input sg13_lv_nmos [expr {$cx - 0.2}] $pair_y upsidedown \
        w $w l 0.13 nf 2 topc 1 botc 0 conn_gates 0 viadrn 0
    set contact_y [expr {$pair_y + 0.37 + $w / 2.0}]
    foreach {net dx} {A -0.05 B 0.97} {
        via1 [expr {$cx + $dx}] $contact_y
        connect $net [expr {$cx + $dx}] $contact_y
    }
    via1 [expr {$cx + 0.46}] $contact_y
    connect $source [expr {$cx + 0.46}] $contact_y

    # gate hookups below the pair
    set hook_y [expr {$pair_y - 0.2}]
    rect metal1 [expr {$cx + 0.075}] $hook_y [expr {$cx + 0.335}] [expr {$pair_y + 0.1}]
    rect metal1 [expr {$cx + 0.585}] $hook_y [expr {$cx + 0.845}] [expr {$pair_y + 0.1}]

    # inverter, NMOS over PMOS on one poly line
    if {$mirror} {set flip sideways} else {set flip {}}
    device N$input sg13_lv_nmos $cx $nmos_y [concat upsidedown $flip] \
        w 0.5 l 0.13 nf 1 topc 1 botc 0 viadrn 0
    device M$input sg13_lv_pmos [expr {$cx - 0.31}] $pmos_y $flip \
        w 1 l 0.13 nf 1 topc 0 botc 0 viadrn 0
    rect poly [expr {$cx + 0.34}] [expr {$pmos_y + 1.44}] [expr {$cx + 0.47}] [expr {$nmos_y + 0.1}]

    # column positions of the output, the supply side and the input track
    if {$mirror} {
        set out 0.66; set rail 0.02; set in 0.11; set tab_x1 -0.035; set tab_x2 0.535
    } else {
        set out 0.15; set rail 0.53; set in 0.7; set tab_x1 0.275; set tab_x2 0.845
    }
    rect metal1 [expr {$cx + $rail}] [expr {$nmos_y + 0.8}] [expr {$cx + $rail + 0.26}] $vss_top
    rect metal1 [expr {$cx + $rail}] $vin_top [expr {$cx + $rail + 0.26}] [expr {$pmos_y + 0.38}]

    set gap_y -13.94
    rect metal1 [expr {$cx + $tab_x1}] [expr {$gap_y - 0.145}] [expr {$cx + $tab_x2}] -13.75
    via1 [expr {$cx + $in}] $gap_y
    via1 [expr {$cx + $in}] $hook_y
    track [expr {$cx + $in}] $bottom $hook_y
    pin $input metal2 [expr {$cx + $in - 0.1}] $bottom [expr {$cx + $in + 0.1}] [expr {$bottom + 0.2}]

    via1 [expr {$cx + $out}] [expr {$nmos_y + 0.62}]
    via1 [expr {$cx + $out}] [expr {$pmos_y + 0.81}]
    via1 [expr {$cx + $out}] $hook_y
    track [expr {$cx + $out}] [expr {$pmos_y + 0.81}] $hook_y
}

# ----------------------------------------------------------------------------
# Local reference, one bias finger into a PMOS mirror and the diode units
# ----------------------------------------------------------------------------
set copy_x 57.0
set pd_x   55.0
set po_x   76.0
set pd_y   [expr {$pmos_y + 2.53}]

device XCP sg13_lv_nmos $copy_x [expr {$pair_y - 0.25}] {} w 4 l 2 nf 1 topc 1 botc 0 viadrn 0
device XPD sg13_lv_pmos $pd_x $pmos_y {} w 2 l 2 nf 8 topc 1 botc 0 conn_gates 0 viadrn 0
device XPO sg13_lv_pmos $po_x $pmos_y {} w 2 l 2 nf 3 topc 1 botc 0 conn_gates 0 viadrn 0
rect metal1 [expr {$pd_x + 0.33}] [expr {$pd_y - 0.08}] [expr {$po_x + 7.15}] [expr {$pd_y + 0.08}]

# copy drain to the PMOS gates, copy source to VSS
via1 [expr {$copy_x + 0.15}] [expr {$pair_y + 0.2}]
via1 [expr {$copy_x + 0.15}] [expr {$pd_y + 0.225}]
rect metal1 [expr {$copy_x + 0.005}] [expr {$pd_y + 0.08}] [expr {$copy_x + 0.295}] [expr {$pd_y + 0.37}]
track [expr {$copy_x + 0.15}] [expr {$pd_y + 0.225}] [expr {$pair_y + 0.2}]
rect metal1 [expr {$copy_x + 2.4}] $vss_top [expr {$copy_x + 2.66}] $pair_y

# diode side of the mirror, drains to the gates and sources to VIN
for {set finger 0} {$finger <= 8} {incr finger} {
    set x [expr {$pd_x + 0.33 + 2.38 * $finger}]
    if {$finger % 2 == 0} {
        rect metal1 $x [expr {$pmos_y + 2.24}] [expr {$x + 0.26}] [expr {$pd_y - 0.08}]
    } else {
        rect metal1 $x $vin_top [expr {$x + 0.26}] [expr {$pmos_y + 0.38}]
    }
}

# output side, drains to ND
for {set finger 0} {$finger <= 3} {incr finger} {
    set x [expr {$po_x + 0.33 + 2.38 * $finger}]
    if {$finger % 2 == 0} {
        via1 [expr {$x + 0.13}] -14.35
    } else {
        rect metal1 $x $vin_top [expr {$x + 0.26}] [expr {$pmos_y + 0.38}]
    }
}
rect metal2 [expr {$po_x + 0.36}] -14.45 [expr {$po_x + 5.32}] -14.25
connect ND [expr {$po_x + 0.46}] -14.35

# ----------------------------------------------------------------------------
# Rails, wells and buses
# ----------------------------------------------------------------------------
rect metal1 -1.8 [expr {$vss_top - 0.46}] [expr {$copy_x + 3.0}] $vss_top
tie psc psd 14.0 -12.36 [expr {$copy_x + 2.8}] -12.2

rect nwell 15.9 -16.6 [expr {$po_x + 8.6}] -14.04
rect nwell [expr {$pd_x - 0.4}] -16.6 [expr {$po_x + 8.6}] [expr {$pmos_y + 2.62}]
rect metal1 15.5 [expr {$vin_top - 0.5}] [expr {$po_x + 8.6}] $vin_top
tie nsc nsd 16.3 -16.16 [expr {$po_x + 8.2}] -16.0

dict for {net xs} $reach {
    set y [dict get $bus_y $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in {A B}} {set x1 -1.8}
    if {$net eq "ND"} {set x2 [expr {$width + 1.7}]}
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# VSS rails joined at the left end
foreach y {3.2 -0.67 -12.28} {via1 -1.35 $y}
rect metal2 -1.5 -12.425 -1.2 3.345

# ND bus up to the gate rail at the right end
set link_x [expr {$width + 1.3}]
via2 $link_x [dict get $bus_y ND]
via1 $link_x 1.3
track $link_x [dict get $bus_y ND] 1.3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin A   metal3 -1.8 -8.1 -1.4 -7.7
pin B   metal3 -1.8 -9.0 -1.4 -8.6
pin VSS metal1 -1.8 -0.9 -1.0 -0.44
pin VIN metal1 15.5 -16.33 16.3 -15.83
pin VBN metal1 [expr {$copy_x + 0.36}] [expr {$pair_y - 0.25 + 4.32}] [expr {$copy_x + 2.32}] [expr {$pair_y - 0.25 + 4.48}]
save ldo_trim_dac
