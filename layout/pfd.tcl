# Phase detector layout

# Column pitch, slot offsets and track pitch
set pitch 1.38
set gate_offset 0.66
set strip_offset 0.22
set finger_max 5.04
set track_pitch 0.68

set track_ys [dict create]
set rail_ys {}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Device lists of the block's gates

proc fingers {type w gate left right} {
    global finger_max
    set count [expr {int(ceil($w / $finger_max - 1e-9))}]
    set each [grid [expr {$w / $count}]]
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [list $type $each $gate $left $right]
    }
    return $list
}

proc inv {a y {wn 0.42} {wp 0.84}} {
    list [list p $wp $a VDD $y] [list n $wn $a VSS $y]
}

proc nand2 {name a b y {wn 0.84} {wp 0.84}} {
    list [list p $wp $a VDD $y] [list p $wp $b VDD $y] \
        [list n $wn $a $y ${name}_mid] [list n $wn $b ${name}_mid VSS]
}

proc nand3 {name a b c y {wn 1.26} {wp 0.84}} {
    list [list p $wp $a VDD $y] [list p $wp $b VDD $y] [list p $wp $c VDD $y] \
        [list n $wn $a $y ${name}_mid1] [list n $wn $b ${name}_mid1 ${name}_mid2] \
        [list n $wn $c ${name}_mid2 VSS]
}

proc nor2 {name a b y {wn 0.42} {wp 1.68}} {
    list [list p $wp $b VDD ${name}_mid] [list p $wp $a ${name}_mid $y] \
        [list n $wn $a $y VSS] [list n $wn $b $y VSS]
}

proc aoi22 {name a1 a2 b1 b2 y {wn 0.84} {wp 1.68}} {
    list [list p $wp $a1 $y ${name}_pm] [list p $wp $a2 $y ${name}_pm] \
        [list p $wp $b1 ${name}_pm VDD] [list p $wp $b2 ${name}_pm VDD] \
        [list n $wn $a1 $y ${name}_na] [list n $wn $a2 ${name}_na VSS] \
        [list n $wn $b1 $y ${name}_nb] [list n $wn $b2 ${name}_nb VSS]
}

# Pair p and n devices into columns
# A pair shares a column when its gates agree and no slot would carry two nets.

proc slot_free {pnet nnet} {
    expr {$pnet eq "VDD" || $nnet eq "VSS" || $pnet eq $nnet}
}

proc orient {p n} {
    lassign $p - - - pl pr
    lassign $n - - - nl nr
    foreach {a b} [list $pl $pr $pr $pl] {
        foreach {c d} [list $nl $nr $nr $nl] {
            if {[slot_free $a $c] && [slot_free $b $d]} {
                return [list [lreplace $p 3 4 $a $b] [lreplace $n 3 4 $c $d]]
            }
        }
    }
    return {}
}

proc gate {devices} {
    set ps {}
    set ns {}
    foreach device $devices {
        foreach finger [fingers {*}$device] {
            if {[lindex $finger 0] eq "p"} { lappend ps $finger } else { lappend ns $finger }
        }
    }
    set used {}
    set result {}
    foreach p $ps {
        set found {}
        for {set i 0} {$i < [llength $ns]} {incr i} {
            if {$i in $used} continue
            set n [lindex $ns $i]
            if {[lindex $n 2] ne [lindex $p 2]} continue
            set pair [orient $p $n]
            if {$pair ne {}} {
                lappend used $i
                set found $pair
                break
            }
        }
        if {$found ne {}} {
            lappend result [dict create kind device p [lindex $found 0] n [lindex $found 1]]
        } else {
            lappend result [dict create kind device p $p n {}]
        }
    }
    for {set i 0} {$i < [llength $ns]} {incr i} {
        if {$i ni $used} {
            lappend result [dict create kind device p {} n [lindex $ns $i]]
        }
    }
    return [best_turns $result]
}

# Turn columns so that neighbours share as many strips as possible
proc turned {column} {
    foreach row {p n} {
        set device [dict get $column $row]
        if {$device ne {}} {
            dict set column $row [lreplace $device 3 4 [lindex $device 4] [lindex $device 3]]
        }
    }
    return $column
}

proc shared_strips {columns} {
    set count 0
    foreach row {p n} rail {VDD VSS} {
        set last {}
        foreach column $columns {
            set device [dict get $column $row]
            if {$device eq {}} continue
            if {$last ne {} && [lindex $last 4] eq [lindex $device 3] && [lindex $device 3] ne $rail} {
                incr count
            }
            set last $device
        }
    }
    return $count
}

