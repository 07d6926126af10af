# cml_buf_x1 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_buf_x1')

width = 18.24
xc = width / 2.0
tail_ma = T.cell_entry('cml_buf_x1')['tail_ma']
load_length = 1.49

T.frame(cell, width)

# Devices, tail at the bottom
tail = T.tail(cell, xc, tail_ma)
diode = T.npn(cell, xc, 15.1)
pair_left = T.npn(cell, xc - 3.84, 23.2)
pair_right = T.npn(cell, xc + 3.84, 23.2)
load_left = T.rppd(cell, pair_left.x, 28.2, 1.0, load_length)
load_right = T.rppd(cell, pair_right.x, 28.2, 1.0, load_length)

# Tail base filtered from the bias track
T.tail_filters(cell, tail, tail_ma)

# Tail collector up to the diode emitter
T.riser(cell, tail, diode.y, tail_ma)

# Diode base tied to its collector
T.diode_tie(cell, diode)

# Diode collector up to the pair emitters
T.riser(cell, diode, pair_left.y + 0.4, tail_ma)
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
[[pair_left, 'A'], [pair_right, 'A_N']].each { |device, net| T.base_pin(cell, device, net) }

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_buf_x1.gds')))
