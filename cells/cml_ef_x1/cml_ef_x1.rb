# cml_ef_x1 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_ef_x1')

width = 21.12
xc = width / 2.0
follower_ma = 0.3
height = T.rules['site']['height']

T.frame(cell, width)

# Column offsets from the axis and row heights
# The two Nx=3 sources abut on the axis with their pSD edges touching, which
# pSD.b allows. This keeps the cell at 22 sites, 0.16 um from each source to the edge.
source_dx = 5.2
follower_dx = 3.84
riser_dx = 5.28
source_y = 7.0
headroom_y = 24.0
follower_y = 32.0

columns = [[-1, 'A', 'Y'], [1, 'A_N', 'Y_N']]
columns.each do |side, input, output|
  xs = xc + side * source_dx
  xf = xc + side * follower_dx
  xr = xc + side * riser_dx

  # Place the devices of one follower
  source = T.npn(cell, xs, source_y, 3)
  follower = T.npn(cell, xf, follower_y)
  re_bottom, re_top = T.rppd(cell, xs, 1.95, 0.5, 0.69)
  rh_bottom, rh_top = T.rppd(cell, xs, headroom_y, 0.5, 2.7)

  # Tie the emitter resistor to VEE and to the source emitters
  T.wire(cell, 'Metal1', xs - 0.23, 0.5, xs + 0.23, re_bottom.top)
  T.via_stack(cell, xs, re_top.center.y, 'Metal1', 'Metal2', follower_ma)
  T.wire(cell, 'Metal2', xs - 0.5, re_top.bottom, xs + 0.5, source.emitter_bar.center.y)

  # Take the source base down to the bias track on both sides
  [-1, 1].each { |end_side| T.bias_tap(cell, xs + end_side * 2.2, source.base_strip.top) }

  # Run the source collector up to the headroom resistor
  T.wire(cell, 'Metal1', xs - 0.4, source.collector_strip.bottom, xs + 0.4, rh_bottom.bottom - 0.2)
  T.wire(cell, 'Metal1', xs - 0.23, rh_bottom.bottom - 0.2, xs + 0.23, rh_bottom.top)

  # Join the headroom resistor to the follower emitter with the output pin
  T.via_stack(cell, xs, rh_top.center.y, 'Metal1', 'Metal2', follower_ma)
  T.wire(cell, 'Metal2', xr - 0.25, rh_top.bottom, xr + 0.25, follower_y + 0.4)
  T.wire(cell, 'Metal2', xr, follower_y - 0.4, xf, follower_y + 0.4)
  T.signal_pin(cell, output, xr, follower_y - 4.0, follower_y - 2.0)

  # Tie the follower collector to VCC
  strip = follower.collector_strip
  T.wire(cell, 'Metal1', xf - 0.5, strip.bottom, xf + 0.5, height - 0.5)

  # Bring the follower base out to the input pin
  T.wire(cell, 'Metal1', xf - 0.3, follower_y - 2.8, xf + 0.3, follower.base_strip.top)
  T.via_stack(cell, xf, follower_y - 2.4, 'Metal1', 'Metal2')
  T.signal_pin(cell, input, xf, follower_y - 3.4, follower_y - 1.4)
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_ef_x1.gds')))
