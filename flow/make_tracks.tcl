# Routing tracks for nyatank_search (with nyatank_ctrl) on ihp-sg13g2 (MAKE_TRACKS in flow/config.mk).
# Metal1 to Metal5 on the cells' grid: the site is 0.48 um wide (x) and the
# row 3.78 um = 9 x 0.42 um high (y). The platform's own file has 0.48 in y
# on Metal1 and Metal3, and 3.48 in x on Metal5, which miss that grid.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
# The top metals as the platform has them (power only here).
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
