# Charge pump layout

drc off
load chargepump

# Snap to the 5 nm grid
proc q {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# Place a generated device by its origin, one cell for every size
# The generator's cell box varies with size, so every device is placed by the
# origin at its centre instead of the box corner that gencell uses.
proc place {key generator parameters x y} {
    global generated
    if {![info exists generated($key)]} {
        box 0 0 0 0
        set name device[array size generated]
        magic::gencell sky130::$generator $name {*}$parameters
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box [q $x] [q $y] [q $x] [q $y]
    getcell $generated($key) child 0 0 parent [q $x] [q $y]
}

proc finger {kind w l x top bottom gateSide} {
    set shift [expr {[string index $kind 0] eq "p" ? 0.18 : 0.155}]
    if {$gateSide eq "top"} {
        place $kind/$w/$l sky130_fd_pr__$kind [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0] \
            $x [expr {$top - $w / 2.0 + $shift}]
    } else {
        place $kind/$w/$l/bottom sky130_fd_pr__$kind [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1] \
            $x [expr {$bottom + $w / 2.0 - $shift}]
    }
}

proc resistor {length x y} {
    place res/$length sky130_fd_pr__res_high_po_1p41 [list w 1 wmin 1 l $length nx 1 guard 0] $x $y
}

proc capacitor {side x y} {
    place cap/$side sky130_fd_pr__cap_mim_m3_1 [list w $side l $side wmax 40 lmax 40 nx 1 ny 1] $x $y
}

# Draw vias with their landing pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect m5 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Map a unit array in common centroid
# Each label gets its quota of point-symmetric pairs, handed out nearest the centre
# first by largest deficit, so every device sees the same gradient. The self-symmetric
# centre slot, or the centre pair, takes the labels in centre.
proc centroid_map {rows columns quota centre} {
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set r2 [expr {$rows - 1 - $r}]
            set c2 [expr {$columns - 1 - $c}]
            if {$r * $columns + $c > $r2 * $columns + $c2} continue
            set distance [expr {hypot(($r - ($rows - 1) / 2.0) * 2.2, $c - ($columns - 1) / 2.0)}]
            lappend slots [list $distance $r $c $r2 $c2]
        }
    }
    set slots [lsort -real -index 0 $slots]

    set first [lindex $slots 0]
    lassign $first distance r c r2 c2
    set map($r,$c) [lindex $centre 0]
    set map($r2,$c2) [lindex $centre end]

    set total 0
    foreach {label count} $quota { incr total $count; set given($label) 0 }
    set step 0
    foreach slot [lrange $slots 1 end] {
        incr step
        set best ""
        foreach {label count} $quota {
            set deficit [expr {$count * double($step) / $total - $given($label)}]
            if {$best eq "" || $deficit > $bestDeficit + 1e-9} {
                set best $label
                set bestDeficit $deficit
            }
        }
        incr given($best)
        lassign $slot distance r c r2 c2
        set map($r,$c) $best
        set map($r2,$c2) $best
    }
    return [array get map]
}

# List the devices as one nf=1 finger each: kind w l left-net gate right-net
set rows {}

# Build the up-current unit array
# Label M0 A, M0L B, MP1 C, MP2 D, MUP U, MUT0..4 0..4, MUL L
array set drains {A m0_d B m0l_d C p1_d D p2_d U up_a 0 ut0 1 ut1 2 ut2 3 ut3 4 ut4 L ul}
array set upMap [centroid_map 6 42 {U 72 A 10 B 10 C 10 4 8 L 6 3 4 2 2 D 2 1 1} {D 0}]
set upDummy {fet pfet_01v8 6 2 VDD VDD VDD}
for {set r 0} {$r < 6} {incr r} {
    set items [list $upDummy]
    for {set c 0} {$c < 42} {incr c} {
        lappend items [list fet pfet_01v8 6 2 VDD vg_up $drains($upMap($r,$c))]
    }
    lappend items $upDummy
    lappend rows [list up$r p $items]
    set line ""
    for {set c 0} {$c < 42} {incr c} { append line $upMap($r,$c) }
    puts "chargepump: up array row $r  x $line x"
}

# Build the down-current unit array
# Label MDN E, MND F, MN2 G
array set drains {E dn_a F nd_d G n2_d}
array set downMap [centroid_map 1 37 {E 16 F 2} {G}]
set downDummy {fet nfet_01v8 9 3 VSS VSS VSS}
set items [list $downDummy]
for {set c 0} {$c < 37} {incr c} {
    lappend items [list fet nfet_01v8 9 3 VSS gn $drains($downMap(0,$c))]
}
lappend items $downDummy
set downRow [list down n $items]
set line ""
for {set c 0} {$c < 37} {incr c} { append line $downMap(0,$c) }
puts "chargepump: down array      x $line x"

