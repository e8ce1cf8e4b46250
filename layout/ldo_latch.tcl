# ============================================================================
# ldo_latch.tcl  -  StrongARM latch drawn from the kit's generators
# ============================================================================
# Every transistor sits in one of five rows. Its drain and source columns run
# down in Metal1 to Metal2 tracks in the channel below its row, its gates run
# up to tracks in the channel above, and Metal3 joins tie a net's tracks
# together. All figures are in um.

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
# Rows and channels
# ----------------------------------------------------------------------------
# Diffusion bottom of each row
array set row_bottom {P1 24.75  P2 18.65  P3 13.25  N1 5.55  N2 1.95}

# Channel below and above each row
array set channel_below {P1 C1  P2 C2  P3 C3  N1 C4  N2 C5}
array set channel_above {P1 C0  P2 C1  P3 C2  N1 C3  N2 C4}

# Track centres, top to bottom
set track_y(C0) {27.5}
set track_y(C1) {24.2 23.6 23.0 22.4}
set track_y(C2) {18.1 17.5 16.9 16.3 15.7 15.1}
set track_y(C3) {12.7 12.1 11.5 10.9 10.3 9.7 9.1 8.5 7.9 7.3}
set track_y(C4) {5.0 4.4 3.8 3.2}
set track_y(C5) {1.4 0.8}

# Track of each net in each channel. Nets that share a track never overlap
# along it, which draw_tracks checks.
set track_of(C0) {ENB 0}
set track_of(C1) {TAIL 0  VIN 1  GB 2  GA 3}
set track_of(C2) {XA 0  TAIL 1  XB 2  VIN 3  DB 4  DA 5
                  CLK 0  STROBE 0  SETB 0  Q 0  CLKB 1  RSTB 1  QB 2}
set track_of(C3) {DA 0  XA 1  DB 2  XB 3  VIN 4
                  CLKB 0  SETB 0  Q 0  OUT 0  ENB 1  RSTB 1  QB 1
                  DB_GATE 5  DA_GATE 6  VSS 7  CLK 7  STROBE 7  SETB_GATE 7
                  Q_GATE 7  CLKB_GATE 8  RSTB_GATE 8  QB_GATE 9}
set track_of(C4) {DA 0  CLKB 0  SETB 0  Q 0  OUT 0  DB 1  RSTB 1  QB 1  VSS 2
                  ENB 3}
set track_of(C5) {XA 0  XB 0  DA 1  DB 1}

