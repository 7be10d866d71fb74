# ------------------------------------------------------------------
# fujclamp_buffer.tcl   gate driver drawn from the kit generators
# ------------------------------------------------------------------
load fujclamp_buffer -silent
units microns
drc off

# Offsets of the hv generators: the P device keeps 0.62 um of n-well
# around its diffusion, and the N device's poly contact rows reach
# 0.37 um beyond its diffusion.
set p_margin 0.62
set n_margin 0.37

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

proc device {name kind w l nf x y} {
    hv_device $name $kind $w $l $nf $x $y
    lassign [box values] llx lly urx ury

    if {$kind eq "pmos"} {
        set dx $::p_margin
        set dy $::p_margin
    } else {
        set dx 0
        set dy $::n_margin
    }
    set bottom [expr {$lly + $dy}]
    dict set ::dev $name [dict create llx $llx lly $lly urx $urx ury $ury \
        bottom $bottom top [expr {$bottom + $w}] \
        first [expr {$llx + $dx + 0.15}] pitch [expr {$l + 0.38}] \
        strips [expr {$nf + 1}]]
}

proc dev {name key} {
    return [dict get $::dev $name $key]
}

# height of a P device's box, to hang it from the VDD side
proc p_height {w} {
    return [expr {$w + 2 * $::p_margin}]
}

proc strip_x {name k} {
    return [expr {[dev $name first] + $k * [dev $name pitch]}]
}

# strips of one terminal: parity 0 for 0, 2, 4 ..., 1 for 1, 3, 5 ...
proc strips {name parity} {
    set list {}
    for {set k $parity} {$k < [dev $name strips]} {incr k 2} {
        lappend list $k
    }
    return $list
}

# metal2 along each strip of a terminal and on to y, 0.3 um wide over
# the generator's 0.2 um
proc strip_to {name parity y} {
    foreach k [strips $name $parity] {
        set x [strip_x $name $k]
        if {$y < [dev $name bottom]} {
            rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {[dev $name top] - 0.03}]
        } else {
            rect m2 [expr {$x - 0.15}] [expr {[dev $name bottom] + 0.03}] [expr {$x + 0.15}] $y
        }
    }
}

