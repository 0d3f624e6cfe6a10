# The platform's tracks miss the cells' pins. Lay them at 0.48 across and 0.42 up from the first row,
# which also cuts the routing time.
set row [[lindex [[ord::get_db_block] getRows] 0] getBBox]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set x_offset [expr {double([$row xMin] % round(0.48 * $units)) / $units}]
set y_offset [expr {double([$row yMin] % round(0.42 * $units)) / $units}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
