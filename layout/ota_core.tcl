# ------------------------------------------------------------------
# ota_core.tcl  folded-cascode OTA core placed and wired
# ------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# Transistor groups: fingers per device, finger width and length in um,
# fingers per placed unit and the rows that the group is spread over.

set groups {
    pair       {nfet_01v8  16  10.0  0.5   2  1}
    tail       {nfet_01v8  16  10.0  3.0   2  1}
    source_a   {pfet_01v8  54  20.0  3.0   2  4}
    source_b   {pfet_01v8   8  20.0  3.0   2  4}
    pcascode   {pfet_01v8  26  12.0  0.6   2  1}
    ncascode   {nfet_01v8  24  10.0  1.0   2  1}
    sink       {nfet_01v8  24   9.8  3.0   2  2}
    switch     {nfet_01v8   2   5.0  0.15  1  1}
}

# Kick varactors. Each half is drawn as two units in the order a b b a,
# so both halves of a gain share one centre: line, plates of halves a
# and b, W and L of one unit in um.
set kicks {
    XKT1  {tailg  ks1a  ks1b   3  1}
    XKT2  {tailg  kt2a  kt2b  12  1}
    XKT4  {tailg  kt4a  kt4b   6  1}
    XKT8  {tailg  kt8a  kt8b   9  1}
    XKS1  {sinkg  kt1a  kt1b   3  1}
    XKS2  {sinkg  ks2a  ks2b   9  1}
    XKS4  {sinkg  ks4a  ks4b   6  1}
    XKS8  {sinkg  ks8a  ks8b   9  1}
}

# MIMs: W and L in um
set mims {
    cc  {27  27}
    cx  {31  31}
}

# ---------------------------------------------------------------- devices
# Every row names its devices as gate, source and drain nets; a dummy
# unit ties all three to the row's supply.

set devices {
    XMIN1  {pair      inp    tail   fold1}
    XMIN2  {pair      inn    tail   fold2}
    XMT    {tail      tailg  avss   tail}
    XMS1A  {source_a  bp1    avdd   fold1}
    XMS2A  {source_a  bp1    avdd   fold2}
    XMS1B  {source_b  vctl   avdd   fold1}
    XMS2B  {source_b  vctl   avdd   fold2}
    XMPC1  {pcascode  bp2    fold1  outn}
    XMPC2  {pcascode  bp2    fold2  outp}
    XMNC1  {ncascode  bn1    sink1  outn}
    XMNC2  {ncascode  bn1    sink2  outp}
    XMK1   {sink      sinkg  avss   sink1}
    XMK2   {sink      sinkg  avss   sink2}
    XMCX1  {switch    cx     avss   cxp}
    XMCX2  {switch    cx     avss   cxn}
}

# ---------------------------------------------------------------- spines
# Vertical metal3 nets on each side, listed from the rows outward. The
# outputs come first, so the MIM plates reach them on metal3.

set spines_left  {outn inp bp1 bp2 bn1 cx tailg tail sink1 fold1 avdd cxn avss}
set spines_right {outp inn vctl sinkg sink2 fold2 avdd cxp avss}

set ports {avdd avss inp inn outp outn bp1 vctl bp2 bn1 tailg sinkg
           kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b
           ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b cx}
set probes {fold1 fold2 sink1 sink2 tail}

# ---------------------------------------------------------------- drawing helpers
# Coordinates are in internal units of 5 nm.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
    rect m2 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 38}] [expr {$y - 28}] [expr {$x + 38}] [expr {$y + 28}]
    rect m3 [expr {$x - 33}] [expr {$y - 38}] [expr {$x + 33}] [expr {$y + 38}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
    box values [expr {$x - 32}]i [expr {$y - 32}]i [expr {$x + 32}]i [expr {$y + 32}]i
    sky130::via3_draw
}

proc pin {net layer x y {port 0}} {
    box values [expr {$x - 20}]i [expr {$y - 20}]i [expr {$x + 20}]i [expr {$y + 20}]i
    label $net c $layer
    if {$port} {
        port make
    }
}

