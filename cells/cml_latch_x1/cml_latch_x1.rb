# cml_latch_x1 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_latch_x1')

width = 32 * T.rules['site']['width']
xc = width / 2.0
tail_ma = T.cell_entry('cml_latch_x1')['tail_ma']
load_length = 1.78
height = T.rules['site']['height']

T.frame(cell, width)

# Place the stack, data pair inside and hold pair outside
stack = T.series_stack(cell, xc, tail_ma, load_length)
clock_left, clock_right = stack.lower
hold_left, data_left, data_right, hold_right = stack.upper
load_left, load_right = stack.loads

# Clock inputs on the clock pair bases
[[clock_left, 'CK'], [clock_right, 'CK_N']].each { |device, net| T.base_pin(cell, device, net) }

# Clock collector stubs
[clock_left, clock_right].each do |device|
  strip = device.collector_strip
  T.wire(cell, 'Metal1', device.x - 0.8, strip.bottom, device.x + 0.8, strip.top + 1.2)
end
stub_y = clock_left.collector_strip.top + 0.8

# Hold pair emitters to the right clock collector
T.via_stack(cell, clock_right.x, stub_y, 'Metal1', 'Metal2', tail_ma)
T.wire(cell, 'Metal2', hold_left.x - 0.5, stub_y - 0.3, hold_right.x + 0.5, stub_y + 0.3)
[hold_left, hold_right].each do |device|
  T.wire(cell, 'Metal2', device.x - 0.5, stub_y - 0.3, device.x + 0.5, device.y)
end

# Data pair emitters to the left clock collector
# It crosses the hold run on Metal1, which keeps Metal3 free for access to the pins.
T.wire(cell, 'Metal1', clock_left.x, stub_y - 0.3, xc + 0.5, stub_y + 0.3)
T.wire(cell, 'Metal1', xc - 0.5, stub_y - 0.3, xc + 0.5, stub_y + 1.45)
T.via_stack(cell, xc, stub_y + 1.05, 'Metal1', 'Metal2', tail_ma)
T.wire(cell, 'Metal2', xc - 0.5, stub_y + 0.75, xc + 0.5, data_left.y + 0.4)
T.wire(cell, 'Metal2', data_left.x, data_left.y - 0.4, data_right.x, data_left.y + 0.4)

# Data inputs on the data pair bases
[[data_left, 'D'], [data_right, 'D_N']].each { |device, net| T.base_pin(cell, device, net) }

# Collectors to the loads, loads to VCC
bar_y = data_left.collector_strip.top + 0.6
[[hold_left, data_left, load_left, 'Q_N'], [hold_right, data_right, load_right, 'Q']].each do |hold, data, heads, net|
  bottom, top = heads
  x = data.x
  T.wire(cell, 'Metal1', x - 0.5, data.collector_strip.bottom, x + 0.5, bottom.top)
  T.wire(cell, 'Metal1', x - 0.5, top.bottom, x + 0.5, height - 0.5)
  T.wire(cell, 'Metal1', hold.x - 0.5, hold.collector_strip.bottom, hold.x + 0.5, bar_y + 0.3)
  T.wire(cell, 'Metal1', hold.x, bar_y - 0.3, x, bar_y + 0.3)
  T.via_stack(cell, x, 26.0, 'Metal1', 'Metal2')
  T.signal_pin(cell, net, x, 24.8, 27.2)
end

# Hold pair bases cross-coupled to the opposite outputs
# Each base leaves on Metal1 at the cell side and rises on Metal2 to a run across the
# load resistors, clear of the other output's collector wiring. Beside the axis it
# steps over on Metal1 and drops to the far output pin. The two runs are mirror
# images but for the height of the Metal1 step, which lets them cross once, the run
# to Q on Metal1 under the run to Q_N.
tap_y = 24.385
near_y = 28.6
far_y = 25.2
outer_step = 1.2
inner_step = 0.48
[[hold_left, -1, data_right, 26.2], [hold_right, 1, data_left, 27.2]].each do |hold, side, output, step_y|
  x = hold.x + side * 1.92
  first = xc + side * outer_step
  second = xc - side * inner_step
  base = hold.base_strip
  T.wire(cell, 'Metal1', hold.x, base.bottom, x - side * 0.2, base.top)
  T.wire(cell, 'Metal1', x - 0.2, base.bottom, x + 0.2, tap_y + 0.25)
  T.via_stack(cell, x, tap_y, 'Metal1', 'Metal2')
  T.wire(cell, 'Metal2', x - 0.12, tap_y, x + 0.12, near_y + 0.12)
  T.wire(cell, 'Metal2', x, near_y - 0.12, first, near_y + 0.12)
  T.wire(cell, 'Metal2', first - 0.12, step_y, first + 0.12, near_y + 0.12)
  [first, second].each { |step_x| T.via_stack(cell, step_x, step_y, 'Metal1', 'Metal2') }
  T.wire(cell, 'Metal1', first, step_y - 0.15, second, step_y + 0.15)
  T.wire(cell, 'Metal2', second - 0.12, far_y - 0.12, second + 0.12, step_y)
  T.wire(cell, 'Metal2', second, far_y - 0.12, output.x, far_y + 0.12)
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_latch_x1.gds')))
