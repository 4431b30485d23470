# urow333: routing tracks, from rules/rows.yaml (9 met1 tracks per row)
make_tracks li1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370
make_tracks met1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370
make_tracks met2 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370
