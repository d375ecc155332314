# ============================================================================
# rows.tcl  device rows and channel router for the Magic generators
# ============================================================================

namespace eval rows {
    variable devices
    variable leads {}
    variable right 0.0
    variable probed
    array set probed {}
    variable top ""
    variable kit_cells_read 0
}

# ----------------------------------------------------------------------------
# schematic sizes
# ----------------------------------------------------------------------------
# Sizes come from the netlist of the drawn schematic, so that the layout follows it
# or stops with an error where the arrangement no longer fits.
proc rows::read_netlist {path} {
    variable devices
    set devices [dict create]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] in {* .}} { continue }
        set words [regexp -all -inline {\S+} $line]
        set values [dict create]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        dict set devices [lindex $words 0] [dict create model [lindex $nodes end] \
            nodes [lrange $nodes 0 end-1] values $values]
    }
}

proc rows::microns {value} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $value -> number unit]} { error "no size in $value" }
    switch -- [string tolower $unit] {
        u       { return [expr {double($number)}] }
        n       { return [expr {$number / 1000.0}] }
        ""      { return [expr {$number * 1e6}] }
        default { error "unit $unit in $value" }
    }
}

# {finger-width length fingers} of a schematic device. A finger width off
# the 10 nm grid is rounded, within 0.5 % of the total.
proc rows::fingers {name} {
    variable devices
    if {![dict exists $devices $name]} { error "the schematic has no $name" }
    set values [dict get $devices $name values]
    set w [microns [dict get $values w]]
    set l [microns [dict get $values l]]
    set ng [expr {[dict exists $values ng] ? [dict get $values ng] : 1}]
    set finger [expr {round(double($w) / $ng * 100.0) / 100.0}]
    if {abs($finger * $ng - $w) > 0.005 * $w} { error "$name: $ng fingers of $finger um miss w = $w um" }
    return [list $finger $l $ng]
}

proc rows::nodes {name} {
    variable devices
    if {![dict exists $devices $name]} { error "the schematic has no $name" }
    return [dict get $devices $name nodes]
}

# {w l} of a capacitor or resistor
proc rows::size {name} {
    variable devices
    if {![dict exists $devices $name]} { error "the schematic has no $name" }
    set values [dict get $devices $name values]
    return [list [microns [dict get $values w]] [microns [dict get $values l]]]
}

# ----------------------------------------------------------------------------
# drawing primitives
# ----------------------------------------------------------------------------
proc rows::um {value} {
    return [format "%.3f" [expr {round($value * 200.0) / 200.0}]]
}

proc rows::rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc rows::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rows::via {type x y} {
    square $type $x $y 0.15
}

# Metal5 down to M2. The M3 and M4 pads are larger than a via for their
# minimum area (M3.d, M4.d).
proc rows::stack {x y} {
    square via4 $x $y 0.225
    square via3 $x $y 0.225
    via via2 $x $y
}

# M1 pin up to M3. The M2 pad is drawn taller than the vias for its minimum
# area (M2.d).
proc rows::pin_stack {x y} {
    via via1 $x $y
    via via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc rows::lead {net y x} {
    variable leads
    lappend leads [list $net $y $x]
}

proc rows::extend {x} {
    variable right
    if {$x > $right} { set right $x }
}

proc rows::label_at {name layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
}

# ----------------------------------------------------------------------------
# generator cells
# ----------------------------------------------------------------------------
# Label centres of a generated cell, in its own coordinates. The top cell is
# loaded again afterwards, because findlabel works in the edit cell only.
proc rows::probe {cell names} {
    variable probed
    variable top
    if {[info exists probed($cell)]} { return $probed($cell) }
    load $cell
    select top cell
    set bbox [box values]
    set found [dict create bbox $bbox]
    foreach name $names {
        # findlabel leaves the box where it was when the label is missing.
        box values {*}$bbox
        findlabel $name
        set b [box values]
        if {[lindex $b 2] - [lindex $b 0] > 0.1} { error "cell $cell has no label $name" }
        dict set found $name [list [lindex $b 0] [lindex $b 1]]
    }
    load $top
    set probed($cell) $found
    return $found
}

# Place a generator cell with its lower left corner at (x, y). Returns the
# cell's name and its placed bounding box.
proc rows::generate {device inst x y args} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    magic::gencell sg13g2::$device $inst {*}$args
    select cell $inst
    set placed [box values]
    return [list [instance list celldef $inst] $placed]
}

