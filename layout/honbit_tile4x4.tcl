source [file join [file dirname [info script]] honbit_cell12t.tcl]
save honbit_cell12t
gds write honbit_cell12t.gds

set pitch_x 5.20
set pitch_y 3.77

load honbit_tile4x4 -force
select top cell
erase

# odd rows are flipped, so each pair of rows shares its VDD or VSS rail and ties
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $pitch_x}]
        if {$row % 2} {
            set y [expr {($row + 1) * $pitch_y}]
            getcell honbit_cell12t v child 0 0 parent ${x}um ${y}um
        } else {
            set y [expr {$row * $pitch_y}]
            getcell honbit_cell12t child 0 0 parent ${x}um ${y}um
        }
    }
}

proc port_on {name type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
    label $name c $type
}

# column ports on the top ends of the metal2 lines
set top [expr {4 * $pitch_y - 0.50}]
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $pitch_x}]
    foreach {name left} {rgnd 0.14 blb 2.58 bl 3.10 wwl 3.80} {
        set x1 [expr {$x + $left}]
        port_on $name$column m2 $x1 $top [expr {$x1 + 0.20}] [expr {$top + 0.20}]
    }
}

# row ports on the left ends of the metal3 lines, which flip with their row
for {set row 0} {$row < 4} {incr row} {
    foreach {name bottom} {rwl 0.39 wl 0.87} {
        if {$row % 2} {
            set y1 [expr {($row + 1) * $pitch_y - $bottom - 0.20}]
        } else {
            set y1 [expr {$row * $pitch_y + $bottom}]
        }
        port_on $name$row m3 0.10 $y1 0.30 [expr {$y1 + 0.20}]
    }
}

port_on vdd m1 0.40 [expr {$pitch_y - 0.08}] 0.60 [expr {$pitch_y + 0.08}]
port_on vss m1 0.40 -0.08 0.60 0.08

select top cell
save honbit_tile4x4
gds write honbit_tile4x4.gds
