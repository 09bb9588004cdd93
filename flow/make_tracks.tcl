# Routing tracks on the standard cells' grid (MAKE_TRACKS of flow/config.mk): the sites are 0.48 um
# wide and the rows 3.78 um (9 x 0.42 um) high, and the platform's tracks miss that grid, which
# makes the router's pin access slow. Metal1 to Metal5: 0.48 um in x, 0.42 um in y. The top metals
# (power grid only) keep the pitch and offset of the kit's LEF.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2
