# ------------------------------------------------------------------
# fujclamp_diode_unit.tcl   one 1/4 A element of the diode string
# ------------------------------------------------------------------
load fujclamp_diode_unit -silent
units microns
snap internal

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------
# devices and n-well ties
# ------------------------------------------------------------------
# Ten two-finger devices, drain, source, drain, each drain with an
# n-well tie beside it: tie, device, tie, device, ..., tie. The kit's
# card gives every finger its own bulk network, scaled by its width, so
# each drain gets a tie along its full 50 um and not only at the well's
# edge.
set pitch    2.84   ;# device 1.86 + tie 0.34 + two gaps of 0.32
set devices  10
set finger_w 50     ;# single-finger width of the schematic
set finger_l 0.4    ;# kit's HV minimum, the schematic's length
set x_first  0.04   ;# puts the first tie's diffusion at x = 0

set p [sg13g2::sg13_hv_pmos_defaults]
dict set p w          $finger_w
dict set p l          $finger_l
dict set p nf         2
dict set p guard      0
dict set p conn_gates 1

for {set k 0} {$k < $devices} {incr k} {
    set x [expr {$x_first + $k * $pitch}]
    box values $x 0 $x 0
    magic::gencell sg13g2::sg13_hv_pmos xp$k {*}$p
}

# The gap of 0.32 um keeps the drain's pSD 0.14 um clear of the tie
# (pSD.d1 asks 0.03) and the diffusions 0.11 um over Act.b. The tie's
# Metal1 and Metal2 fill the room between the drain columns, 0.23 and
# 0.25 um from them for the wide-metal spacing, since each K column
# carries its share of the current 25 um to a bus.
for {set k 0} {$k <= $devices} {incr k} {
    set x [expr {$x_first + $k * $pitch}]
    box values [expr {$x - 0.04}] 0.62 [expr {$x + 0.30}] 50.62
    paint hvnsd
    box values [expr {$x - 0.15}] -0.1 [expr {$x + 0.41}] 51.5
    paint metal1
    box values [expr {$x + 0.05}] 0.69 [expr {$x + 0.21}] 50.55
    paint hvnsc
    box values [expr {$x + 0.03}] 0.7 [expr {$x + 0.23}] 50.5
    paint via1
    box values [expr {$x - 0.16}] -0.1 [expr {$x + 0.42}] 51.5
    paint metal2
}

set array_right [expr {$x_first + $devices * $pitch + 0.30}]
box values -0.62 0 [expr {$array_right + 0.62}] 51.24
paint nwell

# ------------------------------------------------------------------
# gates and sources to K
# ------------------------------------------------------------------
# The generator joins each device's two gates in Metal1 and Metal2
# above and below the fingers. The source column, widened over the
# gates as the tie columns are, joins those bars, and the bars reach
# the K buses.
for {set k 0} {$k < $devices} {incr k} {
    set x [expr {$x_first + $k * $pitch}]
    box values [expr {$x + 1.13}] 0.45 [expr {$x + 1.97}] 50.8
    paint metal1
    box values [expr {$x + 1.12}] 0.5 [expr {$x + 1.98}] 50.75
    paint metal2
    box values [expr {$x + 0.77}] -0.1 [expr {$x + 2.33}] 0.505
    paint metal1
    box values [expr {$x + 0.77}] -0.1 [expr {$x + 2.33}] 0.545
    paint metal2
    box values [expr {$x + 0.77}] 50.735 [expr {$x + 2.33}] 51.5
    paint metal1
    box values [expr {$x + 0.77}] 50.695 [expr {$x + 2.33}] 51.5
    paint metal2
}

# ------------------------------------------------------------------
# cell outline
# ------------------------------------------------------------------
set bus_w       10     ;# see the K buses
set bus_to_ring 1.1    ;# 1 um of Metal1 to the ring, over 0.6 beside wide metal
set ring_gap    0.6    ;# n-well to ring diffusion, over NW.f's 0.24
set ring_w      0.8    ;# one contact row, its surrounds with margin
set fingers_top 51.4   ;# above the generator's upper gate bars

set bottom_bus [list -$bus_w 0]
set top_bus    [list $fingers_top [expr {$fingers_top + $bus_w}]]

set x0 [expr {-0.62 - $ring_gap - $ring_w}]
set x1 [expr {$array_right + 0.62 + $ring_gap + $ring_w}]
set y0 [expr {-$bus_w - $bus_to_ring - $ring_w}]
set y1 [expr {$fingers_top + $bus_w + $bus_to_ring + $ring_w}]

# The A and K straps set the cell's side edges, 0.19 um past the ring's
# diffusion. Magic's GDS grows pSD 0.03 um past it, so two units abutted
# at their edges keep 0.32 um between their rings' pSD (pSD.b asks 0.31)
# while their straps join.
set edge_left  [expr {$x0 - 0.19}]
set edge_right [expr {$x1 + 0.19}]

# ------------------------------------------------------------------
# K buses, above and below the fingers
# ------------------------------------------------------------------
# Each bus is 10 um of Metal1 and Metal2, so the two carry the unit's
# 1/4 A at about 12 mA/um. Metal2 alone crosses the substrate ring to
# both cell edges.
foreach bus [list $bottom_bus $top_bus] {
    lassign $bus bottom top
    box values -0.4 $bottom [expr {$array_right + 0.4}] $top
    paint metal1
    box values -0.3 [expr {$bottom + 0.1}] [expr {$array_right + 0.3}] [expr {$top - 0.1}]
    paint via1
    box values $edge_left $bottom $edge_right $top
    paint metal2
}

# ------------------------------------------------------------------
# A strips over the fingers
# ------------------------------------------------------------------
# Every drain column's Metal2 goes up through Via2 to five Metal3
# strips, which run to both cell edges and carry the 1/4 A at about
# 5 mA/um. One plate would pass the 30 um that Slt.c allows Metal3
# without slits.
set strips    5
set strip_h   9.6    ;# under 10 um, so 0.24 um spacing and not 0.6
set strip_gap 0.51   ;# five strips span the drains' 50 um
set drain_columns {0.67 2.23}   ;# the generator's drain Metal2, from the device's corner
for {set s 0} {$s < $strips} {incr s} {
    set bottom [expr {0.6 + $s * ($strip_h + $strip_gap)}]
    set top    [expr {$bottom + $strip_h}]
    box values $edge_left $bottom $edge_right $top
    paint metal3
    for {set k 0} {$k < $devices} {incr k} {
        set x [expr {$x_first + $k * $pitch}]
        foreach column $drain_columns {
            box values [expr {$x + $column}] [expr {max($bottom + 0.1, 0.8)}] \
                [expr {$x + $column + 0.2}] [expr {min($top - 0.1, 50.44)}]
            paint via2
        }
    }
}

# ------------------------------------------------------------------
# substrate ring
# ------------------------------------------------------------------
# A closed, contacted p+ ring around the well is the cell's one
# substrate net.
ring $x0 $y0 $x1 $y1 $ring_w

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
lassign $top_bus bottom top
pin A   metal3 [expr {$x0 + 0.2}] 24 [expr {$x0 + 1.2}] 26 1
pin K   metal2 [expr {$x0 + 0.2}] $bottom [expr {$x0 + 1.2}] $top 2
pin SUB metal1 10 [expr {$y0 + 0.1}] 11 [expr {$y0 + 0.7}] 3

gds write $::env(GDS)
quit -noprompt
