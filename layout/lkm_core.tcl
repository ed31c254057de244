# run by make layout, which writes build/lkm_core.gds

drc off

# geometry in um
set gate_l 0.13
set finger 0.51
set row_pitch 2.73
set island_gap 0.21
set track_y {0.50 0.91 1.32 1.73}
set gate_track_y 0.05

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc island_width {fingers} {
    return [expr {0.30 + $::finger * $fingers}]
}

# connections of each row, drawn later as tracks
proc reach {row net track x} {
    global tracks
    lappend tracks($row,$net,$track) $x
}

# one diffusion island with its gate contacts below it
proc island {row x y w strips gate} {
    set fingers [expr {[llength $strips] - 1}]
    set right [expr {$x + [island_width $fingers]}]
    set top [expr {$y + 0.37 + $w}]
    rect pdiff $x [expr {$y + 0.37}] $right $top

    # gates and their contact bar
    for {set k 0} {$k < $fingers} {incr k} {
        set gx [expr {$x + 0.34 + $k * $::finger}]
        rect poly $gx [expr {$y + 0.30}] [expr {$gx + $::gate_l}] [expr {$top + 0.18}]
    }
    set first [expr {$x + 0.405}]
    set last [expr {$x + 0.405 + ($fingers - 1) * $::finger}]
    rect poly [expr {$first - 0.15}] $y [expr {$last + 0.15}] [expr {$y + 0.30}]
    rect pc [expr {$first - 0.08}] [expr {$y + 0.07}] [expr {$last + 0.08}] [expr {$y + 0.23}]
    rect m1 [expr {$first - 0.215}] [expr {$y + 0.045}] [expr {$last + 0.215}] [expr {$y + 0.255}]

    # source and drain strips, tied down to the gate bar where they share its net
    set tied 0
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [lindex $strips $k]
        set cx [expr {$x + 0.15 + $k * $::finger}]
        rect pdc [expr {$cx - 0.08}] [expr {$y + 0.44}] [expr {$cx + 0.08}] [expr {$top - 0.07}]
        set bottom [expr {$y + 0.44}]
        if {$net eq $gate} {
            set bottom [expr {$y + 0.045}]
            set tied 1
        }
        rect m1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] [expr {$top - 0.07}]
        reach $row $net [track_of $row $net] $cx
    }
    if {!$tied} {
        reach $row $gate gate [expr {($first + $last) / 2}]
    }
}

proc track_of {row net} {
    global track_map
    return [dict get $track_map($row) $net]
}

# m2 tracks with their vias
proc draw_tracks {row y} {
    global tracks
    foreach key [array names tracks $row,*] {
        lassign [split $key ,] - net track
        set xs [lsort -real $tracks($key)]
        if {$track eq "gate"} {
            set ty [expr {$y + $::gate_track_y}]
        } else {
            set ty [expr {$y + [lindex $::track_y $track]}]
        }
        foreach x $xs {
            rect via1 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] [expr {$ty + 0.2}]
        }
        rect m2 [expr {[lindex $xs 0] - 0.15}] $ty [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.2}]
        set ::span($row,$net) [list [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $ty]
    }
}

# m3 bus joining the tracks of one net
proc bus {net x rows} {
    set low 1e9
    set high -1e9
    foreach row $rows {
        lassign $::span($row,$net) left right ty
        if {$x + 0.25 > $right} { set right [expr {$x + 0.25}] }
        if {$x - 0.05 < $left} { set left [expr {$x - 0.05}] }
        rect m2 $left $ty $right [expr {$ty + 0.2}]
        rect via2 $x $ty [expr {$x + 0.2}] [expr {$ty + 0.2}]
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty + 0.2)}]
    }
    rect m3 $x [expr {$low - 0.05}] [expr {$x + 0.2}] [expr {$high + 0.05}]
}

proc row_y {row} {
    return [expr {$row * $::row_pitch}]
}

proc label_on {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
}

