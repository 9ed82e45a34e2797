# Start from an empty cell, since the kit's devices are not saved as cells of their own.
file delete -force hold.mag
units microns
snap internal
load hold

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via1 {x y} {
    box values [expr {$x - 0.135}] [expr {$y - 0.135}] [expr {$x + 0.135}] [expr {$y + 0.135}]
    units internal
    sky130::via1_draw
    units microns
}

proc via2 {x y} {
    box values [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    units internal
    sky130::via2_draw
    units microns
}

proc via3 {x y} {
    box values [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    units internal
    sky130::via3_draw
    units microns
}

# via1 and via2 stacked, from metal1 to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Place a kit device with its bounding box centred on (x, y).
proc device {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move $dx $dy
    select clear
}

proc label_on {name layer x1 y1 x2 y2 {port 1}} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    if {$port} {
        port make
    }
}

# Substrate tap strip with metal1 on top, centred on y.
proc tap {x1 x2 y} {
    rect mvpsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect mvpsc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

# COPIER UNIT ROWS
# Unit W 0.7 L 10 with its gate contact on top only. Relative to a unit's centre the source
# column is at -5.145, the drain column at +5.145, the gate strip spans y 0.355 to 0.585 and
# the channel y -0.505 to 0.195. Below each row lie a metal2 drain rail (y -1.95 to -1.45) and
# a tap strip (y -2.9), and over the gate strips a metal2 line (y 0.3 to 0.75).
set pitch 11.2
set x0 10.0
proc ux {p} { return [expr {$::x0 + $p * $::pitch}] }

proc unit {name p y} {
    device $name sky130_fd_pr__nfet_g5v0d10v5 [ux $p] $y w 0.7 l 10 nf 1 guard 0 botc 0
}

# source column down to the tap strip
proc to_tap {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 2.8}] [expr {$x + 0.115}] [expr {$y - 0.45}]
}

# column down to the drain rail, with its via
proc to_rail {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 1.9}] [expr {$x + 0.115}] [expr {$y - 0.45}]
    via1 $x [expr {$y - 1.7}]
}

# gate strips of units p1 to p2 joined in metal1, with a metal2 line and vias over them
proc gate_bar {p1 p2 y} {
    set xa [expr {[ux $p1] - 4.98}]
    set xb [expr {[ux $p2] + 4.98}]
    rect metal1 $xa [expr {$y + 0.355}] $xb [expr {$y + 0.585}]
    rect metal2 $xa [expr {$y + 0.3}] $xb [expr {$y + 0.75}]
    for {set p $p1} {$p <= $p2} {incr p} {
        foreach dx {-2.5 2.5} {
            set x [expr {[ux $p] + $dx}]
            rect metal1 [expr {$x - 0.2}] [expr {$y + 0.3}] [expr {$x + 0.2}] [expr {$y + 0.7}]
            via1 $x [expr {$y + 0.5}]
        }
    }
}

proc drain_rail {p1 p2 y} {
    rect metal2 [expr {[ux $p1] + 4.9}] [expr {$y - 1.95}] [expr {[ux $p2] + 5.4}] [expr {$y - 1.45}]
}

# dummy unit, every terminal on the tap
proc dummy {name p y} {
    unit $name $p $y
    set x [ux $p]
    to_tap [expr {$x - 5.145}] $y
    to_tap [expr {$x + 5.145}] $y
    rect metal1 [expr {$x - 5.26}] [expr {$y + 0.135}] [expr {$x - 4.9}] [expr {$y + 0.585}]
}

# unit with its source on the tap and its drain on the rail
proc grounded {name p y} {
    unit $name $p $y
    to_tap [expr {[ux $p] - 5.145}] $y
    to_rail [expr {[ux $p] + 5.145}] $y
}

set row_left 2.0
set row_right [expr {[ux 18] + 6.0}]
set rows {20.0 25.0 30.0 35.0 40.0}
foreach y $rows {
    tap $row_left $row_right [expr {$y - 2.9}]
}

