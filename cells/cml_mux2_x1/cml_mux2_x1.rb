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

# Place the stack, the D1 pair inside and the D0 pair outside
# Each half of the upper row holds one output's two collectors, as in cml_latch_x1,
# so that Y and Y_N are drawn as mirror images over both emitter nodes.
stack = T.series_stack(cell, xc, tail_ma, load_length)
qs1, qs2 = stack.lower
q01, q11, q12, q02 = stack.upper
load_left, load_right = stack.loads

# Select inputs on the lower pair bases
[[qs1, 'S'], [qs2, 'S_N']].each { |device, net| T.base_pin(cell, device, net) }

# Select collector stubs
[qs1, qs2].each do |device|
  strip = device.collector_strip
  T.wire(cell, 'Metal1', device.x - 0.8, strip.bottom, device.x + 0.8, strip.top + 1.2)
end
stub_y = qs1.collector_strip.top + 0.8

# D0 pair emitters to the S_N collector
# Each riser passes the input pin under its device on the outer side.
T.via_stack(cell, qs2.x, stub_y, 'Metal1', 'Metal2', tail_ma)
T.wire(cell, 'Metal2', q01.x - 1.16, stub_y - 0.3, q02.x + 1.16, stub_y + 0.3)
[[q01, -1], [q02, 1]].each do |device, side|
  T.wire(cell, 'Metal2', device.x + side * 0.56, stub_y - 0.3, device.x + side * 1.16, device.y)
end

# D1 pair emitters to the S collector
# The Metal1 run under the D0 run is 1 um wide for the full tail current.
T.wire(cell, 'Metal1', qs1.x, stub_y - 0.5, xc + 0.5, stub_y + 0.5)
T.wire(cell, 'Metal1', xc - 0.5, stub_y - 0.5, xc + 0.5, stub_y + 1.45)
T.via_stack(cell, xc, stub_y + 1.05, 'Metal1', 'Metal2', tail_ma)
T.wire(cell, 'Metal2', xc - 0.5, stub_y + 0.75, xc + 0.5, q11.y + 0.4)
T.wire(cell, 'Metal2', q11.x, q11.y - 0.4, q12.x, q11.y + 0.4)

# Data inputs on the upper pair bases
[[q01, 'D0'], [q11, 'D1'], [q12, 'D1_N'], [q02, 'D0_N']].each { |device, net| T.base_pin(cell, device, net) }

# Collectors to the loads, loads to VCC
# The outer collector joins on a 1 um Metal1 bar, wide enough for the full tail.
bar_y = q11.collector_strip.top + 0.8
[[q01, q11, load_left, 'Y_N'], [q02, q12, load_right, 'Y']].each do |outer, inner, heads, net|
  bottom, top = heads
  x = inner.x
  T.wire(cell, 'Metal1', x - 0.5, inner.collector_strip.bottom, x + 0.5, bottom.top)
  T.wire(cell, 'Metal1', x - 0.5, top.bottom, x + 0.5, height - 0.5)
  T.wire(cell, 'Metal1', outer.x - 0.5, outer.collector_strip.bottom, outer.x + 0.5, bar_y + 0.5)
  T.wire(cell, 'Metal1', outer.x, bar_y - 0.5, x, bar_y + 0.5)
  T.via_stack(cell, x, 26.0, 'Metal1', 'Metal2')
  T.signal_pin(cell, net, x, 24.8, 27.2)
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_mux2_x1.gds')))
