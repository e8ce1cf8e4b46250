# ============================================================================
# ldo_latch.tcl  -  StrongARM latch drawn from the kit's generators
# ============================================================================
# The core is mirror symmetric about x = 0 with the A and B sides swapped,
# because 1 fF of imbalance on DA or DB moves the offset by about 1.5 mV.
# Figures are in um.

cellname create ldo_latch
load ldo_latch
units microns
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via between metal N and N+1 with pads on both
proc via {level x y {half 0.18}} {
    set metals {m1 m2 m3 m4 m5}
    square [lindex $metals [expr {$level - 1}]] $x $y $half
    square [lindex $metals $level] $x $y $half
    square via$level $x $y 0.13
}

# stacked vias, with pads large enough for the minimum area
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        via $level $x $y 0.2
    }
}

proc label_on {layer x y text} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

proc port_on {layer x y text} {
    label_on $layer $x $y $text
    select area label
    port make
    select clear
}

# Place a kit cell with its own origin at (x, y).
proc place {device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device placed {*}$args
    set definition [instance list celldef placed]
    select cell placed
    delete
    getcell $definition child 0 0 parent ${x}um ${y}um
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# name type w l nf x row, then the nets of the columns left to right and of
# the gates. A dash is an inner node with no stub. A net may have more than
# one track in a channel: NET.suffix names the others.
set transistors {
    XMT   pmos  2     0.13  2   0.0    P1   {TAIL VIN TAIL}  {ENB ENB}

    DP1   pmos  3     0.3   1  -2.90   P2A  {VIN VIN}        {VIN}
    XM1A  pmos  3     0.3   2  -1.08   P2A  {XA.x TAIL XA.x} {GA GA}
    XM2A  pmos  3     0.3   2   1.08   P2A  {XB.x TAIL XB.x} {GB GB}
    DP2   pmos  3     0.3   1   2.90   P2A  {VIN VIN}        {VIN}

    DP3   pmos  3     0.3   1  -2.90   P2B  {VIN VIN}        {VIN.g}
    XM2B  pmos  3     0.3   2  -1.08   P2B  {XB.c TAIL XB.c} {GB.g GB.g}
    XM1B  pmos  3     0.3   2   1.08   P2B  {XA.c TAIL XA.c} {GA.g GA.g}
    DP4   pmos  3     0.3   1   2.90   P2B  {VIN VIN}        {VIN.g}

    XMB2  pmos  1     0.13  1  -4.20   P3   {RSTB VIN}       {DA.g}
    DP5   pmos  1     0.5   1  -2.52   P3   {VIN VIN}        {VIN.g}
    XM3   pmos  1     0.5   1  -0.84   P3   {DA XA}          {DB.g}
    XM4   pmos  1     0.5   1   0.84   P3   {XB DB}          {DA.g}
    DP6   pmos  1     0.5   1   2.52   P3   {VIN VIN}        {VIN.g}
    XMA2  pmos  1     0.13  1   4.20   P3   {VIN SETB}       {DB.g}
    XMI2  pmos  1     0.13  1  10.0    P3   {CLKB VIN}       {CLK}
    XMN34 pmos  1     0.13  2  12.0    P3   {VIN ENB VIN}    {CLKB STROBE}
    XMQ34 pmos  1     0.13  2  14.0    P3   {VIN Q VIN}      {SETB QB}
    XMQ78 pmos  1     0.13  2  16.0    P3   {VIN QB VIN}     {RSTB Q}
    XMO2  pmos  1.12  0.13  1  18.0    P3   {OUT VIN}        {QB}

    XMB1  nmos  0.5   0.13  1  -4.20   N1   {RSTB VSS}       {DA.g}
    DN1   nmos  1     0.5   1  -2.52   N1   {VSS VSS}        {VSS}
    XM5   nmos  1     0.5   1  -0.84   N1   {DA VSS}         {DB.g}
    XM6   nmos  1     0.5   1   0.84   N1   {VSS DB}         {DA.g}
    DN2   nmos  1     0.5   1   2.52   N1   {VSS VSS}        {VSS}
    XMA1  nmos  0.5   0.13  1   4.20   N1   {VSS SETB}       {DB.g}
    XMI1  nmos  0.5   0.13  1  10.0    N1   {CLKB VSS}       {CLK}
    XMN12 nmos  1     0.13  2  12.0    N1   {ENB - VSS}      {CLKB.g STROBE}
    XMQ12 nmos  1     0.13  2  14.0    N1   {Q - VSS}        {SETB.g QB.g}
    XMQ56 nmos  1     0.13  2  16.0    N1   {QB - VSS}       {RSTB.g Q.g}
    XMO1  nmos  0.74  0.13  1  18.0    N1   {OUT VSS}        {QB.g}

    XMR13 nmos  0.5   0.13  2  -1.5    N2   {XA VSS DA}      {ENB ENB}
    XMR42 nmos  0.5   0.13  2   1.5    N2   {DB VSS XB}      {ENB ENB}
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Drain and source columns run down in Metal1 to Metal2 tracks in the channel
# below their row, gates run up to the channel above, and Metal3 joins tie
# the tracks of a net together.

# rows and channels from the top
set floors {C0 P1 C1 P2A C1B P2B C2 P3 C3 N1 C4 N2 C5}
array set channel_above {P1 C0  P2A C1  P2B C1B  P3 C2  N1 C3  N2 C4}
array set channel_below {P1 C1  P2A C1B  P2B C2  P3 C3  N1 C4  N2 C5}

# Tracks from the top of each channel. Nets that share a track never meet
# along it, which the track drawing checks. The crossing pairs of the core
# lie between two supply tracks, so both see one supply neighbour and each
# other. DA.g and DB.g change places from C2 to C3, and XA and XB cross in
# C1B as well as in C2, in the other order, to even out the longer stubs
# of the upper track. RSTB starts to fall while the latch still decides and
# crosses the core on its way to the SR latch, so VSS.h keeps it off the
# core tracks. VIN.c keeps ENB off the filter outputs: next to GA.exit its
# edge kicked GA alone and no decision came out right.
set tracks(C0)  {GB.exit GA.exit VIN.c ENB}
set tracks(C1)  {TAIL VIN {GA GB}}
set tracks(C1B) {TAIL VIN XB.x XA.x VIN.g GA.g GB.g VIN.b}
set tracks(C2)  {{TAIL CLK STROBE RSTB} {VIN CLKB Q} {XA.c SETB} {XB.c QB}
                 VIN.g DA.g DB.g VIN.s}
set tracks(C3)  {VIN {DA DB CLKB Q OUT} {XA XB ENB QB} VSS.h RSTB SETB
                 {VSS SETB.g} {DB.g CLK STROBE RSTB.g} {DA.g CLKB.g Q.g}
                 {VSS.s QB.g}}
set tracks(C4)  {VSS {DA DB CLKB Q OUT} VSS.h RSTB {SETB QB} ENB}
set tracks(C5)  {{XA XB} {DA DB}}

# Metal3 joins: net, x and the tracks it connects. ENB enters the core from
# both sides, so its joins stand in mirror.
set joins {
    TAIL    0.0   {C1:TAIL C1B:TAIL C2:TAIL}
    GA     -2.0   {C0:GA.exit C1:GA C1B:GA.g}
    GB      2.0   {C0:GB.exit C1:GB C1B:GB.g}
    XA     -3.4   {C1B:XA.x C2:XA.c C3:XA C5:XA}
    XB      3.4   {C1B:XB.x C2:XB.c C3:XB C5:XB}
    DA     -2.7   {C2:DA.g C3:DA C3:DA.g C4:DA C5:DA}
    DB      2.7   {C2:DB.g C3:DB C3:DB.g C4:DB C5:DB}
    ENB    -5.4   {C0:ENB C4:ENB}
    ENB     5.4   {C0:ENB C4:ENB}
    SETB    8.2   {C2:SETB C3:SETB C3:SETB.g C4:SETB}
    CLK     9.3   {C2:CLK C3:CLK}
    CLKB   10.9   {C2:CLKB C3:CLKB C3:CLKB.g C4:CLKB}
    ENB    11.6   {C3:ENB C4:ENB}
    STROBE 12.9   {C2:STROBE C3:STROBE}
    Q      14.9   {C2:Q C3:Q C3:Q.g C4:Q}
    RSTB   15.5   {C2:RSTB C3:RSTB C3:RSTB.g C4:RSTB}
    QB     17.1   {C2:QB C3:QB C3:QB.g C4:QB}
    OUT    18.8   {C3:OUT C4:OUT}
    VIN    -6.6   {C0:VIN.c C1:VIN C1B:VIN C1B:VIN.g C1B:VIN.b C2:VIN C2:VIN.g C2:VIN.s C3:VIN}
    VSS    -7.2   {C3:VSS.h C3:VSS C3:VSS.s C4:VSS C4:VSS.h}
}

# Extra reach of some tracks, as x of a pad that is not there. Supply tracks
# near the core reach as far right as the supply joins reach left, so the A
# and B sides see the same supply neighbours.
set reach {
    C0:VIN.c {-10.0 6.6}
    C1:VIN {-6.6 6.6}  C1B:VIN {-6.6 6.6}  C1B:VIN.g {-6.6 6.6}  C1B:VIN.b {-6.6 6.6}
    C2:VIN {-6.6 6.6}  C2:VIN.g {-6.6 6.6}  C2:VIN.s {-6.6 6.6}
    C3:VSS {-7.2 7.2}  C3:VSS.s {-7.2 7.2}  C3:VSS.h {-7.2 7.2}
    C4:VSS.h {-7.2 7.2}  C1B:XA.x 1.76  C1B:XB.x -1.76
}

proc net_of {name} {
    return [lindex [split $name .] 0]
}

# ----------------------------------------------------------------------------
# Heights of rows and channels, from the VSS rail up
# ----------------------------------------------------------------------------
foreach {name type w l nf x row columns gates} $transistors {
    if {![info exists widest($row)] || $w > $widest($row)} {set widest($row) $w}
}

set y 0.8
foreach floor [lreverse $floors] {
    if {[info exists tracks($floor)]} {
        set count [llength $tracks($floor)]
        set track_y($floor) {}
        for {set i 0} {$i < $count} {incr i} {
            lappend track_y($floor) [expr {$y + 0.6 * ($count - 1 - $i)}]
        }
        set y [expr {$y + 0.6 * ($count - 1) + 0.55}]
    } else {
        set row_bottom($floor) $y
        set y [expr {$y + $widest($floor) + 0.7}]
    }
}
set rail_y [expr {[lindex $track_y(C0) 0] + 0.8}]

proc track {channel name} {
    global tracks track_y
    set index 0
    foreach names $tracks($channel) {
        if {[lsearch -exact $names $name] >= 0} {
            return [list $index [lindex $track_y($channel) $index]]
        }
        incr index
    }
    error "no track $name in $channel"
}

# ----------------------------------------------------------------------------
# Transistors and their stubs
# ----------------------------------------------------------------------------
array set pads {}
array set m1_pads {}

proc stub {channel name x from} {
    global pads m1_pads
    lassign [track $channel $name] index y
    rect m1 [expr {$x - 0.13}] [expr {min($y, $from)}] [expr {$x + 0.13}] [expr {max($y, $from)}]
    via 1 $x $y
    lappend pads($channel,$index,[net_of $name]) $x
    lappend m1_pads($channel,$index,[net_of $name]) $x
}

# With only the top gate contact, the generator puts the diffusion centre
# 0.095 um below the cell origin, the contact columns l + 0.38 apart and the
# gate contacts 0.22 above the diffusion.
foreach {name type w l nf x row columns gates} $transistors {
    set bottom $row_bottom($row)
    place sg13_lv_$type $x [expr {$bottom + 0.095 + $w / 2.0}] w $w l $l nf $nf \
        botc 0 topc 1 viasrc 0 viadrn 0 viagate 0 guard 0

    set pitch [expr {$l + 0.38}]
    set middle [expr {$bottom + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $columns $k]
        if {$net eq "-"} continue
        set column_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$row eq "N2" && $net eq "VSS"} {
            rect m1 [expr {$column_x - 0.13}] 0.0 [expr {$column_x + 0.13}] $middle
        } else {
            stub $channel_below($row) $net $column_x $middle
        }
    }

    # gates on one net get one bar and one stub from the middle
    set gate_y [expr {$bottom + $w + 0.22}]
    if {$nf > 1 && [llength [lsort -unique $gates]] == 1} {
        set half [expr {($nf - 1) * $pitch / 2.0}]
        rect m1 [expr {$x - $half}] [expr {$gate_y - 0.08}] [expr {$x + $half}] [expr {$gate_y + 0.08}]
        stub $channel_above($row) [lindex $gates 0] $x $gate_y
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            set gate_x [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            stub $channel_above($row) [lindex $gates $k] $gate_x $gate_y
        }
    }
}

# ----------------------------------------------------------------------------
# Metal3 joins
# ----------------------------------------------------------------------------
foreach {net x ends} $joins {
    foreach end $ends {
        lassign [split $end :] channel name
        lassign [track $channel $name] index y
        via 2 $x $y
        lappend pads($channel,$index,$net) $x
        lappend join_ys($net) $y
    }
}

# A join of the core runs as long as its mirror partner, because the
# parallel Metal3 of XA and DA couples the two sides of XM3.
array set partner {GA GB  GB GA  XA XB  XB XA  DA DB  DB DA}
foreach {net x ends} $joins {
    set ys $join_ys($net)
    if {[info exists partner($net)]} {lappend ys {*}$join_ys($partner($net))}
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
    set join_middle($net) [list $x [expr {($low + $high) / 2.0}]]
}

foreach {end xs} $reach {
    lassign [split $end :] channel name
    lassign [track $channel $name] index y
    lappend pads($channel,$index,[net_of $name]) {*}$xs
}

# ----------------------------------------------------------------------------
# Supply rails, taps and the well
# ----------------------------------------------------------------------------
set left  -7.9
set right 19.6
set well_bottom [expr {$row_bottom(P3) - 0.5}]

# VIN rail on an n-tap strip, with n-tap columns at both sides of the core
# and at the end of the well
rect nwell $left $well_bottom $right [expr {$rail_y + 0.7}]
rect nsd   [expr {$left + 0.5}]  [expr {$rail_y - 0.15}] [expr {$right - 0.5}]  [expr {$rail_y + 0.15}]
rect nsc   [expr {$left + 0.57}] [expr {$rail_y - 0.08}] [expr {$right - 0.57}] [expr {$rail_y + 0.08}]
rect m1    $left [expr {$rail_y - 0.3}] $right [expr {$rail_y + 0.3}]
foreach x [list [expr {$left + 0.65}] [expr {-$left - 0.65}] [expr {$right - 0.65}]] {
    set top [expr {$rail_y - 0.3}]
    rect nsd [expr {$x - 0.15}] [expr {$well_bottom + 0.5}] [expr {$x + 0.15}] $rail_y
    rect nsc [expr {$x - 0.08}] [expr {$well_bottom + 0.57}] [expr {$x + 0.08}] $top
    rect m1  [expr {$x - 0.15}] [expr {$well_bottom + 0.5}] [expr {$x + 0.15}] $top
}

# VSS rail on a p-tap strip, long enough to reach the capacitor plates
rect psd   [expr {$left + 0.5}]  -0.15 [expr {$right - 0.5}]  0.15
rect psc   [expr {$left + 0.57}] -0.08 [expr {$right - 0.57}] 0.08
rect m1    -11.3 -0.3 $right 0.3

# rails to the supply joins
lassign [track C3 VIN] index far
stack -6.6 $rail_y 1 2
rect m3 -6.78 $far -6.42 $rail_y
lassign [track C3 VSS.h] index far
stack -7.2 0.0 1 2
rect m3 -7.38 0.0 -7.02 $far

# ----------------------------------------------------------------------------
# Input filters, rppd strings under two cap_cmim plates
# ----------------------------------------------------------------------------
# Sixteen 30 um segments, B string left and A string right. Each string
# starts at the top of its outer segment and ends at the top of its inner
# one, so GB and GA leave side by side towards the transistors.
set filter_x -20.4
set filter_y 14.3
place rppd $filter_x $filter_y w 0.5 l 30 nx 16 bar 0 guard 0 vias 0
place cap_cmim $filter_x $filter_y w 16.3 l 16.3 ny 2 tconnect 0

proc head {k side} {
    global filter_x filter_y
    return [list [expr {$filter_x + ($k - 7.5) * 0.98}] [expr {$filter_y + $side * 15.24}]]
}

foreach {k side} {0 -1  2 -1  4 -1  6 -1  1 1  3 1  5 1
                  8 -1  10 -1  12 -1  14 -1  9 1  11 1  13 1} {
    lassign [head $k $side] x1 y
    lassign [head [expr {$k + 1}] $side] x2 y
    rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x2 + 0.23}] [expr {$y + 0.145}]
}

