# Phase detector layout

# Every device is one finger of the kit's generator. The p devices sit in a row above a
# channel and the n devices in a row below it. Each terminal reaches its net on a metal2
# stub at one of three slots of its column (gate, left, right), and each net runs along the
# channel on its own metal3 track. A p and an n device share a column where their slots
# agree. The RC parts of the delay cells sit below the VSS rail.

set pitch 1.38
set gate_offset 0.66
set strip_offset 0.22
set finger_max 5.04
set track_pitch 0.68
set cells {}
set columns {}
set rc_parts {}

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
    concat [fingers p $wp $a VDD $y] [fingers n $wn $a VSS $y]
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
        if {[lindex $device 0] eq "p"} { lappend ps $device } else { lappend ns $device }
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
    return $result
}

# Subcircuits of the block

proc flop {name ck clrb q} {
    set n ${name}_
    concat [gate [nand2 ${n}x1 ${n}n4 ${n}n2 ${n}n1]] \
        [gate [nand3 ${n}x2 $ck $clrb ${n}n1 ${n}n2 1.68 2.52]] \
        [gate [nand3 ${n}x3 ${n}n2 $ck ${n}n4 ${n}n3]] \
        [gate [nand2 ${n}x4 ${n}n3 $clrb ${n}n4]] \
        [gate [nand2 ${n}x5 ${n}n2 ${n}qb $q 3.36 3.36]] \
        [gate [nand3 ${n}x6 $clrb ${n}n3 $q ${n}qb 2.52 2.52]]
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

proc delay {name in out} {
    set n ${name}_
    concat [gate [inv $in ${n}inb 0.84 1.68]] \
        [gate [list [list p 2 ${n}inb VDD ${n}top] [list n 1 ${n}inb VSS ${n}ramp]]] \
        [list [dict create kind rc top ${n}top ramp ${n}ramp]] \
        [gate [inv ${n}ramp ${n}o1 0.84 1.68]] \
        [gate [inv ${n}o1 $out 1.26 2.52]]
}

# Input path, state flop, outputs and reset of one side
# The DIV side is the same list, mirrored about the middle of the block.

proc side {in buf inner clock state clearb q out outb own other arbiter ownsel othersel arbsel far reset ownnor othernor select selected} {
    concat [gate [inv $in $buf 10 40]] \
        [gate [inv $buf $inner 0.84 1.68]] \
        [gate [inv $inner $clock]] \
        [outpair ${state}o $q $out $outb] \
        [flop $state $inner $clearb $q] \
        [gate [aoi22 ${arbiter}g {*}$arbsel $arbiter]] \
        [gate [aoi22 ${other}g {*}$othersel $other 1.68 3.36]] \
        [gate [aoi22 ${own}g {*}$ownsel $own 1.68 3.36]] \
        [gate [nor2 ${reset}ca $reset $select $selected]] \
        [gate [inv $reset $clearb 2.52 5.04]] \
        [gate [nor2 $othernor $far $own $reset 0.42 2.52]] \
        [gate [nor2 $ownnor $own $far $reset 0.42 2.52]]
}

set left [side REF refb refi rckb xuf clrbu uq UP UPB su1 su2 su3 \
    {uq VDD VSS VSS} {uq VDD VSS VSS} {uq VDD VSS VSS} sd1 rstu xru1 xru2 modeb clrba]
set right [side DIV divb divi dckb xdf clrbd dq DN DNB sd2 sd1 sd3 \
    {dq VDD VSS VSS} {dq modeb divd mode} {dq modeb hq mode} su2 rstd xrd2 xrd1 VDD cad]
if {[llength $left] != [llength $right]} { error "the two sides differ" }

# Mode latch, REFCK buffer, arbiter, EARLY latch and the window
set left_end [concat \
    [gate [list [list n 0.42 rckb LIN lm] [list p 0.42 refi LIN lm]]] \
    [gate [list [list n 0.42 refi mode lm] [list p 0.42 rckb mode lm]]] \
    [gate [inv lm modeb]] \
    [gate [inv modeb mode 0.84 1.68]] \
    [gate [inv rckb REFCK 1.26 2.52]] \
    [delay xwd anyq late] \
    [dff xwf rstw late PWIN] \
    [gate [nor2 xmu su3 mgd mgu]] \
    [gate [list [list p 0.84 mgu VDD egub] [list n 0.42 mgu mgd egub]]] \
    [gate [list [list p 0.84 mgd VDD egdb] [list n 0.42 mgd mgu egdb]]] \
    [gate [nor2 xmd sd3 mgu mgd]] \
    [gate [nand2 xeu egub eb e]] \
    [gate [nand2 xed egdb e eb]] \
    [gate [inv eb EARLY]] \
    [gate [inv e earlydummy]] \
    [gate [inv refi afd 2.94 3.36]]]

# Loads on both clears and on both reset inputs, about the middle
# HF takes UF's clear, so it sits next to the middle, and HF's dummy on DF's clear faces it.
set middle [concat \
    [flop xhf divh clrbu hq] \
    [gate [inv clrbu rstwd]] \
    [gate [nand2 xwa su1 sd1 anyq]] \
    [gate [inv clrbd rstw]] \
    [gate [inv clrbd hfd 5.04 5.88]]]

# Linear-mode flop and the delay D
set right_end [concat \
    [flop xaf divi clrba aq] \
    [delay xha aq divh] \
    [delay xhb divh divd] \
    [gate [inv divd hbd 0.84 1.68]]]

# Column positions

proc extent {column} {
    global gate_offset
    if {[dict get $column kind] eq "rc"} { return {0.14 0.94} }
    if {[dict get $column kind] eq "tie"} { return {0.36 0.36} }
    if {[dict exists $column flip] && [dict get $column flip]} {
        return [list 0.36 [expr {$gate_offset + 0.14}]]
    }
    return [list [expr {$gate_offset + 0.14}] 0.36]
}

set last_x [expr {-$pitch}]
set last_right -1.0
set rc_end -100.0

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

puts "pfd: [llength $left] columns a side, [llength $left_end] + [llength $middle] + [llength $right_end] others"

place [dict create kind tie]
foreach column $left_end { place $column }
set core_start [llength $columns]
foreach column $left { place $column }
set core_end [llength $columns]
foreach column $middle { place $column }

# Mirror the DIV side about the middle
set first_right [dict create kind device flip 1]
lassign [extent $first_right] before after
set first_x [grid [expr {max($last_x + $pitch, $last_right + 0.16 + $before)}]]
set axis2 [expr {[dict get [lindex $columns [expr {$core_end - 1}]] x] + $first_x}]
set partner [dict create]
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
foreach column $right_end { place $column }
place [dict create kind tie]
set row_left [expr {[dict get [lindex $columns 0] x] - 1.2}]
set row_right [expr {[dict get [lindex $columns end] x] + 1.2}]
puts "pfd: [llength $columns] columns over [format %.1f [expr {$row_right - $row_left}]] um"

# Slots of every column
# A slot record is x, net, and the rows it serves (p, n or both).

set slots {}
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

foreach column $columns {
    set x [dict get $column x]
    switch [dict get $column kind] {
        tie {
            lappend slots [list [expr {$x - 0.22}] VDD p] [list [expr {$x + 0.22}] VSS n]
        }
        rc {
            lappend slots [list [expr {$x}] [dict get $column top] n] \
                [list [expr {$x + 0.8}] [dict get $column ramp] n]
        }
        device {
            lassign [device_nets $column] pg pl pr ng nl nr
            foreach position [slot_positions $column] pnet [list $pg $pl $pr] nnet [list $ng $nl $nr] index {0 1 2} {
                if {$index > 0 && $pnet eq "VDD"} { set pnet "" }
                if {$index > 0 && $nnet eq "VSS"} { set nnet "" }
                if {$pnet ne "" && $nnet ne ""} {
                    if {$pnet ne $nnet} { error "slot conflict $pnet $nnet at $x" }
                    lappend slots [list $position $pnet both]
                } elseif {$pnet ne ""} {
                    lappend slots [list $position $pnet p]
                } elseif {$nnet ne ""} {
                    lappend slots [list $position $nnet n]
                }
            }
        }
    }
}

# Track of each net
# Nets that do not overlap share a track; the DIV side takes its mirror's track.

set spans [dict create]
set uses [dict create]
foreach slot $slots {
    lassign $slot x net rows
    dict lappend uses $net $rows
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set routed {}
dict for {net span} $spans {
    set list [dict get $uses $net]
    if {[llength $list] == 1 && [lindex $list 0] eq "both" && $net ni $ports} continue
    lassign $span low high
    set low [expr {$low - 0.165}]
    set high [expr {max($high + 0.165, $low + 0.8)}]
    lappend routed [list $net $low $high]
}
set routed [lsort -real -index 1 $routed]
set track_use {}
set track_of [dict create]

proc track_free {track low high} {
    global track_use
    foreach interval [lindex $track_use $track] {
        lassign $interval a b
        if {$low < $b + 0.4 && $high > $a - 0.4} { return 0 }
    }
    return 1
}

foreach item $routed {
    lassign $item net low high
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
set tracks [llength $track_use]
puts "pfd: [llength $routed] nets on $tracks tracks"

# Rows
# The n row hangs from y = 0 and the p row stands on the channel's top.
set y_n 0.0
set y_p [grid [expr {1.2 + ($tracks - 1) * $track_pitch}]]
set y_vdd [expr {$y_p + 6.45}]
set y_vss [expr {$y_n - 6.2}]
set gate_p [expr {$y_p + 0.18}]
set strip_p [expr {$y_p + 0.50}]
set gate_n [expr {$y_n - 0.165}]
set strip_n [expr {$y_n - 0.44}]

proc track_y {net} {
    global track_of track_pitch
    expr {0.6 + [dict get $track_of $net] * $track_pitch}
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

proc tap_via {net x y} {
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

puts "pfd: placing devices"
foreach column $columns {
    set c [dict get $column x]
    switch [dict get $column kind] {
        tie {
            set x [expr {$c - 0.22}]
            set y [track_y VDD]
            via1_at $x $y_vdd
            stub $x [expr {$y - 0.185}] [expr {$y_vdd + 0.16}]
            tap_via VDD $x 0
            set x [expr {$c + 0.22}]
            set y [track_y VSS]
            via1_at $x $y_vss
            stub $x [expr {$y_vss - 0.16}] [expr {$y + 0.185}]
            tap_via VSS $x 0
        }
        rc {
            lappend rc_parts [list $c [dict get $column top] [dict get $column ramp]]
        }
        device {
            lassign [device_nets $column] pg pl pr ng nl nr
            foreach row {p n} {
                set device [dict get $column $row]
                if {$device ne {}} { device $row $device $c }
            }
            foreach position [slot_positions $column] kind {gate left right} \
                pnet [list $pg $pl $pr] nnet [list $ng $nl $nr] {
                set ends {}
                if {$pnet eq "VDD" && $kind ne "gate"} {
                    rail p $position
                    set pnet ""
                }
                if {$nnet eq "VSS" && $kind ne "gate"} {
                    rail n $position
                    set nnet ""
                }
                if {$pnet ne ""} { set top [terminal p $kind $position $c] }
                if {$nnet ne ""} { set bottom [terminal n $kind $position $c] }
                if {$pnet ne "" && $nnet ne ""} {
                    stub $position $bottom $top
                    tap_via $pnet $position 0
                } elseif {$pnet ne ""} {
                    stub $position [expr {[track_y $pnet] - 0.185}] $top
                    tap_via $pnet $position 0
                } elseif {$nnet ne ""} {
                    stub $position $bottom [expr {[track_y $nnet] + 0.185}]
                    tap_via $nnet $position 0
                }
            }
        }
    }
}

# Tracks
dict for {net track} $track_of {
    lassign [dict get $spans $net] low high
    set low [expr {$low - 0.165}]
    set high [expr {max($high + 0.165, $low + 0.8)}]
    set y [track_y $net]
    rect metal3 $low [expr {$y - 0.17}] $high [expr {$y + 0.17}]
}

# Rails, taps and the well
rect nwell [expr {$row_left - 0.4}] $y_p [expr {$row_right + 0.4}] [expr {$y_vdd + 0.6}]
rect nsubdiff $row_left [expr {$y_vdd - 0.25}] $row_right [expr {$y_vdd + 0.25}]
rect nsubdiffcont [expr {$row_left + 0.2}] [expr {$y_vdd - 0.085}] [expr {$row_right - 0.2}] [expr {$y_vdd + 0.085}]
rect locali [expr {$row_left + 0.1}] [expr {$y_vdd - 0.085}] [expr {$row_right - 0.1}] [expr {$y_vdd + 0.085}]
rect viali [expr {$row_left + 0.3}] [expr {$y_vdd - 0.085}] [expr {$row_right - 0.3}] [expr {$y_vdd + 0.085}]
rect metal1 $row_left [expr {$y_vdd - 0.3}] $row_right [expr {$y_vdd + 0.3}]
rect psubdiff $row_left [expr {$y_vss - 0.25}] $row_right [expr {$y_vss + 0.25}]
rect psubdiffcont [expr {$row_left + 0.2}] [expr {$y_vss - 0.085}] [expr {$row_right - 0.2}] [expr {$y_vss + 0.085}]
rect locali [expr {$row_left + 0.1}] [expr {$y_vss - 0.085}] [expr {$row_right - 0.1}] [expr {$y_vss + 0.085}]
rect viali [expr {$row_left + 0.3}] [expr {$y_vss - 0.085}] [expr {$row_right - 0.3}] [expr {$y_vss + 0.085}]
rect metal1 $row_left [expr {$y_vss - 0.3}] $row_right [expr {$y_vss + 0.3}]

# Delay resistors and capacitors below the VSS rail
# The resistor is two segments of 18 um in series, so the cell stays low.
puts "pfd: [llength $rc_parts] delay RC parts"
set y_res [expr {$y_vss - 1.81}]
foreach part $rc_parts {
    lassign $part xt top ramp
    set xr [expr {$xt + 0.8}]
    set x0 [expr {$xt - 0.4}]
    incr serial
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr$serial l 18 nx 2 guard 0
    select cell xr$serial
    rotate 90
    move to [um $x0] [um [expr {$y_res - 0.59}]]
    select clear

    # Join the segments at the far end
    rect metal1 [expr {$x0 + 20.11}] [expr {$y_res - 0.54}] [expr {$x0 + 22.13}] [expr {$y_res + 0.54}]

    # Take both ends up to the channel
    rect metal1 [expr {$xt - 0.13}] [expr {$y_res + 0.29}] [expr {$xt + 0.13}] [expr {$y_res + 0.65}]
    via1_at $xt [expr {$y_res + 0.47}]
    stub $xt [expr {$y_res + 0.31}] [expr {[track_y $top] + 0.185}]
    tap_via $top $xt 0
    rect metal1 [expr {$xr - 0.13}] [expr {$y_res - 0.65}] [expr {$xr + 0.13}] [expr {$y_res - 0.29}]
    via1_at $xr [expr {$y_res - 0.47}]
    stub $xr [expr {$y_res - 0.63}] [expr {[track_y $ramp] + 0.185}]
    tap_via $ramp $xr 0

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

# Port labels, in the subcircuit's order
set index 0
foreach net $ports {
    incr index
    if {$net eq "VDD"} {
        box [um $row_left] [um [expr {$y_vdd - 0.3}]] [um [expr {$row_left + 1}]] [um [expr {$y_vdd + 0.3}]]
        label VDD center metal1
    } elseif {$net eq "VSS"} {
        box [um $row_left] [um [expr {$y_vss - 0.3}]] [um [expr {$row_left + 1}]] [um [expr {$y_vss + 0.3}]]
        label VSS center metal1
    } else {
        lassign [dict get $spans $net] low high
        set x [expr {($low + $high) / 2}]
        set y [track_y $net]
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