# One multi-finger MOS. Region k lies between fingers k-1 and k, so finger k
# joins regions k and k+1. Returns a dict of placed coordinates.
proc rows::mos {inst model w l nf x y} {
    lassign [generate $model $inst $x $y w $w l $l nf $nf guard 0 topc 1 botc 0 \
                 viasrc 0 viadrn 0 viagate 0 doports 1 full_metal 1] cell placed
    if {$nf == 1} {
        set names {D S G}
        set first D; set second S; set gate G
    } else {
        set names {D0 S1 G0}
        set first D0; set second S1; set gate G0
    }
    set found [probe $cell $names]
    set local [dict get $found bbox]
    set ox [expr {[lindex $placed 0] - [lindex $local 0]}]
    set oy [expr {[lindex $placed 1] - [lindex $local 1]}]
    lassign [dict get $found $first] x0 ry
    set pitch [expr {[lindex [dict get $found $second] 0] - $x0}]
    lassign [dict get $found $gate] gx0 gy
    set regions {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend regions [expr {$ox + $x0 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$ox + $gx0 + $k * $pitch}]
    }
    return [dict create bbox $placed regions $regions region_y [expr {$oy + $ry}] \
                gates $gates gate_y [expr {$oy + $gy}]]
}

# ----------------------------------------------------------------------------
# device rows
# ----------------------------------------------------------------------------
# A row from the bottom up: tap stripe, source/drain tracks, devices, gate
# tracks. Each segment is {instance model w l gate-nets region-nets}, with one
# more region net than gate nets. A finger whose gate and both regions are on
# one net is a dummy.
proc rows::row {x0 y0 tapnet segments} {
    set pitch 0.8
    set sdnets {}
    set gatenets {}
    set pmos 0
    foreach segment $segments {
        lassign $segment inst model w l gates regions
        if {[llength $regions] != [llength $gates] + 1} {
            error "segment $inst: [llength $gates] gates need [expr {[llength $gates] + 1}] regions"
        }
        if {[string match *pmos $model]} { set pmos 1 }
        foreach net $regions { if {$net ni $sdnets} { lappend sdnets $net } }
        foreach net $gates { if {$net ni $gatenets} { lappend gatenets $net } }
    }

    # vertical plan
    set tap_y [expr {$y0 + 0.2}]
    set track_y0 [expr {$y0 + 1.3}]
    set device_y [expr {$track_y0 + ([llength $sdnets] - 1) * $pitch + 0.8}]

    # devices
    set x [expr {$x0 + 0.5}]
    set placed {}
    set top $device_y
    foreach segment $segments {
        lassign $segment inst model w l gates regions
        set nf [llength $gates]
        set geometry [mos $inst $model $w $l $nf $x $device_y]
        lappend placed [list $geometry $gates $regions]
        set bbox [dict get $geometry bbox]
        set x [expr {[lindex $bbox 2] + 1.0}]
        if {[lindex $bbox 3] > $top} { set top [lindex $bbox 3] }
    }
    set x_end [expr {$x - 0.5}]
    set gate_y0 [expr {$top + 0.75}]

    # stubs to the tracks
    set start [dict create]
    foreach entry $placed {
        lassign $entry geometry gates regions
        set ry [dict get $geometry region_y]
        foreach rx [dict get $geometry regions] net $regions {
            set ty [expr {$track_y0 + [lsearch -exact $sdnets $net] * $pitch}]
            rect metal1 [expr {$rx - 0.13}] [expr {$ty - 0.15}] [expr {$rx + 0.13}] $ry
            via via1 $rx $ty
            set key "sd:$net"
            if {![dict exists $start $key] || $rx < [dict get $start $key]} { dict set start $key $rx }
        }
        set gy [dict get $geometry gate_y]
        foreach gx [dict get $geometry gates] net $gates {
            set ty [expr {$gate_y0 + [lsearch -exact $gatenets $net] * $pitch}]
            rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$ty + 0.15}]
            via via1 $gx $ty
            set key "g:$net"
            if {![dict exists $start $key] || $gx < [dict get $start $key]} { dict set start $key $gx }
        }
    }
    foreach net $sdnets {
        lead $net [expr {$track_y0 + [lsearch -exact $sdnets $net] * $pitch}] [expr {[dict get $start "sd:$net"] - 0.15}]
    }
    foreach net $gatenets {
        lead $net [expr {$gate_y0 + [lsearch -exact $gatenets $net] * $pitch}] [expr {[dict get $start "g:$net"] - 0.15}]
    }

    # tap stripe and well
    if {$pmos} {
        rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.4}] [expr {$x_end + 0.5}] [expr {$device_y + 0.4}]
        rect nsubdiff [expr {$x0 - 0.1}] [expr {$tap_y - 0.28}] [expr {$x_end + 0.1}] [expr {$tap_y + 0.28}]
        rect nsubdiffcont $x0 [expr {$tap_y - 0.18}] $x_end [expr {$tap_y + 0.18}]
    } else {
        rect psubdiff [expr {$x0 - 0.1}] [expr {$tap_y - 0.28}] [expr {$x_end + 0.1}] [expr {$tap_y + 0.28}]
        rect psubdiffcont $x0 [expr {$tap_y - 0.18}] $x_end [expr {$tap_y + 0.18}]
    }
    via via1 [expr {$x_end - 0.3}] $tap_y
    lead $tapnet $tap_y [expr {$x_end - 0.45}]

    extend $x_end
    return [expr {$gate_y0 + ([llength $gatenets] - 1) * $pitch + 0.15 + ($pmos ? 0.2 : 0.0)}]
}