# Repeat a finger
proc fingers {count item} {
    return [lrepeat $count $item]
}

# Place the steering switches, cascodes and trim switches
set items {
    {fet pfet_01v8 8 0.15 VDD VDD VDD}
    {fet pfet_01v8 8 0.15 CP gu_c x_up} {fet pfet_01v8 8 0.15 dummy gu_d x_up}
    {fet pfet_01v8 8 0.15 x_up gu_d dummy} {fet pfet_01v8 8 0.15 x_up gu_c CP}
    {fet pfet_01v8 8 0.15 VDD VDD VDD}
    {gap 1}
}
lappend items {*}[fingers 32 {fet pfet_01v8 7.5 0.25 up_a vcasp x_up}]
lappend items {gap 1}
lappend items {*}[fingers 4 {fet pfet_01v8 7.5 0.25 m0_d vcasp rnode}]
lappend items {*}[fingers 4 {fet pfet_01v8 7.5 0.25 p1_d vcasp gn}]
lappend items {fet pfet_01v8 7.5 0.25 p2_d vcasp vcasn}
lappend items {gap 1}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend items {*}[fingers [expr {1 << $bit}] [list fet pfet_01v8 1 0.15 up_a tb$bit ut$bit]]
}
lappend items {*}[fingers 12 {fet pfet_01v8 1 0.15 up_a linb ul}]
lappend items {fet pfet_01v8 8 0.15 m0l_d linb m0_d}
lappend items {gap 1}
lappend items {fet pfet_01v8 2 1 VDD ref_mir ref_mir} {fet pfet_01v8 2 1 VDD ref_mir vg_up} \
    {fet pfet_01v8 2.3 1 VDD vcasp vcasp}
set cascodeRow [list cascode p $items]

# Place the NMOS steering switches, cascodes, reference and scale switches
set items {
    {fet nfet_01v8 3 0.15 VSS VSS VSS}
    {fet nfet_01v8 3 0.15 CP gd_c x_dn} {fet nfet_01v8 3 0.15 dummy gd_d x_dn}
    {fet nfet_01v8 3 0.15 x_dn gd_d dummy} {fet nfet_01v8 3 0.15 x_dn gd_c CP}
    {fet nfet_01v8 3 0.15 VSS VSS VSS}
    {gap 1}
}
lappend items {*}[fingers 4 {fet nfet_01v8 12 0.25 dn_a vcasn x_dn}]
lappend items {fet nfet_01v8 6 0.25 nd_d vcasn gn} {fet nfet_01v8 1.5 0.25 n2_d vcasn vcasp} \
    {fet nfet_01v8 1 2 VSS vcasn vcasn}
lappend items {gap 1}
lappend items {fet nfet_01v8 1 4 VSS IB_AMP vcasp}
lappend items {*}[fingers 4 {fet nfet_01v8 1 1 VSS IB_AMP IB_AMP}]
lappend items {*}[fingers 8 {fet nfet_01v8 1 1 VSS IB_AMP ref_tail}]
lappend items {fet nfet_01v8 4 1 ref_tail rnode ref_mir} {fet nfet_01v8 4 1 ref_tail VMID vg_up}
lappend items {gap 1}
lappend items {fet nfet_01v8 2 0.15 VSS S0 rs0} {fet nfet_01v8 2 0.15 VSS S1 rs1} \
    {fet nfet_01v8 4 0.15 VSS S2 rs2}
set switchRow [list switch n $items]

# Place the make-before-break drivers, NMOS
set items {
    {fet nfet_01v8 4 0.15 au_n UPB m_c} {fet nfet_01v8 4 0.15 VSS m_d au_n}
    {fet nfet_01v8 0.42 0.15 VSS HOLD m_c}
    {fet nfet_01v8 9 0.15 bu_n UP m_d} {fet nfet_01v8 9 0.15 bu_n UP m_d} {fet nfet_01v8 9 0.15 bu_n UP m_d}
    {fet nfet_01v8 9 0.15 bu_n UP m_d} {fet nfet_01v8 9 0.15 VSS m_c bu_n}
    {fet nfet_01v8 4 0.15 VSS m_c gu_c} {fet nfet_01v8 4 0.15 VSS m_d gu_d}
    {fet nfet_01v8 5 0.15 hd_n DN n_c} {fet nfet_01v8 5 0.15 hd_n n_d n_c}
    {fet nfet_01v8 12 0.15 VSS holdb hd_n}
    {fet nfet_01v8 2 0.15 VSS DNB n_d} {fet nfet_01v8 2 0.15 VSS n_c n_d}
    {fet nfet_01v8 2 0.15 VSS n_c gd_c} {fet nfet_01v8 2 0.15 VSS n_d gd_d}
}
set logicNRow [list logicn n $items {gap 1.67 risers {m_c m_d n_c n_d}}]

