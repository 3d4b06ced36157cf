# Routing tracks for band_search on IHP SG13G2 (MAKE_TRACKS in flow/config.mk; the floorplan step
# sources it). The platform's tracks miss the standard cells' grid (sites 0.48 um wide, rows 3.78 um =
# 9 x 0.42 um), so the router works around off-grid pins. On the cells' grid, 0.48 um in x and
# 0.42 um in y on Metal1 to Metal5, routing took a third of the time (signoff help closing).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# The top metals carry only the power grid: tracks at their own pitch and offset from the LEF.
make_tracks TopMetal1
make_tracks TopMetal2
