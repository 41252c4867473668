# Horizontal layers on the 0.42 um Metal1 track pitch of the template, vertical layers on its
# 0.48 um Metal2 pin grid, which starts half a site in.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
