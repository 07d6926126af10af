# cml_ef_x1 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_ef_x1')

width = 36.48
xc = width / 2.0
follower_ma = 0.7
height = T.rules['site']['height']
source_nx = 7
follower_nx = 2
resistor_w = 1.165

T.frame(cell, width)

# Column offsets from the axis and row heights
# The two Nx=7 sources abut on the axis with their pSD edges touching, which
# pSD.b allows. This keeps the cell at 38 sites, 0.44 um from each source to the edge.
# Each follower sits in one column with its headroom resistor, so that the output
# runs straight up on Metal2 with no horizontal wire.
source_dx = 8.9
column_dx = 8.64
input_dx = 7.2
source_y = 7.0
headroom_y = 24.0
follower_y = 32.0

# The rppd PCell is placed by its left edge, which falls on the grid only when
# a 1.165 um body is centred half a grid step off a column.
half_step = T.rules['grid'] / 2.0

columns = [[-1, 'A', 'Y'], [1, 'A_N', 'Y_N']]
columns.each do |side, input, output|
  xs = xc + side * source_dx
  xo = xc + side * column_dx
  xi = xc + side * input_dx

  # Place the devices of one follower
  source = T.npn(cell, xs, source_y, source_nx)
  follower = T.npn(cell, xo, follower_y, follower_nx)
  re_bottom, re_top = T.rppd(cell, xs + side * half_step, 1.95, resistor_w, 0.69)
  rh_bottom, rh_top = T.rppd(cell, xo + side * half_step, headroom_y, resistor_w, 2.7)

  # Tie the emitter resistor to VEE and to the source emitters
  T.wire(cell, 'Metal1', re_bottom.left, 0.5, re_bottom.right, re_bottom.top)
  T.via_stack(cell, xs, re_top.center.y, 'Metal1', 'Metal2', follower_ma)
  T.wire(cell, 'Metal2', xs - 0.5, re_top.bottom, xs + 0.5, source.emitter_bar.center.y)

  # Filter the source base from the bias track at the cell side
  edge = T.rules['bias_filter']['edge']
  T.bias_filter(cell, source, side < 0 ? edge : width - edge, T.filter_size(follower_ma, 1))

  # Run the source collector up the column to the headroom resistor
  strip = source.collector_strip
  T.wire(cell, 'Metal1', xo - 0.8, strip.bottom, xo + 0.8, strip.top + 1.2)
  T.wire(cell, 'Metal1', xo - 0.4, strip.bottom, xo + 0.4, rh_bottom.top)

  # Join the headroom resistor straight up to the follower emitter with the output pin
  T.via_stack(cell, xo, rh_top.center.y, 'Metal1', 'Metal2', follower_ma)
  T.wire(cell, 'Metal2', xo - 0.4, rh_top.bottom, xo + 0.4, follower_y)
  T.signal_pin(cell, output, xo, follower_y - 4.0, follower_y - 2.0)

  # Tie the follower collector to VCC
  strip = follower.collector_strip
  T.wire(cell, 'Metal1', xo - 0.5, strip.bottom, xo + 0.5, height - 0.5)

  # Bring the follower base out to the input pin, on the axis side of the column
  T.wire(cell, 'Metal1', xi - 0.3, follower_y - 2.8, xi + 0.3, follower.base_strip.top)
  T.via_stack(cell, xi, follower_y - 2.4, 'Metal1', 'Metal2')
  T.signal_pin(cell, input, xi, follower_y - 3.4, follower_y - 1.4)
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_ef_x1.gds')))