proc select_bbox {layer} {
    box values -1000000i -1000000i 1000000i 1000000i
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# ---------------------------------------------------------------- units
# One kit cell per size, measured once: contact columns, gate pads and
# the outline, all relative to the cell origin.

array set unit_cache {}

proc unit {kind w l nf} {
    global unit_cache
    set key "$kind $w $l $nf"
    if {[info exists unit_cache($key)]} {
        return $unit_cache($key)
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 1]
    load $name
    select top cell
    set outline [box values]
    switch $kind {
        pfet_01v8     { set contact pdc }
        cap_var_lvt   { set contact nsc }
        default       { set contact ndc }
    }
    lassign [select_bbox $contact] cx1 cy1 cx2 cy2
    lassign [select_bbox pc] px1 py1 px2 py2
    set poly [select_bbox poly]
    set well [select_bbox nwell]
    load ota_core

    if {($cx2 - $cx1 - 34) % $nf} {
        error "$kind: contact columns off the 5 nm grid"
    }
    set step [expr {($cx2 - $cx1 - 34) / $nf}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$cx1 + 17 + $j * $step}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($cx1 + 17 + $k * $step + $cx1 + 17 + ($k + 1) * $step) / 2}]
    }
    set unit_cache($key) [dict create name $name outline $outline \
        columns $columns gates $gates ybot $cy1 ytop $cy2 poly $poly well $well \
        pad_top [expr {$py2 - 17}] pad_bot [expr {$py1 + 17}]]
    return $unit_cache($key)
}

proc place {name x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    return [getcell $name child 0 0 parent ${x}i ${y}i]
}

# ---------------------------------------------------------------- sequences
# ABBA interleaving of two matched devices, n units each, with the last
# pair as AB when n is odd.

proc abba {a b n} {
    set sequence {}
    for {set k 0} {$k < 2 * $n} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {
            lappend sequence $a
        } else {
            lappend sequence $b
        }
    }
    return $sequence
}

# Both sides spread over a number of rows, the first rows taking the
# odd units.
proc spread {a b rows} {
    set n [units_of $a]
    set sequences {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend sequences [abba $a $b [expr {$n / $rows + ($r < $n % $rows)}]]
    }
    return $sequences
}

proc units_of {device} {
    global devices groups
    set group [lindex [dict get $devices $device] 0]
    lassign [dict get $groups $group] kind fingers width length per_unit
    if {$fingers % $per_unit} {
        error "$device: $fingers fingers do not split into units of $per_unit"
    }
    return [expr {$fingers / $per_unit}]
}

# ---------------------------------------------------------------- rows
# A row of units on one axis inside a tap ring. Metal2 tracks run over
# the diffusion for sources and drains, above the gate pads for gates,
# and just inside the ring for the supply.

set tracks {}
set straps {}
set rows_top 0
set rows_half 0