foreach {net k} {INB 0  INA 15} {
    lassign [head $k 1] x y
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}]
    port_on m1 $x $y $net
}

# Filter outputs: heads up to Metal3, across to the risers and on to C0 and
# the plates. GA turns lower and takes the outer riser, so no Metal3 crosses.
proc top_stack {x y} {
    stack $x $y 3 4
    square m5 $x $y 0.5
    square m6 $x $y 0.82
    square via5 $x $y 0.31
}

lassign [head 8 1] x head_y
lassign [track C0 GA.exit] index ga_track
set ga_across [expr {$head_y + 0.76}]
set gb_across [expr {max($ga_track, $ga_across) + 0.7}]
foreach {net k riser across plate} [list GA 8 -9.9 $ga_across -9.05  GB 7 -9.0 $gb_across 9.05] {
    lassign [head $k 1] x y
    stack $x $y 1 2
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $across
    rect m3 [expr {$x - 0.15}] [expr {$across - 0.15}] [expr {$riser + 0.15}] [expr {$across + 0.15}]

    lassign [track C0 $net.exit] index track
    via 2 $riser $track
    lappend pads(C0,$index,$net) $riser

    set cap_y [expr {$filter_y + $plate}]
    top_stack $riser $cap_y
    rect m6 $filter_x [expr {$cap_y - 0.82}] [expr {$riser + 0.82}] [expr {$cap_y + 0.82}]
    rect m3 [expr {$riser - 0.15}] $cap_y [expr {$riser + 0.15}] [expr {max($track, $across)}]
}

