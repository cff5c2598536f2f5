# Common-centroid MIM array of the column amplifier, drawn by `make layout`

# Lengths are in um. Cap centres sit on a uniform grid, the 4 x 4 core at
# columns and rows 0 to 3 with a ring of shorted dummies at -1 and 4.
set pitch_x 16.8
set pitch_y 16.8
set centre_x [expr {1.5 * $pitch_x}]
set centre_y [expr {1.5 * $pitch_y}]

proc iu {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a rectangle and its image turned 180 degrees about the centre, which
# is how side b is made from side a.
proc twin {layer x1 y1 x2 y2} {
    global centre_x centre_y
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $centre_x - $x1}] [expr {2 * $centre_y - $y1}] \
        [expr {2 * $centre_x - $x2}] [expr {2 * $centre_y - $y2}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name FreeSans 1 0 0 0 c $layer
    port make
}

proc cx {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc cy {row} { global pitch_y; return [expr {$row * $pitch_y}] }

# Units left of the centre are turned 180 degrees, so their bottom-plate
# contact faces west and the array is its own image about the centre.
proc facing {column} { return [expr {$column <= 1 ? -1 : 1}] }

# Unit capacitor
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_check $parameters]
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$parameters]

load caparray
units internal
snap internal
drc off

# The generator puts the cap centre 0.73 um west of the cell origin.
set cap_offset 0.73

# Placement map of the core, row 3 at the top: unit name, top net, bottom net
set core {
    {0 3 Cina1 sa ia}  {1 3 Cinb1 sb ib}  {2 3 Cinb2 sb ib}  {3 3 Cina2 sa ia}
    {0 2 Cf3a1 ga ha}  {1 2 Cf3b1 gb hb}  {2 2 Cf1b  sb fb}  {3 2 Cf3a2 ga ha}
    {0 1 Cf3b2 gb hb}  {1 1 Cf1a  sa fa}  {2 1 Cf3a3 ga ha}  {3 1 Cf3b3 gb hb}
    {0 0 Cinb3 sb ib}  {1 0 Cina3 sa ia}  {2 0 Cina4 sa ia}  {3 0 Cinb4 sb ib}
}

# Units
for {set column -1} {$column <= 4} {incr column} {
    for {set row -1} {$row <= 4} {incr row} {
        set side [facing $column]
        set origin_x [expr {[cx $column] + $side * $cap_offset}]
        box values 0 0 0 0
        if {$side > 0} {
            getcell $unit child 0 0 parent [iu $origin_x] [iu [cy $row]]
        } else {
            getcell $unit 180 child 0 0 parent [iu $origin_x] [iu [cy $row]]
        }
        identify unit_${column}_${row}
    }
}

# Dummy ring: each top plate is tied to its own bottom-plate contact, the
# rows are joined on metal4 and the columns on metal3
for {set column -1} {$column <= 4} {incr column} {
    foreach row {-1 4} {
        set side [facing $column]
        set x [cx $column]
        set y [cy $row]
        rect metal4 [expr {$x + $side * 4.6}] [expr {$y - 3}] [expr {$x + $side * 6.64}] [expr {$y + 3}]
        if {$column < 4} {
            rect metal4 $x [expr {$y - 0.6}] [cx [expr {$column + 1}]] [expr {$y + 0.6}]
        }
    }
}
foreach column {-1 4} {
    for {set row 0} {$row <= 3} {incr row} {
        set side [facing $column]
        set x [cx $column]
        set y [cy $row]
        rect metal4 [expr {$x + $side * 4.6}] [expr {$y - 3}] [expr {$x + $side * 6.64}] [expr {$y + 3}]
    }
    for {set row -1} {$row <= 3} {incr row} {
        set x [cx $column]
        rect metal3 [expr {$x - 1}] [cy $row] [expr {$x + 1}] [cy [expr {$row + 1}]]
    }
}
pin vss metal4 [expr {[cx 1] + 5.2}] [expr {[cy 4] - 0.6}] [expr {[cx 2] - 5.2}] [expr {[cy 4] + 0.6}]

# Top plates of side a; twin draws side b as the turned image. A unit whose
# track is the nearest in its channel reaches it with a metal4 stub. The
# others step up to metal5 just outside the plate, since via4 may not sit on
# the MIM contact, and come down onto their track. The summing node's tracks
# meet on a metal3 spine in the middle channel, which carries no other wire.
set spine_x 23.2
proc stub {column row direction track_y jump} {
    set x [cx $column]
    set y [cy $row]
    if {!$jump} {
        twin metal4 [expr {$x - 0.6}] [expr {$y + $direction * 4.8}] [expr {$x + 0.6}] $track_y
        return
    }
    set pad_y [expr {$y + $direction * 5.9}]
    twin metal4 [expr {$x - 0.6}] [expr {$y + $direction * 4.8}] [expr {$x + 0.6}] [expr {$pad_y + $direction * 0.6}]
    twin via4 [expr {$x - 0.6}] [expr {$pad_y - 0.6}] [expr {$x + 0.6}] [expr {$pad_y + 0.6}]
    twin metal5 [expr {$x - 0.8}] [expr {$pad_y - $direction * 0.8}] [expr {$x + 0.8}] [expr {$track_y + $direction * 0.8}]
    twin via4 [expr {$x - 0.6}] [expr {$track_y - 0.6}] [expr {$x + 0.6}] [expr {$track_y + 0.6}]
}
proc track {west east track_y} {
    twin metal4 $west [expr {$track_y - 0.3}] $east [expr {$track_y + 0.3}]
}
proc spine_tap {track_y} {
    global spine_x
    twin metal4 [expr {$spine_x - 0.2}] [expr {$track_y - 0.45}] [expr {$spine_x + 0.7}] [expr {$track_y + 0.45}]
    twin via3 $spine_x [expr {$track_y - 0.25}] [expr {$spine_x + 0.5}] [expr {$track_y + 0.25}]
}