proc best_turns {columns} {
    set count [llength $columns]
    if {$count > 10} { return $columns }
    set best $columns
    set best_score [shared_strips $columns]
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set trial {}
        for {set i 0} {$i < $count} {incr i} {
            set column [lindex $columns $i]
            lappend trial [expr {($mask >> $i) & 1 ? [turned $column] : $column}]
        }
        set score [shared_strips $trial]
        if {$score > $best_score} {
            set best $trial
            set best_score $score
        }
    }
    return $best
}

# Subcircuits of the block

proc flop {name ck clrb rst q {wrn 2.52} {wrp 5.04}} {
    set n ${name}_
    concat [gate [nand2 ${n}x1 ${n}n4 ${n}n2 ${n}n1]] \
        [gate [nand3 ${n}x2 $ck $clrb ${n}n1 ${n}n2 1.68 2.52]] \
        [gate [nand3 ${n}x3 ${n}n2 $ck ${n}n4 ${n}n3]] \
        [gate [nand2 ${n}x4 ${n}n3 $clrb ${n}n4]] \
        [gate [nand3 ${n}x6 $clrb ${n}n3 $q ${n}qb 2.52 2.52]] \
        [gate [list [list p $wrp $rst VDD ${n}pm] [list n $wrn $rst $q VSS] \
            [list p 3.36 ${n}qb ${n}pm $q] [list n 3.36 ${n}qb ${n}mid VSS] \
            [list p 3.36 ${n}n2 ${n}pm $q] [list n 3.36 ${n}n2 $q ${n}mid]]]
}

proc dff {name ck d q} {
    set n ${name}_
    concat [gate [nand2 ${n}x1 ${n}n4 ${n}n2 ${n}n1]] \
        [gate [nand2 ${n}x2 $ck ${n}n1 ${n}n2]] \
        [gate [nand3 ${n}x3 ${n}n2 $ck ${n}n4 ${n}n3]] \
        [gate [nand2 ${n}x4 ${n}n3 $d ${n}n4]] \
        [gate [nand2 ${n}x5 ${n}n2 ${n}qb $q]] \
        [gate [nand2 ${n}x6 $q ${n}n3 ${n}qb]]
}

proc outpair {name q out outb} {
    set n ${name}_
    concat [gate [inv $q ${n}qn 0.84 1.68]] \
        [gate [inv ${n}qn $out 2.52 5.04]] \
        [gate [list [list n 0.84 VDD $q ${n}qt] [list p 1.68 VSS $q ${n}qt]]] \
        [gate [inv ${n}qt $outb 2.52 5.04]] \
        [gate [inv $out $outb 0.84 0.84]] \
        [gate [inv $outb $out 0.84 0.84]]
}

proc delay {name in out {segment 15}} {
    set n ${name}_
    concat [gate [inv $in ${n}inb 0.84 1.68]] \
        [gate [list [list p 2 ${n}inb VDD ${n}top] [list n 1 ${n}inb VSS ${n}ramp]]] \
        [list [dict create kind rc top ${n}top ramp ${n}ramp segment $segment]] \
        [gate [inv ${n}ramp ${n}o1 5.04 5.04]] \
        [gate [inv ${n}o1 $out 1.26 2.52]]
}

# Loop row: state flop, its clears, selectors and reset NOR pair of one side
# The DIV side is the same list, mirrored about the middle of the block.
proc loop_side {state clock clearb reset q own other ownsel othersel far ownnor othernor select selected} {
    concat [flop $state $clock $clearb $reset $q 5.04 5.04] \
        [gate [inv $reset $clearb 3.78 5.04]] \
        [gate [nor2 ${reset}ca $reset $select $selected 2.52 1.68]] \
        [gate [aoi22 ${own}g {*}$ownsel $own 2.52 3.36]] \
        [gate [aoi22 ${other}g {*}$othersel $other 2.52 3.36]] \
        [gate [nor2 $othernor $far $own $reset 0.42 4.2]] \
        [gate [nor2 $ownnor $own $far $reset 0.42 4.2]]
}

# Top row: input buffer, outputs and arbiter selector of one side
proc top_side {in buf inner clock q out outb arbiter arbsel} {
    concat [gate [inv $in $buf 10 40]] \
        [gate [inv $buf $inner 1.26 2.52]] \
        [gate [inv $inner $clock 0.84 1.68]] \
        [outpair ${arbiter}o $q $out $outb] \
        [gate [aoi22 ${arbiter}g {*}$arbsel $arbiter 2.52 3.36]]
}