# Place the make-before-break drivers, PMOS
set items {
    {fet pfet_01v8 12 0.15 hu_p UPB m_c} {fet pfet_01v8 12 0.15 hu_p m_d m_c}
    {fet pfet_01v8 8 0.15 VDD HOLD hu_p} {fet pfet_01v8 8 0.15 VDD HOLD hu_p}
    {fet pfet_01v8 8 0.15 VDD HOLD hu_p}
    {fet pfet_01v8 4 0.15 VDD UP m_d} {fet pfet_01v8 4 0.15 VDD m_c m_d}
    {fet pfet_01v8 6 0.15 VDD m_c gu_c} {fet pfet_01v8 6 0.15 VDD m_d gu_d}
    {fet pfet_01v8 10 0.15 VDD DN ad_p} {fet pfet_01v8 10 0.15 ad_p n_d n_c}
    {fet pfet_01v8 0.84 0.15 VDD holdb n_c}
    {fet pfet_01v8 9 0.15 VDD DNB bd_p} {fet pfet_01v8 9 0.15 VDD DNB bd_p}
    {fet pfet_01v8 9 0.15 VDD DNB bd_p} {fet pfet_01v8 9 0.15 VDD DNB bd_p}
    {fet pfet_01v8 12 0.15 VDD DNB bd_p} {fet pfet_01v8 12 0.15 VDD DNB bd_p}
    {fet pfet_01v8 9 0.15 bd_p n_c n_d} {fet pfet_01v8 9 0.15 bd_p n_c n_d}
    {fet pfet_01v8 5 0.15 VDD n_c gd_c} {fet pfet_01v8 5 0.15 VDD n_d gd_d}
}
set logicPRow [list logicp p $items {gap 1.67 risers {m_c m_d n_c n_d} gate bottom shift 1.2 merge 1}]

# Place the dummy amplifier, NMOS
set items {
    {fet nfet_01v8 1 1 VSS IB_AMP vbp} {fet nfet_01v8 1 1 VSS IB_AMP vcp}
    {fet nfet_01v8 1 4 VSS vcn vcn} {fet nfet_01v8 1 1 VSS IB_AMP ntail}
    {gap 1}
    {fet nfet_01v8_lvt 5 1 VSS VSS VSS}
    {fet nfet_01v8_lvt 5 1 ntail dummy fa} {fet nfet_01v8_lvt 5 1 ntail CP fb}
    {fet nfet_01v8_lvt 5 1 fb CP ntail} {fet nfet_01v8_lvt 5 1 fa dummy ntail}
    {fet nfet_01v8_lvt 5 1 VSS VSS VSS}
    {gap 1}
    {fet nfet_01v8 2 0.5 ga vcn oa} {fet nfet_01v8 2 0.5 gb vcn o1}
    {fet nfet_01v8 2 1 VSS oa ga} {fet nfet_01v8 2 1 VSS oa gb}
}
lappend items {*}[fingers 4 {fet nfet_01v8 10 0.5 VSS o1 dummy}]

# Add the static control inverters, NMOS
lappend items {gap 1} {fet nfet_01v8 0.42 0.15 VSS HOLD holdb} {fet nfet_01v8 0.42 0.15 VSS LIN linb}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend items [list fet nfet_01v8 0.42 0.15 VSS T$bit tb$bit]
}
set ampNRow [list ampn n $items]

