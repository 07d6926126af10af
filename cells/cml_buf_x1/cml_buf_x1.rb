# cml_buf_x1 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_buf_x1')

width = 18.24
xc = width / 2.0
tail_ma = 0.6

T.frame(cell, width)

# Devices, tail at the bottom
tail = T.npn(cell, xc, 7.0, 6)
diode = T.npn(cell, xc, 15.1)
pair_left = T.npn(cell, xc - 3.84, 23.2)
pair_right = T.npn(cell, xc + 3.84, 23.2)
re_heads = T.rppd(cell, xc, 1.95, 1.0, 0.69)
load_left = T.rppd(cell, pair_left.x, 28.2, 1.0, 1.78)
load_right = T.rppd(cell, pair_right.x, 28.2, 1.0, 1.78)

# Tail emitter resistor to VEE and to the tail emitters
bottom, top = re_heads
T.wire(cell, 'Metal1', xc - 0.5, 0.5, xc + 0.5, bottom.top)
T.via_stack(cell, xc, top.center.y, 'Metal1', 'Metal2', tail_ma)
T.wire(cell, 'Metal2', xc - 0.5, top.bottom, xc + 0.5, tail.emitter_bar.center.y)

# Tail base to the bias track
track_y = T.rules['bias_track']['center']
[-1, 1].each do |side|
  x = xc + side * 4.5
  T.wire(cell, 'Metal1', x - 0.3, track_y - 0.3, x + 0.3, tail.base_strip.top)
  T.via_stack(cell, x, track_y, 'Metal1', 'Metal3')
end

# Tail collector up to the diode emitter
strip = tail.collector_strip
T.wire(cell, 'Metal1', xc - 0.8, strip.bottom, xc + 0.8, strip.top + 1.2)
T.via_stack(cell, xc, strip.top + 0.8, 'Metal1', 'Metal2', tail_ma)
T.wire(cell, 'Metal2', xc - 0.5, strip.top + 0.5, xc + 0.5, diode.y)

# Diode base tied to its collector
T.diode_tie(cell, diode)

# Diode collector up to the pair emitters
strip = diode.collector_strip
T.wire(cell, 'Metal1', xc - 0.8, strip.bottom, xc + 0.8, strip.top + 1.2)
T.via_stack(cell, xc, strip.top + 0.8, 'Metal1', 'Metal2', tail_ma)
T.wire(cell, 'Metal2', xc - 0.5, strip.top + 0.5, xc + 0.5, pair_left.y + 0.4)
T.wire(cell, 'Metal2', pair_left.x, pair_left.y - 0.4, pair_right.x, pair_left.y + 0.4)

# Collectors to the loads, loads to VCC
height = T.rules['site']['height']
[[pair_left, load_left, 'Y_N'], [pair_right, load_right, 'Y']].each do |device, heads, net|
  bottom, top = heads
  x = device.x
  T.wire(cell, 'Metal1', x - 0.5, device.collector_strip.bottom, x + 0.5, bottom.top)
  T.wire(cell, 'Metal1', x - 0.5, top.bottom, x + 0.5, height - 0.5)
  T.via_stack(cell, x, 26.2, 'Metal1', 'Metal2')
  T.signal_pin(cell, net, x, 24.8, 27.2)
end

# Inputs on the pair bases
[[pair_left, 'A'], [pair_right, 'A_N']].each do |device, net|
  x = device.x
  T.wire(cell, 'Metal1', x - 0.3, 20.4, x + 0.3, device.base_strip.top)
  T.via_stack(cell, x, 20.8, 'Metal1', 'Metal2')
  T.signal_pin(cell, net, x, 19.8, 21.8)
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_buf_x1.gds')))