# via2 on each strip of a terminal, under a metal3 strap
proc strip_via2 {name parity y1 y2} {
    foreach k [strips $name $parity] {
        set x [strip_x $name $k]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# metal1 from a riser at x along the gate row on side n or s; returns
# the row's centre
proc gate_to {name side x} {
    if {$side eq "n"} {
        set y [expr {[dev $name top] + 0.22}]
    } else {
        set y [expr {[dev $name bottom] - 0.22}]
    }
    set gate_x [expr {[dev $name first] + [dev $name pitch] / 2.0}]
    rect m1 $x [expr {$y - 0.08}] $gate_x [expr {$y + 0.08}]
    return $y
}

proc riser {x y1 y2} {
    rect m1 $x $y1 [expr {$x + 0.4}] $y2
}

# via1 where a metal2 bus ends on a riser
proc bus_to_riser {x y1 y2} {
    rect m2 $x $y1 [expr {$x + 0.4}] $y2
    rect via1 [expr {$x + 0.05}] [expr {$y1 + 0.05}] [expr {$x + 0.35}] [expr {$y2 - 0.05}]
}

# band of a stage's output bus between its N and P diffusions
proc middle {n p} {
    return [list [expr {[dev $n top] + 0.5}] [expr {[dev $p bottom] - 0.5}]]
}

proc port_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------
# N devices stand on y = 0 over the VSS bus and P devices hang from the
# VDD bus. Each stage is a column with its input riser on its left.
# The NOR column, the tallest, gets 3 um between its N and P boxes.
# Sizes are the schematic's, but the generator takes the width of one
# finger: xp3 is 24 fingers of 5 um for w=120u ng=24.
set riser_gap  0.6
set column_gap 1.0
set p_top [expr {5 + 2 * $n_margin + 3.0 + [p_height 5]}]

set x 0
set x_in $x
set x [expr {$x + 0.4 + $riser_gap}]

# inv1
device xn1 nmos 0.5 8 1 $x 0
device xp1 pmos 8 0.5 3 $x [expr {$p_top - [p_height 8]}]
set x [expr {max([dev xn1 urx], [dev xp1 urx]) + $column_gap}]

# NOR, A half
set x_a $x
set x [expr {$x + 0.4 + $riser_gap}]
device xn2a nmos 5 0.6 2 $x 0
device xp2a pmos 5 0.5 8 $x [expr {$p_top - [p_height 5]}]
set x [expr {max([dev xn2a urx], [dev xp2a urx]) + $column_gap}]

# NOR, HOLD half
set x_hold $x
set x [expr {$x + 0.4 + $riser_gap}]
device xn2h nmos 5 0.6 2 $x 0
device xp2h pmos 5 0.5 8 $x [expr {$p_top - [p_height 5]}]
set x [expr {max([dev xn2h urx], [dev xp2h urx]) + $column_gap}]

# inv3
set x_b $x
set x [expr {$x + 0.4 + $riser_gap}]
device xn3 nmos 4 0.6 2 $x 0
device xp3 pmos 5 0.5 24 $x [expr {$p_top - [p_height 5]}]
set x_right [expr {max([dev xn3 urx], [dev xp3 urx])}]

# ------------------------------------------------------------------
# supply buses
# ------------------------------------------------------------------
set vss_lo -1.8
set vss_hi -0.3
set vdd_lo [expr {$p_top + 0.2}]
set vdd_hi [expr {$p_top + 2.7}]

rect m2 $x_in $vss_lo $x_right $vss_hi
rect m2 $x_in $vdd_lo $x_right $vdd_hi
rect m3 $x_in $vdd_lo $x_right $vdd_hi
rect via2 [expr {$x_in + 0.1}] [expr {$vdd_lo + 0.1}] [expr {$x_right - 0.1}] [expr {$vdd_hi - 0.1}]

foreach name {xn1 xn2a xn2h xn3} {
    strip_to $name 1 $vss_lo
}
foreach name {xp1 xp2h xp3} {
    strip_to $name 1 $vdd_hi
}

# ------------------------------------------------------------------
# n-well and its ties
# ------------------------------------------------------------------
# One well holds every P device, tied to VDD along its top under the
# VDD bus.
set well_lx [dev xp1 llx]
set well_rx [dev xp3 urx]
set well_ty [expr {$p_top + 1.8}]
rect nwell $well_lx [dev xp1 lly] [dev xp1 urx] $well_ty
rect nwell $well_lx [dev xp3 lly] $well_rx $well_ty

set tie_lx [expr {$well_lx + $p_margin}]
set tie_rx [expr {$well_rx - $p_margin}]
rect hvnsd $tie_lx [expr {$p_top + 0.5}] $tie_rx [expr {$p_top + 1.1}]
rect hvnsc [expr {$tie_lx + 0.15}] [expr {$p_top + 0.65}] [expr {$tie_rx - 0.15}] [expr {$p_top + 0.95}]
rect m1 $tie_lx [expr {$p_top + 0.4}] $tie_rx [expr {$vdd_hi - 0.2}]
rect via1 [expr {$tie_lx + 0.1}] [expr {$p_top + 0.5}] [expr {$tie_rx - 0.1}] [expr {$vdd_hi - 0.3}]

# ------------------------------------------------------------------
# substrate ring
# ------------------------------------------------------------------
# p+ ring on VSS, 0.6 um wide with one contact row. Its bottom side
# runs under the VSS bus, which is strapped to it in metal1 throughout.
set ring_lx [expr {$x_in - 1.6}]
set ring_rx [expr {$x_right + 1.6}]
set ring_by $vss_lo
set ring_ty [expr {$vdd_hi + 0.9}]

foreach {x1 y1 x2 y2} [list \
        $ring_lx $ring_by $ring_rx [expr {$ring_by + 0.6}] \
        $ring_lx [expr {$ring_ty - 0.6}] $ring_rx $ring_ty \
        $ring_lx $ring_by [expr {$ring_lx + 0.6}] $ring_ty \
        [expr {$ring_rx - 0.6}] $ring_by $ring_rx $ring_ty] {
    rect hvpsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
rect m1 $x_in $vss_lo $x_right [expr {$vss_hi - 0.2}]
rect via1 [expr {$x_in + 0.1}] [expr {$vss_lo + 0.1}] [expr {$x_right - 0.1}] [expr {$vss_hi - 0.3}]

# ------------------------------------------------------------------
# inv1: IN to A
# ------------------------------------------------------------------
lassign [middle xn1 xp1] a_lo a_hi
strip_to xn1 0 $a_hi
strip_to xp1 0 $a_lo
rect m2 [expr {[strip_x xn1 0] - 0.15}] $a_lo $x_a $a_hi
bus_to_riser $x_a $a_lo $a_hi

set y2 [gate_to xp1 s $x_in]
set in_lo [expr {[dev xn1 top] + 0.14}]
set in_hi [expr {$y2 + 0.08}]
riser $x_in $in_lo $in_hi

# The N's gate holds the rail: its gate row runs right to a riser that
# meets the well tie's Metal1 under the VDD bus.
set x_on [expr {max([dev xn1 urx], [dev xp1 urx]) + 0.3}]
set y1 [expr {[dev xn1 top] + 0.22}]
rect m1 [expr {[dev xn1 first] + [dev xn1 pitch] / 2.0}] [expr {$y1 - 0.08}] [expr {$x_on + 0.4}] [expr {$y1 + 0.08}]
riser $x_on [expr {$y1 - 0.08}] [expr {$vdd_hi - 0.2}]

# ------------------------------------------------------------------
# NOR: A and HOLD to B, through c
# ------------------------------------------------------------------
lassign [middle xn2a xp2a] b_lo b_hi
strip_to xn2a 0 $b_hi
strip_to xn2h 0 $b_hi
strip_to xp2a 0 $b_lo
rect m2 [expr {[strip_x xn2a 0] - 0.15}] $b_lo $x_b $b_hi
bus_to_riser $x_b $b_lo $b_hi

gate_to xn2a n $x_a
set y2 [gate_to xp2a s $x_a]
riser $x_a $a_lo [expr {$y2 + 0.08}]

set y1 [gate_to xn2h n $x_hold]
set y2 [gate_to xp2h s $x_hold]
set hold_lo [expr {$y1 - 0.08}]
set hold_hi [expr {$y2 + 0.08}]
riser $x_hold $hold_lo $hold_hi

# c joins the odd strips of xp2a to the even strips of xp2h in metal3
# over the top of both devices.
set c_lo [expr {[dev xp2a top] - 1.6}]
set c_hi [expr {[dev xp2a top] - 0.2}]
strip_to xp2a 1 $c_hi
strip_to xp2h 0 $c_hi
strip_via2 xp2a 1 [expr {$c_lo + 0.1}] [expr {$c_hi - 0.1}]
strip_via2 xp2h 0 [expr {$c_lo + 0.1}] [expr {$c_hi - 0.1}]
rect m3 [expr {[strip_x xp2a 1] - 0.15}] $c_lo [expr {[strip_x xp2h 8] + 0.15}] $c_hi

# ------------------------------------------------------------------
# inv3: B to OUT
# ------------------------------------------------------------------
# Metal3 over the P device's lower half takes its drains to OUT, and
# over its upper half its sources to VDD, so a finger's current runs
# along its strip for at most half the finger.
lassign [middle xn3 xp3] out_lo out_hi
set out_lx [expr {[strip_x xn3 0] - 0.15}]
set out_rx [expr {[strip_x xp3 24] + 0.15}]
set mid [expr {([dev xp3 bottom] + [dev xp3 top]) / 2.0}]
strip_to xn3 0 $out_hi
strip_to xp3 0 $out_lo

rect m2 $out_lx $out_lo $out_rx $out_hi
rect m3 $out_lx $out_lo $out_rx [expr {$mid - 0.3}]
rect via2 [expr {$out_lx + 0.1}] [expr {$out_lo + 0.1}] [expr {$out_rx - 0.1}] [expr {$out_hi - 0.1}]
strip_via2 xp3 0 [expr {[dev xp3 bottom] + 0.1}] [expr {$mid - 0.4}]

rect m3 [expr {[strip_x xp3 0] - 0.15}] [expr {$mid + 0.3}] $out_rx $vdd_hi
strip_via2 xp3 1 [expr {$mid + 0.4}] [expr {[dev xp3 top] - 0.1}]

set y1 [gate_to xn3 n $x_b]
set y2 [gate_to xp3 s $x_b]
riser $x_b [expr {$y1 - 0.08}] [expr {$y2 + 0.08}]

# ------------------------------------------------------------------
# ports, in the schematic's order
# ------------------------------------------------------------------
port_label VDD  m2 $x_in $vdd_lo [expr {$x_in + 1}] $vdd_hi
port_label VSS  m2 $x_in $vss_lo [expr {$x_in + 1}] $vss_hi
port_label IN   m1 $x_in $in_lo [expr {$x_in + 0.4}] $in_hi
port_label HOLD m1 $x_hold $hold_lo [expr {$x_hold + 0.4}] $hold_hi
port_label A    m2 $x_a $a_lo [expr {$x_a + 0.4}] $a_hi
port_label B    m2 $x_b $b_lo [expr {$x_b + 0.4}] $b_hi
port_label OUT  m2 [expr {$out_rx - 2}] $out_lo $out_rx $out_hi

gds write $::env(GDS)
quit -noprompt