# BALANCE ARRAY AND DIODE
# Three rows of 17 units between dummies. The diode is the middle unit of the middle row,
# so the centroids of diode and array coincide.
set k 0
foreach y [lrange $rows 0 2] {
    dummy dum_l$y 0 $y
    dummy dum_r$y 18 $y
    for {set p 1} {$p <= 17} {incr p} {
        if {$y == 25.0 && $p == 9} {
            continue
        }
        incr k
        grounded bal$k $p $y
    }
    drain_rail 0 17 $y
}
gate_bar 1 17 20.0
gate_bar 1 8 25.0
gate_bar 10 17 25.0
gate_bar 1 17 30.0

unit dio 9 25.0
to_tap [expr {[ux 9] - 5.145}] 25.0
set xdd [expr {[ux 9] + 5.145}]
rect metal1 [expr {$xdd - 0.115}] 22.55 [expr {$xdd + 0.115}] 24.55
stack $xdd 22.7
set xiabs [ux 9]
rect metal1 [expr {$xiabs - 4.98}] 25.355 [expr {$xiabs + 4.98}] 25.585
rect metal1 [expr {$xiabs - 0.2}] 25.3 [expr {$xiabs + 0.2}] 25.7
stack $xiabs 25.5

# REPLICA AND STEP COMPENSATION
# The fourth row holds the seven replica units (gate IPRE, drain rd) and nine compensation
# units, the top row eleven more compensation units (gate hold, source and drain cx). Each
# group lies between dummies.
proc comp {name p y} {
    unit $name $p $y
    to_rail [expr {[ux $p] - 5.145}] $y
    to_rail [expr {[ux $p] + 5.145}] $y
}

set y4 35.0
dummy rdum0 0 $y4
dummy rdum8 8 $y4
dummy rdum18 18 $y4
for {set p 1} {$p <= 7} {incr p} {
    grounded rep$p $p $y4
}
drain_rail 0 7 $y4
gate_bar 1 7 $y4
for {set p 9} {$p <= 17} {incr p} {
    comp comp$p $p $y4
}
rect metal2 [expr {[ux 9] - 5.4}] [expr {$y4 - 1.95}] [expr {[ux 17] + 5.4}] [expr {$y4 - 1.45}]
gate_bar 9 17 $y4

set y6 40.0
dummy cdum0 0 $y6
dummy cdum12 12 $y6
for {set p 1} {$p <= 11} {incr p} {
    comp ctop$p $p $y6
}
rect metal2 [expr {[ux 1] - 5.4}] [expr {$y6 - 1.95}] [expr {[ux 11] + 5.4}] [expr {$y6 - 1.45}]
gate_bar 1 11 $y6

# VERTICAL TRUNKS IN METAL3
proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

set x_hold_l [expr {[ux 1] - 2.5}]
set x_hold_r [expr {[ux 17] + 2.5}]
set x_ipre [expr {[ux 2] + 2.5}]
set x_rd [expr {[ux 3] + 2.5}]
set x_bd1 [expr {[ux 12] + 1.0}]
set x_bd2 [expr {[ux 14] + 1.0}]
set x_cx [expr {[ux 9] + 6.435}]
set x_px 196.0
set x_iabs [ux 9]
set x_dd [expr {[ux 9] + 5.145}]

# CASCODES
# One row under the array with a common VCASN gate line. Even columns are sources on a metal2
# line at y 8.0, odd columns drains on a line at y 7.2.
set y0 11.0
set x_rcas 40.5
set x_dcas 113.4
set x_cas 160.0
device rcas sky130_fd_pr__nfet_g5v0d10v5 $x_rcas $y0 w 4 l 1 nf 7 guard 0 botc 0
device dcas sky130_fd_pr__nfet_g5v0d10v5 $x_dcas $y0 w 4 l 1 nf 1 guard 0 botc 0
device cas sky130_fd_pr__nfet_g5v0d10v5 $x_cas $y0 w 4 l 1 nf 50 guard 0 botc 0