# Place the dummy amplifier, PMOS
set items {
    {fet pfet_01v8 4 1 VDD vbp vbp} {fet pfet_01v8 2 2 VDD vcp vcp}
    {fet pfet_01v8 4 1 VDD vbp vcn} {fet pfet_01v8 4 1 VDD vbp ptail}
    {gap 1}
    {fet pfet_01v8_lvt 10 1 VDD VDD VDD}
    {fet pfet_01v8_lvt 10 1 ptail dummy ga} {fet pfet_01v8_lvt 10 1 ptail CP gb}
    {fet pfet_01v8_lvt 10 1 gb CP ptail} {fet pfet_01v8_lvt 10 1 ga dummy ptail}
    {fet pfet_01v8_lvt 10 1 VDD VDD VDD}
    {gap 1}
    {fet pfet_01v8 8 1 VDD vbp fa} {fet pfet_01v8 8 1 VDD vbp fb}
    {fet pfet_01v8 4 0.5 fa vcp oa} {fet pfet_01v8 4 0.5 fb vcp o1}
}
lappend items {*}[fingers 40 {fet pfet_01v8 4 1 VDD vbp dummy}]

# Add the static control inverters, PMOS
lappend items {gap 1} {fet pfet_01v8 0.84 0.15 VDD HOLD holdb} {fet pfet_01v8 0.84 0.15 VDD LIN linb}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend items [list fet pfet_01v8 0.84 0.15 VDD T$bit tb$bit]
}
set ampPRow [list ampp p $items]

# Split the resistors into straight segments in series: res length top-net bottom-net
# Rref comes first, then the scale branches, each a chain from rnode.
set items {{res 103.51 rnode VSS}}
foreach {branch segments length} {rs2 2 104.1 rs1 4 104.375 rs0 8 104.5375} {
    set node rnode
    for {set k 0} {$k < $segments} {incr k} {
        set next [expr {$k == $segments - 1 ? $branch : "${branch}_$k"}]
        set part [expr {$branch eq "rs0" ? ($k < 4 ? 104.54 : 104.535) : $length}]
        if {$k % 2 == 0} {
            lappend items [list res $part $node $next]
        } else {
            lappend items [list res $part $next $node]
        }
        set node $next
    }
}
lappend items {res 3 o1 zc}
set resistorRow [list resistors r $items]

# Stack the rows, bottom to top
# The drivers sit between the two steering pairs, so the fast nets stay short. The PMOS
# drivers have their gates at the bottom, and the latch nets of both driver rows leave their
# drains by side risers, so that these nets never leave the channel between the two rows.
# There every net has one track: the two rows have the same 2.4 um pitch, offset by half,
# so that no stub from below meets one from above.
set rows [concat [list $resistorRow $ampNRow $ampPRow $downRow $switchRow $logicNRow $logicPRow \
    $cascodeRow] $rows]

# Lay out each row in x and collect its terminals
set x0 2.0
set rightmost 0
set rowIndex 0
foreach row $rows {
    lassign $row name type items options
    set rowOptions($rowIndex) [dict merge {gap 0.8 risers {} gate top shift 0 merge 0} $options]
    set gap [dict get $rowOptions($rowIndex) gap]
    set x [expr {$x0 + [dict get $rowOptions($rowIndex) shift]}]
    set placed {}
    set height 0
    foreach item $items {
        switch [lindex $item 0] {
            gap {
                set x [expr {$x + [lindex $item 1]}]
            }
            fet {
                lassign $item - kind w l left gate right
                set half [expr {$l / 2.0 + 0.29}]
                set centre [expr {$x + $half}]
                lappend placed [list fet $kind $w $l $left $gate $right $centre]
                set x [expr {$x + 2 * $half + $gap}]
                if {$w > $height} { set height $w }
            }
            res {
                lassign $item - length top bottom
                set centre [expr {$x + 0.7}]
                lappend placed [list res $length $top $bottom $centre]
                set x [expr {$x + 2.4}]
                if {$length + 4.56 > $height} { set height [expr {$length + 4.56}] }
            }
        }
    }
    set rowPlaced($rowIndex) $placed
    set rowHeight($rowIndex) $height
    set rowType($rowIndex) $type
    set rowRight($rowIndex) $x
    if {$x > $rightmost} { set rightmost $x }
    incr rowIndex
}
set rowCount $rowIndex

# Reserve the capacitor block beside the resistors
set capLeft [expr {$rowRight(0) + 3.0}]
set capPitchX 34.25
set capPitchY 33.47
set capBlockRight [expr {$capLeft + 4 * $capPitchX - 1.2}]
set capBlockHeight [expr {41.0 + 2 * $capPitchY - 1.2}]
if {$capBlockRight + 4.0 > $rightmost} { set rightmost [expr {$capBlockRight + 4.0}] }
if {$capBlockHeight > $rowHeight(0)} { set rowHeight(0) $capBlockHeight }