# ----------------------------------------------------------------------------
# passive devices
# ----------------------------------------------------------------------------
# MIM capacitor with its bottom plate (Metal5) and top plate (TopMetal1)
# brought down to M2 at the right edge. offset moves both leads up, so that
# capacitors placed side by side keep their leads apart.
proc rows::cap {inst w l x y top_net bottom_net offset} {
    lassign [generate cap_cmim $inst $x $y w $w l $l doports 1] cell placed
    lassign $placed x1 y1 x2 y2
    set yb [expr {$y1 + 1.0 + $offset}]
    set yt [expr {$y1 + 5.0 + $offset}]

    # bottom plate tab
    rect metal5 [expr {$x2 - 0.5}] [expr {$yb - 0.5}] [expr {$x2 + 2.5}] [expr {$yb + 0.5}]
    stack [expr {$x2 + 2.0}] $yb
    lead $bottom_net $yb [expr {$x2 + 1.85}]

    # top plate tab
    rect metal6 [expr {$x2 - 2.5}] [expr {$yt - 1.0}] [expr {$x2 + 5.0}] [expr {$yt + 1.0}]
    square via5 [expr {$x2 + 4.0}] $yt 0.4
    stack [expr {$x2 + 4.0}] $yt
    lead $top_net $yt [expr {$x2 + 3.85}]

    extend [expr {$x2 + 5.0}]
    return [list [expr {$x2 + 5.0}] $y2]
}

# Poly resistor standing upright, R1 at the top, R2 at the bottom and its
# guard ring on the bulk net. Without the bar (CntB.h1) the heads carry vias
# to M2, which the leads join.
proc rows::resistor {inst w l x y net1 net2 bulk_net} {
    lassign [generate rppd $inst $x $y w $w l $l bar 0 doports 1] cell placed
    set found [probe $cell {R1 R2 B}]
    set local [dict get $found bbox]
    set ox [expr {[lindex $placed 0] - [lindex $local 0]}]
    set oy [expr {[lindex $placed 1] - [lindex $local 1]}]
    foreach name {R1 R2} net [list $net1 $net2] {
        lassign [dict get $found $name] px py
        lead $net [expr {$oy + $py}] [expr {$ox + $px - 0.3}]
    }
    lassign [dict get $found B] px py
    via via1 [expr {$ox + $px}] [expr {$oy + $py}]
    lead $bulk_net [expr {$oy + $py}] [expr {$ox + $px - 0.15}]
    extend [lindex $placed 2]
    return $placed
}

# ----------------------------------------------------------------------------
# kit cells
# ----------------------------------------------------------------------------
proc rows::read_kit_cells {} {
    variable kit_cells_read
    variable top
    if {$kit_cells_read} { return }
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    load $top
    set kit_cells_read 1
}

