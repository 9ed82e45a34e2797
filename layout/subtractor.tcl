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
        {xnoff  1 0.5 1  NI     ENB  VSS   S}
        {xnen   2 0.5 1  IBIAS  EN   NI    VSS}
        {xnref  4 16  1  NI     NI   VSS   S}
        {xnicmp 4 16  1  ICMP   NI   VSS   S}
        {xnpb   4 16  1  PB     NI   VSS   S}
        {xnvb   1 8   1  VB     VB   VSS   S}
        {xnvc   4 4   1  VC     VC   VSS   S}
        {xnqa   4 4   1  PR     NA   VSS   S}
        {xnqb   4 4   1  PR     NB   VSS   S}
        {xnma   4 4   4  XA     NA   VSS   S}
        {xnmb   4 4   4  XB     NB   VSS   S}
    }
    B n 2.4 {
        {xdn1   4 4   2  VSS    VSS  VSS   S}
        {xnla1  4 4   2  NA     NA   VSS   S}
        {xnlb1  4 4   2  NB     NB   VSS   S}
        {xnlb2  4 4   2  NB     NB   VSS   S}
        {xnla2  4 4   2  NA     NA   VSS   S}
        {xdn2   4 4   2  VSS    VSS  VSS   S}
        {xna0   2 0.5 1  BA     CMPB ELCOM VSS}
        {xna1   2 0.5 1  BA     CMP  EL    VSS}
        {xnb0   2 0.5 1  BB     VDDA ELCOM VSS}
    }
    C p 3.0 {
        {xppoff 1 0.5 1  PB     EN   VDDA  S}
        {xppb   4 4   1  PB     PB   VDDA  S}
        {xpvb   4 4   2  VB     PB   VDDA  S}
        {xpvc   4 4   1  VC     PB   VDDA  S}
        {xptail 4 4   16 T      PB   VDDA  S}
        {xppx   1 0.5 1  PR     EN   VDDA  S}
        {xppr   4 4   2  PR     PR   VDDA  S}
        {xpipre 4 4   2  IPRE   PB   VDDA  S}
    }
    D p 3.0 {
        {xpxa   1 0.5 1  XA     EN   VDDA  S}
        {xpia   4.1 4 4  XA     PR   VDDA  S}
        {xpda   4 4   4  XA     XA   VDDA  S}
        {xpoa   4 4   4  IABS   XA   VDDA  S}
        {xpob   4 4   4  IABS   XB   VDDA  S}
        {xpdb   4 4   4  XB     XB   VDDA  S}
        {xpib   4.1 4 4  XB     PR   VDDA  S}
        {xpxb   1 0.5 1  XB     EN   VDDA  S}
        {xpa0   4 0.5 1  BA     CMP  ELCOM VDDA}
        {xpa1   4 0.5 1  BA     CMPB EL    VDDA}
        {xpb0   4 0.5 1  BB     VSS  ELCOM VDDA}
    }
    E p 3.0 {
        {xrda   R2 18.94 T SA}
        {xdp1   20 2.5 4 T      T    T     S}
        {xqa1   20 2.5 4 DA     GA   SA    T}
        {xqb1   20 2.5 4 DB     GB   SB    T}
        {xqb2   20 2.5 4 DB     GB   SB    T}
        {xqa2   20 2.5 4 DA     GA   SA    T}
        {xdp2   20 2.5 4 T      T    T     S}
        {xrdb   R2 18.94 T SB}
    }
    F p 3.0 {
        {xpca   20 1   2 VON    VC   DA    S}
        {xdp3   20 2.5 4 T      T    T     S}
        {xqb3   20 2.5 4 DB     GB   SB    T}
        {xqa3   20 2.5 4 DA     GA   SA    T}
        {xqa4   20 2.5 4 DA     GA   SA    T}
        {xqb4   20 2.5 4 DB     GB   SB    T}
        {xdp4   20 2.5 4 T      T    T     S}
        {xpcb   20 1   2 VOP    VC   DB    S}
        {xnra   1 0.5 1  GA     RST  VB    VSS n}
        {xpra   1 0.5 1  GA     RSTB VB    VDDA p}
        {xprb   1 0.5 1  GB     RSTB VB    VDDA p}
        {xnrb   1 0.5 1  GB     RST  VB    VSS n}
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
set rlcell [makecell res_high_po_1p41 l 40.59]
set capcell [makecell cap_mim_m3_1 w 28.1 l 28.1]

load subtractor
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
    0 {}                          {VSS ENB EN NI VB VC NA NB}
    1 {NI IBIAS ICMP PB VB VC PR XA XB} {VSS NA NB CMPB CMP VDDA ELCOM EL}
    2 {VSS NA NB BA BB}           {VDDA EN PB PR}
    3 {PB VB VC T PR IPRE}        {VDDA EN PR XA XB CMP CMPB VSS ELCOM EL}
    4 {XA IABS XB BA BB}          {GA - SA SB - GB T VSS VON NA VOP NB}
    5 {DA DB T}                   {GA - DA DB VC SA SB - GB T RST RSTB VB VSS VDDA}
    6 {VON VOP DA - GA - T - GB - DB} {GA - BA VSS BB - GB}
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

# LOAD RESISTORS
# Eight straight segments a side, right of the pair, joined alternately at the top
# and the bottom so that both ends of each chain come out at the bottom.
set width [expr {1.41 + 1.13}]
set height [expr {40.59 + 5.29}]
set y $rowbottom(4)
set x [expr {max($rowright(E), $rowright(F)) + 2}]
foreach {side top bottom} {a VON NA b VOP NB} {
    set start $x
    for {set k 1} {$k <= 8} {incr k} {
        place xrl$side$k $rlcell $x $y
        set middle [expr {$x + $width/2}]
        via viali $middle $y
        if {$k < 8} {
            set joint [expr {$k % 2 ? $y + 40.59 + 3.6425 : $y + 1.6475}]
            rect metal1 [expr {$middle}] [expr {$joint - 0.5}] [expr {$middle + $width + 0.6}] [expr {$joint + 0.5}]
        }
        set x [expr {$x + $width + 0.6}]
    }
    riser [expr {$start + $width/2}] [expr {$y + 1.6475}] 4 $top
    riser [expr {$x - 0.6 - $width/2}] [expr {$y + 1.6475}] 4 $bottom
    rect metal1 [expr {$start - 0.77}] [expr {$y - 0.22}] [expr {$x - 0.6}] [expr {$y + 0.22}]
    riser [expr {$start - 0.55}] $y 4 VSS
    set x [expr {$x + 2.4}]
}

# CDS CAPACITORS
# A dummy unit at each end gives the four units the same neighbours. Both plates
# leave downward on m4 and drop to m3 below the array, inside a substrate ring.
set capbottom [expr {$rowtops(5) + 2.4 + $pitch*([llength [lindex $channels 19]] + [llength [lindex $channels 20]]) + 6}]
set x 0
foreach {name topnet bottomnet} {xcd1 VSS VSS xca1 GA BA xcb1 GB BB xcb2 GB BB xca2 GA BA xcd2 VSS VSS} {
    place $name $capcell $x $capbottom
    rect metal4 [expr {$x + 13.5}] [expr {$capbottom - 2.9}] [expr {$x + 14.5}] [expr {$capbottom + 1}]
    via via3 [expr {$x + 14}] [expr {$capbottom - 2.4}]
    lappend risers [list [expr {$x + 14}] [expr {$capbottom - 2.4}] 6 $topnet]
    rect metal4 [expr {$x + 29.46}] [expr {$capbottom - 2.9}] [expr {$x + 29.94}] [expr {$capbottom + 0.5}]
    via via3 [expr {$x + 29.7}] [expr {$capbottom - 2.4}]
    lappend risers [list [expr {$x + 29.7}] [expr {$capbottom - 2.4}] 6 $bottomnet]
    set x [expr {$x + 32.5}]
}
set ringx1 -2
set ringy1 [expr {$capbottom - 4}]
set ringx2 [expr {$x - 32.5 + 29.96 + 2}]
set ringy2 [expr {$capbottom + 28.5 + 2}]
foreach {x1 y1 x2 y2} [list $ringx1 $ringy1 $ringx2 [expr {$ringy1 + 0.6}] \
        $ringx1 [expr {$ringy2 - 0.6}] $ringx2 $ringy2 \
        $ringx1 $ringy1 [expr {$ringx1 + 0.6}] $ringy2 \
        [expr {$ringx2 - 0.6}] $ringy1 $ringx2 $ringy2] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 1}] [expr {$y1 + 0.13}] [expr {$x2 - 1}] [expr {$y2 - 0.13}]
    } else {
        rect psubdiffcont [expr {$x1 + 0.13}] [expr {$y1 + 1}] [expr {$x2 - 0.13}] [expr {$y2 - 1}]
    }
}
via viali [expr {$ringx1 + 3}] [expr {$ringy1 + 0.3}]
riser [expr {$ringx1 + 3}] [expr {$ringy1 + 0.3}] 6 VSS
set rowbottom(6) [expr {$capbottom - 6}]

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
set nets {VSS VDDA EN ENB RST RSTB CMP CMPB EL ELCOM IBIAS ICMP IPRE IABS VOP VON
          NI PB VB VC PR NA NB XA XB BA BB GA GB T SA SB DA DB}
set k 0
foreach net $nets {
    set trunk($net) [expr {-4 - 0.9*$k}]
    incr k
}

# The floating gates are joined in the gaps between pair units instead, close to the
# pair, so that their tracks stay short and no trunk loads them.
proc gap {left right} {
    global geometry
    lassign $geometry($left) - x1 - w1
    lassign $geometry($right) - x2
    return [expr {($x1 + $w1 + $x2)/2}]
}
set trunk(GA) [expr {([gap xqa1 xqb1] + [gap xqb3 xqa3])/2}]
set trunk(GB) [expr {([gap xqb1 xqb2] + [gap xqa3 xqa4])/2}]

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
set order {EL ELCOM RST RSTB CMP CMPB EN ENB IBIAS VOP VON IABS ICMP IPRE VDDA VSS}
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
save subtractor
gds write subtractor
quit -noprompt