# Sort the nets that leave each row: sources and drains go down, gates and taps up
# A bottom-gate row sends its gates down and its drains up, and a riser net leaves by
# the side of its drain towards the gates.
for {set i 0} {$i < $rowCount} {incr i} {
    set down($i) {}
    set up($i) {}
    if {$rowType($i) eq "p"} { lappend up($i) VDD }
    if {$rowType($i) eq "n"} { lappend up($i) VSS }
    foreach item $rowPlaced($i) {
        if {[lindex $item 0] eq "fet"} {
            lassign $item - kind w l left gate right
            set risers [dict get $rowOptions($i) risers]
            set gateSide [dict get $rowOptions($i) gate]
            foreach net [list $left $right] {
                if {($gateSide eq "top") == ([lsearch $risers $net] < 0)} {
                    lappend down($i) $net
                } else {
                    lappend up($i) $net
                }
            }
            if {$gateSide eq "top"} { lappend up($i) $gate } else { lappend down($i) $gate }
        } else {
            lassign $item - length top bottom
            lappend up($i) $top
            lappend down($i) $bottom
        }
    }
    set down($i) [lsort -unique $down($i)]
    set up($i) [lsort -unique $up($i)]
}

# Order the tracks so that the fast nets sit next to their row, on the shortest stubs
# The latch nets get the widest spacing, each beside the one that moves its own way.
set latchNets {m_c n_d m_d n_c}
set fastNets [concat {x_up x_dn gu_c gu_d gd_c gd_d} $latchNets {hu_p au_n bu_n ad_p bd_p hd_n
    UP UPB DN DNB up_a dn_a}]
proc by_speed {first second} {
    global fastNets
    set a [lsearch $fastNets $first]
    set b [lsearch $fastNets $second]
    if {$a < 0} { set a 1000 }
    if {$b < 0} { set b 1000 }
    if {$a != $b} { return [expr {$a - $b}] }
    return [string compare $first $second]
}
for {set i 0} {$i < $rowCount} {incr i} {
    set down($i) [lreverse [lsort -command by_speed $down($i)]]
    set up($i) [lsort -command by_speed $up($i)]
}

# Place channels and rows upward
# Channel i lies below row i: its lower tracks take row i-1's gates, its upper tracks row i's drains.
# Fast nets get wider spacing to keep their coupling low.
set pitch 0.8
set y 0.0
for {set i 0} {$i <= $rowCount} {incr i} {
    set y [expr {$y + 0.8}]
    set channelBottom($i) $y
    if {$i > 0 && $i < $rowCount && [dict get $rowOptions($i) merge]} {
        foreach net [lsort -command by_speed -unique [concat $up([expr {$i - 1}]) $down($i)]] {
            if {[lsearch $fastNets $net] >= 0} { set y [expr {$y + 0.4}] }
            if {[lsearch $latchNets $net] >= 0} { set y [expr {$y + 0.4}] }
            set track($i,up,$net) $y
            set track($i,down,$net) $y
            set y [expr {$y + $pitch}]
        }
        set merged($i) 1
    } elseif {$i > 0} {
        foreach net $up([expr {$i - 1}]) {
            if {[lsearch $fastNets $net] >= 0} { set y [expr {$y + 0.4}] }
            if {[lsearch $latchNets $net] >= 0} { set y [expr {$y + 0.4}] }
            set track($i,up,$net) $y
            set y [expr {$y + $pitch}]
        }
    }
    if {$i < $rowCount && ![info exists merged($i)]} {
        foreach net $down($i) {
            set track($i,down,$net) $y
            set y [expr {$y + $pitch}]
            if {[lsearch $fastNets $net] >= 0} { set y [expr {$y + 0.4}] }
            if {[lsearch $latchNets $net] >= 0} { set y [expr {$y + 0.4}] }
        }
    }
    set channelTop($i) $y
    if {$i == $rowCount} break
    set rowBottom($i) [expr {$y + 0.8}]
    set rowTop($i) [expr {$rowBottom($i) + $rowHeight($i)}]
    puts [format "chargepump: row %-10s %3d devices, y %.2f to %.2f um" [lindex $rows $i 0] \
        [llength $rowPlaced($i)] $rowBottom($i) $rowTop($i)]
    set y [expr {$rowTop($i) + 1.2}]
}

# Collect the terminals of each track as x positions
proc connect {key x} {
    global terminals merged
    lassign [split $key ,] channel side net
    if {[info exists merged($channel)]} { set key $channel,up,$net }
    lappend terminals($key) $x
}

