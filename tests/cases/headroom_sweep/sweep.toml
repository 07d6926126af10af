# Corner sweep of two cells at two corners

name = "sweep"
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
hbt = "wcs"
res = "bcs"
temp = -40
vdd = 2.375

[[corner]]
name = "hot"
process = "ff"
hbt = "bcs"
res = "wcs"
temp = 125
vdd = 2.625

[[bench]]
name = "vce_buf"
command = "python3 -m cmlcells vce --cell cml_buf_x1"
cell = ["cml_buf_x1", "cml_bias"]

[[bench]]
name = "vce_ef"
command = "python3 -m cmlcells vce --cell cml_ef_x1"
cell = ["cml_ef_x1", "cml_bias"]

[[bench]]
name = "buf_dc"
deck = "benches/buf_dc.sp"

[[bench]]
name = "ef_dc"
deck = "benches/ef_dc.sp"

[[spec]]
name = "buf_vce"
figure = "vce_buf.vce_max"
max = 1.40

[[spec]]
name = "ef_vce"
figure = "vce_ef.vce_max"
max = 1.40

[[spec]]
name = "ef_vce_min"
figure = "vce_ef.vce_min"
min = 0.40

[[spec]]
name = "buf_tail"
figure = "buf_dc.tail_ma"
min = 0.54
max = 0.66

[[spec]]
name = "buf_swing_y"
figure = "buf_dc.swing_y_mv"
min = 250
max = 400

[[spec]]
name = "buf_swing_y_n"
figure = "buf_dc.swing_y_n_mv"
min = 250
max = 400

[[spec]]
name = "ef_follower_min"
figure = "ef_dc.follower_min_ma"
min = 0.27
max = 0.33

[[spec]]
name = "ef_follower_max"
figure = "ef_dc.follower_max_ma"
min = 0.27
max = 0.33
