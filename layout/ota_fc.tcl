# ============================================================================
# ota_fc.tcl  generator of the ota_fc layout, typed out by Magic
# ============================================================================
set here [file dirname [info script]]
source [file join $here rows.tcl]

set ports {INP INN OUTP OUTN VCMO CMC INJP INJN VBP VBPC VBNC VBN PH1 PH1B PH2 PH2B VDD VSS}
set output [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
rows::read_netlist [file join $here .. build xschem raw ota_fc.spice]
rows::start ota_fc

# count nets, of which share are b and the rest a, with the b evenly spread
proc spread {a b count share} {
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        if {int(($i + 1) * $share / $count) != int($i * $share / $count)} {
            lappend nets $b
        } else {
            lappend nets $a
        }
    }
    return $nets
}

# regions that alternate between source and drain, starting at the source
proc alternate {source drain fingers} {
    set regions {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend regions [expr {$k % 2 ? $drain : $source}]
    }
    return $regions
}

# sizes of parts that must match
proc same {first second} {
    if {[rows::fingers $first] ne [rows::fingers $second]} {
        error "$first and $second differ in size, so they cannot share rows"
    }
    return [rows::fingers $first]
}

set y 0.0

# ----------------------------------------------------------------------------
# CMFB capacitors, resistors and switches
# ----------------------------------------------------------------------------
# The resistors stand beside the capacitors, raised above the capacitors'
# leads, which pass beneath them. The switch rows sit over the capacitors,
# and their leads cross the resistor bodies, which carry no M2.
set x 0.0
set high $y
foreach {name top bottom} {
    XCcP CMC  OUTP
    XCcN CMC  OUTN
    XCsP cstp csbp
    XCsN cstn csbn
} offset {0.0 0.8 1.6 2.4} {
    lassign [rows::size $name] w l
    lassign [rows::cap [string tolower $name] $w $l $x $y $top $bottom $offset] x_end y_end
    set x [expr {$x_end + 3.0}]
    if {$y_end > $high} { set high $y_end }
}
lassign [rows::size XRdP] w l
lassign [rows::resistor rdp $w $l $x [expr {$y + 8.5}] degp VSS VSS] x1 y1 x2 y2
lassign [rows::size XRdN] w l
lassign [rows::resistor rdn $w $l [expr {$x2 + 3.0}] [expr {$y + 10.1}] degn VSS VSS] x1 y1 x2 y2
set resistor_top $y2

lassign [same XS1nP XS2nP] wn ln
lassign [same XS3P XS4P] ws ls
set y [rows::row 0.0 [expr {$high + 2.0}] VSS [list \
    [list s12np sg13_lv_nmos $wn $ln {PH1 PH2} {OUTP cstp VCMO}] \
    [list s34p  sg13_lv_nmos $ws $ls {PH1 PH2} {CMC csbp VBN}] \
    [list s12nn sg13_lv_nmos $wn $ln {PH1 PH2} {OUTN cstn VCMO}] \
    [list s34n  sg13_lv_nmos $ws $ls {PH1 PH2} {CMC csbn VBN}]]]
lassign [same XS1pP XS2pP] wp lp
set y [rows::row 0.0 [expr {$y + 2.5}] VDD [list \
    [list s12pp sg13_lv_pmos $wp $lp {PH1B PH2B} {OUTP cstp VCMO}] \
    [list s12pn sg13_lv_pmos $wp $lp {PH1B PH2B} {OUTN cstn VCMO}]]]
if {$y > $resistor_top - 1.0} { error "the switch rows reach the resistor heads" }
set y [expr {$resistor_top + 2.0}]

# ----------------------------------------------------------------------------
# nMOS sinks and CMFB trim devices
# ----------------------------------------------------------------------------
# Rows of the two sides in the order P N N P P N N P P N N P, so both sides
# share one centroid. The CMC fingers are spread among the VBN fingers.
lassign [same XMsP XMsN] w l sinks
lassign [same XMtP XMtN] wt lt trims
if {$wt != $w || $lt != $l} { error "XMsP and XMtP differ in size, so they cannot share rows" }
set total [expr {$sinks + $trims}]
set row_count 6
foreach side {P N} {
    set gates($side) [spread VBN CMC $total $trims]
    set used($side) 0
    set taken($side) 0
}
set count 0
foreach side {P N N P P N N P P N N P} {
    set fingers [expr {($total + $taken($side)) / $row_count}]
    incr taken($side)
    set first $used($side)
    set row_gates [lrange $gates($side) $first [expr {$first + $fingers - 1}]]
    incr used($side) $fingers
    set source [string map {P degp N degn} $side]
    set drain [string map {P INJP N INJN} $side]
    set y [rows::row 0.0 $y VSS [list [list sink$count sg13_lv_nmos $w $l $row_gates \
        [alternate $source $drain $fingers]]]]
    set y [expr {$y + 1.0}]
    incr count
}
if {$used(P) != $total || $used(N) != $total} { error "the sink rows hold $used(P) and $used(N) of $total fingers" }

