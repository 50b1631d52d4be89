# Routing tracks
#
# The platform's make_tracks.tcl swaps the pitches of Metal2 (0.42 um) and Metal3 (0.48 um), so we
# take the tech LEF's instead: vertical layers on the 0.48 um site pitch and horizontal layers on
# 0.42 um, nine tracks to a 3.78 um row, offset by half a pitch to sit inside each site and row.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