proc cascode_columns {xc nf} {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf / 2.0) * 1.29}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] 7.87 [expr {$x + 0.115}] 9.2
            via1 $x 8.0
        } else {
            rect metal1 [expr {$x - 0.115}] 7.07 [expr {$x + 0.115}] 9.2
            via1 $x 7.2
        }
    }
}
cascode_columns $x_rcas 7
cascode_columns $x_dcas 1
cascode_columns $x_cas 50
rect metal1 [expr {$x_rcas - 3.5 * 1.29 + 0.15}] 13.005 [expr {$x_cas + 25 * 1.29 - 0.15}] 13.235
label_on VCASN metal1 [expr {$x_rcas - 4.0}] 13.005 [expr {$x_rcas - 3.0}] 13.235

# source line segments: rd, dd, bd
rect metal2 [expr {$x_rcas - 3.5 * 1.29 - 0.2}] 7.8 [expr {$x_rd + 0.2}] 8.2
rect metal2 [expr {$x_dcas - 0.645 - 0.2}] 7.8 [expr {$x_dd + 0.2}] 8.2
rect metal2 [expr {$x_cas - 25 * 1.29 - 0.2}] 7.8 [expr {$x_cas + 25 * 1.29 + 0.2}] 8.2
# drain line segments: IPRE, IABS, cd (cd runs on to the inj switches)
rect metal2 [expr {$x_ipre - 0.2}] 7.0 [expr {$x_rcas + 3.5 * 1.29 + 0.2}] 7.4
rect metal2 [expr {$x_iabs - 0.2}] 7.0 [expr {$x_dcas + 0.645 + 0.2}] 7.4
rect metal2 [expr {$x_cas - 24 * 1.29 - 0.2}] 7.0 [expr {212.0 + 0.2}] 7.4

tap 2.0 196.0 5.6

# INJ SWITCH
# Source columns on SNK (y 8.0), the middle column on cd (y 7.2). The PMOS well ring is VDDA.
set x_injn 200.0
set x_injp 212.0
device injn sky130_fd_pr__nfet_g5v0d10v5 $x_injn $y0 w 5 l 0.5 nf 2 guard 0 botc 0
device injp sky130_fd_pr__pfet_g5v0d10v5 $x_injp $y0 w 5 l 0.5 nf 2 guard 1 botc 0
foreach xc [list $x_injn $x_injp] {
    foreach k {0 2} {
        set x [expr {$xc + ($k - 1) * 0.79}]
        rect metal1 [expr {$x - 0.115}] 7.87 [expr {$x + 0.115}] 8.7
        via1 $x 8.0
    }
    rect metal1 [expr {$xc - 0.115}] 7.07 [expr {$xc + 0.115}] 8.7
    via1 $xc 7.2
}
rect metal2 [expr {$x_injn - 0.99}] 7.8 [expr {$x_injp + 0.99}] 8.2
label_on SNK metal2 [expr {$x_injn + 4.0}] 7.8 [expr {$x_injn + 5.0}] 8.2
rect metal1 [expr {$x_injn - 0.625}] 13.505 [expr {$x_injn + 0.625}] 13.735
label_on INJ metal1 [expr {$x_injn - 0.6}] 13.505 [expr {$x_injn + 0.6}] 13.735
rect metal1 [expr {$x_injp - 0.625}] 13.525 [expr {$x_injp + 0.625}] 13.755
label_on INJB metal1 [expr {$x_injp - 0.6}] 13.525 [expr {$x_injp + 0.6}] 13.755
box values [expr {$x_injp - 0.9}] 14.25 [expr {$x_injp + 0.9}] 14.42
paint mcon
rect metal1 [expr {$x_injp - 0.96}] 14.19 [expr {$x_injp + 0.96}] 14.48
label_on VDDA metal1 [expr {$x_injp - 0.9}] 14.19 [expr {$x_injp + 0.9}] 14.48

