# DEVICE CELLS
# The generators are run before the units change, because they draw wrongly under
# "units microns".
proc makecell {gen args} {
    global made
    set key [list $gen {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    }
    return $made($key)
}

set rows {
    A n 2.4 {
        {xnoff  1 0.5 1  NB     ENB  VSS   S}
        {xnnb   4 16  2  NB     NB   VSS   S}
        {xntu   4 16  1  CU     NB   VSS   S}
        {xn3u   4 16  1  YU     NB   VSS   S}
        {xniu   1 0.5 1  UP     YU   VSS   S}
        {xntd   4 16  1  CD     NB   VSS   S}
        {xn3d   4 16  1  YD     NB   VSS   S}
        {xnid   1 0.5 1  DN     YD   VSS   S}
    }
    B n 2.4 {
        {xn1u1  8 8   1  XU1    SP   CU    VSS}
        {xn2u1  8 8   1  XU2    TN   CU    VSS}
        {xn2u2  8 8   1  XU2    TN   CU    VSS}
        {xn1u2  8 8   1  XU1    SP   CU    VSS}
        {xn1d1  8 8   1  XD1    SN   CD    VSS}
        {xn2d1  8 8   1  XD2    TP   CD    VSS}
        {xn2d2  8 8   1  XD2    TP   CD    VSS}
        {xn1d2  8 8   1  XD1    SN   CD    VSS}
    }
    C p 3.0 {
        {xpoff  1 0.5 1  ICMP   EN   VDDA  S}
        {xpref  4 16  1  ICMP   ICMP VDDA  S}
        {xpsp   4 16  1  TP     ICMP VDDA  S}
        {xpsn   4 16  1  TN     ICMP VDDA  S}
        {xp1u   8 8   1  XU1    XU1  VDDA  S}
        {xp2u   8 8   1  XU2    XU1  VDDA  S}
        {xp3u   4 2   1  YU     XU2  VDDA  S}
        {xpyu   1 0.5 1  YU     EN   VDDA  S}
        {xp1d   8 8   1  XD1    XD1  VDDA  S}
        {xp2d   8 8   1  XD2    XD1  VDDA  S}
        {xp3d   4 2   1  YD     XD2  VDDA  S}
        {xpyd   1 0.5 1  YD     EN   VDDA  S}
        {xpiu   2 0.5 1  UP     YU   VDD   S}
        {xpid   2 0.5 1  DN     YD   VDD   S}
    }
    D p 3.0 {
        {xpfp1  8 8   1  NB     VOP  SP    S}
        {xpfn1  8 8   1  NB     VON  SN    S}
        {xpfn2  8 8   1  NB     VON  SN    S}
        {xpfp2  8 8   1  NB     VOP  SP    S}
    }
}

# Resistors are listed as {name R2 length top bottom}; MOS as {name w-per-finger l nf
# drain gate source bulk [n|p]}, where bulk S ties the guard ring to the source and the
# last field overrides the row's kind.
foreach {row kind gap devices} $rows {
    foreach dev $devices {
        set name [lindex $dev 0]
        if {[string match R* [lindex $dev 1]]} {
            set cell($name) [makecell res_high_po_2p85 l [lindex $dev 2]]
        } else {
            lassign $dev name w l nf - - - - own
            if {$own eq ""} {set own $kind}
            set cell($name) [makecell ${own}fet_g5v0d10v5 w $w l $l nf $nf]
        }
    }
}
set rtcell [makecell res_high_po_0p69 l 47.3]
set capcell [makecell cap_mim_m3_1 w 7 l 7]

load comparator
snap internal
units microns

# Start from an empty cell where an earlier run left one behind
box -1000 -1000 1000 1000
select area
delete

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}
proc via {type x y} {
    set layers [dict get {viali {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    foreach layer $layers {rect $layer [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]}
    rect $type [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc place {name cellname x y} {
    box $x $y $x $y
    getcell $cellname
    identify $name
}

# A riser climbs from m1 at a pin to m3 and runs to its net's track in a channel.
set risers {}
proc riser {x y channel net} {
    global risers
    via via1 $x $y
    via via2 $x $y
    lappend risers [list $x $y $channel $net]
}

# CHANNELS
# Each channel lists the nets of the row below, whose drains rise into it, and the
# nets of the row above, whose sources, gates and guard rings come down into it.
set channels {
    0 {}                          {VSS ENB NB YU YD}
    1 {NB CU YU UP CD YD DN}      {CU CD SP TN SN TP VSS}
    2 {XU1 XU2 XD1 XD2}           {VDDA ICMP EN XU1 XU2 XD1 XD2 YU YD VDD}
    3 {ICMP TP TN XU1 XU2 YU XD1 XD2 YD UP DN} {SP SN VOP VON TP TN VSS}
    4 {NB}                        {YU YD VSS}
}

# PLACEMENT
# Rows are stacked from the bottom with room for their channels.
set pitch 0.8
set y 0
set rowindex 0
foreach {row kind gap devices} $rows {
    set lower [lindex $channels [expr {3*$rowindex + 1}]]
    set upper [lindex $channels [expr {3*$rowindex + 2}]]
    if {$rowindex == 0} {
        set y [expr {2.4 + $pitch*[llength $upper]}]
    } else {
        set y [expr {$rowtop + 2.4 + $pitch*([llength $lower] + [llength $upper])}]
    }
    set rowbottom($rowindex) $y
    set x 0
    set height 0
    foreach dev $devices {
        set name [lindex $dev 0]
        place $name $cell($name) $x $y
        if {[string match R* [lindex $dev 1]]} {
            set width [expr {2.85 + 1.13}]
            set h [expr {[lindex $dev 2] + 5.29}]
            set geometry($name) [list res $x $y $width $h]
        } else {
            lassign $dev name w l nf - - - - own
            if {$own eq ""} {set own $kind}
            set width [expr {1.34 + $nf*($l + 0.29)}]
            set h [expr {$w + ($own eq "n" ? 1.93 : 2.02)}]
            set geometry($name) [list $own $x $y $width $h]
        }
        set height [expr {max($height, $h)}]
        set x [expr {$x + $width + $gap}]
    }
    set rowtop [expr {$y + $height}]
    set rowtops($rowindex) $rowtop
    set rowright($row) $x
    incr rowindex
}

# MOS PINS
# Sources join on m2 across their stripes a quarter up the fingers and drains three
# quarters up. Drains rise to the channel above; sources, gates and separate guard
# rings go down to the channel below. The gate fingers join on their bottom bars,
# which run out past the right edge to the gate's riser.
set rowindex 0
foreach {row kind gap devices} $rows {
    foreach dev $devices {
        set name [lindex $dev 0]
        lassign $geometry($name) type x y width h
        if {$type eq "res"} {
            lassign $dev name - length top bottom
            set middle [expr {$x + $width/2}]
            riser $middle [expr {$y + 1.6475}] $rowindex $bottom
            riser $middle [expr {$y + $length + 3.6425}] [expr {$rowindex + 1}] $top
            via viali $x [expr {$y + $h/2}]
            rect metal1 [expr {$x - 0.77}] [expr {$y + $h/2 - 0.22}] $x [expr {$y + $h/2 + 0.22}]
            riser [expr {$x - 0.55}] [expr {$y + $h/2}] $rowindex VSS
            continue
        }
        lassign $dev name w l nf drain gate source bulk
        set ys [expr {$type eq "n" ? 0.965 : 1.01}]
        set step [expr {$l + 0.29}]
        set ysource [expr {$y + $ys + 0.25*$w}]
        set ydrain [expr {$y + $ys + 0.75*$w}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + 0.67 + $k*$step}]
            via via1 $xs [expr {$k % 2 ? $ydrain : $ysource}]
        }
        if {$nf > 1} {
            set last [expr {$x + 0.67 + 2*($nf/2)*$step}]
            rect metal2 [expr {$x + 0.45}] [expr {$ysource - 0.15}] [expr {$last + 0.22}] [expr {$ysource + 0.15}]
            set last [expr {$x + 0.67 + (2*(($nf - 1)/2) + 1)*$step}]
            rect metal2 [expr {$x + 0.67 + $step - 0.22}] [expr {$ydrain - 0.15}] [expr {$last + 0.22}] [expr {$ydrain + 0.15}]
        }
        riser [expr {$x + 0.67}] $ysource $rowindex $source
        riser [expr {$x + 0.67 + $step}] $ydrain [expr {$rowindex + 1}] $drain
        rect metal1 [expr {$x + 0.835}] [expr {$y + 0.575}] [expr {$x + $width + 0.77}] [expr {$y + 0.805}]
        riser [expr {$x + $width + 0.55}] [expr {$y + 0.69}] $rowindex $gate
        if {$bulk eq "S"} {
            via viali $x $ysource
            rect metal1 [expr {$x - 0.22}] [expr {$ysource - 0.22}] [expr {$x + 0.67}] [expr {$ysource + 0.22}]
        } else {
            via viali $x [expr {$y + $h/2}]
            rect metal1 [expr {$x - 0.77}] [expr {$y + $h/2 - 0.22}] $x [expr {$y + $h/2 + 0.22}]
            riser [expr {$x - 0.55}] [expr {$y + $h/2}] $rowindex $bulk
        }
    }
    incr rowindex
}

# THRESHOLD RESISTORS
# Four segments a side, right of the followers, interleaved as P N N P P N N P. Each
# chain starts and ends at the bottom. Neighbours join on m1, segments further apart
# on m2 over the pads between them.
set width [expr {0.69 + 1.13}]
set length 47.3
set y $rowbottom(3)
set x0 [expr {$rowright(D) + 2}]
set ybottom [expr {$y + 1.6475}]
set ytop [expr {$y + $length + 3.6425}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$x0 + $k*($width + 0.6)}]
    place xrt$k $rtcell $x $y
    set pad($k) [expr {$x + $width/2}]
    via viali $pad($k) $y
}
proc joint {layer a b yj} {
    global pad
    if {$layer eq "metal2"} {
        via via1 $pad($a) $yj
        via via1 $pad($b) $yj
        rect metal2 $pad($a) [expr {$yj - 0.15}] $pad($b) [expr {$yj + 0.15}]
    } else {
        rect metal1 $pad($a) [expr {$yj - 0.3}] $pad($b) [expr {$yj + 0.3}]
    }
}
joint metal2 0 3 $ytop
joint metal1 1 2 $ytop
joint metal2 2 5 $ybottom
joint metal1 3 4 $ybottom
joint metal2 4 7 $ytop
joint metal1 5 6 $ytop
foreach {k net} {0 TP 1 TN 6 SN 7 SP} {
    riser $pad($k) $ybottom 3 $net
}
rect metal1 [expr {$x0 - 0.77}] [expr {$y - 0.22}] [expr {$x0 + 8*($width + 0.6) - 0.6}] [expr {$y + 0.22}]
riser [expr {$x0 - 0.55}] $y 3 VSS

# SECOND-STAGE CAPACITORS
# Both plates leave downward on m4 and drop to m3 below the capacitor.
set capbottom [expr {$rowtops(3) + 2.4 + $pitch*([llength [lindex $channels 13]] + [llength [lindex $channels 14]]) + 6}]
set x 0
foreach {name topnet} {xcyu YU xcyd YD} {
    place $name $capcell $x $capbottom
    rect metal4 [expr {$x + 3.2}] [expr {$capbottom - 2.9}] [expr {$x + 4.2}] [expr {$capbottom + 1}]
    via via3 [expr {$x + 3.7}] [expr {$capbottom - 2.4}]
    lappend risers [list [expr {$x + 3.7}] [expr {$capbottom - 2.4}] 4 $topnet]
    rect metal4 [expr {$x + 8.36}] [expr {$capbottom - 2.9}] [expr {$x + 8.84}] [expr {$capbottom + 0.5}]
    via via3 [expr {$x + 8.6}] [expr {$capbottom - 2.4}]
    lappend risers [list [expr {$x + 8.6}] [expr {$capbottom - 2.4}] 4 VSS]
    set x [expr {$x + 12}]
}
set rowbottom(4) [expr {$capbottom - 6}]

# TRACKS
# Lower nets sit 1.2 um over the row below, upper nets 1.2 um under the row above.
foreach {channel lower upper} $channels {
    set j 0
    foreach net $lower {
        set track($channel,lower,$net) [expr {$rowtops([expr {$channel - 1}]) + 1.2 + $pitch*$j}]
        incr j
    }
    set j 0
    foreach net $upper {
        set track($channel,upper,$net) [expr {$rowbottom($channel) - 1.2 - $pitch*$j}]
        incr j
    }
}

# TRUNKS
set nets {VSS VDDA VDD EN ENB ICMP VOP VON UP DN NB CU CD SP SN TP TN XU1 XU2 XD1 XD2 YU YD}
set k 0
foreach net $nets {
    set trunk($net) [expr {-4 - 0.9*$k}]
    incr k
}

foreach item $risers {
    lassign $item x y channel net
    set group [expr {$y < $rowbottom($channel) ? "lower" : "upper"}]
    if {![info exists track($channel,$group,$net)]} {
        error "no $group track for $net in channel $channel"
    }
    set yt $track($channel,$group,$net)
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
    via via2 $x $yt
    set key $channel,$group,$net
    if {![info exists reach($key)]} {
        set reach($key) $trunk($net)
        set first($key) $trunk($net)
    }
    set reach($key) [expr {max($reach($key), $x)}]
    set first($key) [expr {min($first($key), $x)}]
}
foreach key [array names reach] {
    lassign [split $key ,] channel group net
    set yt $track($key)
    set xt $trunk($net)
    rect metal2 [expr {$first($key) - 0.2}] [expr {$yt - 0.15}] [expr {$reach($key) + 0.2}] [expr {$yt + 0.15}]
    via via2 $xt $yt
    lappend span($net) $yt
}
foreach net $nets {
    set x $trunk($net)
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [tcl::mathfunc::max {*}$span($net)]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 1}] [expr {$x + 0.2}] [expr {$high + 1}]
}

# PORTS
set order {VOP VON ICMP EN ENB UP DN VDDA VDD VSS}
set index 1
foreach net $order {
    set x $trunk($net)
    set high [tcl::mathfunc::max {*}$span($net)]
    box [expr {$x - 0.2}] [expr {$high + 0.4}] [expr {$x + 0.2}] [expr {$high + 1}]
    label $net c metal3
    port make $index
    incr index
}

select top cell
drc check
drc catchup
drc count total
save comparator
gds write comparator
quit -noprompt
