# ------------------------------------------------------------------
# fujclamp_hold.tcl   timed hold of the fired clamp, drawn
# ------------------------------------------------------------------
# magic_gds: resistor_layers
# Coordinates in um, origin at the outer corner of the substrate ring.

load fujclamp_hold -silent
units microns
snap internal
drc off

source [file join [file dirname [info script]] common.tcl]

# vias from Metal(bottom) up to Metal(top), 0.4 um square, centred at x y
proc via_at {bottom top x y} {
    stack $bottom $top [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}


# p+ tie on VSS with one contact row
proc tie {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# ------------------------------------------------------------------
# device helpers
# ------------------------------------------------------------------
# Each device is placed by the left edge of its diffusion, xd. An N
# device hangs from y_n (its poly top, gate contacts 0.07 to 0.23 below
# it); a P device stands on y_p (its well edge, gate contacts 0.32 to
# 0.48 above it). Sizes are the schematic's, but the generator takes the
# width of one finger: xps is 2 fingers of 10 um for w=20u ng=2.
proc device {name kind w l nf xd y} {
    if {$kind eq "nmos"} {
        set x0 $xd
        set y0 [expr {$y - $w - 0.74}]
        set strip_lo [expr {$y0 + 0.40}]
        set strip_hi [expr {$y0 + $w + 0.34}]
    } else {
        set x0 [expr {$xd - 0.62}]
        set y0 $y
        set strip_lo [expr {$y0 + 0.65}]
        set strip_hi [expr {$y0 + $w + 0.59}]
    }
    hv_device $name $kind $w $l $nf $x0 $y0
    dict set ::dev $name [dict create xd $xd pitch [expr {$l + 0.38}] \
        lo $strip_lo hi $strip_hi]
}

proc strip_x {name k} {
    return [expr {[dict get $::dev $name xd] + $k * [dict get $::dev $name pitch]}]
}

# Metal2 0.3 um wide along strip k of a device, on to y
proc strip_to {name k y} {
    set x [strip_x $name $k]
    set lo [dict get $::dev $name lo]
    set hi [dict get $::dev $name hi]
    if {$y < $lo} {
        rect metal2 $x $y [expr {$x + 0.3}] $hi
    } else {
        rect metal2 $x $lo [expr {$x + 0.3}] $y
    }
}

# gate contact row of a device, on the band side, drawn out left to a
# riser at x
proc gate_to {name kind x} {
    if {$kind eq "nmos"} {
        set y1 [expr {$::y_n - 0.23}]
    } else {
        set y1 [expr {$::y_p + 0.32}]
    }
    rect metal1 $x $y1 [expr {[strip_x $name 0] + 0.3}] [expr {$y1 + 0.16}]
}

# ------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------
# The resistor fills the left, the MOS block sits over the capacitor on
# the right. Between the N and P rows runs a band of Metal3 tracks, fed
# by Metal2 over the strips and Metal1 risers from the gate contacts.
set width  66.2
set height 51.8
set ring   0.8
set y_n    31.4
set y_p    36.4

# band tracks, Metal3, centre lines
set track_b 32.15
set track_h 32.95
set jog     33.75         ;# Metal2 jogs of the inverter outputs
set track_m 34.55
set track_f 35.35

# ------------------------------------------------------------------
# substrate ring and ties, VSS
# ------------------------------------------------------------------
# The ring is the cell's one substrate net, and so the bulk of the
# resistor and of every N device. A tie strip under the VSS bus joins
# its right side and keeps the N row within a few um of a tie (LU.b).
tie 0 0 $width $ring
tie 0 [expr {$height - $ring}] $width $height
tie 0 0 $ring $height
tie [expr {$width - $ring}] 0 $width $height

set vss_lo 24.8
set vss_hi 26.0
tie 33.6 $vss_lo $width [expr {$vss_lo + 0.8}]
rect metal2 33.6 $vss_lo 65.8 $vss_hi
rect via1 33.7 [expr {$vss_lo + 0.1}] 65.7 [expr {$vss_lo + 0.7}]

# ------------------------------------------------------------------
# resistor
# ------------------------------------------------------------------
# xr is 15 segments of rhigh, 46.3 um each, 694.5 um in all, joined in
# series by Metal1 at alternate ends, as in the detector. Segment 0's top
# end goes to the ring, segment 14's bottom end is H.
rhigh_segments 15 46.3      ;# 694.5 um in fifteen
for {set k 0} {$k < 14} {incr k} {
    rhigh_jumper $k [expr {$k % 2 ? "high" : "low"}]
}

# VSS end up to the ring
set x [seg_x 0]
rect metal1 [expr {$x - 0.23}] $end_high1 [expr {$x + 0.23}] [expr {$height - 0.4}]

# ------------------------------------------------------------------
# capacitor
# ------------------------------------------------------------------
# xc: Metal5 34.6 .. 57.0 x 1.8 .. 24.2, TopMetal1 35.4 .. 56.2 x 2.6 .. 23.4
box 34.6 1.8 34.6 1.8
magic::gencell sg13g2::cap_cmim xc w 21.2 l 21.2 guard 0 doports 0

# bottom plate to the ring
rect metal5 40.0 0.05 46.0 2.0
stack 1 5 40.2 0.1 45.8 0.7

# ------------------------------------------------------------------
# H
# ------------------------------------------------------------------
# H runs up a Metal3 riser beside the resistor, from segment 14's end
# past the top plate's tab to the band, well clear of the VDD bus.
set x [seg_x 14]
rect metal2 [expr {$x - 0.18}] [expr {$seg_bottom - 0.04}] 32.5 [expr {$seg_bottom + 0.375}]
via_at 2 3 32.3 [expr {$seg_bottom + 0.2}]
rect metal3 32.1 [expr {$seg_bottom}] 32.5 [expr {$track_h + 0.15}]
rect metal3 32.1 [expr {$track_h - 0.15}] 41.95 [expr {$track_h + 0.15}]

# top plate: TopMetal1 tab out to a Metal5 pad left of the bottom plate
rect metal5 31.8 11.0 33.6 13.0
rect metal6 31.8 11.0 36.0 13.0
rect via5 32.15 11.45 33.25 12.55
via_at 3 5 32.3 12.0

# ------------------------------------------------------------------
# H set: xnr, xk1, xk2 and xpd
# ------------------------------------------------------------------
device xnr nmos 1 2   1 34.8  $y_n     ;# weak release, L 2 um
device xk1 nmos 2 0.6 1 37.98 $y_n
device xk2 nmos 2 0.6 1 39.76 $y_n
device xpd pmos 10 0.5 2 37.10 $y_p    ;# middle strip, H, over xk1's drain

# xnr: source down, drain to xk1 in Metal1, gate B up a riser
strip_to xnr 0 $vss_hi
rect metal1 37.48 30.1 37.98 30.96
gate_to xnr nmos 34.0
rect metal1 34.0 [expr {$y_n - 0.23}] 34.3 [expr {$track_b + 0.2}]
via_at 1 3 34.15 $track_b

# xk1 and xk2 diode-connected, k joined in Metal1
rect metal1 37.98 30.8 38.28 [expr {$y_n - 0.07}]
rect metal1 39.26 29.1 39.76 30.96
rect metal1 39.76 30.8 40.06 [expr {$y_n - 0.07}]
strip_to xk2 1 $vss_hi

# xpd: gate to its middle strip, H across the band in Metal2 from xk1
rect metal1 37.98 [expr {$y_p + 0.32}] 38.28 [expr {$y_p + 0.75}]
rect metal2 37.98 30.5 38.28 [expr {$y_p + 1.0}]
via_at 2 3 38.13 $track_h

# ------------------------------------------------------------------
# hold sense: xnh, xph (H to HB)
# ------------------------------------------------------------------
device xnh nmos 4 0.6 1 42.4 $y_n
device xph pmos 1 2   1 42.4 $y_p      ;# weak P, L 2 um, sets the trip
strip_to xnh 0 $vss_hi
gate_to xnh nmos 41.6
gate_to xph pmos 41.6
rect metal1 41.6 [expr {$y_n - 0.23}] 41.9 [expr {$y_p + 0.48}]
via_at 1 3 41.75 $track_h

strip_to xnh 1 [expr {$jog + 0.15}]
strip_to xph 1 [expr {$jog - 0.15}]
rect metal2 [strip_x xnh 1] [expr {$jog - 0.15}] 46.0 [expr {$jog + 0.15}]

# ------------------------------------------------------------------
# hold output: xnl, xpl (HB to HL)
# ------------------------------------------------------------------
device xnl nmos 2 0.6 1 46.5 $y_n
device xpl pmos 4 0.5 1 46.5 $y_p
strip_to xnl 0 $vss_hi
gate_to xnl nmos 45.7
gate_to xpl pmos 45.7
rect metal1 45.7 [expr {$y_n - 0.23}] 46.0 [expr {$y_p + 0.48}]
via_at 1 2 45.85 $jog
rect metal2 47.38 30.5 47.78 [expr {$y_p + 1.0}]

# ------------------------------------------------------------------
# fire sense: xni, xpi (A to ab), and the set switch xps
# ------------------------------------------------------------------
device xni nmos 4  0.6 1 49.2 $y_n
device xpi pmos 8  0.5 1 49.2 $y_p
device xps pmos 10 0.5 2 51.8 $y_p
strip_to xni 0 $vss_hi
gate_to xni nmos 48.4
gate_to xpi pmos 48.4
rect metal1 48.4 [expr {$y_n - 0.23}] 48.7 [expr {$y_p + 0.48}]
rect metal2 50.08 30.5 50.48 [expr {$y_p + 1.0}]

# ab over to the gate of xps
rect metal2 50.08 [expr {$jog - 0.15}] 51.3 [expr {$jog + 0.15}]
gate_to xps pmos 51.0
rect metal1 51.0 [expr {$jog - 0.2}] 51.3 [expr {$y_p + 0.48}]
via_at 1 2 51.15 $jog

# ------------------------------------------------------------------
# late set: xnn, xpn (BD to bn), xpg and xpf
# ------------------------------------------------------------------
device xnn nmos 1 0.6 1 55.2 $y_n
device xpn pmos 2 0.5 1 55.2 $y_p
device xpg pmos 5 0.5 2 57.8 $y_p
device xpf pmos 5 0.5 2 61.2 $y_p
strip_to xnn 0 $vss_hi
gate_to xnn nmos 54.4
gate_to xpn pmos 54.4
rect metal1 54.4 [expr {$y_n - 0.23}] 54.7 [expr {$y_p + 0.48}]
rect metal2 56.08 30.5 56.48 [expr {$y_p + 1.0}]

# bn over to the gate of xpg
rect metal2 56.08 [expr {$jog - 0.15}] 57.3 [expr {$jog + 0.15}]
gate_to xpg pmos 57.0
rect metal1 57.0 [expr {$jog - 0.2}] 57.3 [expr {$y_p + 0.48}]
via_at 1 2 57.15 $jog

# B down to the gate of xpf
gate_to xpf pmos 60.4
rect metal1 60.4 [expr {$track_b - 0.2}] 60.7 [expr {$y_p + 0.48}]
via_at 1 3 60.55 $track_b
rect metal3 34.0 [expr {$track_b - 0.15}] 60.7 [expr {$track_b + 0.15}]

# f between xpg and xpf
foreach {name k} {xpg 0 xpg 2 xpf 1} {
    strip_to $name $k [expr {$track_f - 0.2}]
    via_at 2 3 [expr {[strip_x $name $k] + 0.15}] $track_f
}
rect metal3 [strip_x xpg 0] [expr {$track_f - 0.15}] [expr {[strip_x xpf 1] + 0.3}] [expr {$track_f + 0.15}]

# ------------------------------------------------------------------
# m: sources of xpd to the drains of xps and xpg
# ------------------------------------------------------------------
foreach {name k} {xpd 0 xpd 2 xps 1 xpg 1} {
    strip_to $name $k [expr {$track_m - 0.2}]
    via_at 2 3 [expr {[strip_x $name $k] + 0.15}] $track_m
}
rect metal3 [strip_x xpd 0] [expr {$track_m - 0.15}] [expr {[strip_x xpg 1] + 0.3}] [expr {$track_m + 0.15}]

# ------------------------------------------------------------------
# n-well, its ties and the VDD bus
# ------------------------------------------------------------------
# One well holds every P device. xpd has no VDD strip, so the bus starts
# right of it and stays off the H strip.
set p_top  [expr {$y_p + 11.24}]
set vdd_lo [expr {$p_top + 0.2}]
set vdd_hi [expr {$p_top + 2.7}]
set well_lx 36.48
set well_rx 63.88
rect nwell $well_lx $y_p $well_rx [expr {$p_top + 1.8}]

set tie_lx [expr {$well_lx + 0.62}]
set tie_rx [expr {$well_rx - 0.62}]
rect hvnsd $tie_lx [expr {$p_top + 0.5}] $tie_rx [expr {$p_top + 1.1}]
rect hvnsc [expr {$tie_lx + 0.15}] [expr {$p_top + 0.65}] [expr {$tie_rx - 0.15}] [expr {$p_top + 0.95}]
rect metal1 $tie_lx [expr {$p_top + 0.4}] $tie_rx [expr {$vdd_hi - 0.2}]
rect metal2 41.3 $vdd_lo $tie_rx $vdd_hi
rect via1 41.4 [expr {$p_top + 0.5}] [expr {$tie_rx - 0.1}] [expr {$vdd_hi - 0.3}]

foreach {name k} {xph 0 xpl 0 xpi 0 xps 0 xps 2 xpn 0 xpf 0 xpf 2} {
    strip_to $name $k $vdd_lo
}

# ------------------------------------------------------------------
# ports, in the schematic's order
# ------------------------------------------------------------------
pin VDD metal2 58.0 $vdd_lo 59.0 $vdd_hi 1
pin VSS metal2 62.0 $vss_lo 63.0 $vss_hi 2
pin A   metal1 48.4 32.5 48.7 33.5 3
pin B   metal3 58.0 [expr {$track_b - 0.15}] 59.0 [expr {$track_b + 0.15}] 4
pin BD  metal1 54.4 32.5 54.7 33.5 5
pin H   metal3 32.1 20.0 32.5 21.0 6
pin HB  metal2 44.0 [expr {$jog - 0.15}] 44.6 [expr {$jog + 0.15}] 7
pin HL  metal2 47.38 32.0 47.78 33.0 8

select top cell
gds write $::env(GDS)
quit -noprompt
