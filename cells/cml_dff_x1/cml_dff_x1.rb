# cml_dff_x1 layout

require_relative '../../layout/template'

T = CmlTemplate

# Input or output of a core: a pin where it is one of the cell's, else Metal2 of the same shape
def port(cell, net, pins, x, y1, y2)
  if pins.include?(net)
    T.signal_pin(cell, net, x, y1, y2)
  else
    half = T.rules['pins']['min_width'] / 2.0 + 0.04
    T.wire(cell, 'Metal2', x - half, y1, x + half, y2)
  end
end

# Base of a device brought down to its port on Metal2, as the template's base_pin does
def base_port(cell, device, net, pins)
  x = device.x
  T.wire(cell, 'Metal1', x - 0.3, device.y - 2.8, x + 0.3, device.base_strip.top)
  T.via_stack(cell, x, device.y - 2.4, 'Metal1', 'Metal2')
  port(cell, net, pins, x, device.y - 3.4, device.y - 1.4)
end

# Draw a latch core about xc as cml_latch_x1 draws its own, mirrored left to right when side
# is -1, with its base filters at the sides of span. names gives the net of each of the latch's
# ports, CK being the enable, and pins the nets that are pins of the cell.
def core(cell, xc, side, span, tail_ma, load_length, names, pins)
  height = T.rules['site']['height']

  # Place the stack, data pair inside and hold pair outside
  stack = T.series_stack(cell, xc, tail_ma, load_length, span)
  lower, upper, loads = stack.lower, stack.upper, stack.loads
  if side < 0
    lower, upper, loads = lower.reverse, upper.reverse, loads.reverse
  end
  clock_left, clock_right = lower
  hold_left, data_left, data_right, hold_right = upper
  load_left, load_right = loads
  at = ->(offset) { xc + side * offset }
  beside = ->(device, offset) { device.x + side * offset }

  # Clock inputs on the clock pair bases
  [[clock_left, names['CK']], [clock_right, names['CK_N']]].each { |device, net| base_port(cell, device, net, pins) }

  # Clock collector stubs
  [clock_left, clock_right].each do |device|
    strip = device.collector_strip
    T.wire(cell, 'Metal1', device.x - 0.8, strip.bottom, device.x + 0.8, strip.top + 1.2)
  end
  stub_y = clock_left.collector_strip.top + 0.8

  # Hold pair emitters to the right clock collector
  T.via_stack(cell, clock_right.x, stub_y, 'Metal1', 'Metal2', tail_ma)
  T.wire(cell, 'Metal2', beside.(hold_left, -0.5), stub_y - 0.3, beside.(hold_right, 0.5), stub_y + 0.3)
  [hold_left, hold_right].each do |device|
    T.wire(cell, 'Metal2', device.x - 0.5, stub_y - 0.3, device.x + 0.5, device.y)
  end

  # Data pair emitters to the left clock collector, crossing the hold run on Metal1
  T.wire(cell, 'Metal1', clock_left.x, stub_y - 0.3, at.(0.5), stub_y + 0.3)
  T.wire(cell, 'Metal1', xc - 0.5, stub_y - 0.3, xc + 0.5, stub_y + 1.45)
  T.via_stack(cell, xc, stub_y + 1.05, 'Metal1', 'Metal2', tail_ma)
  T.wire(cell, 'Metal2', xc - 0.5, stub_y + 0.75, xc + 0.5, data_left.y + 0.4)
  T.wire(cell, 'Metal2', data_left.x, data_left.y - 0.4, data_right.x, data_left.y + 0.4)

  # Data inputs on the data pair bases
  [[data_left, names['D']], [data_right, names['D_N']]].each { |device, net| base_port(cell, device, net, pins) }

  # Collectors to the loads, loads to VCC
  bar_y = data_left.collector_strip.top + 0.6
  [[hold_left, data_left, load_left, names['Q_N']], [hold_right, data_right, load_right, names['Q']]].each do |hold, data, heads, net|
    bottom, top = heads
    x = data.x
    T.wire(cell, 'Metal1', x - 0.5, data.collector_strip.bottom, x + 0.5, bottom.top)
    T.wire(cell, 'Metal1', x - 0.5, top.bottom, x + 0.5, height - 0.5)
    T.wire(cell, 'Metal1', hold.x - 0.5, hold.collector_strip.bottom, hold.x + 0.5, bar_y + 0.3)
    T.wire(cell, 'Metal1', hold.x, bar_y - 0.3, x, bar_y + 0.3)
    T.via_stack(cell, x, 26.0, 'Metal1', 'Metal2')
    port(cell, net, pins, x, 24.8, 27.2)
  end

  # Hold pair bases cross-coupled to the opposite outputs, as in cml_latch_x1
  tap_y = 24.385
  near_y = 28.6
  far_y = 25.2
  outer_step = 1.2
  inner_step = 0.48
  [[hold_left, -1, data_right, 26.2], [hold_right, 1, data_left, 27.2]].each do |hold, way, output, step_y|
    way *= side
    x = hold.x + way * 1.92
    first = xc + way * outer_step
    second = xc - way * inner_step
    base = hold.base_strip
    T.wire(cell, 'Metal1', hold.x, base.bottom, x - way * 0.2, base.top)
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

  { clock_left: clock_left, clock_right: clock_right, data_left: data_left, data_right: data_right }
