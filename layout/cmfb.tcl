# Switched-capacitor CMFB of the column amplifier, drawn by `make layout`

# Lengths are in um. The cell is its own mirror image about x = 0: the
# outp side (Ccp, Csp, M1 to M4) on the left, the outn side on the right.
proc iu {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a rectangle on the left and its mirror image on the right
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    label $name FreeSans 1 0 0 0 c $layer
    port make
}

proc place {cell x y orientation} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [iu $x] [iu $y]
}

# via1 with metal1 and metal2 landing pads, and its mirror image
proc via1_pair {x y} {
    pair metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pair metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pair via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc device {kind parameters} {
    set generator sky130::sky130_fd_pr__$kind
    set parameters [dict merge [${generator}_defaults] $parameters]
    set parameters [${generator}_check $parameters]
    return [magic::gencell_makecell $generator {*}$parameters]
}

# Devices. The NMOS gate contact is at the bottom and the PMOS one at the
# top, so both source-drain strips face the channel between the rows. Each
# guard ring has metal1 on one side only, which is tied to its rail.
set nmos [device nfet_01v8_lvt {w 1.5 l 0.15 topc 0 botc 1 viagl 100}]
set pmos [device pfet_01v8_lvt {w 3 l 0.35 topc 1 botc 0 viagl 100}]
set cc [device cap_mim_m3_1 {w 7 l 7}]
set cs [device cap_mim_m3_1 {w 7 l 7}]

load cmfb
units internal
snap internal
drc off

# Rows and tracks
set nmos_y 0
set pmos_y 8.8
set vss_rail {-4.0 -3.5}
set vdd_rail {13.3 13.8}
set gate_n {cm2 -2.2 cm1 -2.9}
set gate_p {cm2b 11.8 cm1b 12.5}
set tracks {vcmfb 0 vbcm 1 vocm 2 cst 3 csb 4 out 5}
proc track_y {name} { global tracks; return [expr {2.3 + 0.7 * [dict get $tracks $name]}] }
set edge 10.4

# Switch columns from the centre outward on the outp side: device suffix,
# gate phase, inner and outer terminal nets
set switches {
    {3 cm2 vcmfb cst}
    {1 cm1 cst vbcm}
    {2 cm1 vocm csb}
    {4 cm2 csb out}
}

# Transmission gates, the outn side a mirror of the outp side
set column 0
foreach switch $switches {
    lassign $switch index phase inner outer
    set x [expr {-(1.3 + 2.6 * $column)}]
    place $nmos $x $nmos_y 0
    identify M${index}n
    place $pmos $x $pmos_y 0
    identify M${index}p
    place $nmos [expr {-$x}] $nmos_y h
    identify M[expr {$index + 4}]n
    place $pmos [expr {-$x}] $pmos_y h
    identify M[expr {$index + 4}]p

    # terminals, NMOS strip to PMOS strip
    foreach side {1 -1} net [list $inner $outer] {
        set tx [expr {$x + $side * 0.27}]
        pair metal1 [expr {$tx - 0.115}] [expr {$nmos_y + 0.6}] [expr {$tx + 0.115}] [expr {$pmos_y - 1.4}]
        set y [track_y $net]
        via1_pair $tx $y
    }

    # gates
    set y [dict get $gate_n $phase]
    pair metal1 [expr {$x - 0.145}] [expr {$nmos_y - 0.8}] [expr {$x + 0.145}] [expr {$y - 0.2}]
    via1_pair $x $y
    set y [dict get $gate_p ${phase}b]
    pair metal1 [expr {$x - 0.155}] [expr {$pmos_y + 1.6}] [expr {$x + 0.155}] [expr {$y + 0.2}]
    via1_pair $x $y

    # guard rings to their rails
    pair metal1 [expr {$x - 0.905}] [expr {$nmos_y - 1.2}] [expr {$x - 0.675}] [lindex $vss_rail 1]
    pair metal1 [expr {$x - 1.005}] [expr {$pmos_y + 2.0}] [expr {$x - 0.775}] [lindex $vdd_rail 0]
    incr column
}
rect nwell -$edge [expr {$pmos_y - 2.42}] $edge [expr {$pmos_y + 2.42}]

# Rails and phase lines
rect metal1 -$edge [lindex $vss_rail 0] $edge [lindex $vss_rail 1]
rect metal1 -$edge [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
pin vss metal1 -$edge [lindex $vss_rail 0] [expr {-$edge + 0.5}] [lindex $vss_rail 1]
pin vdd metal1 -$edge [lindex $vdd_rail 0] [expr {-$edge + 0.5}] [lindex $vdd_rail 1]
foreach {net y} [concat $gate_n $gate_p] {
    rect metal2 -$edge [expr {$y - 0.16}] $edge [expr {$y + 0.16}]
    pin $net metal2 -$edge [expr {$y - 0.16}] [expr {-$edge + 0.5}] [expr {$y + 0.16}]
}

# Capacitors: Cs pair either side of the centre, Cc pair outside them. The
# left ones are turned so that every bottom-plate contact faces outward.
set cap_base 16.0
set cs_y [expr {$cap_base + 3.7}]
set cc_y [expr {$cap_base + 3.7}]
set cs_x -5.23
set cc_x -15.33
place $cs $cs_x $cs_y 180
identify Csp
place $cs [expr {-$cs_x}] $cs_y 0
identify Csn
place $cc $cc_x $cc_y 180
identify Ccp
place $cc [expr {-$cc_x}] $cc_y 0
identify Ccn

# Channel tracks between the rows
proc track {name west east} {
    set y [track_y $name]
    pair metal2 $west [expr {$y - 0.16}] $east [expr {$y + 0.16}]
}
track vcmfb -1.23 0
track vbcm -4.37 0
track vocm -6.43 0
track cst -3.83 -1.37
track csb -9.03 -3.75
track out -12.45 -9.17

# Risers to the capacitors: metal3 from the tracks, metal4 onto top plates
proc riser {name x top} {
    set y [track_y $name]
    pair metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    pair via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    pair metal3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] $top
}
riser out -12.2 $cap_base
riser csb -4.0 $cap_base
riser cst -2.4 14.8
pair via3 -2.6 14.3 -2.2 14.7
pair metal4 -2.7 14.2 -2.1 16.6
riser vcmfb 0 14.8

# vcmfb goes up between the Cs pair and over the top to both Cc plates
rect via3 -0.2 14.3 0.2 14.7
rect metal4 -0.3 14.2 0.3 24.6
set cc_centre [expr {$cc_x + 0.73}]
rect metal4 $cc_centre 24.0 [expr {-$cc_centre}] 24.6
pair metal4 [expr {$cc_centre - 0.3}] [expr {$cc_y + 3.1}] [expr {$cc_centre + 0.3}] 24.6

# Ports on the channel tracks
foreach {net x} {vcmfb -1.23 vbcm -4.37 vocm -6.43 outp -12.42} {
    set track [expr {$net eq "outp" ? "out" : $net}]
    set y [track_y $track]
    pin $net metal2 $x [expr {$y - 0.16}] [expr {$x + 0.4}] [expr {$y + 0.16}]
}
set y [track_y out]
pin outn metal2 12.42 [expr {$y - 0.16}] 12.02 [expr {$y + 0.16}]

select top cell
drc on
drc check
drc catchup
puts "cmfb drc count: [drc list count total]"
gds write cmfb.gds
quit -noprompt