set rows {top loop bottom}
dict set row_parts top left [top_side REF refb refi rckb uq UP UPB su3 {uq VDD VSS VSS}]
dict set row_parts top right [top_side DIV divb divi dckb dq DN DNB sd3 {dq modeb hq mode}]
dict set row_parts loop left [loop_side xuf refi clrbu rstu uq su1 su2 {uq VDD VSS VSS} {uq VDD VSS VSS} sd1 xru1 xru2 modeb clrba]
dict set row_parts loop right [loop_side xdf divi clrbd rstd dq sd2 sd1 {dq VDD VSS VSS} {dq modeb divd mode} su2 xrd2 xrd1 VDD cad]
dict set row_parts bottom left {}
dict set row_parts bottom right {}

# Mode latch, REFCK buffer, arbiter and EARLY latch
dict set row_parts top left_end [concat \
    [gate [list [list n 0.42 rckb LIN lm] [list p 0.42 refi LIN lm]]] \
    [gate [list [list n 0.42 refi mode lm] [list p 0.42 rckb mode lm]]] \
    [gate [inv lm modeb 1.26 2.52]] \
    [gate [inv modeb mode 0.84 1.68]] \
    [gate [inv rckb REFCK 2.52 5.04]] \
    [gate [nor2 xmu su3 mgd mgu]] \
    [gate [list [list p 0.84 mgu VDD egub] [list n 0.42 mgu mgd egub]]] \
    [gate [list [list p 0.84 mgd VDD egdb] [list n 0.42 mgd mgu egdb]]] \
    [gate [nor2 xmd sd3 mgu mgd]] \
    [gate [nand2 xeu egub eb e]] \
    [gate [nand2 xed egdb e eb]] \
    [gate [inv eb EARLY]] \
    [gate [inv e earlydummy]]]

# HF and the window flop's clock between the clears, with their dummies facing them
dict set row_parts top middle [concat \
    [gate [inv clrbu rstwd 1.26 2.52]] \
    [flop xhf divh clrbu rstu hq 1.26 2.52] \
    [gate [inv rstd hrd 1.26 2.52]] \
    [gate [inv clrbd hfd 5.04 5.88]] \
    [gate [inv clrbd rstw 1.26 2.52]]]
dict set row_parts top right_end {}
dict set row_parts loop left_end {}
dict set row_parts loop middle [concat \
    [gate [nand2 xwa su1 sd1 anyq 0.84 2.52]] \
    [gate [nand2 xwad sd2 su2 anyqd]]]
dict set row_parts loop right_end {}

# Window delay and flop, AF and the delay D
dict set row_parts bottom left_end [concat \
    [gate [inv refi afd 2.94 3.36]] \
    [delay xwd anyq late 15.7] \
    [dff xwf rstw late PWIN]]
dict set row_parts bottom middle {}
dict set row_parts bottom right_end [concat \
    [flop xaf divi clrba VSS aq] \
    [delay xha aq divh 12.95] \
    [delay xhb divh divd 18.45] \
    [gate [inv divd hbd 0.84 1.68]]]

# Column positions

proc extent {column} {
    global gate_offset
    if {[dict get $column kind] eq "rc"} { return {0.14 0.94} }
    if {[dict exists $column flip] && [dict get $column flip]} {
        return [list 0.36 [expr {$gate_offset + 0.14}]]
    }
    return [list [expr {$gate_offset + 0.14}] 0.36]
}

proc place {column} {
    global last_x last_right rc_end pitch columns
    lassign [extent $column] before after
    set x [expr {max($last_x + $pitch, $last_right + 0.16 + $before)}]
    if {[dict get $column kind] eq "rc"} {
        set x [expr {max($x, $rc_end + 7.6)}]
        set rc_end [expr {$x + 22.2}]
    }
    set x [grid $x]
    dict set column x $x
    lappend columns $column
    set last_x $x
    set last_right [expr {$x + $after}]
}