end

# Join points on Metal2 with a Metal3 run at run_y, rising or falling to a Via2 at each point;
# a point without a height only ends the run
def link(cell, run_y, points)
  half = 0.15
  xs = points.map(&:first)
  T.wire(cell, 'Metal3', xs.min - half, run_y - half, xs.max + half, run_y + half)
  points.each do |x, y|
    next if y.nil?

    T.via_stack(cell, x, y, 'Metal2', 'Metal3')
    T.wire(cell, 'Metal3', x - half, [y, run_y].min - half, x + half, [y, run_y].max + half)
  end
end

layout = T.new_layout
cell = layout.create_cell('cml_dff_x1')

site = T.rules['site']['width']
core_width = 32 * site
# The inner hold bases of the two cores face each other across the gap, the slave's on Q and the
# master's on QM_N. Five sites keep their coupling out of the extraction; at four, Q and Q_N
# differed by 43 aF to VEE.
gap = 5
width = 2 * core_width + gap * site
tail_ma = T.cell_entry('cml_dff_x1')['tail_ma']
load_length = 1.78

T.frame(cell, width)

# Master transparent while CK is low and slave transparent while CK is high
master = core(cell, core_width / 2.0, 1, [0.0, core_width], tail_ma, load_length,
              { 'D' => 'D', 'D_N' => 'D_N', 'CK' => 'CK_N', 'CK_N' => 'CK', 'Q' => 'QM', 'Q_N' => 'QM_N' },
              %w[D D_N CK CK_N])
slave = core(cell, width - core_width / 2.0, 1, [width - core_width, width], tail_ma, load_length,
             { 'D' => 'QM', 'D_N' => 'QM_N', 'CK' => 'CK', 'CK_N' => 'CK_N', 'Q' => 'Q', 'Q_N' => 'Q_N' },
             %w[Q Q_N])

# Clocks from the master's pins to the slave's bases, below the clock pins, the inner pair
# (CK) above the outer (CK_N) so that neither crosses the other
link(cell, 10.0, [[master[:clock_left].x, 12.0], [slave[:clock_right].x, 12.0]])
link(cell, 10.8, [[master[:clock_right].x, 12.0], [slave[:clock_left].x, 12.0]])

# Master outputs to the slave's data bases, nested in the same way below the data pins. The
# slave's outputs and the hold bases on them lie above 21.9 um, so the runs keep clear of them.
# Each run leaves its master output sideways at 26.7 um, so that it drops beside the data pins.
[[master[:data_left], 1.92, 18.4, slave[:data_right]], [master[:data_right], -1.92, 19.2, slave[:data_left]]].each do |output, step, run_y, base|
  drop_x = output.x + step
  T.via_stack(cell, output.x, 26.7, 'Metal2', 'Metal3')
  T.wire(cell, 'Metal3', output.x, 26.55, drop_x, 26.85)
  T.wire(cell, 'Metal3', drop_x - 0.15, run_y, drop_x + 0.15, 26.85)
  link(cell, run_y, [[drop_x, nil], [base.x, 20.3]])
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_dff_x1.gds')))
