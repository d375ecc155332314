# ============================================================================
# cal_dac.tcl  generator of the cal_dac layout, typed out by Magic
# ============================================================================
set here [file dirname [info script]]
source [file join $here rows.tcl]

set ports {D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 IREF OUTP OUTN VDD VSS}
set output [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
rows::read_netlist [file join $here .. build xschem raw cal_dac.spice]
rows::start cal_dac

proc alternate {source drain fingers} {
    set regions {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend regions [expr {$k % 2 ? $drain : $source}]
    }
    return $regions
}

# sizes of parts that share a segment or must match
proc same {args} {
    set first [lrange [rows::fingers [lindex $args 0]] 0 1]
    foreach name [lrange $args 1 end] {
        if {[lrange [rows::fingers $name] 0 1] ne $first} {
            error "[lindex $args 0] and $name differ in finger size, so they cannot share a segment"
        }
    }
    return $first
}

proc count {name} {
    return [lindex [rows::fingers $name] 2]
}

set y 0.0

# ----------------------------------------------------------------------------
# collector capacitors
# ----------------------------------------------------------------------------
lassign [rows::size XCCP] w l
lassign [rows::cap ccp $w $l 0.0 $y sump gatep 0.0] x_end y_end
lassign [rows::size XCCN] w l
lassign [rows::cap ccn $w $l [expr {$x_end + 3.0}] $y sumn gaten 0.8] x_end y_end
set y [expr {$y_end + 2.0}]

# ----------------------------------------------------------------------------
# reference, collectors and output mirrors
# ----------------------------------------------------------------------------
# XMR (two fingers) and XMRC share the diode's VDD source.
if {[count XMR] != 2 || [count XMRC] != 1} { error "the reference segment needs XMR of 2 fingers and XMRC of 1" }
lassign [same XMR XMRC] wr lr
lassign [same XMCP XMCN] wc lc
set collector [count XMCP]
set y [rows::row 0.0 $y VDD [list \
    [list mr  sg13_lv_pmos $wr $lr {IREF IREF IREF} {VDD IREF VDD nbias}] \
    [list mcp sg13_lv_pmos $wc $lc [lrepeat $collector IREF] [alternate sump gatep $collector]] \
    [list mcn sg13_lv_pmos $wc $lc [lrepeat $collector IREF] [alternate sumn gaten $collector]]]]
set y [expr {$y + 1.0}]

# XM1 (2 fingers) in the middle of XM2 (4 fingers), on shared VDD sources
if {[count XM1P] != 2 || [count XM2P] != 4} { error "the mirror segment needs XM1P of 2 fingers and XM2P of 4" }
lassign [same XM1P XM2P XM1N XM2N] wm lm
set y [rows::row 0.0 $y VDD [list \
    [list m12p sg13_lv_pmos $wm $lm [lrepeat 6 gatep] {VDD OUTP VDD sump VDD OUTP VDD}] \
    [list m12n sg13_lv_pmos $wm $lm [lrepeat 6 gaten] {VDD OUTN VDD sumn VDD OUTN VDD}]]]
set y [expr {$y + 2.5}]

# ----------------------------------------------------------------------------
# nMOS bias sinks
# ----------------------------------------------------------------------------
lassign [same XMND XMNL XMBP XMBN] wn ln
if {[count XMBP] != 1 || [count XMBN] != 1} { error "XMBP and XMBN must be single fingers" }
set y [rows::row 0.0 $y VSS [list \
    [list mnd sg13_lv_nmos $wn $ln [lrepeat [count XMND] nbias] [alternate VSS nbias [count XMND]]] \
    [list mbp sg13_lv_nmos $wn $ln {nbias} {VSS gatep}] \
    [list mbn sg13_lv_nmos $wn $ln {nbias} {VSS gaten}]]]
set y [expr {$y + 1.0}]

# XMNL in three rows of near equal length
set total [count XMNL]
for {set k 0} {$k < 3} {incr k} {
    set fingers [expr {($total + $k) / 3}]
    set y [rows::row 0.0 $y VSS [list [list mnl$k sg13_lv_nmos $wn $ln [lrepeat $fingers nbias] [alternate VSS n9 $fingers]]]]
    set y [expr {$y + 1.0}]
}

# ----------------------------------------------------------------------------
# branch switches and bit complements
# ----------------------------------------------------------------------------
set switches {}
set pairs {}
for {set k 9} {$k >= 0} {incr k -1} {
    lassign [same XP$k XN$k] w l
    lappend switches [list sw$k sg13_lv_nmos $w $l [list D$k db$k] [list sump b${k}_5 sumn]]
    lappend pairs [list D$k db$k]
}
set y [rows::row 0.0 $y VSS $switches]
set y [expr {$y + 2.0}]
set y [rows::inverters 0.5 $y $pairs]
set y [expr {$y + 2.0}]

# ----------------------------------------------------------------------------
# ladder placement
# ----------------------------------------------------------------------------
# The units stand in rows of two. Positions (r, c) and (R - 1 - r, 1 - c)
# form a mirror pair about the centre of the array. The pairs nearest the
# centre take the odd unit of each group, two groups to a pair. The other
# pairs go to the bits and the termination in turn from the centre outwards,
# so that every group spreads from the middle to the edges.
set groups {9 8 7 6 5 4 3 2 1 0 T}
set total 0
foreach group $groups {
    set pattern [expr {$group eq "T" ? {XT*} : "XB$group? XS$group?"}]
    set units($group) {}
    foreach name [lsort [dict keys $rows::devices]] {
        foreach glob $pattern {
            if {[string match $glob $name]} { lappend units($group) $name }
        }
    }
    incr total [llength $units($group)]
}
if {$total % 2} { error "$total ladder units do not fill rows of two" }
set rows_active [expr {$total / 2}]

set singles {}
foreach group $groups {
    if {[llength $units($group)] % 2} {
        lappend singles [lindex $units($group) end]
        set units($group) [lrange $units($group) 0 end-1]
    }
}

set mirror_pairs {}
set middle [expr {($rows_active - 1) / 2.0}]
for {set r 0} {$r < $rows_active} {incr r} {
    foreach c {0 1} {
        set partner [list [expr {$rows_active - 1 - $r}] [expr {1 - $c}]]
        if {[list $r $c] eq $partner || $r > [lindex $partner 0] || ($r == [lindex $partner 0] && $c > [lindex $partner 1])} {
            continue
        }
        lappend mirror_pairs [list [expr {abs($r - $middle)}] [list $r $c] $partner]
    }
}
set mirror_pairs [lsort -real -index 0 $mirror_pairs]

set index 0
set turn 0
foreach entry $mirror_pairs {
    lassign $entry distance first second
    if {$index < [llength $singles] / 2} {
        set members [lrange $singles [expr {2 * $index}] [expr {2 * $index + 1}]]
    } else {
        while {[llength $units([lindex $groups [expr {$turn % [llength $groups]}]])] < 2} { incr turn }
        set group [lindex $groups [expr {$turn % [llength $groups]}]]
        incr turn
        set members [lrange $units($group) 0 1]
        set units($group) [lrange $units($group) 2 end]
    }
    set place([join $first ,]) [lindex $members 0]
    set place([join $second ,]) [lindex $members 1]
    incr index
}

# centroid of each group against the centre of the array, in unit rows and columns
foreach group $groups {
    set sum_r 0.0
    set sum_c 0.0
    set members 0
    foreach key [array names place] {
        set name $place($key)
        if {($group eq "T" && [string match XT* $name]) || [regexp "^X\[BS\]$group\[A-E\]$" $name]} {
            lassign [split $key ,] r c
            set sum_r [expr {$sum_r + $r - $middle}]
            set sum_c [expr {$sum_c + $c - 0.5}]
            incr members
        }
    }
    puts [format "ladder group %s: %d units, centroid off by %.2f rows and %.2f columns" $group $members \
        [expr {$sum_r / $members}] [expr {$sum_c / $members}]]
}

# ----------------------------------------------------------------------------
# ladder rows
# ----------------------------------------------------------------------------
# A row of dummy units, gate, source and drain on VDD, closes the array at
# each end.
lassign [same XB9A XT1] wu lu
set dummy_row [list [list dummy_a sg13_lv_nmos $wu $lu {VDD} {VDD VDD}] \
                    [list dummy_b sg13_lv_nmos $wu $lu {VDD} {VDD VDD}]]
set y [rows::row 0.0 $y VSS [string map {dummy_ bottom_} $dummy_row]]
set y [expr {$y + 1.0}]
for {set r 0} {$r < $rows_active} {incr r} {
    set segments {}
    foreach c {0 1} {
        set name $place($r,$c)
        lassign [rows::nodes $name] drain gate source
        if {$gate ne "VDD"} { error "$name has its gate on $gate, not VDD" }
        lassign [same $name XB9A] w l
        lappend segments [list $name sg13_lv_nmos $w $l {VDD} [list $drain $source]]
    }
    set y [rows::row 0.0 $y VSS $segments]
    set y [expr {$y + 1.0}]
}
set y [rows::row 0.0 $y VSS [string map {dummy_ top_} $dummy_row]]

# ----------------------------------------------------------------------------
# channel and output
# ----------------------------------------------------------------------------
rows::route $ports
file mkdir $output
rows::finish cal_dac [file join $output cal_dac_magic.gds]
quit -noprompt
