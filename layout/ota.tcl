# Folded-cascode OTA, placed with the kit's device generators and wired by hand

# Device groups: total width, length and fingers of each device
set pair_w 160;   set pair_l 0.35; set pair_nf 16
set tail_w 70;    set tail_l 1;    set tail_nf 14
set psrc_w 40;    set psrc_l 1;    set psrc_nf 8
set pcas_w 40;    set pcas_l 0.5;  set pcas_nf 8
set ncas_w 80;    set ncas_l 1;    set ncas_nf 16
set sink_w 76.35; set sink_l 1;    set sink_nf 15
set cmfb_w 37.5;  set cmfb_l 1;    set cmfb_nf 15

# Wiring
set row_gap 1.5
set trunk_w 0.5
set trunk_pitch 1.0
set bus_w 0.3
set left_trunks  {foldp outp srcp tail inp vbp vbn vss}
set right_trunks {foldn outn srcn inn vbpc vbnc vcmfb vdd}
set ports {vdd vss inp inn outp outn vcmfb vbp vbpc vbn vbnc}

load ota
snap internal

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Trunk positions, filled in once every row is placed
proc trunk_x {net} {
    global trunk
    return [dict get $trunk $net x]
}

proc trunk_reach {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# Row of one generator call, with a guard ring whose sides carry metal1.
# Strips are the source and drain contacts from left to right; with
# overlap 0 every finger has its own diffusion and two strips.
proc row {name device w l nf overlap cx cy fingers strips ringnet} {
    global rows
    if {[llength $fingers] != $nf} {error "$name: $nf fingers, [llength $fingers] gate nets"}
    set nstrips [expr {$overlap ? $nf + 1 : 2 * $nf}]
    if {[llength $strips] != $nstrips} {error "$name: $nstrips strips, [llength $strips] nets"}

    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $w l $l nf $nf guard 1 doverlap $overlap viagl 100 viagr 100]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $cx]um [grid $cy]um

    set pitch [expr {$overlap ? $l + 0.29 : $l + 0.86}]
    set width [expr {($nf - 1) * $pitch + $l + 0.58}]
    set fingerx {}
    set stripx {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
        lappend fingerx $x
        if {!$overlap} {
            lappend stripx [expr {$x - $l / 2.0 - 0.145}] [expr {$x + $l / 2.0 + 0.145}]
        }
    }
    if {$overlap} {
        for {set j 0} {$j <= $nf} {incr j} {
            lappend stripx [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        }
    }
    if {[string match pfet* $device]} {
        set padgap 0.32
        set ringy [expr {$w / 2.0 + 0.83}]
    } else {
        set padgap 0.275
        set ringy [expr {$w / 2.0 + 0.785}]
    }
    dict set rows $name [dict create cx $cx cy $cy w $w l $l \
        fingers $fingers strips $strips fingerx $fingerx stripx $stripx \
        padgap $padgap ringx [expr {$width / 2.0 + 0.425}] ringy $ringy ringnet $ringnet]
}

# Height of a row's ring and well above and below its centre
proc row_half {device w} {
    if {[string match pfet* $device]} {
        return [expr {$w / 2.0 + 0.83 + 0.265}]
    }
    return [expr {$w / 2.0 + 0.785 + 0.265}]
}

proc side {net} {
    global left_trunks
    return [expr {[lsearch $left_trunks $net] >= 0 ? -1 : 1}]
}

