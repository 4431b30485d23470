# urow272: routing tracks, from rules/rows.yaml (8 met1 tracks per row)
make_tracks li1 -x_offset 0.230 -x_pitch 0.460 -y_offset 0.170 -y_pitch 0.340
make_tracks met1 -x_offset 0.230 -x_pitch 0.460 -y_offset 0.170 -y_pitch 0.340
make_tracks met2 -x_offset 0.230 -x_pitch 0.460 -y_offset 0.170 -y_pitch 0.340