# columns
set unit_pitch [expr {[island_width 1] + $island_gap}]
set pair_x 0.8
set pair_end [expr {$pair_x + 13 * $unit_pitch - $island_gap}]
set vd2_bus [expr {$pair_end + 0.5}]
set vd1_bus [expr {$vd2_bus + 0.45}]
set vg_bus [expr {$vd1_bus + 0.45}]
set monitor_x [expr {$vg_bus + 0.7}]
set monitor_end [expr {$monitor_x + 7 * $unit_pitch - $island_gap}]
set vdm_bus [expr {$monitor_end + 0.5}]
set right_end [expr {$vdm_bus + 0.2}]

# tunnelling dummies on vd1, drawn from this list wherever a row has room
set pending {}
for {set k 0} {$k < 31} {incr k} { lappend pending {1 {vd1 vd1}} }
for {set k 0} {$k < 22} {incr k} { lappend pending {2 {vd1 vd1 vd1}} }

proc fill {row y x limit} {
    global pending
    while {[llength $pending] > 0} {
        lassign [lindex $pending 0] fingers strips
        if {$x + [island_width $fingers] > $limit} { break }
        island $row $x $y 2 $strips VDD
        set x [expr {$x + [island_width $fingers] + $::island_gap}]
        set pending [lrange $pending 1 end]
    }
}

# cascodes, with dummies left of them
# nets that share a track in a row are drawn as separate pieces, so they must not overlap
set track_map(0) {vd2 0 vdm 0 vd1 2 d1 1 d2 1 dm 1}
set y [row_y 0]
set x [expr {$vd2_bus - 0.5 - 2 * [island_width 3] - 0.5}]
fill 0 $y $pair_x [expr {$x - 0.5}]
island 0 $x $y 2 {vd1 d1 vd1 d1} vcas
set x [expr {$vd2_bus - 0.5 - [island_width 3]}]
island 0 $x $y 2 {vd2 d2 vd2 d2} vcas
set strips {}
for {set k 0} {$k < 6} {incr k} { lappend strips vdm dm }
island 0 $monitor_x $y 2 [concat $strips vdm] vcas
draw_tracks 0 $y

# pair, m1 among m2 in every row, and monitor beside it
set pair_rows {}
set pair_units {dummy m2 m2 m2 m2 m2 m1 m2r m2r m2r m2r m2r dummy}
array set pair_strips {dummy {VDD VDD} m2 {vd2 VDD} m1 {vd1 VDD} m2r {VDD vd2} mm {vdm VDD}}
array set pair_gate {dummy VDD m2 VDD m1 vg m2r VDD mm vg}
for {set row 1} {$row <= 15} {incr row} {
    lappend pair_rows $row
    set track_map($row) {VDD 0 vd2 1 vd1 2 vdm 1}
    set y [row_y $row]
    set x $pair_x
    foreach unit $pair_units {
        island $row $x $y 2 $pair_strips($unit) $pair_gate($unit)
        set x [expr {$x + $unit_pitch}]
    }
    set x $monitor_x
    if {$row < 15} {
        set monitor_units {dummy mm mm mm mm mm dummy}
    } else {
        set monitor_units {dummy dummy dummy dummy dummy dummy dummy}
    }
    foreach unit $monitor_units {
        island $row $x $y 2 $pair_strips($unit) $pair_gate($unit)
        set x [expr {$x + $unit_pitch}]
    }
    draw_tracks $row $y
}

# remaining dummies, and the junction device, 5.14 um tall, beside the first three of their rows
set junction_w 5.14
set junction_x [expr {$right_end - [island_width 1]}]
set row 16
set dummy_rows {}
while {[llength $pending] > 0} {
    set track_map($row) {vd1 1}
    lappend dummy_rows $row
    set y [row_y $row]
    fill $row $y $pair_x [expr {$row < 19 ? $junction_x - 0.5 : $right_end}]
    if {$row == 16} {
        island 16 $junction_x $y $junction_w {vd1 vd1} vd1
    }
    draw_tracks $row $y
    incr row
}
set top [expr {[row_y [lindex $dummy_rows end]] + 2.55}]

