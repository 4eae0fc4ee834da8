# Routing tracks on the eftrack_site grid, upper layers as in the kit's platform

source [file join $::env(EFTRACK_PLATFORM_BUILD) template.tcl]
set metal1_pitch [dict get $template metal1_pitch]
set metal2_pitch [dict get $template metal2_pitch]
set metal2_offset [dict get $template metal2_offset]

# Metal1 and Metal2 cross on every landing that the cells keep free for Via1.
make_tracks Metal1 -x_offset $metal2_offset -x_pitch $metal2_pitch -y_offset 0 -y_pitch $metal1_pitch
make_tracks Metal2 -x_offset $metal2_offset -x_pitch $metal2_pitch -y_offset 0 -y_pitch $metal1_pitch

make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