proc row {ybottom supply members} {
    global devices groups tracks straps rows_top rows_half
    set kick [string match kick* [lindex $members 0]]

    # units and their nets
    set specs {}
    foreach member $members {
        lassign $member what kind w l nf
        if {$what eq "dummy"} {
            lappend specs [list [unit $kind $w $l $nf] $supply $supply $supply 1]
        } elseif {$kick} {
            lappend specs [list [unit $kind $w $l $nf] [lindex $member 5] [lindex $member 6] [lindex $member 6] 0]
        } else {
            lassign [dict get $devices $what] group gate source drain
            lassign [dict get $groups $group] kind fingers w l nf
            lappend specs [list [unit $kind $w $l $nf] $gate $source $drain 0]
        }
    }

    # placement with the top gate pads in line
    set gap [expr {$kick ? 280 : 80}]
    set width [expr {-$gap}]
    set span 0
    foreach spec $specs {
        set cell [lindex $spec 0]
        lassign [dict get $cell outline] x1 y1 x2 y2
        incr width [expr {$x2 - $x1 + $gap}]
        set span [expr {max($span, [dict get $cell pad_top] - [dict get $cell pad_bot])}]
    }
    set left [expr {-$width / 2}]
    set right [expr {$left + $width}]
    set pad_y [expr {$ybottom + 180 + $span}]
    set x $left
    set placed {}
    foreach spec $specs {
        set cell [lindex $spec 0]
        lassign [dict get $cell outline] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set cy [expr {$pad_y - [dict get $cell pad_top]}]
        place [dict get $cell name] $cx $cy
        lappend placed [list $cx $cy {*}$spec]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }

    # source and drain tracks spread over the diffusion
    set track_y {}
    if {!$kick} {
        set nets {}
        set low -1000000
        set high 1000000
        foreach item $placed {
            lassign $item cx cy cell gate source drain dummy
            foreach net [list $drain $source] {
                if {$net ni $nets} { lappend nets $net }
            }
            set low [expr {max($low, $cy + [dict get $cell ybot])}]
            set high [expr {min($high, $cy + [dict get $cell ytop])}]
        }
        set k 0
        foreach net $nets {
            incr k
            dict set track_y $net [expr {$low + $k * ($high - $low) / ([llength $nets] + 1)}]
        }
    }

    # gate tracks above the pads, then the supply
    set k 0
    foreach item $placed {
        lassign $item cx cy cell gate source drain dummy
        if {!$dummy && ![dict exists $track_y $gate]} {
            dict set track_y $gate [expr {$pad_y + 140 + $k * 180}]
            incr k
        }
    }
    set supply_y [expr {$pad_y + 140 + $k * 180}]

    # unit wiring
    foreach item $placed {
        lassign $item cx cy cell gate source drain dummy
        set columns [dict get $cell columns]
        set gates [dict get $cell gates]
        set first [expr {$cx + [lindex $gates 0]}]
        set last [expr {$cx + [lindex $gates end]}]
        set pad_bot [expr {$cy + [dict get $cell pad_bot]}]
        rect m1 [expr {min($first, $cx) - 40}] [expr {$pad_y - 23}] [expr {max($last, $cx) + 40}] [expr {$pad_y + 23}]
        rect m1 [expr {min($first, $cx) - 40}] [expr {$pad_bot - 23}] [expr {max($last, $cx) + 40}] [expr {$pad_bot + 23}]
        if {$dummy} {
            rect m1 [expr {$cx + [lindex $columns 0] - 23}] [expr {$cy + [dict get $cell ytop] - 60}] \
                [expr {$cx + [lindex $columns end] + 23}] [expr {$pad_y + 23}]
        } else {
            set gy [dict get $track_y $gate]
            rect m1 [expr {$cx - 26}] [expr {$pad_y - 23}] [expr {$cx + 26}] [expr {$gy + 26}]
            via1 $cx $gy
        }
        if {$kick} {
            # The well is stretched over the gate contacts, which Magic's
            # rules want covered by 0.15 um.
            lassign [dict get $cell well] wx1 wy1 wx2 wy2
            lassign [dict get $cell poly] qx1 qy1 qx2 qy2
            rect nwell [expr {$cx + $wx1}] [expr {$cy + $qy1 - 40}] [expr {$cx + $wx2}] [expr {$cy + $qy2 + 40}]
            via1 $cx $cy
            lappend straps [list $drain $cx $cy]
            continue
        }
        # Folding sources put the folding node on the shared middle column,
        # which halves its junction and keeps it off the neighbour's edge.
        # The pair keeps its drains outside, because with them moved the
        # open-loop DC bench stalled its time step at the slow corner.
        if {[string match fold* $drain] && $source eq "avdd"} {
            set inner $drain
            set outer $source
        } else {
            set inner $source
            set outer $drain
        }
        set j 0
        foreach column $columns {
            via1 [expr {$cx + $column}] [dict get $track_y [expr {$j % 2 ? $inner : $outer}]]
            incr j
        }
    }

    # tap ring tied to the supply track
    set ring_x1 [expr {$left - 200}]
    set ring_x2 [expr {$right + 200}]
    set ring_y1 $ybottom
    set ring_y2 [expr {$supply_y + 180}]
    if {$supply eq "avdd"} {
        rect nwell [expr {$ring_x1 - 120}] [expr {$ring_y1 - 120}] [expr {$ring_x2 + 120}] [expr {$ring_y2 + 120}]
        ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 nsd nsc
    } else {
        ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 psd psc
    }
    via1 $ring_x1 $supply_y
    via1 $ring_x2 $supply_y

    foreach {net y} [list {*}$track_y $supply $supply_y] {
        lappend tracks [list $net $y [expr {$ring_x1 - 40}] [expr {$ring_x2 + 40}]]
    }
    set rows_top [expr {max($rows_top, $ring_y2)}]
    set rows_half [expr {max($rows_half, $ring_x2 + 200)}]
    return $ring_y2
}

