# ------------------------------------------------------------------
# common.tcl   drawing helpers shared by the cell scripts
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# shapes, vias and ports
# ------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# vias from Metal(bottom) up to Metal(top) over one box
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ------------------------------------------------------------------
# thick-oxide device
# ------------------------------------------------------------------
# An sg13_hv device from the kit's generator, its box's lower-left corner
# at x y, gates joined in Metal1 along the poly contact rows without gate
# vias, so that Metal2 strips from the diffusions can cross them.
proc hv_device {name kind w l nf x y} {
    set p [sg13g2::sg13_hv_${kind}_defaults]
    dict set p w          $w
    dict set p l          $l
    dict set p nf         $nf
    dict set p guard      0
    dict set p conn_gates 1
    dict set p viagate    0
    dict set p doports    0
    box $x $y $x $y
    magic::gencell sg13g2::sg13_hv_$kind $name {*}$p
}

# ------------------------------------------------------------------
# substrate ring
# ------------------------------------------------------------------
# A closed, contacted p+ ring. Magic's contact type is the cut area, so
# the ring's diffusion and metal are drawn around it.
proc ring {x0 y0 x1 y1 width} {
    foreach {layer inset} {psubdiff 0 metal1 0.1 psubdiffcont 0.22} {
        set a [expr {$x0 + $inset}]
        set b [expr {$y0 + $inset}]
        set c [expr {$x1 - $inset}]
        set d [expr {$y1 - $inset}]
        set w [expr {$width - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $w}]
        rect $layer $a [expr {$d - $w}] $c $d
        rect $layer $a $b [expr {$a + $w}] $d
        rect $layer [expr {$c - $w}] $b $c $d
    }
}

# ------------------------------------------------------------------
# rhigh string
# ------------------------------------------------------------------
# Straight rhigh segments at w 0.5 um and 'bar 0', side by side from
# seg_first at seg_pitch, standing on seg_bottom. LVS merges them in
# series into the schematic's one device.
set seg_first  2.75
set seg_bottom 2.5
set seg_pitch  2.0      ;# room for a jumper between neighbours

proc seg_x {k} { return [expr {$::seg_first + $k * $::seg_pitch}] }

# Draws count segments of length um and sets end_low1, end_low2,
# end_high1 and end_high2, the extent of each end's contact Metal1.
proc rhigh_segments {count length} {
    global seg_bottom end_low1 end_low2 end_high1 end_high2
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {[seg_x $k] - 0.25}]
        box $x $seg_bottom $x $seg_bottom
        magic::gencell sg13g2::rhigh rseg$k w 0.5 l $length bar 0 guard 0 doports 0
    }
    set end_low1  [expr {$seg_bottom + 0.045}]
    set end_low2  [expr {$seg_bottom + 0.335}]
    set end_high1 [expr {$seg_bottom + $length + 0.525}]
    set end_high2 [expr {$seg_bottom + $length + 0.815}]

    # Metal2 pads grown to the minimum area
    for {set k 0} {$k < $count} {incr k} {
        set x [seg_x $k]
        rect metal2 [expr {$x - 0.18}] [expr {$seg_bottom - 0.04}] [expr {$x + 0.18}] [expr {$seg_bottom + 0.375}]
        rect metal2 [expr {$x - 0.18}] [expr {$seg_bottom + $length + 0.485}] [expr {$x + 0.18}] [expr {$seg_bottom + $length + 0.9}]
    }
}

# Metal1 jumper from segment k to segment k + 1 at their high or low ends
proc rhigh_jumper {k side} {
    set x1 [expr {[seg_x $k] - 0.23}]
    set x2 [expr {[seg_x [expr {$k + 1}]] + 0.23}]
    if {$side eq "high"} {
        rect metal1 $x1 $::end_high1 $x2 $::end_high2
    } else {
        rect metal1 $x1 $::end_low1 $x2 $::end_low2
    }
}