# m1 over the bare well on vd2 makes up for the longer wiring of vd1 to the well
# its length was set from the extracted well capacitance of both nodes, with the junctions of the
# devices whose source and drain share a net counted once
set trim_length 9.0
set trim_bottom [row_y 1]
rect m1 -0.58 $trim_bottom 0.6 [expr {$trim_bottom + $trim_length}]
foreach row $pair_rows {
    set ty [expr {[row_y $row] + [lindex $track_y 1]}]
    if {$ty + 0.2 < $trim_bottom + $trim_length} {
        lassign $span($row,vd2) x1 x2
        rect m2 -0.05 $ty $x1 [expr {$ty + 0.2}]
        rect via1 0 $ty 0.2 [expr {$ty + 0.2}]
    }
}

# buses
bus VDD 0 [concat 0 $pair_rows $dummy_rows]
bus vd2 $vd2_bus [concat 0 $pair_rows]
bus vd1 $vd1_bus [concat 0 $pair_rows $dummy_rows]
bus vg $vg_bus $pair_rows
bus vdm $vdm_bus [concat 0 [lrange $pair_rows 0 end-1]]

# well and its tie ring
set inner {-0.7 -0.7}
lappend inner [expr {$right_end + 0.7}] [expr {$top + 0.7}]
lassign $inner left bottom right upper
set ring 0.5
rect nwell [expr {$left - $ring - 0.3}] [expr {$bottom - $ring - 0.3}] [expr {$right + $ring + 0.3}] [expr {$upper + $ring + 0.3}]
foreach {x1 y1 x2 y2} [list \
        [expr {$left - $ring}] [expr {$bottom - $ring}] [expr {$right + $ring}] $bottom \
        [expr {$left - $ring}] $upper [expr {$right + $ring}] [expr {$upper + $ring}] \
        [expr {$left - $ring}] $bottom $left $upper \
        $right $bottom [expr {$right + $ring}] $upper] {
    rect nsd $x1 $y1 $x2 $y2
}
set mid [expr {$ring / 2}]
foreach {x1 y1 x2 y2} [list \
        [expr {$left - $mid - 0.08}] [expr {$bottom - $mid - 0.08}] [expr {$right + $mid + 0.08}] [expr {$bottom - $mid + 0.08}] \
        [expr {$left - $mid - 0.08}] [expr {$upper + $mid - 0.08}] [expr {$right + $mid + 0.08}] [expr {$upper + $mid + 0.08}] \
        [expr {$left - $mid - 0.08}] [expr {$bottom - $mid - 0.08}] [expr {$left - $mid + 0.08}] [expr {$upper + $mid + 0.08}] \
        [expr {$right + $mid - 0.08}] [expr {$bottom - $mid - 0.08}] [expr {$right + $mid + 0.08}] [expr {$upper + $mid + 0.08}]] {
    rect nsc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# ports, and the inner drains by name
lassign $span(0,d1) x1 x2 ty
label_on d1 m2 $x1 $ty $x2 [expr {$ty + 0.2}]
lassign $span(0,d2) x1 x2 ty
label_on d2 m2 $x1 $ty $x2 [expr {$ty + 0.2}]
lassign $span(0,dm) x1 x2 ty
label_on dm m2 $x1 $ty $x2 [expr {$ty + 0.2}]
lassign $span(0,vcas) x1 x2 ty
label_on vcas m2 $x1 $ty $x2 [expr {$ty + 0.2}]
label_on VDD m3 0 [row_y 8] 0.2 [expr {[row_y 8] + 0.2}]
label_on vg m3 $vg_bus [row_y 8] [expr {$vg_bus + 0.2}] [expr {[row_y 8] + 0.2}]
label_on vd1 m3 $vd1_bus [row_y 8] [expr {$vd1_bus + 0.2}] [expr {[row_y 8] + 0.2}]
label_on vd2 m3 $vd2_bus [row_y 8] [expr {$vd2_bus + 0.2}] [expr {[row_y 8] + 0.2}]
label_on vdm m3 $vdm_bus [row_y 8] [expr {$vdm_bus + 0.2}] [expr {[row_y 8] + 0.2}]
label_on VNW m1 [expr {$left - $ring}] [expr {$bottom - $ring}] $left $bottom

cellname rename (UNNAMED) lkm_core
gds write build/lkm_core.gds
quit -noprompt
