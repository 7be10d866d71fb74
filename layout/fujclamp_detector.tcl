# ------------------------------------------------------------------
# fujclamp_detector.tcl   RC edge detector with reset, drawn
# ------------------------------------------------------------------
# magic_gds: resistor_layers
# Coordinates in um, origin at the outer corner of the substrate ring.
# Routing: Metal1 BD and ties, Metal2 VDD, Metal3 X, Metal5 bottom
# plates, TopMetal1 top plates.

random seed 20261224
load fujclamp_detector
units microns
snap internal

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------
# substrate ring, VSS
# ------------------------------------------------------------------
# The ring is the cell's one substrate tie, and so the bulk of both
# resistors.
set width  58.5
set height 53.5
set ring   0.8
rect psc 0 0 $width $ring
rect psc 0 [expr {$height - $ring}] $width $height
rect psc 0 0 $ring $height
rect psc [expr {$width - $ring}] 0 $width $height

# ------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------
# Segments 0 to 4 are xr (VDD to X), 5 to 9 are xrd (HB to BD). Magic
# extracts each as rhigh l 46.3 um and LVS merges each five in series. At
# tt and 27 C five segments give 751.2 kOhm against 749.9 kOhm for the
# schematic's one 231.5 um device: the eight more contact ends add 0.17%.
rhigh_segments 10 46.3      ;# 231.5 um in five
foreach first {0 5} {
    rhigh_jumper $first high
    rhigh_jumper [expr {$first + 1}] low
    rhigh_jumper [expr {$first + 2}] high
    rhigh_jumper [expr {$first + 3}] low
}

# ------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------
# xc: Metal5 24 .. 55 x 2.5 .. 33.5, TopMetal1 24.8 .. 54.2 x 3.3 .. 32.7
box 24 2.5 24 2.5
magic::gencell sg13g2::cap_cmim xc w 29.8 l 29.8 guard 0 doports 0

# xcd: Metal5 40.5 .. 51 x 36.5 .. 47, TopMetal1 41.3 .. 50.2 x 37.3 .. 46.2
box 40.5 36.5 40.5 36.5
magic::gencell sg13g2::cap_cmim xcd w 9.3 l 9.3 guard 0 doports 0

# ------------------------------------------------------------------
# reset PMOS
# ------------------------------------------------------------------
# The n+ ring has no contact on its top side, so the gate strap leaves
# over it on Metal1. Gate contacts at both ends keep the ring 0.4 um off
# the gates (pSD.i1).
set px 27.0
set py 39.0
proc px {x} { return [expr {$::px + $x}] }
proc py {y} { return [expr {$::py + $y}] }
box $px $py $px $py
magic::gencell sg13g2::sg13_hv_pmos xpb w 5 l 0.5 nf 8 guard 1 full_metal 0 \
    gtc 0 topc 1 botc 1 conn_gates 1 viasrc 100 viadrn 100 viagate 0 doports 0

# outer strips: source, down to the VDD bus
foreach x {0.41 2.17 3.93 5.69 7.45} {
    rect metal2 [px $x] [py -1.9] [px [expr {$x + 0.2}]] [py 0.7]
}
rect metal2 [px 0.41] [py -1.9] 56.4 [py -1.1]

# n-well ties: outer sources to the ring's sides
rect metal1 [px -0.08] [py 2.0] [px 0.66] [py 4.0]
rect metal1 [px 7.4] [py 2.0] [px 8.14] [py 4.0]

# inner strips: drain, up to the X bus
foreach x {1.29 3.05 4.81 6.57} {
    rect metal2 [px $x] [py 5.5] [px [expr {$x + 0.2}]] [py 7.9]
}
rect metal2 25.0 [py 7.3] [px 6.77] [py 7.9]

# gate out to the BD route
rect metal1 [px 0.51] [py 5.73] [px 0.81] 50.9

# ------------------------------------------------------------------
# VSS: bottom plate of xc to the ring
# ------------------------------------------------------------------
rect metal5 36 0.05 43 2.6
stack 1 5 36.2 0.1 42.8 0.7

# ------------------------------------------------------------------
# VDD
# ------------------------------------------------------------------
# start of xr, along the bottom and up the right side
set x [seg_x 0]
rect metal2 [expr {$x - 0.3}] 1.2 [expr {$x + 0.3}] [expr {$seg_bottom + 0.375}]
rect metal2 [expr {$x - 0.3}] 1.2 56.4 1.8
rect metal2 55.6 1.2 56.4 42.0

# top plate of xcd
rect metal6 50.0 40.0 56.6 42.0
rect metal5 54.2 40.0 56.6 42.0
stack 2 5 54.3 40.1 56.5 41.9
rect via5 54.65 40.45 56.15 41.55

# ------------------------------------------------------------------
# X
# ------------------------------------------------------------------
# end of xr, over the top and down the left of the capacitors
set x [seg_x 4]
rect metal2 [expr {$x - 0.3}] [expr {$seg_bottom + 46.8}] [expr {$x + 0.3}] 52.1
rect via2 [expr {$x - 0.3}] 51.5 [expr {$x + 0.3}] 52.1
rect metal3 [expr {$x - 0.3}] 51.5 25.8 52.1
rect metal3 25.0 34.6 25.8 52.1

# drain bus
rect via2 25.0 [py 7.3] 25.8 [py 7.9]

# top plate of xc
rect metal6 24.8 32.0 26.8 36.5
rect metal5 24.9 34.6 26.7 36.4
rect metal4 24.9 34.6 26.7 36.4
rect metal3 24.9 34.6 26.7 36.4
stack 3 5 25.0 34.7 26.6 36.3
rect via5 25.25 34.95 26.35 36.05

# ------------------------------------------------------------------
# BD
# ------------------------------------------------------------------
# end of xrd to the gate and the bottom plate of xcd
set x [seg_x 9]
rect metal1 [expr {$x - 0.23}] [expr {$seg_bottom + 46.9}] [expr {$x + 0.23}] 50.9
rect metal1 [expr {$x - 0.23}] 50.3 46.0 50.9
rect metal5 44.0 46.9 46.0 51.0
stack 1 5 44.1 50.3 45.9 50.9

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
set x [seg_x 5]
pin VDD metal2 55.6 10.0 56.4 11.0 1
pin VSS metal1 0 20.0 $ring 21.0 2
pin HB  metal1 [expr {$x - 0.23}] $end_low1 [expr {$x + 0.23}] $end_low2 3
pin BD  metal1 30.0 50.3 31.0 50.9 4
pin X   metal3 25.0 40.0 25.8 41.0 5

select top cell
gds write $::env(GDS)
quit -noprompt
