# cml_mux2_x1 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_mux2_x1')

width = 32 * T.rules['site']['width']
xc = width / 2.0
tail_ma = T.cell_entry('cml_mux2_x1')['tail_ma']
load_length = 0.96
height = T.rules['site']['height']

T.frame(cell, width)

# Place the stack, XQ11 and XQ12 left, XQ01 and XQ02 right
stack = T.series_stack(cell, xc, tail_ma, load_length)
qs1, qs2 = stack.lower
q12, q11, q02, q01 = stack.upper
load_left, load_right = stack.loads

# Raise the select collectors to the upper pair emitters
# The risers sit beside the axis to keep clear of the input pins under the
# inner upper devices.
[[qs1, q12, -1], [qs2, q01, 1]].each do |device, outer, side|
  riser = xc + side * 1.44
  strip = device.collector_strip
  via_y = strip.top + 0.8
  T.wire(cell, 'Metal1', [device.x, riser].min - 0.8, strip.bottom, [device.x, riser].max + 0.8, strip.top + 1.2)
  T.via_stack(cell, riser, via_y, 'Metal1', 'Metal2', tail_ma)
  T.wire(cell, 'Metal2', riser - 0.3, via_y - 0.3, riser + 0.3, outer.y + 0.4)
  T.wire(cell, 'Metal2', outer.x, outer.y - 0.4, riser, outer.y + 0.4)
end

# Connect the select inputs to the lower pair bases
[[qs1, 'S'], [qs2, 'S_N']].each { |device, net| T.base_pin(cell, device, net) }

# Connect the data inputs to the upper pair bases
[[q12, 'D1_N'], [q11, 'D1'], [q02, 'D0_N'], [q01, 'D0']].each { |device, net| T.base_pin(cell, device, net) }

# Tie the inner collectors to the loads and the loads to VCC
[[q11, load_left], [q02, load_right]].each do |device, heads|
  bottom, top = heads
  x = device.x
  T.wire(cell, 'Metal1', x - 0.5, device.collector_strip.bottom, x + 0.5, bottom.top)
  T.wire(cell, 'Metal1', x - 0.5, top.bottom, x + 0.5, height - 0.5)
end

# Cross each outer collector over to the far inner one
# Y runs below Y_N on Metal2, and each run passes over the Metal1 riser of the
# other net.
[[q12, q02, 'Y', 25.0, 24.6, 26.0], [q01, q11, 'Y_N', 26.3, 25.6, 27.0]].each do |outer, inner, net, y, pin_low, pin_high|
  T.wire(cell, 'Metal1', outer.x - 0.5, outer.collector_strip.bottom, outer.x + 0.5, y + 0.2)
  [outer, inner].each { |device| T.via_stack(cell, device.x, y, 'Metal1', 'Metal2', tail_ma) }
  left, right = [outer.x, inner.x].minmax
  T.wire(cell, 'Metal2', left - 0.35, y - 0.3, right + 0.35, y + 0.3)
  T.signal_pin(cell, net, outer.x, pin_low, pin_high)
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_mux2_x1.gds')))