# sa: Cin units at the top corners and bottom middle, Cf1 just below centre.
# In the outer channels the sa and sb tracks of the middle columns take the
# near track and the corner units the far one, so no stub crosses the other
# summing node.
set north_y [expr {[cy 3] + 9.5}]
set middle_y [expr {[cy 1] - 7.3}]
set south_y [expr {[cy 0] - 7.3}]
stub 0 3 1 $north_y 0
stub 3 3 1 $north_y 0
track [expr {[cx 0] - 0.6}] [expr {[cx 3] + 0.6}] $north_y
stub 1 1 -1 $middle_y 0
track [expr {[cx 1] - 0.6}] [expr {$spine_x + 0.7}] $middle_y
stub 1 0 -1 $south_y 0
stub 2 0 -1 $south_y 0
track [expr {[cx 1] - 0.6}] [expr {[cx 2] + 0.6}] $south_y
foreach track_y [list $north_y $middle_y $south_y] { spine_tap $track_y }
twin metal3 $spine_x [expr {$south_y - 0.45}] [expr {$spine_x + 0.5}] [expr {$north_y + 0.45}]

# ga: the three Cf3 units share the channel between the middle rows with gb
set gain_y [expr {[cy 2] - 7.3}]
stub 0 2 -1 $gain_y 0
stub 3 2 -1 $gain_y 0
stub 2 1 1 $gain_y 1
track [expr {[cx 0] - 0.6}] [expr {[cx 3] + 0.6}] $gain_y

set image_x [expr {2 * $centre_x - $spine_x - 0.5}]
pin sa metal3 $spine_x [expr {$centre_y - 0.4}] [expr {$spine_x + 0.5}] [expr {$centre_y + 0.4}]
pin sb metal3 $image_x [expr {$centre_y - 0.4}] [expr {$image_x + 0.5}] [expr {$centre_y + 0.4}]
set west [expr {[cx 0] - 0.6}]
pin ga metal4 $west [expr {$gain_y - 0.3}] [expr {$west + 0.6}] [expr {$gain_y + 0.3}]
set west [expr {2 * $centre_x - [cx 3] - 0.6}]
set image_y [expr {2 * $centre_y - $gain_y}]
pin gb metal4 $west [expr {$image_y - 0.3}] [expr {$west + 0.6}] [expr {$image_y + 0.3}]

# Bottom plates: a metal3 stub to a track in the column channel on the
# contact side, tracks stepping outward row by row so none cross, and every
# track running north to a metal4 bus above the dummy ring. The outermost
# track keeps a wider gap to its neighbour because it carries ia or ib.
# fa leaves south on metal2 instead: beside the ia track it would couple the
# gain-4 output straight onto the column line.
set bus_nets {ia ib ha hb fb}
set bus_base [expr {[cy 4] + 5.2 + 1.6}]
set track_offset {0 0.8 1.6 2.7}
set south_end [expr {[cy -1] - 6.0}]
set bus_reach {}
foreach entry $core {
    lassign $entry column row name top bottom
    set side [facing $column]
    set x [cx $column]
    set y [cy $row]
    set offset [lindex $track_offset [expr {3 - $row}]]
    set inner [expr {$x + $side * (7.26 + $offset)}]
    set outer [expr {$x + $side * (7.66 + $offset)}]
    rect metal3 [expr {$x + $side * 6.66}] [expr {$y - 0.5}] $outer [expr {$y + 0.5}]
    if {$bottom eq "fa"} {
        set middle [expr {($inner + $outer) / 2}]
        rect metal2 $inner $south_end $outer [expr {$y + 0.5}]
        rect via2 [expr {$middle - 0.14}] [expr {$y - 0.14}] [expr {$middle + 0.14}] [expr {$y + 0.14}]
        pin fa metal2 $inner $south_end $outer [expr {$south_end + 0.8}]
        continue
    }
    set bus_y [expr {$bus_base + 1.4 * [lsearch $bus_nets $bottom]}]
    rect metal3 $inner [expr {$y - 0.5}] $outer [expr {$bus_y + 0.8}]
    rect via3 $inner [expr {$bus_y + 0.1}] $outer [expr {$bus_y + 0.7}]
    dict lappend bus_reach $bottom $inner $outer
}
foreach net $bus_nets {
    set xs [dict get $bus_reach $net]
    set bus_y [expr {$bus_base + 1.4 * [lsearch $bus_nets $net]}]
    set west [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set east [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal4 $west $bus_y $east [expr {$bus_y + 0.8}]
    pin $net metal4 $west $bus_y [expr {min($west + 0.8, $east)}] [expr {$bus_y + 0.8}]
}

select top cell
drc on
drc check
drc catchup
puts "caparray drc count: [drc list count total]"
gds write caparray.gds
quit -noprompt