# Place each row with its middle at x = 0
set partner [dict create]
foreach level $rows {
    set columns {}
    set last_x [expr {-$pitch}]
    set last_right -1.0
    set rc_end -100.0
    set left [dict get $row_parts $level left]
    set right [dict get $row_parts $level right]
    if {[llength $left] != [llength $right]} { error "the two sides of the $level row differ" }
    foreach column [dict get $row_parts $level left_end] { place $column }
    set core_start [llength $columns]
    foreach column $left { place $column }
    set core_end [llength $columns]
    set axis2 [expr {2 * $last_x + $pitch}]
    foreach column [dict get $row_parts $level middle] { place $column }

    # Mirror the DIV side about the middle
    if {[llength $right] > 0} {
        set first_right [dict create kind device flip 1]
        lassign [extent $first_right] before after
        set first_x [grid [expr {max($last_x + $pitch, $last_right + 0.16 + $before)}]]
        set axis2 [expr {[dict get [lindex $columns [expr {$core_end - 1}]] x] + $first_x}]
    }
    set count [llength $right]
    for {set j 0} {$j < $count} {incr j} {
        set index [expr {$count - 1 - $j}]
        set mirror [lindex $columns [expr {$core_start + $index}]]
        set column [lindex $right $index]
        dict set column flip 1
        dict set column x [grid [expr {$axis2 - [dict get $mirror x]}]]
        lappend columns $column
        foreach row {p n} {
            set a [dict get $mirror $row]
            set b [dict get $column $row]
            foreach k {2 3 4} {
                set na [lindex $a $k]
                set nb [lindex $b $k]
                if {$na eq "" || $na in {VDD VSS} || $nb in {VDD VSS}} continue
                if {![dict exists $partner $na]} { dict set partner $na $nb }
                if {![dict exists $partner $nb]} { dict set partner $nb $na }
            }
        }
        set last_x [dict get $column x]
        set last_right [expr {$last_x + 0.80}]
    }
    foreach column [dict get $row_parts $level right_end] { place $column }

    set shift [grid [expr {-$axis2 / 2}]]
    set placed {}
    foreach column $columns {
        dict set column x [expr {[dict get $column x] + $shift}]
        lappend placed $column
    }
    set row_columns($level) $placed
    puts "pfd: $level row, [llength $placed] columns from [dict get [lindex $placed 0] x] to [dict get [lindex $placed end] x] um"
}

set ports {VDD VSS REF DIV LIN UP UPB DN DNB EARLY PWIN REFCK}

proc device_nets {column} {
    # gate, physical left and right nets of each row
    set result {}
    foreach row {p n} {
        set device [dict get $column $row]
        if {$device eq {}} {
            lappend result {} {} {}
            continue
        }
        lassign $device - - g l r
        if {[dict exists $column flip] && [dict get $column flip]} {
            lappend result $g $r $l
        } else {
            lappend result $g $l $r
        }
    }
    return $result
}

proc slot_positions {column} {
    global gate_offset strip_offset
    set x [dict get $column x]
    set sign [expr {([dict exists $column flip] && [dict get $column flip]) ? 1 : -1}]
    list [expr {$x + $sign * $gate_offset}] [expr {$x - $strip_offset}] [expr {$x + $strip_offset}]
}

# Terminals and how they join
# Gates and strips that need the channel are terminals. A p and an n terminal in one slot
# are joined by a vertical, and neighbouring strips of one net by a metal1 bar at their far
# ends. Each joined group then needs one connection to its net's track.
proc find {key} {
    global parent
    while {[dict get $parent $key] ne $key} { set key [dict get $parent $key] }
    return $key
}

proc join_keys {a b} {
    global parent
    set a [find $a]
    set b [find $b]
    if {$a ne $b} { dict set parent $a $b }
}

proc add_terminal {key net x row} {
    global terminals parent
    dict set terminals $key [list $net $x $row]
    dict set parent $key $key
}

set net_rows [dict create]
foreach level $rows {
    set columns $row_columns($level)
    set terminals [dict create]
    set parent [dict create]
    set throughs [dict create]
    set bars {}
    set last_strip [dict create p {} n {}]
    for {set index 0} {$index < [llength $columns]} {incr index} {
        set column [lindex $columns $index]
        set x [dict get $column x]
        if {[dict get $column kind] eq "rc"} {
            add_terminal rc$index.top [dict get $column top] $x n
            add_terminal rc$index.ramp [dict get $column ramp] [expr {$x + 0.8}] n
            set last_strip [dict create p {} n {}]
            continue
        }
        lassign [device_nets $column] pg pl pr ng nl nr
        lassign [slot_positions $column] gx lx rx
        foreach row {p n} rail {VDD VSS} nets [list [list $pg $pl $pr] [list $ng $nl $nr]] {
            if {[dict get $column $row] eq {}} continue
            lassign $nets g l right
            if {$g ni {VDD VSS}} { add_terminal $row$index.g $g $gx $row }
            if {$l ne $rail} { add_terminal $row$index.l $l $lx $row }
            if {$right ne $rail} { add_terminal $row$index.r $right $rx $row }

            # Bar to the strip on the left
            set previous [dict get $last_strip $row]
            if {$previous ne {} && $l ne $rail} {
                lassign $previous key net width px
                set device [dict get $column $row]
                if {$net eq $l && $lx - $px < 3.0} {
                    join_keys $key $row$index.l
                    lappend bars [list $row $px $lx [expr {min($width, [lindex $device 1])}]]
                }
            }
            set device [dict get $column $row]
            if {$right ne $rail} {
                dict set last_strip $row [list $row$index.r $right [lindex $device 1] $rx]
            } else {
                dict set last_strip $row {}
            }
        }
        foreach slot {g l r} position [list $gx $lx $rx] {
            if {[dict exists $terminals p$index.$slot] && [dict exists $terminals n$index.$slot]} {
                join_keys p$index.$slot n$index.$slot
                dict set throughs $position [list p$index.$slot n$index.$slot]
            }
        }
    }
    set groups [dict create]
    dict for {key terminal} $terminals {
        lassign $terminal net
        dict set groups $net [find $key] $key
        if {$net ni {VDD VSS}} { dict lappend net_rows $net $level }
    }
    foreach name {terminals parent throughs bars groups} { set row_${name}($level) [set $name] }
}