# Horizontal metal2 bus over the diffusion, tapping every strip of its net
# (and the ring if the ring is on that net), run out to the net's trunk
proc bus {name net y} {
    global rows bus_w
    set row [dict get $rows $name]
    set dir [side $net]
    set xs {}
    foreach x [dict get $row stripx] strip [dict get $row strips] {
        if {$strip eq $net} {
            via1 $x $y
            lappend xs $x
        }
    }
    if {[dict get $row ringnet] eq $net} {
        set x [expr {[dict get $row cx] + $dir * [dict get $row ringx]}]
        via1 $x $y
        lappend xs $x
    }
    if {$xs eq {}} {error "$name: no strip on $net"}
    set far [expr {$dir < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
    set end [expr {[trunk_x $net] + $dir * 0.25}]
    rect metal2 [expr {$far - $dir * 0.16}] [expr {$y - $bus_w / 2}] $end [expr {$y + $bus_w / 2}]
    via2 [trunk_x $net] $y
    trunk_reach $net $y
}

# Metal2 bar over the poly contacts of every finger on a gate net
proc gate_bar {name net where} {
    global rows bus_w
    set row [dict get $rows $name]
    set dir [side $net]
    set half [expr {[dict get $row w] / 2.0 + [dict get $row padgap]}]
    set y [expr {[dict get $row cy] + ($where eq "top" ? $half : -$half)}]
    set xs {}
    foreach x [dict get $row fingerx] gate [dict get $row fingers] {
        if {$gate eq $net} {
            via1 $x $y
            lappend xs $x
        }
    }
    set far [expr {$dir < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
    set end [expr {[trunk_x $net] + $dir * 0.25}]
    rect metal2 [expr {$far - $dir * 0.16}] [expr {$y - $bus_w / 2}] $end [expr {$y + $bus_w / 2}]
    via2 [trunk_x $net] $y
    trunk_reach $net $y
}

# The poly contact pads of a short gate are under the metal1 minimum area,
# so every pad gets a slightly larger metal1 cover
proc pad_covers {name} {
    global rows
    set row [dict get $rows $name]
    set half [expr {[dict get $row w] / 2.0 + [dict get $row padgap]}]
    set padhalf [expr {max([dict get $row l] / 2.0 - 0.02, 0.18)}]
    foreach x [dict get $row fingerx] {
        foreach y [list [expr {[dict get $row cy] + $half}] [expr {[dict get $row cy] - $half}]] {
            rect metal1 [expr {$x - $padhalf}] [expr {$y - 0.13}] [expr {$x + $padhalf}] [expr {$y + 0.13}]
        }
    }
}

# Dummy fingers: the top poly contact is tied in metal1 to the outer strip,
# which is on the rail like the rest of the dummy
proc tie_dummies {name} {
    global rows
    set row [dict get $rows $name]
    set l [dict get $row l]
    set top [expr {[dict get $row cy] + [dict get $row w] / 2.0 + [dict get $row padgap]}]
    set stripx [dict get $row stripx]
    set fingers [dict get $row fingers]
    set last [expr {[llength $fingers] - 1}]
    foreach i [list 0 $last] {
        set x [lindex [dict get $row fingerx] $i]
        set outer [lindex $stripx [expr {$i == 0 ? 0 : [llength $stripx] - 1}]]
        set padhalf [expr {max($l / 2.0 - 0.02, 0.18)}]
        if {$i == 0} {
            rect metal1 [expr {$outer - 0.115}] [expr {$top - 0.13}] [expr {$x + $padhalf}] [expr {$top + 0.13}]
        } else {
            rect metal1 [expr {$x - $padhalf}] [expr {$top - 0.13}] [expr {$outer + 0.115}] [expr {$top + 0.13}]
        }
        rect metal1 [expr {$outer - 0.115}] [expr {$top - 0.5}] [expr {$outer + 0.115}] [expr {$top + 0.13}]
    }
}

# Finger lists. Shared rows are built from two-finger units around one
# drain strip; split rows give each finger its own diffusion.
proc shared_row {rail drains gates} {
    set fingers [list $rail]
    set strips [list $rail $rail]
    foreach drain $drains gate $gates {
        lappend fingers $gate $gate
        lappend strips $drain $rail
    }
    lappend fingers $rail
    lappend strips $rail
    return [list $fingers $strips]
}

proc split_row {rail devices} {
    set fingers [list $rail]
    set strips [list $rail $rail]
    set k 0
    foreach device $devices {
        lassign $device gate source drain
        lappend fingers $gate
        if {$k % 2 == 0} {
            lappend strips $source $drain
        } else {
            lappend strips $drain $source
        }
        incr k
    }
    lappend fingers $rail
    lappend strips $rail $rail
    return [list $fingers $strips]
}

# Two devices interdigitated as A B B A A B B A ... over n places
proc abba {n a b} {
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}]
    }
    return $order
}

# Row contents

# PMOS sources around the tail, in one diffusion on vdd
set drains {}
for {set i 0} {$i < $psrc_nf / 4} {incr i} { lappend drains srcp srcn }
for {set i 0} {$i < $tail_nf / 2} {incr i} { lappend drains tail }
for {set i 0} {$i < $psrc_nf / 4} {incr i} { lappend drains srcn srcp }
lassign [shared_row vdd $drains [lrepeat [llength $drains] vbp]] p1_fingers p1_strips

# PMOS cascodes
set devices {}
foreach unit [abba [expr {2 * $pcas_nf}] A B] {
    lappend devices [expr {$unit eq "A" ? {vbpc srcp outp} : {vbpc srcn outn}}]
}
lassign [split_row vdd $devices] p2_fingers p2_strips

# Input pair in its own well on the tail, common source
set drains {}
set gates {}
foreach unit [abba [expr {$pair_nf}] A B] {
    lappend drains [expr {$unit eq "A" ? "foldn" : "foldp"}]
    lappend gates [expr {$unit eq "A" ? "inp" : "inn"}]
}
lassign [shared_row tail $drains $gates] p3_fingers p3_strips

# NMOS cascodes
set devices {}
foreach unit [abba [expr {2 * $ncas_nf}] A B] {
    lappend devices [expr {$unit eq "A" ? {vbnc foldp outp} : {vbnc foldn outn}}]
}
lassign [split_row vss $devices] n1_fingers n1_strips

# Folding sinks on vbn and on vcmfb
set devices {}
foreach unit [abba [expr {2 * $sink_nf}] A B] {
    lappend devices [expr {$unit eq "A" ? {vbn vss foldp} : {vbn vss foldn}}]
}
lassign [split_row vss $devices] n2_fingers n2_strips

set devices {}
foreach unit [abba [expr {2 * $cmfb_nf}] A B] {
    lappend devices [expr {$unit eq "A" ? {vcmfb vss foldp} : {vcmfb vss foldn}}]
}
lassign [split_row vss $devices] n3_fingers n3_strips

# Placement, top to bottom

set plan [list \
    p1 pfet_01v8     [expr {double($psrc_w) / $psrc_nf}] $psrc_l [llength $p1_fingers] 1 $p1_fingers $p1_strips vdd \
    p2 pfet_01v8     [expr {double($pcas_w) / $pcas_nf}] $pcas_l [llength $p2_fingers] 0 $p2_fingers $p2_strips vdd \
    p3 pfet_01v8_lvt [expr {double($pair_w) / $pair_nf}] $pair_l [llength $p3_fingers] 1 $p3_fingers $p3_strips tail \
    n1 nfet_01v8     [expr {double($ncas_w) / $ncas_nf}] $ncas_l [llength $n1_fingers] 0 $n1_fingers $n1_strips vss \
    n2 nfet_01v8     [expr {double($sink_w) / $sink_nf}] $sink_l [llength $n2_fingers] 0 $n2_fingers $n2_strips vss \
    n3 nfet_01v8     [expr {double($cmfb_w) / $cmfb_nf}] $cmfb_l [llength $n3_fingers] 0 $n3_fingers $n3_strips vss]

if {$psrc_w / $psrc_nf != $tail_w / $tail_nf || $psrc_l != $tail_l} {
    error "the tail and the PMOS sources share one diffusion and need one finger size"
}

set rows [dict create]
set reach [dict create]
set y 0
foreach {name device w l nf overlap fingers strips ringnet} $plan {
    set half [row_half $device $w]
    set y [expr {$y - $half}]
    row $name $device $w $l $nf $overlap 0 [grid $y] $fingers $strips $ringnet
    pad_covers $name
    set y [expr {$y - $half - $row_gap}]
}

# Trunks outside the widest ring
set edge 0
dict for {name row} $rows {
    set edge [expr {max($edge, [dict get $row ringx])}]
}
set trunk [dict create]
set k 0
foreach net $left_trunks {
    dict set trunk $net x [grid [expr {-$edge - 1.2 - $k * $trunk_pitch}]]
    incr k
}
set k 0
foreach net $right_trunks {
    dict set trunk $net x [grid [expr {$edge + 1.2 + $k * $trunk_pitch}]]
    incr k
}

# Buses, gates and dummies of each row. The two sides of a differential pair
# never get neighbouring buses, to keep the coupling between them small.
proc buses {name nets} {
    global rows
    set row [dict get $rows $name]
    set w [dict get $row w]
    set cy [dict get $row cy]
    set n [llength $nets]
    set step [expr {$n > 1 ? ($w - 0.7) / ($n - 1) : 0}]
    set k 0
    foreach net $nets {
        bus $name $net [grid [expr {$cy + $w / 2.0 - 0.35 - $k * $step}]]
        incr k
    }
}

buses p1 {srcp vdd srcn tail}
gate_bar p1 vbp top
tie_dummies p1

buses p2 {srcp outp vdd outn srcn}
gate_bar p2 vbpc top
tie_dummies p2

buses p3 {foldp tail foldn}
gate_bar p3 inp top
gate_bar p3 inn bottom
tie_dummies p3

buses n1 {outp foldp vss foldn outn}
gate_bar n1 vbnc top
tie_dummies n1

buses n2 {foldp vss foldn}
gate_bar n2 vbn top
tie_dummies n2

buses n3 {foldp vss foldn}
gate_bar n3 vcmfb top
tie_dummies n3

# Metal3 trunks and port labels
dict for {net span} $reach {
    lassign $span low high
    set x [trunk_x $net]
    rect metal3 [expr {$x - $trunk_w / 2}] [expr {$low - 0.3}] [expr {$x + $trunk_w / 2}] [expr {$high + 0.3}]
    if {[lsearch $ports $net] >= 0} {
        rect metal3 [expr {$x - $trunk_w / 2}] [expr {$high - 0.2}] [expr {$x + $trunk_w / 2}] [expr {$high + 0.3}]
        label $net c metal3
        port make
    }
}

select top cell
puts "ota: [box values] (internal units)"
gds write ota
quit -noprompt
