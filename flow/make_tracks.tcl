# Routing tracks of the trim's decoder on ihp-sg13g2 (MAKE_TRACKS, flow/config.mk).
# The platform's own tracks (0.48 um on Metal1 and Metal3, 0.42 um on Metal2 and
# Metal4) miss the cells' grid; 0.48 um in x and 0.42 um in y on Metal1 to Metal5
# put them on the site (0.48 um wide, 3.78 um = 9 x 0.42 um high) and routing took a
# third of the time (signoff help closing, ihp-sg13g2). TopMetal1 and 2 as the
# platform has them.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