# CX PULL-DOWN
# Gate on INJ, source down to the tap strip, drain to the cx trunk below the device.
device px sky130_fd_pr__nfet_g5v0d10v5 $x_px $y0 w 0.42 l 1 nf 1 guard 0 botc 0
rect metal1 [expr {$x_px - 0.76}] 5.6 [expr {$x_px - 0.53}] 10.7
rect metal1 [expr {$x_px + 0.53}] 9.4 [expr {$x_px + 0.76}] 10.7
stack [expr {$x_px + 0.645}] 9.6
rect metal1 [expr {$x_px - 0.1}] 11.3 [expr {$x_px + 0.1}] 13.735
rect metal1 [expr {$x_px - 0.1}] 13.505 [expr {$x_injn - 0.5}] 13.735

# TRUNKS
# hold, from the array rows up to the hold line over the switches
trunk $x_hold_l 20.3 45.0
trunk $x_hold_r 20.3 45.0
foreach y {20.0 25.0 30.0} {
    via2 $x_hold_l [expr {$y + 0.5}]
    via2 $x_hold_r [expr {$y + 0.5}]
}
via2 $x_hold_r 35.5
via2 $x_hold_l 40.5
via2 $x_hold_l 44.8
via2 $x_hold_r 44.8
# bd, from the three array rows down to the cascode
foreach x [list $x_bd1 $x_bd2] {
    trunk $x 7.8 28.5
    via2 $x 8.0
    foreach y {20.0 25.0 30.0} {
        via2 $x [expr {$y - 1.7}]
    }
}
# dd and IABS from the diode, IPRE and rd from the replica
trunk $x_dd 7.8 44.2
via2 $x_dd 8.0
trunk $x_iabs 7.0 44.2
via2 $x_iabs 7.2
label_on IABS metal3 [expr {$x_iabs - 0.2}] 36.0 [expr {$x_iabs + 0.2}] 37.0
trunk $x_ipre 7.0 44.2
via2 $x_ipre 7.2
via2 $x_ipre 35.5
label_on IPRE metal3 [expr {$x_ipre - 0.2}] 36.0 [expr {$x_ipre + 0.2}] 37.0
trunk $x_rd 7.8 33.5
via2 $x_rd 8.0
via2 $x_rd 33.3
# cx, from both compensation rails up to its sample switch and down to its pull-down
trunk $x_cx 33.1 44.2
via2 $x_cx 33.3
via2 $x_cx 38.3
set x_cxd [expr {$x_px + 0.645}]
trunk $x_cxd 9.4 33.5
via2 $x_cxd 33.3

# SWITCHES
# Gates on top, columns down to the hold line (metal2, y 44.6 to 45.0) or to a trunk at y 44.0.
# The cx sample switch sits on the dd and cx trunks and shares the gate line of smp.
set y5 46.0
set x_pre [expr {$x_ipre + 1.145}]
set x_smp [expr {$x_iabs + 0.645}]
set x_sx [expr {$x_dd + 0.645}]
set x_dum 125.0
device pre sky130_fd_pr__nfet_g5v0d10v5 $x_pre $y5 w 0.42 l 2 nf 1 guard 0 botc 0
device smp sky130_fd_pr__nfet_g5v0d10v5 $x_smp $y5 w 0.42 l 1 nf 1 guard 0 botc 0
device sx sky130_fd_pr__nfet_g5v0d10v5 $x_sx $y5 w 0.42 l 1 nf 1 guard 0 botc 0
device dum sky130_fd_pr__nfet_g5v0d10v5 $x_dum $y5 w 0.42 l 0.5 nf 1 guard 0 botc 0
rect metal2 [expr {$x_hold_l - 0.2}] 44.6 [expr {$x_hold_r + 0.2}] 45.0
label_on hold metal2 60.0 44.6 61.0 45.0 0

