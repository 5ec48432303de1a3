# ------------------------------------------------------------------------------
# make_tracks.tcl   routing tracks on the plumb-delay site grid
# ------------------------------------------------------------------------------

# Vertical tracks fall on the cells' pin columns, 0.24 um from each site
# edge. Horizontal tracks fall halfway between the 0.42 um grid lines.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