# sg13g2_inv_1 cells in abutment. Each A pin drops to an M2 track below the
# row and each Y pin rises to one above it, on M3 stubs that never run side
# by side, because the two pins are only 0.5 um apart.
proc rows::inverters {x0 y0 pairs} {
    read_kit_cells
    set pitch 0.8
    set count [llength $pairs]
    set below_y0 [expr {$y0 + 0.3}]
    set cell_y [expr {$below_y0 + ($count - 1) * $pitch + 1.0}]
    set above_y0 [expr {$cell_y + 3.78 + 1.0}]
    set k 0
    foreach pair $pairs {
        lassign $pair input output
        set x [expr {$x0 + $k * 1.44}]
        box [um $x]um [um $cell_y]um [um $x]um [um $cell_y]um
        getcell sg13g2_inv_1 child 0 0

        set ax [expr {$x + 0.47}]
        set ay [expr {$cell_y + 1.685}]
        set ty [expr {$below_y0 + $k * $pitch}]
        pin_stack $ax $ay
        rect metal3 [expr {$ax - 0.15}] [expr {$ty - 0.15}] [expr {$ax + 0.15}] $ay
        via via2 $ax $ty
        lead $input $ty [expr {$ax - 0.15}]

        set yx [expr {$x + 0.97}]
        set yy [expr {$cell_y + 2.7}]
        set ty [expr {$above_y0 + $k * $pitch}]
        pin_stack $yx $yy
        rect metal3 [expr {$yx - 0.15}] $yy [expr {$yx + 0.15}] [expr {$ty + 0.15}]
        via via2 $yx $ty
        lead $output $ty [expr {$yx - 0.15}]
        incr k
    }
    set x_end [expr {$x0 + $count * 1.44}]
    via via1 [expr {$x_end - 0.3}] $cell_y
    lead VSS $cell_y [expr {$x_end - 0.45}]
    via via1 [expr {$x_end - 0.3}] [expr {$cell_y + 3.78}]
    lead VDD [expr {$cell_y + 3.78}] [expr {$x_end - 0.45}]
    extend $x_end
    return [expr {$above_y0 + ($count - 1) * $pitch + 0.15}]
}

# ----------------------------------------------------------------------------
# channel router
# ----------------------------------------------------------------------------
# Objects are stacked in one column and hand each net over as an M2 lead at
# their own height, which runs right into the channel. Each net gets one M3
# track there that spans its leads. Tracks are packed by the
# left-edge rule, so nets whose spans do not overlap share a column.
proc rows::route {ports} {
    variable leads
    variable right
    set x_channel [expr {$right + 1.5}]
    set pitch 0.7

    set spans [dict create]
    foreach entry $leads {
        lassign $entry net y x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set spans $net [list $y $y]
        }
    }
    set keyed {}
    dict for {net span} $spans { lappend keyed [list [lindex $span 0] $net] }
    set order {}
    foreach pair [lsort -real -index 0 [lsort -index 1 $keyed]] { lappend order [lindex $pair 1] }

    set ends {}
    set column [dict create]
    foreach net $order {
        lassign [dict get $spans $net] low high
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 1.0 < $low} { set chosen $k; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set column $net $chosen
    }

    dict for {net k} $column {
        lassign [dict get $spans $net] low high
        set x [expr {$x_channel + $k * $pitch}]
        if {$high - $low < 0.6} { set high [expr {$low + 0.6}] }
        rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        if {$net in $ports} {
            label_at $net metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$low + 0.15}]
        }
    }
    foreach entry $leads {
        lassign $entry net y x
        set xt [expr {$x_channel + [dict get $column $net] * $pitch}]
        rect metal2 $x [expr {$y - 0.15}] [expr {$xt + 0.15}] [expr {$y + 0.15}]
        via via2 $xt $y
    }
    foreach net $ports {
        if {![dict exists $spans $net]} { error "port $net reaches no lead" }
    }
    dict for {net span} $spans {
        set count 0
        foreach entry $leads { if {[lindex $entry 0] eq $net} { incr count } }
        if {$count < 2 && $net ni $ports} { puts "warning: net $net has one lead" }
    }
    return [expr {$x_channel + [llength $ends] * $pitch}]
}

proc rows::start {name} {
    variable top
    variable leads
    variable right
    set top $name
    set leads {}
    set right 0.0
    drc off
    load $name
}

proc rows::finish {name gds} {
    variable top
    load $top
    select top cell
    gds write $gds
}
