# ------------------------------------------------------------------
# fujclamp_reverse_unit.tcl   three kit ESD diodes for a negative rail
# ------------------------------------------------------------------
load fujclamp_reverse_unit -silent
units microns
snap internal

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------
# kit diode
# ------------------------------------------------------------------
# The kit's fixed cell is read from its GDS library and kept as it is,
# with its ESD recognition layer (99/30), which the kit's LVS deck needs
# to find the diode. The copy that the kit's Magic script paints leaves
# that layer out. The generator then arrays the cell already loaded.
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
load fujclamp_reverse_unit

set devices 3
set pitch   13.3     ;# kit's array step
set well_w  9.72     ;# guard n-well of one device

set p [sg13g2::diodevss_2kv_defaults]
dict set p nx $devices
box values 0 0 0 0
magic::gencell sg13g2::diodevss_2kv xd {*}$p

# The generator puts the array's box, which starts at the PAD Metal2
# 2.08 um left of the first n-well, at the origin. Move the first
# n-well's corner there instead.
select cell xd
move to -2.08 0
select clear

proc well_x {k} { return [expr {$k * $::pitch}] }

# ------------------------------------------------------------------
# Metal2 spines to Metal3
# ------------------------------------------------------------------
# Each device brings PAD (cathode) up in a Metal2 spine left of its
# n-well and VSS (anode) in one at its right edge. Metal3 strips over
# the spines run up to the K bus and down to the anode bus. The kit's
# spines of neighbouring devices are 0.24 um apart, so the strips are
# drawn 0.2 um inside them.
set pad_spine {-2.08 1.52 7.745 29.305}
set vss_spine {7.38 10.98 3.725 33.325}
set inset     0.2
set bus_h     10      ;# Metal3 and Metal4, 1/4 A at about 12 mA/um
set k_bottom  34.5
set k_top     [expr {$k_bottom + $bus_h}]
set a_top     -1.0
set a_bottom  [expr {$a_top - $bus_h}]

proc strip {x spine bottom top} {
    lassign $spine left right low high
    set left  [expr {$x + $left + $::inset}]
    set right [expr {$x + $right - $::inset}]
    rect via2 [expr {$left + 0.1}] [expr {$low + 0.1}] [expr {$right - 0.1}] [expr {$high - 0.1}]
    rect metal3 $left $bottom $right $top
}

for {set k 0} {$k < $devices} {incr k} {
    set x [well_x $k]
    strip $x $pad_spine [lindex $pad_spine 2] $k_top
    strip $x $vss_spine $a_bottom [lindex $vss_spine 3]
}

# ------------------------------------------------------------------
# guard n-wells to K
# ------------------------------------------------------------------
# The kit ties each guard ring to VDD, which is the cathode here. The
# ring's upper Metal1 band goes up through Metal2 to the K bus.
for {set k 0} {$k < $devices} {incr k} {
    set x [well_x $k]
    rect metal2 [expr {$x + 0.1}] 35.9 [expr {$x + $well_w - 0.1}] 37.0
    rect via1   [expr {$x + 0.2}] 36.0 [expr {$x + $well_w - 0.2}] 36.9
    rect via2   [expr {$x + 0.2}] 36.0 [expr {$x + $well_w - 0.2}] 36.9
}

# ------------------------------------------------------------------
# K and anode buses
# ------------------------------------------------------------------
set bus_left  -2.08
set bus_right [expr {[well_x [expr {$devices - 1}]] + 10.98}]
foreach {bottom top} [list $k_bottom $k_top $a_bottom $a_top] {
    rect metal3 $bus_left $bottom $bus_right $top
    rect via3   [expr {$bus_left + 0.1}] [expr {$bottom + 0.1}] [expr {$bus_right - 0.1}] [expr {$top - 0.1}]
    rect metal4 $bus_left $bottom $bus_right $top
}

# ------------------------------------------------------------------
# substrate ring
# ------------------------------------------------------------------
set ring_gap 1.0
set ring_w   0.8
set x0 [expr {$bus_left - $ring_gap - $ring_w}]
set x1 [expr {$bus_right + $ring_gap + $ring_w}]
set y0 [expr {$a_bottom - $ring_gap - $ring_w}]
set y1 [expr {$k_top + $ring_gap + $ring_w}]
ring $x0 $y0 $x1 $y1 $ring_w

# The anode bus reaches the ring's lower side through a via stack.
rect metal1 $bus_left [expr {$y0 + 0.1}] $bus_right [expr {$a_bottom + 1.0}]
rect metal2 $bus_left [expr {$y0 + 0.1}] $bus_right [expr {$a_bottom + 1.0}]
rect metal3 $bus_left [expr {$y0 + 0.1}] $bus_right $a_bottom
stack 1 3 [expr {$bus_left + 0.1}] [expr {$y0 + 1.0}] [expr {$bus_right - 0.1}] [expr {$a_bottom + 0.9}]

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
pin K   metal4 0 [expr {$k_bottom + 4}] 2 [expr {$k_bottom + 6}] 1
pin SUB metal1 10 [expr {$y0 + 0.1}] 11 [expr {$y0 + 0.7}] 2

gds write $::env(GDS)
quit -noprompt
