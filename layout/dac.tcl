# Dewbeam current DAC array

drc off
load dac -silent

# Set the array size and pitches (um)
set rows 15
set cols 35
set source_pitch 4.0
set switch_pitch 2.0
set row_pitch 7.9
set track_base 1.45
set track_pitch 0.52
set bus_pitch 0.6

proc fmt {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track_y {row index} {
    expr {$::row_pitch * $row + $::track_base + $::track_pitch * $index}
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
}

# Draw the two unit devices from the kit generator
proc unit_cell {name args} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_pmos scratch nf 1 m 1 guard 0 topc 1 botc 0 \
        viagate 0 doports 0 {*}$args
    set generated [lindex [cellname list children dac] 0]
    select cell scratch
    delete
    cellname rename $generated $name
}
unit_cell dac_source w 1.5 l 2.5 viasrc 0 viadrn 100
unit_cell dac_switch w 1 l 0.5 viasrc 100 viadrn 100

# Map the sources in common centroid
# Cells are paired through the centre and taken nearest first. Pair p goes to
# bit 8 minus the trailing zeros of p, so bit k gets 2^(k-1) pairs spread over
# the radius, bit 0 takes the centre and pairs past 255 become dummies.
set mid_row [expr {$rows / 2}]
set mid_col [expr {$cols / 2}]
set half {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {$r < $mid_row || ($r == $mid_row && $c < $mid_col)} {
            set dy [expr {($r - $mid_row) * $row_pitch}]
            set dx [expr {($c - $mid_col) * $source_pitch}]
            lappend half [list [expr {$dx * $dx + $dy * $dy}] $r $c]
        }
    }
}
set pair 0
foreach entry [lsort -real -index 0 $half] {
    lassign $entry distance r c
    incr pair
    set bit -1
    if {$pair <= 255} {
        set bit 8
        for {set p $pair} {$p % 2 == 0} {set p [expr {$p / 2}]} {incr bit -1}
    }
    set source($r,$c) $bit
    set source([expr {2 * $mid_row - $r}],[expr {2 * $mid_col - $c}]) $bit
}
set source($mid_row,$mid_col) 0

# Report each bit's units and centroid offset in cells
for {set bit 0} {$bit <= 8} {incr bit} {
    set count 0
    set sum_r 0
    set sum_c 0
    foreach key [array names source] {
        if {$source($key) != $bit} continue
        lassign [split $key ,] r c
        incr count
        incr sum_r [expr {$r - $mid_row}]
        incr sum_c [expr {$c - $mid_col}]
    }
    puts "bit $bit: $count units, centroid offset $sum_r $sum_c"
    if {$count != (1 << $bit) || $sum_r != 0 || $sum_c != 0} {
        puts "bit $bit is not common centroid"
        exit 1
    }
}

# Map the switches bit by bit, row by row
set slot 0
for {set bit 8} {$bit >= 0} {incr bit -1} {
    for {set n 0} {$n < (1 << $bit)} {incr n} {
        set switch([expr {$slot / $cols}],[expr {$slot % $cols}]) $bit
        incr slot
    }
}

# Set the x positions
# Core row r is drawn as row r + 1. Drawn rows 0 and rows + 1 and the outer
# columns form the dummy ring.
proc source_x {c} {expr {$::source_pitch * ($c + 1)}}
set array_right [source_x [expr {$cols + 1}]]
for {set k 0} {$k <= 8} {incr k} {
    set bus_s($k) [expr {$array_right - 1.6 + $bus_pitch * $k}]
}
set switch_left [expr {$bus_s(8) + 2.2}]
proc switch_x {c} {expr {$::switch_left + $::switch_pitch * $c}}
set switch_right [switch_x [expr {$cols - 1}]]
set bus_out [expr {$switch_right + 1.4}]
for {set k 0} {$k <= 8} {incr k} {
    set bus_nb($k) [expr {$bus_out + $bus_pitch * ($k + 1)}]
}
set bus_pbias -3.2
set bus_vcc -4.2

