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
set width  50.5
set height 53.5
set ring   0.8
ring 0 0 $width $height $ring

# ------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------
# Segments 0 to 4 are xr (VDD to X) and segment 5 is xrd (HB to BD).
# Magic extracts each as rhigh l 46.3 um and LVS merges xr's five in
# series. At tt and 27 C they give 751.2 kOhm against 749.9 kOhm for the
# schematic's one 231.5 um device: the eight more contact ends add 0.17%.
rhigh_segments 6 46.3       ;# xr 231.5 um in five, xrd one
rhigh_jumper 0 high
rhigh_jumper 1 low
rhigh_jumper 2 high
rhigh_jumper 3 low

# ------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------
# xc: Metal5 16 .. 47 x 2.5 .. 33.5, TopMetal1 16.8 .. 46.2 x 3.3 .. 32.7
box 16 2.5 16 2.5
magic::gencell sg13g2::cap_cmim xc w 29.8 l 29.8 guard 0 doports 0

# xcd: Metal5 32.5 .. 43 x 36.5 .. 47, TopMetal1 33.3 .. 42.2 x 37.3 .. 46.2
box 32.5 36.5 32.5 36.5
magic::gencell sg13g2::cap_cmim xcd w 9.3 l 9.3 guard 0 doports 0

# ------------------------------------------------------------------
# reset PMOS
# ------------------------------------------------------------------
# The n+ ring has no contact on its top side, so the gate strap leaves
# over it on Metal1. Gate contacts at both ends keep the ring 0.4 um off
# the gates (pSD.i1).
set px 19.0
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
rect metal2 [px 0.41] [py -1.9] 48.4 [py -1.1]

# n-well ties: outer sources to the ring's sides
rect metal1 [px -0.08] [py 2.0] [px 0.66] [py 4.0]
rect metal1 [px 7.4] [py 2.0] [px 8.14] [py 4.0]

# inner strips: drain, up to the X bus
foreach x {1.29 3.05 4.81 6.57} {
    rect metal2 [px $x] [py 5.5] [px [expr {$x + 0.2}]] [py 7.9]
}
rect metal2 17.0 [py 7.3] [px 6.77] [py 7.9]

# gate out to the BD route
rect metal1 [px 0.51] [py 5.73] [px 0.81] 50.9

# ------------------------------------------------------------------
# VSS: bottom plate of xc to the ring
# ------------------------------------------------------------------
rect metal5 28 0.05 35 2.6
stack 1 5 28.2 0.1 34.8 0.7

# ------------------------------------------------------------------
# VDD
# ------------------------------------------------------------------
# start of xr, along the bottom and up the right side
set x [seg_x 0]
rect metal2 [expr {$x - 0.3}] 1.2 [expr {$x + 0.3}] [expr {$seg_bottom + 0.375}]
rect metal2 [expr {$x - 0.3}] 1.2 48.4 1.8
rect metal2 47.6 1.2 48.4 42.0

# top plate of xcd
rect metal6 42.0 40.0 48.6 42.0
rect metal5 46.2 40.0 48.6 42.0
stack 2 5 46.3 40.1 48.5 41.9
rect via5 46.65 40.45 48.15 41.55

# ------------------------------------------------------------------
# X
# ------------------------------------------------------------------
# end of xr, over the top and down the left of the capacitors
set x [seg_x 4]
rect metal2 [expr {$x - 0.3}] [expr {$seg_bottom + 46.8}] [expr {$x + 0.3}] 52.1
rect via2 [expr {$x - 0.3}] 51.5 [expr {$x + 0.3}] 52.1
rect metal3 [expr {$x - 0.3}] 51.5 17.8 52.1
rect metal3 17.0 34.6 17.8 52.1

# drain bus
rect via2 17.0 [py 7.3] 17.8 [py 7.9]

# top plate of xc
rect metal6 16.8 32.0 18.8 36.5
rect metal5 16.9 34.6 18.7 36.4
rect metal4 16.9 34.6 18.7 36.4
rect metal3 16.9 34.6 18.7 36.4
stack 3 5 17.0 34.7 18.6 36.3
rect via5 17.25 34.95 18.35 36.05

# ------------------------------------------------------------------
# BD
# ------------------------------------------------------------------
# end of xrd to the gate and the bottom plate of xcd
set x [seg_x 5]
rect metal1 [expr {$x - 0.23}] [expr {$seg_bottom + 46.9}] [expr {$x + 0.23}] 50.9
rect metal1 [expr {$x - 0.23}] 50.3 38.0 50.9
rect metal5 36.0 46.9 38.0 51.0
stack 1 5 36.1 50.3 37.9 50.9

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
set x [seg_x 5]
pin VDD metal2 47.6 10.0 48.4 11.0 1
pin VSS metal1 0 20.0 $ring 21.0 2
pin HB  metal1 [expr {$x - 0.23}] $end_low1 [expr {$x + 0.23}] $end_low2 3
pin BD  metal1 22.0 50.3 23.0 50.9 4
pin X   metal3 17.0 40.0 17.8 41.0 5

select top cell
gds write $::env(GDS)
quit -noprompt