# Draw the rows
for {set i 0} {$i < $rowCount} {incr i} {
    set yt $rowTop($i)
    set type $rowType($i)
    set below $i
    set above [expr {$i + 1}]
    foreach item $rowPlaced($i) {
        if {[lindex $item 0] eq "fet"} {
            lassign $item - kind w l left gate right centre
            set pad [expr {[string index $kind 0] eq "p" ? 0.205 : 0.16}]
            set gateSide [dict get $rowOptions($i) gate]
            set risers [dict get $rowOptions($i) risers]
            set top [expr {$gateSide eq "top" ? $yt : $rowBottom($i) + $w}]
            set bottom [expr {$top - $w}]
            finger $kind $w $l $centre $top $bottom $gateSide

            # Run each stripe to its track, from its far end or by a side riser
            set stripe [expr {$l / 2.0 + 0.145}]
            foreach net [list $left $right] side {-1 1} {
                set xs [expr {$centre + $side * $stripe}]
                set downward [expr {($gateSide eq "top") == ([lsearch $risers $net] < 0)}]
                if {$downward} {
                    set key $below,down,$net
                    set end [expr {$bottom + 0.3}]
                } else {
                    set key $above,up,$net
                    set end [expr {$top - 0.3}]
                }
                set yk $track($key)
                if {[lsearch $risers $net] >= 0} {
                    set jog [expr {$downward ? $bottom + 0.12 : $top - 0.32}]
                    set xr [expr {$xs + $side * 0.58}]
                    rect m1 [expr {min($xs, $xr) - 0.08}] $jog [expr {max($xs, $xr) + 0.08}] [expr {$jog + 0.2}]
                    set xs $xr
                    set end [expr {$jog + 0.1}]
                }
                if {$downward} {
                    rect m1 [expr {$xs - 0.08}] [expr {$yk - 0.16}] [expr {$xs + 0.08}] $end
                } else {
                    rect m1 [expr {$xs - 0.08}] $end [expr {$xs + 0.08}] [expr {$yk + 0.16}]
                }
                connect $key $xs
            }

            # Run the gate to its track
            if {$gateSide eq "top"} {
                set key $above,up,$gate
                set padEdge [expr {$top + $pad}]
            } else {
                set key $below,down,$gate
                set padEdge [expr {$bottom - $pad}]
            }
            set yk $track($key)
            rect m1 [expr {$centre - 0.08}] [expr {min($yk - 0.16, $padEdge)}] [expr {$centre + 0.08}] \
                [expr {max($yk + 0.16, $padEdge)}]
            connect $key $centre
        } else {
            lassign $item - length topNet bottomNet centre
            set bodyTop [expr {$yt - 2.28}]
            set bodyBottom [expr {$bodyTop - $length}]
            resistor $length $centre [expr {($bodyTop + $bodyBottom) / 2.0}]
            set yk $track($above,up,$topNet)
            rect m1 [expr {$centre - 0.13}] [expr {$bodyTop + 0.5}] [expr {$centre + 0.13}] [expr {$yk + 0.16}]
            connect $above,up,$topNet $centre
            set yk $track($below,down,$bottomNet)
            rect m1 [expr {$centre - 0.13}] [expr {$yk - 0.16}] [expr {$centre + 0.13}] [expr {$bodyBottom - 0.5}]
            connect $below,down,$bottomNet $centre
        }
    }

    # Tie the well or substrate along the top of the row
    if {$type eq "r"} continue
    set left [expr {$x0 - 1.4}]
    set right [expr {$rowRight($i) - 0.4}]
    set tapBottom [expr {$yt + 0.8}]
    set tapTop [expr {$yt + 1.2}]
    if {$type eq "p"} {
        set net VDD
        rect nwell [expr {$left - 0.4}] [expr {$rowBottom($i) - 0.7}] [expr {$right + 0.4}] [expr {$tapTop + 0.4}]
        rect nsd $left $tapBottom $right $tapTop
        rect nsc [expr {$left + 0.1}] [expr {$tapBottom + 0.115}] [expr {$right - 0.1}] [expr {$tapTop - 0.115}]
    } else {
        set net VSS
        rect psd $left $tapBottom $right $tapTop
        rect psc [expr {$left + 0.1}] [expr {$tapBottom + 0.115}] [expr {$right - 0.1}] [expr {$tapTop - 0.115}]
    }
    rect li $left [expr {$tapBottom + 0.06}] $right [expr {$tapTop - 0.06}]
    set xt [expr {$left + 0.4}]
    set yc [expr {($tapBottom + $tapTop) / 2.0}]
    rect mcon [expr {$xt - 0.085}] [expr {$yc - 0.085}] [expr {$xt + 0.085}] [expr {$yc + 0.085}]
    set yk $track($above,up,$net)
    rect m1 [expr {$xt - 0.13}] [expr {$yc - 0.145}] [expr {$xt + 0.13}] [expr {$yk + 0.16}]
    connect $above,up,$net $xt

    # Join the wells of neighbouring PMOS rows over their channel
    if {$type eq "p" && $i + 1 < $rowCount && $rowType($above) eq "p"} {
        set wellRight [expr {min($rowRight($i), $rowRight($above))}]
        rect nwell [expr {$left - 0.4}] [expr {$tapTop + 0.3}] $wellRight [expr {$rowBottom($above) - 0.3}]
    }
}