# One connection for each group of a net, and a track for every net that needs one
foreach level $rows {
    foreach name {terminals parent throughs groups} { set $name [set row_${name}($level)] }
    set connections {}
    set spans [dict create]
    dict for {net members} $groups {
        set shared [expr {[llength [lsort -unique [dict get $net_rows $net]]] > 1}]
        if {[dict size $members] < 2 && $net ni $ports && !$shared} continue
        set xs {}
        dict for {root key} $members {
            # Prefer a vertical that already crosses the channel
            set chosen $key
            dict for {other terminal} $terminals {
                if {[find $other] eq $root && [dict exists $throughs [lindex $terminal 1]]} {
                    set chosen $other
                    break
                }
            }
            lassign [dict get $terminals $chosen] - x row
            if {[dict exists $throughs $x]} { set row both }
            lappend connections [list $net $x $row $chosen]
            lappend xs $x
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set row_connections($level) $connections
    set row_spans($level) $spans
}

# Metal4 risers between rows
# A net on several rows rises where its tracks overlap, or between their nearest ends.
set risers [dict create]
set riser_list {}
foreach net [lsort [dict keys $net_rows]] {
    set on [lsort -unique [dict get $net_rows $net]]
    if {[llength $on] < 2} continue
    set indices [lmap level $on { lsearch $rows $level }]
    set first [tcl::mathfunc::min {*}$indices]
    set last [tcl::mathfunc::max {*}$indices]
    set lows [lmap level $on { lindex [dict get $row_spans($level) $net] 0 }]
    set highs [lmap level $on { lindex [dict get $row_spans($level) $net] 1 }]
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    set x [grid [expr {($low + $high) / 2}]]
    for {set step 0} {$step < 200} {incr step} {
        set trial [grid [expr {$x + (($step + 1) / 2) * 0.8 * ($step % 2 ? 1 : -1)}]]
        set free 1
        foreach other $riser_list {
            lassign $other ox ofirst olast
            if {abs($ox - $trial) < 0.8 && $first <= $olast && $last >= $ofirst} { set free 0; break }
        }
        if {$free} break
    }
    lappend riser_list [list $trial $first $last]
    dict set risers $net [list $trial $on]
    foreach level $on {
        lassign [dict get $row_spans($level) $net] a b
        dict set row_spans($level) $net [list [expr {min($a, $trial - 0.1)}] [expr {max($b, $trial + 0.1)}]]
    }
}
puts "pfd: [dict size $risers] nets rise between rows"

# Track of each net
# Nets that do not overlap share a track, and the DIV side takes its mirror's track.
# Nets over 60 um take their tracks after the short ones.
proc track_free {track low high} {
    global track_use
    foreach interval [lindex $track_use $track] {
        lassign $interval a b
        if {$low < $b + 0.4 && $high > $a - 0.4} { return 0 }
    }
    return 1
}

proc assign {net low high} {
    global track_use track_of partner
    set chosen -1
    if {[dict exists $partner $net] && [dict exists $track_of [dict get $partner $net]]} {
        set wanted [dict get $track_of [dict get $partner $net]]
        if {[track_free $wanted $low $high]} { set chosen $wanted }
    }
    if {$chosen < 0} {
        for {set t 0} {$t < [llength $track_use]} {incr t} {
            if {[track_free $t $low $high]} { set chosen $t; break }
        }
    }
    if {$chosen < 0} {
        lappend track_use {}
        set chosen [expr {[llength $track_use] - 1}]
    }
    lset track_use $chosen [concat [lindex $track_use $chosen] [list [list $low $high]]]
    dict set track_of $net $chosen
}

set long_net 60.0
foreach level $rows {
    set routed {}
    dict for {net span} $row_spans($level) {
        lassign $span low high
        set low [expr {$low - 0.165}]
        set high [expr {max($high + 0.165, $low + 0.8)}]
        lappend routed [list $net $low $high]
    }
    set routed [lsort -real -index 1 $routed]
    set track_use {}
    set track_of [dict create]
    foreach item $routed {
        lassign $item net low high
        if {$high - $low <= $long_net} { assign $net $low $high }
    }
    foreach item $routed {
        lassign $item net low high
        if {$high - $low > $long_net} { assign $net $low $high }
    }
    set row_track_of($level) $track_of
    set row_tracks($level) [llength $track_use]
    puts "pfd: $level row, [llength $routed] nets on [llength $track_use] tracks, [llength $row_bars($level)] bars"
}

# Rows from the top down
# In each row the n devices hang from y_n and the p devices stand on the channel's top.
# Each row's n-well clears the p-taps of the row above by 1 um.
set y_vdd 0.0
set block_left 1e9
set block_right -1e9
foreach level $rows {
    set y_p [expr {$y_vdd - 6.45}]
    set y_n [grid [expr {$y_p - 1.2 - ($row_tracks($level) - 1) * $track_pitch}]]
    set row_y($level) [list $y_n $y_p]
    set y_vdd [expr {$y_n - 6.2 - 0.3 - 1.0 - 0.6}]
    set block_left [expr {min($block_left, [dict get [lindex $row_columns($level) 0] x] - 2.2)}]
    set block_right [expr {max($block_right, [dict get [lindex $row_columns($level) end] x] + 2.2)}]
}

proc track_y {net} {
    global track_of track_pitch y_n
    expr {$y_n + 0.6 + [dict get $track_of $net] * $track_pitch}
}

load pfd -silent
box 0 0 0 0

# Place the devices
set serial 0
proc device {row device x} {
    global serial y_p y_n
    lassign $device type w
    incr serial
    set name [expr {$type eq "p" ? "xp$serial" : "xn$serial"}]
    box 0 0 0 0
    if {$type eq "p"} {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    if {$type eq "p"} {
        move to [um [expr {$x - $width / 2}]] [um $y_p]
    } else {
        move to [um [expr {$x - $width / 2}]] [um [expr {$y_n - $height}]]
    }
    select clear
}

# Draw a terminal's via and pad, and return the end of its stub
proc terminal {row kind x c} {
    global gate_p strip_p gate_n strip_n
    if {$kind eq "gate"} {
        set y [expr {$row eq "p" ? $gate_p : $gate_n}]
        rect metal1 [expr {min($x - 0.13, $c - 0.145)}] [expr {$y - 0.115}] [expr {max($x + 0.13, $c + 0.145)}] [expr {$y + 0.115}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        via1_at $x $y
        return [expr {$row eq "p" ? $y + 0.16 : $y - 0.16}]
    }
    if {$row eq "p"} {
        rect metal1 [expr {$x - 0.13}] $strip_p [expr {$x + 0.13}] [expr {$strip_p + 0.32}]
        via1_at $x [expr {$strip_p + 0.16}]
        return [expr {$strip_p + 0.32}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$strip_n - 0.32}] [expr {$x + 0.13}] $strip_n
    via1_at $x [expr {$strip_n - 0.16}]
    return [expr {$strip_n - 0.32}]
}

proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

# Via with its metal2 pad
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
}

proc tap_via {net x} {
    global track_of
    if {![dict exists $track_of $net]} return
    via2_at $x [track_y $net]
}

# Connect a strip to its row's rail
proc rail {row x} {
    global strip_p strip_n y_vdd y_vss
    if {$row eq "p"} {
        rect metal1 [expr {$x - 0.115}] $strip_p [expr {$x + 0.115}] $y_vdd
    } else {
        rect metal1 [expr {$x - 0.115}] $y_vss [expr {$x + 0.115}] $strip_n
    }
}

# Take a gate tied to a supply straight to that supply's rail
# The slot is this column's own, so the stub may cross the channel and the other row.
proc supply_gate {pnet nnet x c} {
    global y_vdd y_vss
    set net [expr {$pnet ne "" ? $pnet : $nnet}]
    set ends {}
    if {$pnet ne ""} { lappend ends [terminal p gate $x $c] }
    if {$nnet ne ""} { lappend ends [terminal n gate $x $c] }
    set rail [expr {$net eq "VDD" ? $y_vdd : $y_vss}]
    lappend ends [expr {$net eq "VDD" ? $rail + 0.16 : $rail - 0.16}]
    stub $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    via1_at $x $rail
}


puts "pfd: placing devices"
foreach level $rows {
    set columns $row_columns($level)
    set throughs $row_throughs($level)
    set track_of $row_track_of($level)
    lassign $row_y($level) y_n y_p
    set y_vdd [expr {$y_p + 6.45}]
    set y_vss [expr {$y_n - 6.2}]
    set gate_p [expr {$y_p + 0.18}]
    set strip_p [expr {$y_p + 0.50}]
    set gate_n [expr {$y_n - 0.165}]
    set strip_n [expr {$y_n - 0.44}]
    set rc_parts {}

    # Devices and their verticals
    for {set index 0} {$index < [llength $columns]} {incr index} {
        set column [lindex $columns $index]
        set c [dict get $column x]
        if {[dict get $column kind] eq "rc"} {
            lappend rc_parts [list $c [dict get $column top] [dict get $column ramp] [dict get $column segment]]
            continue
        }
        lassign [device_nets $column] pg pl pr ng nl nr
        foreach row {p n} {
            set device [dict get $column $row]
            if {$device ne {}} { device $row $device $c }
        }
        foreach position [slot_positions $column] kind {gate left right} slot {g l r} \
            pnet [list $pg $pl $pr] nnet [list $ng $nl $nr] {
            if {$kind ne "gate" && $pnet eq "VDD"} { rail p $position }
            if {$kind ne "gate" && $nnet eq "VSS"} { rail n $position }
            if {$kind eq "gate" && ($pnet in {VDD VSS} || $nnet in {VDD VSS})} {
                supply_gate $pnet $nnet $position $c
                continue
            }
            if {[dict exists $throughs $position]} {
                set top [terminal p $kind $position $c]
                set bottom [terminal n $kind $position $c]
                stub $position $bottom $top
            }
        }
    }

    # Bars between neighbouring strips of one net
    foreach bar $row_bars($level) {
        lassign $bar row x1 x2 width
        if {$row eq "p"} {
            set y [expr {$strip_p + $width}]
            rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.23}] [expr {$x2 + 0.115}] $y
        } else {
            set y [expr {$strip_n - $width}]
            rect metal1 [expr {$x1 - 0.115}] $y [expr {$x2 + 0.115}] [expr {$y + 0.23}]
        }
    }

    # Connections to the tracks
    foreach connection $row_connections($level) {
        lassign $connection net x row key
        set y [track_y $net]
        if {$row eq "both"} {
            via2_at $x $y
            continue
        }
        if {[string match rc* $key]} continue
        set index [string range $key 1 [expr {[string first . $key] - 1}]]
        set column [lindex $columns $index]
        set kind [dict get {g gate l left r right} [string range $key end end]]
        set end [terminal $row $kind $x [dict get $column x]]
        if {$row eq "p"} {
            stub $x [expr {$y - 0.185}] $end
        } else {
            stub $x $end [expr {$y + 0.185}]
        }
        via2_at $x $y
    }

    # Tracks
    dict for {net track} $track_of {
        lassign [dict get $row_spans($level) $net] low high
        set low [expr {$low - 0.165}]
        set high [expr {max($high + 0.165, $low + 0.8)}]
        set y [track_y $net]
        rect metal3 $low [expr {$y - 0.17}] $high [expr {$y + 0.17}]
        dict set track_ys $net $level $y
    }

    # Rails, taps and the well
    rect nwell [expr {$block_left - 0.4}] $y_p [expr {$block_right + 0.4}] [expr {$y_vdd + 0.6}]
    foreach y [list $y_vdd $y_vss] diff {nsubdiff psubdiff} contact {nsubdiffcont psubdiffcont} {
        rect $diff $block_left [expr {$y - 0.25}] $block_right [expr {$y + 0.25}]
        rect $contact [expr {$block_left + 0.2}] [expr {$y - 0.085}] [expr {$block_right - 0.2}] [expr {$y + 0.085}]
        rect locali [expr {$block_left + 0.1}] [expr {$y - 0.085}] [expr {$block_right - 0.1}] [expr {$y + 0.085}]
        rect viali [expr {$block_left + 0.3}] [expr {$y - 0.085}] [expr {$block_right - 0.3}] [expr {$y + 0.085}]
        rect metal1 $block_left [expr {$y - 0.3}] $block_right [expr {$y + 0.3}]
    }
    lappend rail_ys $y_vdd $y_vss

    # Delay resistors and capacitors below the VSS rail
    # The resistor is two segments in series, so the cell stays low.
    set y_res [expr {$y_vss - 1.81}]
    foreach part $rc_parts {
        lassign $part xt top ramp segment
        set xr [expr {$xt + 0.8}]
        set x0 [expr {$xt - 0.4}]
        incr serial
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr$serial l $segment nx 2 guard 0
        select cell xr$serial
        rotate 90
        move to [um $x0] [um [expr {$y_res - 0.59}]]
        select clear

        # Join the segments at the far end
        rect metal1 [expr {$x0 + $segment + 2.11}] [expr {$y_res - 0.54}] [expr {$x0 + $segment + 4.13}] [expr {$y_res + 0.54}]

        # Take both ends up to the channel
        rect metal1 [expr {$xt - 0.13}] [expr {$y_res + 0.29}] [expr {$xt + 0.13}] [expr {$y_res + 0.65}]
        via1_at $xt [expr {$y_res + 0.47}]
        stub $xt [expr {$y_res + 0.31}] [expr {[track_y $top] + 0.185}]
        tap_via $top $xt
        rect metal1 [expr {$xr - 0.13}] [expr {$y_res - 0.65}] [expr {$xr + 0.13}] [expr {$y_res - 0.29}]
        via1_at $xr [expr {$y_res - 0.47}]
        stub $xr [expr {$y_res - 0.63}] [expr {[track_y $ramp] + 0.185}]
        tap_via $ramp $xr

        # Capacitor, top plate on the right
        set cx [expr {$x0 - 3.6}]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc$serial w 4.8 l 4.8
        select cell xc$serial
        sideways
        move to [um [expr {$cx - 3.33}]] [um [expr {$y_vss - 5.9}]]
        select clear
        rect metal4 [expr {$cx + 2.5}] [expr {$y_res - 0.25}] [expr {$xr + 0.25}] [expr {$y_res + 0.25}]
        rect metal3 [expr {$xr - 0.25}] [expr {$y_res - 0.25}] [expr {$xr + 0.25}] [expr {$y_res + 0.25}]
        rect via3 [expr {$xr - 0.16}] [expr {$y_res - 0.16}] [expr {$xr + 0.16}] [expr {$y_res + 0.16}]
        via2_at $xr $y_res
        rect metal2 [expr {$xr - 0.14}] [expr {$y_res - 0.63}] [expr {$xr + 0.14}] [expr {$y_res + 0.185}]

        # Bottom plate to the VSS rail
        rect metal3 [expr {$cx - 2.5}] [expr {$y_vss - 0.8}] [expr {$cx - 1.5}] [expr {$y_vss + 0.25}]
        rect metal2 [expr {$cx - 2.2}] [expr {$y_vss - 0.2}] [expr {$cx - 1.8}] [expr {$y_vss + 0.2}]
        rect via2 [expr {$cx - 2.14}] [expr {$y_vss - 0.14}] [expr {$cx - 1.86}] [expr {$y_vss + 0.14}]
        rect via1 [expr {$cx - 2.13}] [expr {$y_vss - 0.13}] [expr {$cx - 1.87}] [expr {$y_vss + 0.13}]
    }
}

# Risers
dict for {net riser} $risers {
    lassign $riser x on
    set ys [lmap level $on { dict get $track_ys $net $level }]
    rect metal4 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $ys {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# Supply straps join the rails of the three rows, VDD on the left and VSS on the right
foreach {x strap} [list [expr {$block_left + 0.4}] vdd [expr {$block_right - 0.4}] vss] {
    set ys [expr {$strap eq "vdd" ? [list [lindex $rail_ys 0] [lindex $rail_ys 2] [lindex $rail_ys 4]] : [list [lindex $rail_ys 1] [lindex $rail_ys 3] [lindex $rail_ys 5]]}]
    rect metal2 [expr {$x - 0.2}] [expr {[lindex $ys end] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys 0] + 0.2}]
    foreach y $ys {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Port labels, in the subcircuit's order
set index 0
foreach net $ports {
    incr index
    if {$net in {VDD VSS}} {
        set y [lindex $rail_ys [expr {$net eq "VDD" ? 0 : 1}]]
        box [um [expr {$block_left + 1}]] [um [expr {$y - 0.3}]] [um [expr {$block_left + 2}]] [um [expr {$y + 0.3}]]
        label $net center metal1
    } else {
        foreach level $rows {
            if {[dict exists $row_spans($level) $net]} {
                lassign [dict get $row_spans($level) $net] low high
                set y [dict get $track_ys $net $level]
                break
            }
        }
        set x [expr {($low + $high) / 2}]
        box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
        label $net center metal3
    }
    port make $index
}

# Write, then check
# The DRC style loads its own CIF style, so the GDS must be written first.
select top cell
file mkdir build/layout
gds write build/layout/pfd.gds
puts "pfd: wrote build/layout/pfd.gds"
drc style drc(full)
drc check
drc catchup
puts "pfd: Magic DRC"
drc count total
foreach {why boxes} [drc listall why] {
    puts "pfd: DRC [llength $boxes] x $why, first at [lindex $boxes 0]"
}
quit -noprompt