# Metal3 joins: net, x and the channels it connects
set joins {
    TAIL    0.0   {C1 C2}
    XA     -2.3   {C2 C3 C5}
    XB      2.3   {C2 C3 C5}
    DA     -1.6   {C2 C3 C3:DA_GATE C4 C5}
    DB      1.6   {C2 C3 C3:DB_GATE C4 C5}
    ENB     6.2   {C0 C3 C4}
    CLK     7.5   {C2 C3}
    CLKB    8.4   {C2 C3 C3:CLKB_GATE C4}
    STROBE  9.9   {C2 C3}
    SETB   12.2   {C2 C3 C3:SETB_GATE C4}
    RSTB   14.3   {C2 C3 C3:RSTB_GATE C4}
    Q      16.6   {C2 C3 C3:Q_GATE C4}
    QB     18.9   {C2 C3 C3:QB_GATE C4}
    OUT    20.8   {C3 C4}
    VIN    -6.6   {C1 C2 C3}
    VSS    -7.2   {C3 C4}
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# name type w l nf x row, then the nets of the columns left to right and of
# the gates. A dash is an inner node with no stub. In the C3 and C4 channels
# a net that reaches the channel from both rows keeps a separate gate track.
set transistors {
    XMT   pmos  2     0.13  2   0.0    P1  {TAIL VIN TAIL}  {ENB ENB}

    DP1   pmos  3     0.3   1  -5.06   P2  {VIN VIN}        {VIN}
    XM1A  pmos  3     0.3   2  -3.24   P2  {XA TAIL XA}     {GA GA}
    XM2A  pmos  3     0.3   2  -1.08   P2  {XB TAIL XB}     {GB GB}
    XM2B  pmos  3     0.3   2   1.08   P2  {XB TAIL XB}     {GB GB}
    XM1B  pmos  3     0.3   2   3.24   P2  {XA TAIL XA}     {GA GA}
    DP2   pmos  3     0.3   1   5.06   P2  {VIN VIN}        {VIN}

    DP3   pmos  0.5   0.5   1  -4.20   P3  {VIN VIN}        {VIN}
    XM3A  pmos  0.5   0.5   1  -2.52   P3  {DA XA}          {DB}
    XM4A  pmos  0.5   0.5   1  -0.84   P3  {DB XB}          {DA}
    XM4B  pmos  0.5   0.5   1   0.84   P3  {XB DB}          {DA}
    XM3B  pmos  0.5   0.5   1   2.52   P3  {XA DA}          {DB}
    DP4   pmos  0.5   0.5   1   4.20   P3  {VIN VIN}        {VIN}

    XMI2  pmos  1     0.13  1   7.5    P3  {CLKB VIN}       {CLK}
    XMN34 pmos  1     0.13  2   9.57   P3  {VIN ENB VIN}    {CLKB STROBE}
    XMA2  pmos  1     0.13  1  11.64   P3  {SETB VIN}       {DB}
    XMB2  pmos  1     0.13  1  13.45   P3  {RSTB VIN}       {DA}
    XMQ34 pmos  1     0.13  2  15.52   P3  {VIN Q VIN}      {SETB QB}
    XMQ78 pmos  1     0.13  2  17.84   P3  {VIN QB VIN}     {RSTB Q}
    XMO2  pmos  1.12  0.13  1  19.91   P3  {OUT VIN}        {QB}

    DN1   nmos  0.5   0.5   1  -4.20   N1  {VSS VSS}        {VSS}
    XM5A  nmos  0.5   0.5   1  -2.52   N1  {DA VSS}         {DB_GATE}
    XM6A  nmos  0.5   0.5   1  -0.84   N1  {DB VSS}         {DA_GATE}
    XM6B  nmos  0.5   0.5   1   0.84   N1  {VSS DB}         {DA_GATE}
    XM5B  nmos  0.5   0.5   1   2.52   N1  {VSS DA}         {DB_GATE}
    DN2   nmos  0.5   0.5   1   4.20   N1  {VSS VSS}        {VSS}

    XMI1  nmos  0.5   0.13  1   7.5    N1  {CLKB VSS}       {CLK}
    XMN12 nmos  1     0.13  2   9.57   N1  {ENB - VSS}      {CLKB_GATE STROBE}
    XMA1  nmos  0.5   0.13  1  11.64   N1  {SETB VSS}       {DB_GATE}
    XMB1  nmos  0.5   0.13  1  13.45   N1  {RSTB VSS}       {DA_GATE}
    XMQ12 nmos  1     0.13  2  15.52   N1  {Q - VSS}        {SETB_GATE QB_GATE}
    XMQ56 nmos  1     0.13  2  17.84   N1  {QB - VSS}       {RSTB_GATE Q_GATE}
    XMO1  nmos  0.74  0.13  1  19.91   N1  {OUT VSS}        {QB_GATE}

    XMR13 nmos  0.5   0.13  2  -1.5    N2  {XA VSS DA}      {ENB ENB}
    XMR42 nmos  0.5   0.13  2   1.5    N2  {DB VSS XB}      {ENB ENB}
}

# Net of a track name, without the gate suffix
proc net_of {name} {
    regsub {_GATE$} $name {} net
    return $net
}

# Pads on each track, collected while the stubs are drawn
array set pads {}

proc stub {channel name x from} {
    global track_y track_of pads m1_pads
    set index [dict get $track_of($channel) $name]
    set y [lindex $track_y($channel) $index]
    rect m1 [expr {$x - 0.13}] [expr {min($y, $from)}] [expr {$x + 0.13}] [expr {max($y, $from)}]
    via 1 $x $y
    lappend pads($channel,$index,[net_of $name]) $x
    lappend m1_pads($channel,$index,[net_of $name]) $x
}

foreach {name type w l nf x row columns gates} $transistors {
    set bottom $row_bottom($row)
    set y [expr {$bottom + 0.095 + $w / 2.0}]
    place sg13_lv_$type $x $y w $w l $l nf $nf botc 0 topc 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0

    set pitch [expr {$l + 0.38}]
    set middle [expr {$bottom + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $columns $k]
        if {$net eq "-"} continue
        set column_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$row eq "N2" && $net eq "VSS"} {
            rect m1 [expr {$column_x - 0.13}] 0.0 [expr {$column_x + 0.13}] $middle
            continue
        }
        stub $channel_below($row) $net $column_x $middle
    }

    # gates on one net get one bar and one stub from the middle
    set gate_y [expr {$bottom + $w + 0.22}]
    if {[llength [lsort -unique $gates]] == 1 && $nf > 1} {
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
foreach {net x channels} $joins {
    set ys {}
    foreach entry $channels {
        lassign [split $entry :] channel name
        if {$name eq ""} {set name $net}
        set index [dict get $track_of($channel) $name]
        set y [lindex $track_y($channel) $index]
        via 2 $x $y
        lappend pads($channel,$index,$net) $x
        lappend ys $y
    }
    rect m3 [expr {$x - 0.18}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.18}] [tcl::mathfunc::max {*}$ys]
    set join_span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# ----------------------------------------------------------------------------
# Supply rails, taps and the well
# ----------------------------------------------------------------------------
set left  -7.5
set right 21.3

# VIN rail on an n-tap strip
rect nwell $left 12.7 $right 29.0
rect nsd   [expr {$left + 0.5}] 28.15 [expr {$right - 0.5}] 28.45
rect nsc   [expr {$left + 0.57}] 28.22 [expr {$right - 0.57}] 28.38
rect m1    $left 28.0 $right 28.6

# VSS rail on a p-tap strip, long enough to reach the capacitor plates
rect psd   [expr {$left + 0.5}] -0.15 [expr {$right - 0.5}] 0.15
rect psc   [expr {$left + 0.57}] -0.08 [expr {$right - 0.57}] 0.08
rect m1    -11.3 -0.3 $right 0.3

# rails to the supply joins
foreach {x y far} {-6.6 28.3 10.3  -7.2 0.0 8.5} {
    stack $x $y 1 2
    rect m3 [expr {$x - 0.15}] [expr {min($y, $far)}] [expr {$x + 0.15}] [expr {max($y, $far)}]
}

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

# filter outputs: heads to Metal3, across to the risers and down to C1
proc top_stack {x y} {
    stack $x $y 3 4
    square m5 $x $y 0.5
    square m6 $x $y 0.82
    square via5 $x $y 0.31
}

foreach {net k riser across plate} {GA 8 -9.9 30.3 -9.05  GB 7 -9.0 30.9 9.05} {
    lassign [head $k 1] x y
    stack $x $y 1 2
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $across
    rect m3 [expr {$x - 0.15}] [expr {$across - 0.15}] [expr {$riser + 0.15}] [expr {$across + 0.15}]

    set index [dict get $track_of(C1) $net]
    set track [lindex $track_y(C1) $index]
    via 2 $riser $track
    lappend pads(C1,$index,$net) $riser

    set cap_y [expr {$filter_y + $plate}]
    top_stack $riser $cap_y
    rect m6 $filter_x [expr {$cap_y - 0.82}] [expr {$riser + 0.82}] [expr {$cap_y + 0.82}]
    rect m3 [expr {$riser - 0.15}] [expr {min($track, $cap_y)}] [expr {$riser + 0.15}] $across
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
    set x1 [expr {[tcl::mathfunc::min {*}$pads($key)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$pads($key)] + 0.3}]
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
port_on m1 [expr {$right - 0.5}] 28.3 VIN
port_on m1 [expr {$right - 0.5}] 0.0  VSS
foreach net {CLK STROBE OUT} {
    lassign $join_span($net) low high
    foreach {name x channels} $joins {
        if {$name eq $net} {port_on m3 $x [expr {($low + $high) / 2.0}] $net}
    }
}

select top cell