# bottom plates to VSS, with Via4 kept 0.81 um from the MIM
stack -10.9 0.0 1 4
rect m5 -11.8 -0.3 -10.6 0.3

# ----------------------------------------------------------------------------
# Metal2 tracks
# ----------------------------------------------------------------------------
foreach key [lsort [array names pads]] {
    lassign [split $key ,] channel index net
    set y [lindex $track_y($channel) $index]
    set x1 [expr {[tcl::mathfunc::min {*}$pads($key)] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$pads($key)] + 0.25}]
    if {$x2 - $x1 < 1.0} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.5}]
        set x2 [expr {$middle + 0.5}]
    }
    rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    label_on m2 [expr {($x1 + $x2) / 2.0}] $y $net
    lappend segments($channel,$index) [list $x1 $x2 $net]
}

# Metal1 pads of one net closer than a stub and two spaces are bridged
foreach key [array names m1_pads] {
    lassign [split $key ,] channel index net
    set y [lindex $track_y($channel) $index]
    set xs [lsort -real $m1_pads($key)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {rect m1 $a [expr {$y - 0.18}] $b [expr {$y + 0.18}]}
    }
}

# nets sharing a track must stay one Metal2 space apart
foreach key [array names segments] {
    set previous {}
    foreach segment [lsort -real -index 0 $segments($key)] {
        if {$previous ne "" && [lindex $segment 0] < [lindex $previous 1] + 0.3} {
            error "track $key: [lindex $previous 2] runs into [lindex $segment 2]"
        }
        set previous $segment
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
port_on m1 [expr {$right - 0.5}] $rail_y VIN
port_on m1 [expr {$right - 0.5}] 0.0 VSS
foreach net {CLK STROBE OUT} {
    lassign $join_middle($net) x y
    port_on m3 $x $y $net
}

select top cell