proc switch_column {x net} {
    if {$net eq "hold"} {
        rect metal1 [expr {$x - 0.115}] 44.67 [expr {$x + 0.115}] 45.7
        via1 $x 44.8
    } else {
        rect metal1 [expr {$x - 0.115}] 43.87 [expr {$x + 0.115}] 45.7
        via1 $x 44.0
        via2 $x 44.0
    }
}
switch_column [expr {$x_pre - 1.145}] IPRE
switch_column [expr {$x_pre + 1.145}] hold
switch_column [expr {$x_smp - 0.645}] IABS
switch_column [expr {$x_smp + 0.645}] hold
switch_column [expr {$x_sx - 0.645}] dd
switch_column [expr {$x_sx + 0.645}] cx
switch_column [expr {$x_dum - 0.395}] hold
switch_column [expr {$x_dum + 0.395}] hold
rect metal1 $x_smp 46.215 $x_sx 46.445
label_on RST metal1 [expr {$x_pre - 0.9}] 46.215 [expr {$x_pre + 0.9}] 46.445
label_on SMP metal1 [expr {$x_smp - 0.4}] 46.215 [expr {$x_smp + 0.4}] 46.445
label_on SMPB metal1 [expr {$x_dum - 0.15}] 46.215 [expr {$x_dum + 0.15}] 46.445
tap 2.0 185.0 48.2

# HOLD CAPACITOR
# Four 1 pF units, the left two mirrored so that every bottom-plate contact strip lies on an
# outer edge and the top plates join in metal4 across the middle. The bottom plates join in
# metal3 and reach the guard ring at its left side.
proc mim {name x y flip} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w 22.2 l 22.2
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}
set cx1 60.0
set cx2 85.5
set cy1 65.0
set cy2 89.0
mim cap1 $cx1 $cy1 1
mim cap2 $cx2 $cy1 0
mim cap3 $cx1 $cy2 1
mim cap4 $cx2 $cy2 0
foreach cy [list $cy1 $cy2] {
    rect metal4 71.0 [expr {$cy - 2.0}] 74.5 [expr {$cy + 2.0}]
    rect metal3 72.0 [expr {$cy - 11.3}] 73.5 [expr {$cy + 11.3}]
}
foreach cx [list 60.0 86.0] {
    rect metal4 [expr {$cx - 1.0}] 75.0 [expr {$cx + 1.0}] 79.0
}
rect metal3 47.97 76.3 97.53 77.7

proc tap_v {x y1 y2} {
    rect mvpsd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect mvpsc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$x - 0.165}] [expr {$y1 + 0.12}] [expr {$x + 0.165}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.145}] [expr {$y1 + 0.14}] [expr {$x + 0.145}] [expr {$y2 - 0.14}]
}

proc ring {x1 y1 x2 y2} {
    tap $x1 $x2 [expr {$y1 + 0.3}]
    tap $x1 $x2 [expr {$y2 - 0.3}]
    tap_v [expr {$x1 + 0.3}] $y1 $y2
    tap_v [expr {$x2 - 0.3}] $y1 $y2
}
ring 44.0 50.5 100.0 103.5
rect metal1 45.0 48.05 46.0 50.95
rect metal3 44.0 60.0 48.0 63.0
stack 44.3 61.5

# top plates to the hold line
rect metal4 59.0 50.0 61.0 54.5
via3 60.0 50.6
via2 60.0 50.6
rect metal3 59.7 50.3 60.3 50.9
rect metal2 59.8 44.6 60.2 50.8

# SUBSTRATE
rect metal1 2.0 5.4 3.0 48.4
label_on VSS metal1 2.0 10.0 3.0 11.0

save hold
gds write hold
quit -noprompt