# Place sources and dummies
puts "placing sources"
for {set row 0} {$row < $rows + 2} {incr row} {
    set y [expr {$row * $row_pitch}]
    for {set col 0} {$col < $cols + 2} {incr col} {
        set x [source_x [expr {$col - 1}]]
        place dac_source $x $y
        set r [expr {$row - 1}]
        set c [expr {$col - 1}]
        set bit -1
        if {[info exists source($r,$c)]} {set bit $source($r,$c)}

        # Tie the source to the well tap strip
        rect metal1 [expr {$x + 1.31}] [expr {$y - 1.72}] [expr {$x + 1.57}] [expr {$y - 0.7}]

        if {$bit < 0} {
            # Short gate and drain to the source
            rect metal1 [expr {$x - 1.59}] [expr {$y + 0.45}] [expr {$x + 1.57}] [expr {$y + 0.955}]
            continue
        }

        # Drain to its bit track
        set ty [track_y $row [expr {$bit + 1}]]
        rect metal2 [expr {$x - 1.54}] [expr {$y + 0.5}] [expr {$x - 1.34}] [expr {$ty + 0.15}]
        via via2 [expr {$x - 1.44}] $ty
        set used($row,$bit) 1

        # Gate to the pbias track
        set ty [track_y $row 0]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 0.795}] [expr {$x + 0.15}] [expr {$y + 1.15}]
        via via1 $x [expr {$y + 1.0}]
        rect metal2 [expr {$x - 0.1}] [expr {$y + 0.85}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        via via2 $x $ty
    }
}