# Tap ring on its centre line, contacts held back from the corners
proc ring {x1 y1 x2 y2 diffusion contact} {
    foreach side [list [list $x1 $y1 $x2 $y1 60 0] [list $x1 $y2 $x2 $y2 60 0] \
                       [list $x1 $y1 $x1 $y2 0 60] [list $x2 $y1 $x2 $y2 0 60]] {
        lassign $side a b c d inset_x inset_y
        rect $diffusion [expr {$a - 41}] [expr {$b - 41}] [expr {$c + 41}] [expr {$d + 41}]
        rect li [expr {$a - 17}] [expr {$b - 17}] [expr {$c + 17}] [expr {$d + 17}]
        rect m1 [expr {$a - 23}] [expr {$b - 23}] [expr {$c + 23}] [expr {$d + 23}]
        set inner [list [expr {$a - 17 + $inset_x}] [expr {$b - 17 + $inset_y}] \
                        [expr {$c + 17 - $inset_x}] [expr {$d + 17 - $inset_y}]]
        rect $contact {*}$inner
        rect mcon {*}$inner
    }
}

# ---------------------------------------------------------------- row contents

proc members {sequence} {
    global devices groups
    set result {}
    foreach device $sequence {
        lassign [dict get $groups [lindex [dict get $devices $device] 0]] kind fingers w l nf
        lappend result [list $device $kind $w $l $nf]
    }
    return $result
}

proc dummy {group} {
    global groups
    lassign [dict get $groups $group] kind fingers w l nf
    return [list dummy $kind $w $l $nf]
}

proc with_dummies {group sequence} {
    return [list [dummy $group] {*}[members $sequence] [dummy $group]]
}

# ---------------------------------------------------------------- floorplan
load ota_core
snap internal
set spacing 600

set kick_members {}
dict for {name kick} $kicks {
    lassign $kick line plate_a plate_b w l
    foreach plate [list $plate_a $plate_b $plate_b $plate_a] {
        lappend kick_members [list kick cap_var_lvt $w $l 1 $line $plate]
    }
}
set y [expr {[row 0 avss $kick_members] + $spacing}]

foreach sequence [spread XMK1 XMK2 [lindex [dict get $groups sink] 5]] {
    set y [expr {[row $y avss [with_dummies sink $sequence]] + $spacing}]
}
foreach {group a b} {ncascode XMNC1 XMNC2  switch XMCX1 XMCX2} {
    set y [expr {[row $y avss [with_dummies $group [abba $a $b [units_of $a]]]] + $spacing}]
}
set y [expr {[row $y avss [with_dummies tail [lrepeat [units_of XMT] XMT]]] + $spacing}]
set y [expr {[row $y avss [with_dummies pair [abba XMIN1 XMIN2 [units_of XMIN1]]]] + 2 * $spacing}]
set y [expr {[row $y avdd [with_dummies pcascode [abba XMPC1 XMPC2 [units_of XMPC1]]]] + $spacing}]

# folding sources, both shares interleaved in every row
set rows [lindex [dict get $groups source_a] 5]
foreach first [spread XMS1A XMS2A $rows] second [spread XMS1B XMS2B $rows] {
    set y [expr {[row $y avdd [with_dummies source_a [concat $first $second]]] + $spacing}]
}

# ---------------------------------------------------------------- spines
set spine_x {}
set k 0
foreach net $spines_right {
    dict lappend spine_x $net [expr {$rows_half + 300 + $k * 240}]
    incr k
}
set k 0
foreach net $spines_left {
    dict lappend spine_x $net [expr {-$rows_half - 300 - $k * 240}]
    incr k
}

