# cml_bias layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_bias')

width = 12.48
xc = width / 2.0
side = 5.0
height = T.rules['site']['height']
track_y = T.rules['bias_track']['center']

T.frame(cell, width)

# Reference, diode and helper on the axis
reference = T.npn(cell, xc, 9.0)
diode = T.npn(cell, xc, 17.2)
helper = T.npn(cell, xc, 25.4)

# Resistors: emitter on the axis, pull-down and helper load in side columns
re_bottom, re_top = T.rppd(cell, xc, 1.95, 0.5, 2.6)
pull_left = T.rppd(cell, xc - side, 2.9, 0.5, 9.5)
pull_right = T.rppd(cell, xc + side, 2.9, 0.5, 9.5)
load_left = T.rppd(cell, xc - side, 29.5, 0.5, 6.0)
load_right = T.rppd(cell, xc + side, 29.5, 0.5, 6.0)

# Reference emitter resistor
T.wire(cell, 'Metal1', xc - 0.23, 0.5, xc + 0.23, re_bottom.top)
T.via_stack(cell, xc, re_top.center.y, 'Metal1', 'Metal2')
T.wire(cell, 'Metal2', xc - 0.4, re_top.bottom, xc + 0.4, reference.y)

# Reference base to the bias track on both sides
base = reference.base_strip
[-1, 1].each do |direction|
  x = xc + direction * 2.2
  T.wire(cell, 'Metal1', xc, base.bottom, x + direction * 0.2, base.top)
  T.wire(cell, 'Metal1', x - 0.2, track_y - 0.2, x + 0.2, base.top + 0.3)
  T.via_stack(cell, x, track_y, 'Metal1', 'Metal3')
end

# Reference collector to the diode emitter
strip = reference.collector_strip
T.wire(cell, 'Metal1', xc - 0.6, strip.bottom, xc + 0.6, strip.top + 1.0)
T.via_stack(cell, xc, strip.top + 0.7, 'Metal1', 'Metal2')
T.wire(cell, 'Metal2', xc - 0.4, strip.top + 0.5, xc + 0.4, diode.y)

# Diode base tied to its collector
T.diode_tie(cell, diode)

# IREF: diode collector to the helper base, with the input pin
T.wire(cell, 'Metal1', xc - 0.4, diode.collector_strip.bottom, xc + 0.4, helper.base_strip.top)
T.via_stack(cell, xc, 21.8, 'Metal1', 'Metal2')
T.signal_pin(cell, 'IREF', xc, 20.8, 22.8)

# Helper emitter down to the reference base
x = xc + 2.2
T.wire(cell, 'Metal2', helper.emitter_bar.right - 0.2, helper.y - 0.4, x + 0.25, helper.y + 0.4)
T.wire(cell, 'Metal2', x - 0.25, 8.0, x + 0.25, helper.y + 0.4)
T.via_stack(cell, x, 8.3, 'Metal1', 'Metal2')
T.wire(cell, 'Metal1', x - 0.2, base.top, x + 0.2, 8.6)

# Pull-down: VB on the left foot, link across the top, VEE on the right foot
bottom, top = pull_left
T.via_stack(cell, xc - side, bottom.center.y, 'Metal1', 'Metal3')
T.wire(cell, 'Metal3', xc - side - 0.4, track_y, xc - side + 0.4, bottom.center.y + 0.2)
T.wire(cell, 'Metal1', xc - side - 0.23, top.bottom, xc + side + 0.23, top.top)
bottom, top = pull_right
T.wire(cell, 'Metal1', xc + side - 0.23, 0.5, xc + side + 0.23, bottom.top)

# Helper load: VCC on the left top, link across the feet, HC from the right top
bottom, top = load_left
T.wire(cell, 'Metal1', xc - side - 0.23, top.bottom, xc - side + 0.23, height - 0.5)
T.wire(cell, 'Metal1', xc - side - 0.23, bottom.bottom, xc + side + 0.23, bottom.top)
bottom, top = load_right
T.via_stack(cell, xc + side, top.center.y, 'Metal1', 'Metal2')
T.wire(cell, 'Metal2', xc + side - 0.25, 27.5, xc + side + 0.25, top.center.y + 0.1)

# Helper collector across to the load
strip = helper.collector_strip
T.wire(cell, 'Metal1', xc - 0.6, strip.bottom, xc + 0.6, strip.top + 1.0)
T.via_stack(cell, xc, strip.top + 0.7, 'Metal1', 'Metal2')
T.wire(cell, 'Metal2', xc - 0.25, strip.top + 0.45, xc + side + 0.25, strip.top + 0.95)

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_bias.gds')))
