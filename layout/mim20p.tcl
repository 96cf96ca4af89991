# mim20p, 20 pF MIM array

set rows 3
set columns 4
set pitch_x 31.78
set pitch_y 30.32

# Unit edges as the kit generator draws them, about the unit centre
# The top plate is reached on metal4 over the plate, the bottom plate
# through a metal4 strip along the right edge.
set plate_left -14.895
set plate_right 13.435
set plate_top 14.165
set strip_left 14.79
set strip_right 15.27
set strip_bottom -14.5

proc box_um {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

# Draw one 28.72 um unit
load mim20p
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 28.72 l 28.72 nx 1 ny 1]
cellname rename $unit mim20p_unit
set unit mim20p_unit
load mim20p

# Place the units on a 4 by 3 grid
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        box values 0 0 0 0
        getcell $unit child 0 0 parent [expr {$column * $pitch_x}]um [expr {$row * $pitch_y}]um
        identify C[expr {$column * $rows + $row + 1}]
        select clear
    }
}

# Bus the plates beyond the array
# The generator joins plates only within one column, so the top plates are
# run down to a metal4 bus under the array and the bottom-plate strips up to
# a metal4 bus above it.
set last_x [expr {($columns - 1) * $pitch_x}]
set top_end [expr {($rows - 1) * $pitch_y + $plate_top}]
set top_bus_high -16.5
set bot_bus_low [expr {$top_end + 1.7}]
box_um $plate_left [expr {$top_bus_high - 2}] [expr {$last_x + $plate_right}] $top_bus_high
paint metal4
box_um $plate_left $bot_bus_low [expr {$last_x + $strip_right}] [expr {$bot_bus_low + 2}]
paint metal4

# Strap each column to both buses
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    box_um [expr {$x + $plate_left}] $top_bus_high [expr {$x + $plate_right}] $top_end
    paint metal4
    box_um [expr {$x + $strip_left}] $strip_bottom [expr {$x + $strip_right}] $bot_bus_low
    paint metal4
}

# Label the ports
box_um $plate_left [expr {$top_bus_high - 2}] [expr {$plate_left + 2}] $top_bus_high
label top c metal4
port make 1
box_um $plate_left $bot_bus_low [expr {$plate_left + 2}] [expr {$bot_bus_low + 2}]
label bot c metal4
port make 2

# Save the cell and its GDS
select top cell
writeall force mim20p $unit
gds write mim20p.gds
quit -noprompt
