# Supply currents of the rail cases
# The hand values of tests/test_rails.py rest on these, so they stay when the cell table is resized.

cells:
  cml_bias: {supply_ma: 0.2}
  cml_buf_x1: {supply_ma: 0.6}
  cml_ef_x1: {supply_ma: 0.6}
  cml_latch_x1: {supply_ma: 0.6}
  cml_mux2_x1: {supply_ma: 0.6}
  cml_fill_1: {function: filler, supply_ma: 0}
  cml_fill_2: {function: filler, supply_ma: 0}
  cml_fill_4: {function: filler, supply_ma: 0}
  cml_fill_8: {function: filler, supply_ma: 0}