set span {}
foreach {net y x1 x2} [concat {*}$tracks] {
    if {![dict exists $spine_x $net]} {
        error "no spine for $net"
    }
    foreach x [dict get $spine_x $net] {
        set x1 [expr {min($x1, $x - 50)}]
        set x2 [expr {max($x2, $x + 50)}]
        via2 $x $y
        if {[dict exists $span $x]} {
            lassign [dict get $span $x] low high
            dict set span $x [list [expr {min($low, $y)}] [expr {max($high, $y)}] $net]
        } else {
            dict set span $x [list $y $y $net]
        }
    }
    # folding-node tracks at minimum width
    set half [expr {[string match fold* $net] ? 14 : 40}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc reach {x y} {
    global span
    lassign [dict get $span $x] low high net
    dict set span $x [list [expr {min($low, $y)}] [expr {max($high, $y)}] $net]
}

# ---------------------------------------------------------------- MIMs
# Each side's two MIMs sit over the top rows beside the output spine,
# the compensation capacitor above. The output spine reaches each plate
# through metal3 as tall as the plate, because Magic wants any other
# metal3 edge 1.34 um from the capacitor. Top plates reach their spines
# on metal4 from the outer side, so the right pair is mirrored to keep
# the kit's bottom-plate straps on the inner side.

proc mim {w l} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $name
    set plate [select_bbox m3]
    set top [select_bbox mimcap]
    load ota_core
    return [list $name $plate $top]
}

proc place_mim {name x y mirrored} {
    set instance [place $name $x $y]
    if {$mirrored} {
        select cell $instance
        sideways
        select clear
    }
}

foreach side {left right} sign {-1 1} output {outn outp} switched {cxn cxp} {
    set output_x [dict get $spine_x $output]
    set avss_x [lindex [dict get $spine_x avss] [expr {$side eq "left" ? "end" : 0}]]
    set switched_x [dict get $spine_x $switched]

    set top_y [expr {$rows_top - 200}]
    foreach size {cc cx} net [list avss $switched] net_x [list $avss_x $switched_x] {
        lassign [mim {*}[dict get $mims $size]] name plate top
        lassign $plate px1 py1 px2 py2
        set x [expr {$output_x - $sign * (320 + ($px2 - $px1) / 2)}]
        set y [expr {$top_y - $py2}]
        place_mim $name $x $y [expr {$sign > 0}]

        # bottom plate
        rect m3 [expr {min($output_x, $x)}] [expr {$y + $py1}] [expr {max($output_x, $x)}] [expr {$y + $py2}]
        set middle [expr {$y + ($py1 + $py2) / 2}]
        reach $output_x $middle

        # top plate
        lassign $top tx1 ty1 tx2 ty2
        set edge [expr {$sign > 0 ? $x - $tx1 - 200 : $x + $tx1 + 200}]
        via3 $net_x $middle
        reach $net_x $middle
        rect m4 [expr {min($net_x, $edge)}] [expr {$middle - 60}] [expr {max($net_x, $edge)}] [expr {$middle + 60}]

        set top_y [expr {$y + $py1 - 400}]
    }
}

dict for {x extent} $span {
    lassign $extent low high net
    rect m3 [expr {$x - 50}] [expr {$low - 50}] [expr {$x + 50}] [expr {$high + 50}]
}

# ---------------------------------------------------------------- labels
# The two units of a kick half meet on a metal3 track below the row,
# and the first unit's strap carries the pin.
set strap_x {}
foreach {net x y} [concat {*}$straps] {
    dict lappend strap_x $net $x
}
set join_y -300
set block_bottom [expr {$join_y - 150 * [dict size $strap_x] - 100}]
foreach {net x y} [concat {*}$straps] {
    set track [expr {$join_y - 150 * [lsearch [dict keys $strap_x] $net]}]
    set xs [dict get $strap_x $net]
    if {$x == [lindex $xs 0]} {
        rect m2 [expr {$x - 40}] $block_bottom [expr {$x + 40}] $y
        pin $net m2 $x [expr {$block_bottom + 40}] 1
        rect m3 [expr {$x - 40}] [expr {$track - 35}] [expr {[lindex $xs end] + 40}] [expr {$track + 35}]
    } else {
        rect m2 [expr {$x - 40}] [expr {$track - 40}] [expr {$x + 40}] $y
    }
    via2 $x $track
}

dict for {x extent} $span {
    lassign $extent low high net
    if {![info exists labelled($net)]} {
        set labelled($net) 1
        pin $net m3 $x [expr {$low - 20}] [expr {$net in $ports}]
    }
}
foreach net [concat $ports $probes] {
    if {![info exists labelled($net)] && ![string match k* $net]} {
        error "$net has no label"
    }
}

# ---------------------------------------------------------------- output
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ota_core: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write ota_core.gds
quit -noprompt