# Find the nets that need a trunk: ports, capacitor nets and nets on more than one track
set ports {VDD VSS UP UPB DN DNB IB_AMP VMID HOLD LIN T0 T1 T2 T3 T4 S0 S1 S2 CP}
set edgeNets {VSS VDD dummy zc}
set trunkNets $edgeNets
foreach net $ports {
    if {[lsearch $trunkNets $net] < 0} { lappend trunkNets $net }
}
foreach key [lsort [array names terminals]] {
    set net [lindex [split $key ,] 2]
    lappend trackCount($net) $key
}
foreach net [lsort [array names trackCount]] {
    if {[llength $trackCount($net)] > 1 && [lsearch $trunkNets $net] < 0} { lappend trunkNets $net }
}

# Run supplies and capacitor nets at the right edge
set trunkLeft [expr {$rightmost + 3.0}]
set index 0
foreach net $edgeNets {
    set trunkX($net) [expr {$trunkLeft + $index * 1.2}]
    incr index
}
foreach net $trunkNets {
    set trunkLow($net) 1e9
    set trunkHigh($net) -1e9
}

# Run every other trunk over its own devices
# A metal3 column is taken nearest the middle of the net's terminals, clear of
# the other columns it would overlap and of the capacitor block.
set blocked [list [list [expr {$capLeft - 1.0}] [expr {$trunkLeft + 10.0}] 0 [expr {$rowTop(0) + 1.0}]]]
foreach net $trunkNets {
    if {[info exists trunkX($net)]} continue
    set xs {}
    set ys {}
    foreach key $trackCount($net) {
        lappend ys $track($key)
        lappend xs {*}$terminals($key)
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.6}]
    set y2 [expr {[lindex $ys end] + 0.6}]
    set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set margin [expr {[lsearch $fastNets $net] >= 0 ? 0.8 : 0.4}]
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.8}]
        if {$x < 1.0 || $x > $trunkLeft - 2.0} continue
        set clear 1
        foreach area $blocked {
            lassign $area bx1 bx2 by1 by2
            if {$x + $margin > $bx1 && $x - $margin < $bx2 && $y2 > $by1 && $y1 < $by2} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    set trunkX($net) $x
    set margin [expr {[lsearch $fastNets $net] >= 0 ? 0.8 : 0.4}]
    lappend blocked [list [expr {$x - $margin}] [expr {$x + $margin}] $y1 $y2]
}

proc reach {net y} {
    global trunkLow trunkHigh
    if {$y < $trunkLow($net)} { set trunkLow($net) $y }
    if {$y > $trunkHigh($net)} { set trunkHigh($net) $y }
}

# Draw the tracks with their vias
foreach key [array names terminals] {
    lassign [split $key ,] channel side net
    set yk $track($key)
    set xs [lsort -real $terminals($key)]
    set xa [expr {[lindex $xs 0] - 0.2}]
    set xb [expr {[lindex $xs end] + 0.2}]
    if {[info exists trunkX($net)]} {
        set xa [expr {min($xa, $trunkX($net) - 0.25)}]
        set xb [expr {max($xb, $trunkX($net) + 0.25)}]
        via2 $trunkX($net) $yk
        reach $net $yk
    }
    rect m2 $xa [expr {$yk - 0.2}] $xb [expr {$yk + 0.2}]
    foreach x $xs { via1 $x $yk }
}