# Place switches
puts "placing switches"
for {set r 0} {$r < $rows} {incr r} {
    set row [expr {$r + 1}]
    set y [expr {$row * $row_pitch}]
    set free {10 9 8 7 6 5 4 3 2 1}
    for {set c 0} {$c < $cols} {incr c} {
        if {[info exists switch($r,$c)]} {
            set bit $switch($r,$c)
            set free [lsearch -all -inline -not $free [expr {$bit + 1}]]
        }
    }
    array unset gate_track
    for {set c 0} {$c < $cols} {incr c} {
        if {![info exists switch($r,$c)]} continue
        set bit $switch($r,$c)
        set x [switch_x $c]
        place dac_switch $x $y
        if {![info exists gate_track($bit)]} {
            set gate_track($bit) [lindex $free end]
            set free [lrange $free 0 end-1]
            set gate_left($bit) $x
        }
        set s_right($row,$bit) $x

        # Drain to out, source to the bit track
        set ty [track_y $row 0]
        rect metal2 [expr {$x - 0.54}] [expr {$y + 0.3}] [expr {$x - 0.34}] [expr {$ty + 0.15}]
        via via2 [expr {$x - 0.44}] $ty
        set ty [track_y $row [expr {$bit + 1}]]
        rect metal2 [expr {$x + 0.34}] [expr {$y + 0.3}] [expr {$x + 0.54}] [expr {$ty + 0.15}]
        via via2 [expr {$x + 0.44}] $ty

        # Gate to its nb track
        set ty [track_y $row $gate_track($bit)]
        rect metal1 [expr {$x - 0.15}] [expr {$y + 0.545}] [expr {$x + 0.15}] [expr {$y + 0.9}]
        via via1 $x [expr {$y + 0.75}]
        rect metal2 [expr {$x - 0.1}] [expr {$y + 0.6}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        via via2 $x $ty
    }

    # Run the row tracks to the buses
    set ty [track_y $row 0]
    rect metal3 [expr {$bus_pbias - 0.15}] [expr {$ty - 0.15}] [expr {[source_x $cols] + 0.15}] [expr {$ty + 0.15}]
    via via2 $bus_pbias $ty
    rect metal3 [expr {[switch_x 0] - 0.6}] [expr {$ty - 0.15}] [expr {$bus_out + 0.15}] [expr {$ty + 0.15}]
    via via2 $bus_out $ty
    for {set bit 0} {$bit <= 8} {incr bit} {
        set ty [track_y $row [expr {$bit + 1}]]
        set left [expr {$bus_s($bit) - 0.15}]
        set right [expr {$bus_s($bit) + 0.15}]
        if {[info exists used($row,$bit)]} {set left [expr {[source_x 0] - 1.6}]}
        if {[info exists s_right($row,$bit)]} {set right [expr {$s_right($row,$bit) + 0.6}]}
        if {$left < $bus_s($bit) - 0.15 || $right > $bus_s($bit) + 0.15} {
            rect metal3 $left [expr {$ty - 0.15}] $right [expr {$ty + 0.15}]
            via via2 $bus_s($bit) $ty
        }
        if {[info exists gate_track($bit)]} {
            set ty [track_y $row $gate_track($bit)]
            rect metal3 [expr {$gate_left($bit) - 0.15}] [expr {$ty - 0.15}] [expr {$bus_nb($bit) + 0.15}] [expr {$ty + 0.15}]
            via via2 $bus_nb($bit) $ty
        }
    }
}

# Draw the vertical buses
set bus_bottom [expr {[track_y 1 0] - 0.3}]
set bus_top [expr {[track_y $rows 10] + 0.3}]
set bus_list [list $bus_pbias $bus_out]
for {set k 0} {$k <= 8} {incr k} {lappend bus_list $bus_s($k) $bus_nb($k)}
foreach x $bus_list {
    rect metal2 [expr {$x - 0.15}] $bus_bottom [expr {$x + 0.15}] $bus_top
}

# Draw the well, its tap strips and the vcc spine
set well_left [expr {[source_x -1] - 2.6}]
set well_right [expr {$switch_right + 1.6}]
set well_bottom -2.6
set well_top [expr {($rows + 1) * $row_pitch + 1.6}]
rect nwell $well_left $well_bottom $well_right $well_top
for {set row 0} {$row < $rows + 2} {incr row} {
    set y [expr {$row * $row_pitch}]
    rect hvnsd [expr {$well_left + 0.8}] [expr {$y - 1.72}] [expr {$well_right - 0.8}] [expr {$y - 1.42}]
    rect hvnsc [expr {$well_left + 0.9}] [expr {$y - 1.65}] [expr {$well_right - 0.9}] [expr {$y - 1.49}]
    rect metal1 [expr {$bus_vcc - 0.3}] [expr {$y - 1.72}] [expr {$well_right - 0.85}] [expr {$y - 1.42}]
}
rect metal1 [expr {$bus_vcc - 0.3}] -1.72 [expr {$bus_vcc + 0.3}] [expr {($rows + 1) * $row_pitch - 1.42}]

# Draw the substrate tap for gnd
set tap_y [expr {$well_bottom - 1.5}]
rect psd [expr {$well_left + 1.0}] [expr {$tap_y - 0.15}] [expr {$well_right - 1.0}] [expr {$tap_y + 0.15}]
rect psc [expr {$well_left + 1.07}] [expr {$tap_y - 0.08}] [expr {$well_right - 1.07}] [expr {$tap_y + 0.08}]
rect metal1 [expr {$well_left + 1.0}] [expr {$tap_y - 0.15}] [expr {$well_right - 1.0}] [expr {$tap_y + 0.15}]

# Label the ports
proc port_label {name layer x y} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $name c $layer
    port make [incr ::port_index]
}
set port_index 0
set label_y [expr {($bus_bottom + $bus_top) / 2}]
port_label out metal2 $bus_out $label_y
port_label pbias metal2 $bus_pbias $label_y
for {set k 0} {$k <= 8} {incr k} {
    port_label nb$k metal2 $bus_nb($k) $label_y
}
port_label vcc metal1 $bus_vcc $label_y
port_label gnd metal1 [expr {$well_left + 1.03}] $tap_y

# Write the GDS
puts "writing build/layout/dac.gds"
select top cell
file mkdir build/layout
gds write build/layout/dac.gds
quit -noprompt
