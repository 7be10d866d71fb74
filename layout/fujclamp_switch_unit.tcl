# ------------------------------------------------------------------
# fujclamp_switch_unit.tcl   one 100 um slice of the discharge switch
# ------------------------------------------------------------------
load fujclamp_switch_unit -silent
units microns
snap internal

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------
# device
# ------------------------------------------------------------------
# 20 fingers of 5 um at the kit's rail-clamp length. The generator puts
# its via stack on the outer columns, which carry the source here, so
# that the drain has ten columns, not eleven, and less junction.
set p [sg13g2::sg13_hv_nmos_defaults]
dict set p w          5
dict set p l          0.6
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

set pitch  0.98
set column 0.26
set active_w 19.9
set active_h 5.0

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
box values -3.2 -2.8 23.1 -1.0
paint metal2

# ------------------------------------------------------------------
# gate strap, above the device
# ------------------------------------------------------------------
# The generator joins the gates in Metal1 above the fingers. That strap
# runs left to a via stack, and Metal3 takes the gate to both edges
# over the source columns.
box values -1.6 5.14 0.15 5.30
paint metal1
box values -1.8 4.9 -0.9 5.6
paint metal1
box values -1.75 4.95 -0.95 5.55
paint via1
paint via2
box values -3.2 4.9 23.1 5.6
paint metal3

# ------------------------------------------------------------------
# source strap, above the gate strap
# ------------------------------------------------------------------
for {set k 0} {$k <= 20} {incr k 2} {
    set x [expr {0.05 + $k * $pitch}]
    box values $x 4.97 [expr {$x + 0.2}] 6.6
    paint metal2
}
box values -3.2 6.6 23.1 8.4
paint metal2

# ------------------------------------------------------------------
# substrate ring
# ------------------------------------------------------------------
# A closed, contacted p+ ring keeps every N+ of the unit within a few
# um of a tie, far inside the 20 um of LU.b.
set x0 -3.2
set y0 -4.4
set x1 23.1
set y1 10.2
ring $x0 $y0 $x1 $y1 0.8

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
pin D   metal2 -2.0 -2.8 -1.0 -1.0 1
pin G   metal3 -2.0 4.9 -1.0 5.6 2
pin S   metal2 -2.0 6.6 -1.0 8.4 3
pin SUB metal1 10 [expr {$y0 + 0.1}] 11 [expr {$y0 + 0.7}] 4

gds write $::env(GDS)
quit -noprompt