# ----------------------------------------------------------------------------
# nMOS cascodes
# ----------------------------------------------------------------------------
lassign [same XMcnP XMcnN] w l fingers
foreach side {P N} {
    set drain [string map {P OUTP N OUTN} $side]
    set source [string map {P INJP N INJN} $side]
    set y [rows::row 0.0 $y VSS [list [list cn$side sg13_lv_nmos $w $l \
        [lrepeat $fingers VBNC] [alternate $source $drain $fingers]]]]
    set y [expr {$y + 1.0}]
}
set y [expr {$y + 1.5}]

# ----------------------------------------------------------------------------
# pMOS cascodes
# ----------------------------------------------------------------------------
lassign [same XMcpP XMcpN] w l fingers
set y [rows::row 0.0 $y VDD [list \
    [list cpp sg13_lv_pmos $w $l [lrepeat $fingers VBPC] [alternate topp OUTP $fingers]] \
    [list cpn sg13_lv_pmos $w $l [lrepeat $fingers VBPC] [alternate topn OUTN $fingers]]]]
set y [expr {$y + 1.0}]

# ----------------------------------------------------------------------------
# tail and folding sources on VBP
# ----------------------------------------------------------------------------
# Finger pairs on shared VDD sources, two for the tail to one for each
# folding source. Rows alternate T P N T and T N P T, with a dummy at each
# end.
lassign [same XMtopP XMtopN] w l top_fingers
lassign [rows::fingers XMtail] wt lt tail_fingers
if {$wt != $w || $lt != $l} { error "XMtail and XMtopP differ in size, so they cannot share rows" }
if {$tail_fingers != 2 * $top_fingers || $top_fingers % 2} {
    error "the rows need 2 tail fingers to each folding finger, in pairs"
}
for {set k 0} {$k < $top_fingers / 2} {incr k} {
    set drains [expr {$k % 2 ? {tail topn topp tail} : {tail topp topn tail}}]
    set regions {VDD VDD}
    set row_gates {VDD}
    foreach drain $drains {
        lappend regions $drain VDD
        lappend row_gates VBP VBP
    }
    lappend regions VDD
    lappend row_gates VDD
    set y [rows::row 0.0 $y VDD [list [list vbp$k sg13_lv_pmos $w $l $row_gates $regions]]]
    set y [expr {$y + 1.0}]
}

# ----------------------------------------------------------------------------
# input pair
# ----------------------------------------------------------------------------
# XM1 (A: INP, drain INJN) and XM2 (B: INN, drain INJP) in finger pairs that
# share a drain, ABBA repeated over BAAB repeated, in their own well on tail.
# The end dummies have gate, source and drain on tail.
lassign [same XM1 XM2] w l fingers
if {$fingers % 8} { error "the input pair needs a multiple of 8 fingers a side, not $fingers" }
set y [expr {$y + 2.0}]
foreach unit {{A B B A} {B A A B}} name {pair0 pair1} {
    set regions {tail tail}
    set row_gates {tail}
    foreach device [concat {*}[lrepeat [expr {$fingers / 8}] $unit]] {
        if {$device eq "A"} {
            lappend regions INJN tail
            lappend row_gates INP INP
        } else {
            lappend regions INJP tail
            lappend row_gates INN INN
        }
    }
    lappend regions tail
    lappend row_gates tail
    set y [rows::row 0.0 $y tail [list [list $name sg13_lv_pmos $w $l $row_gates $regions]]]
    set y [expr {$y + 1.0}]
}

# ----------------------------------------------------------------------------
# channel and output
# ----------------------------------------------------------------------------
rows::route $ports
file mkdir $output
rows::finish ota_fc [file join $output ota_fc_magic.gds]
quit -noprompt