# Place the capacitors
# The dummy node's ten units share one bottom plate on VSS and their top plates
# join on metal5. The compensation capacitor sits apart with its own plates.
set capBottom $rowBottom(0)
for {set column 0} {$column < 2} {incr column} {
    capacitor 31.47 [expr {$capLeft + $column * $capPitchX + 16.525}] [expr {$capBottom + 16.135}]
}
set compensationLeft [expr {$capLeft + 2 * $capPitchX + 0.3}]
capacitor 38.7 [expr {$compensationLeft + 20.14}] [expr {$capBottom + 19.75}]
for {set capRow 0} {$capRow < 2} {incr capRow} {
    for {set column 0} {$column < 4} {incr column} {
        capacitor 31.47 [expr {$capLeft + $column * $capPitchX + 16.525}] \
            [expr {$capBottom + 41.0 + $capRow * $capPitchY + 16.135}]
    }
}
set capTop [expr {$capBottom + 41.0 + 2 * $capPitchY - 1.2}]

# Join the bottom plate to the VSS trunk
rect m3 $capLeft $capBottom [expr {$capLeft + 2 * $capPitchX - 1.2}] $capTop
rect m3 $capLeft [expr {$capBottom + 41.0}] $capBlockRight $capTop
set yv [expr {$capBottom + 60.0}]
rect m3 $capBlockRight [expr {$yv - 1.0}] [expr {$trunkX(VSS) + 0.2}] [expr {$yv + 1.0}]
reach VSS [expr {$yv - 1.0}]
reach VSS [expr {$yv + 1.0}]

# Join the top plates to the dummy trunk on metal5
set riser [expr {$capBlockRight + 2.2}]
set rows5 [list [expr {$capBottom + 16.135}]]
for {set capRow 0} {$capRow < 2} {incr capRow} {
    lappend rows5 [expr {$capBottom + 41.0 + $capRow * $capPitchY + 16.135}]
}
foreach yr $rows5 capRowColumns {2 4 4} {
    rect m5 [expr {$capLeft + 15.0}] [expr {$yr - 0.8}] [expr {$riser + 0.8}] [expr {$yr + 0.8}]
    for {set column 0} {$column < $capRowColumns} {incr column} {
        via4 [expr {$capLeft + $column * $capPitchX + 15.5}] $yr
    }
}
rect m5 [expr {$riser - 0.8}] [lindex $rows5 0] [expr {$riser + 0.8}] [lindex $rows5 end]
set yd [lindex $rows5 end]
rect m5 $riser [expr {$yd - 0.8}] [expr {$trunkX(dummy) + 0.85}] [expr {$yd + 0.8}]
via4 $trunkX(dummy) $yd
via3 $trunkX(dummy) $yd
reach dummy $yd

# Wire the compensation capacitor: bottom plate to the dummy node, top plate to zc
set compensationCentreX [expr {$compensationLeft + 19.35 + 0.79}]
set strip [expr {$compensationCentreX + 19.78}]
set yr [lindex $rows5 0]
rect m4 $strip [expr {$yr - 0.85}] [expr {$strip + 2.6}] [expr {$yr + 0.85}]
via4 [expr {$strip + 1.7}] $yr
set xz [expr {$compensationLeft + 10.0}]
set yz [expr {($channelBottom(0) + $channelTop(0)) / 2.0}]
rect m4 [expr {$xz - 0.5}] $yz [expr {$xz + 0.5}] [expr {$capBottom + 2.0}]
rect m4 [expr {$xz - 0.5}] [expr {$yz - 0.5}] [expr {$trunkX(zc) + 0.2}] [expr {$yz + 0.5}]
via3 $trunkX(zc) $yz
reach zc $yz

# Draw the trunks and label the ports
foreach net $trunkNets {
    if {$trunkLow($net) > $trunkHigh($net)} {
        puts "chargepump: net $net has no track"
        continue
    }
    set xk $trunkX($net)
    rect m3 [expr {$xk - 0.2}] [expr {$trunkLow($net) - 0.3}] [expr {$xk + 0.2}] [expr {$trunkHigh($net) + 0.3}]
}
foreach net $ports {
    set xk $trunkX($net)
    box [q [expr {$xk - 0.2}]] [q [expr {$trunkHigh($net) - 0.1}]] [q [expr {$xk + 0.2}]] [q [expr {$trunkHigh($net) + 0.3}]]
    label $net center m3
}

# Write the GDS
select top cell
puts "chargepump: [llength $trunkNets] trunks, [array size generated] generated cells"
file mkdir build/layout
gds write build/layout/chargepump.gds
quit -noprompt
