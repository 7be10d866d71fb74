# ------------------------------------------------------------------
# fujclamp_switch_unit.tcl   one 115 um slice of the discharge switch
# ------------------------------------------------------------------
load fujclamp_switch_unit -silent
units microns
snap internal

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------
# device
# ------------------------------------------------------------------
# 20 fingers of 5.75 um at L 0.7 um. The generator puts its via stack
# on the outer columns, which carry the source here, so that the drain
# has ten columns, not eleven, and less junction.
set finger_width 5.75
set length       0.7

set p [sg13g2::sg13_hv_nmos_defaults]
dict set p w          $finger_width
dict set p l          $length
dict set p nf         20
dict set p guard      0
dict set p topc       1
dict set p botc       0
dict set p conn_gates 1
dict set p viasrc     0
dict set p viadrn     100
dict set p viagate    0
box values 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos xn {*}$p

# Put the active area's lower left corner at the origin. The poly ends
# reach 0.18 um below it.
select cell xn
move to 0 -0.18
select clear

set pitch    [expr {$length + 0.38}]
set column   0.26
set active_w [expr {20 * $pitch + 0.3}]
set active_h $finger_width

# cell edges, 3.2 um beyond the active area
set left  -3.2
set right [expr {$active_w + 3.2}]

# Everything above the device is placed from the active area's top edge,
# which moves with the finger width. The sums are rounded to the nm so
# that Magic gets exact grid values.
proc above {offset} {
    return [format %.3f [expr {$::active_h + $offset}]]
}

# ------------------------------------------------------------------
# drain strap, below the device
# ------------------------------------------------------------------
# The ten inner columns run down in Metal1 to a bus, which Metal2 takes
# to both cell edges.
for {set k 1} {$k < 20} {incr k 2} {
    set x [expr {0.02 + $k * $pitch}]
    box values $x -1.0 [expr {$x + $column}] 0.07
    paint metal1
}
box values 0 -2.8 $active_w -1.0
paint metal1
box values 0.1 -2.7 [expr {$active_w - 0.1}] -1.1
paint via1
box values $left -2.8 $right -1.0
paint metal2

# ------------------------------------------------------------------
# gate strap, above the device
# ------------------------------------------------------------------
# The generator joins the gates in Metal1 above the fingers. That strap
# runs left to a via stack, and Metal3 takes the gate to both edges
# over the source columns.
box values -1.6 [above 0.14] 0.15 [above 0.30]
paint metal1
box values -1.8 [above -0.1] -0.9 [above 0.6]
paint metal1
box values -1.75 [above -0.05] -0.95 [above 0.55]
paint via1
paint via2
box values $left [above -0.1] $right [above 0.6]
paint metal3

# ------------------------------------------------------------------
# source strap, above the gate strap
# ------------------------------------------------------------------
for {set k 0} {$k <= 20} {incr k 2} {
    set x [expr {0.05 + $k * $pitch}]
    box values $x [above -0.03] [expr {$x + 0.2}] [above 1.6]
    paint metal2
}
box values $left [above 1.6] $right [above 3.4]
paint metal2

# ------------------------------------------------------------------
# substrate ring
# ------------------------------------------------------------------
# A closed, contacted p+ ring keeps every N+ of the unit within a few
# um of a tie, far inside the 20 um of LU.b.
set x0 $left
set y0 -4.4
set x1 $right
set y1 [above 5.2]
ring $x0 $y0 $x1 $y1 0.8

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
pin D   metal2 -2.0 -2.8 -1.0 -1.0 1
pin G   metal3 -2.0 [above -0.1] -1.0 [above 0.6] 2
pin S   metal2 -2.0 [above 1.6] -1.0 [above 3.4] 3
pin SUB metal1 10 [expr {$y0 + 0.1}] 11 [expr {$y0 + 0.7}] 4

gds write $::env(GDS)
quit -noprompt
