# cml_bias layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_bias')

width = 20.16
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

# VB decoupling in the outer columns: nmos capacitors with tall fingers, source and
# drain joined down into the VEE rail, gate bar at the top taken to the track on Metal2
fingers = 3
finger_height = 28.0
gate_length = 0.6
activ_bottom = 2.0
params = {
  'w' => "#{format('%.2f', fingers * finger_height)}u", 'ws' => "#{format('%.2f', finger_height)}u",
  'l' => "#{format('%.2f', gate_length)}u", 'ng' => fingers.to_s
}
decap = T.pcell(layout, 'nmos', params)
span = decap.dbbox.width
pitch = 0.38 + gate_length
[0.3, width - 0.3 - span].each do |left|
  T.place(cell, decap, left, activ_bottom)

  # Source and drain into the rail
  (fingers + 1).times do |index|
    bar = left + 0.07 + index * pitch
    T.wire(cell, 'Metal1', bar, 1.3, bar + 0.16, activ_bottom)
  end
  T.wire(cell, 'Metal1', left + 0.07, 0.5, left + span - 0.07, 1.6)

  # Gate bar with its contact row
  bar_bottom = activ_bottom + finger_height + 0.18
  poly_left = left + 0.34
  poly_right = left + span - 0.34
  T.add_box(cell, 'GatPoly', poly_left, bar_bottom, poly_right, bar_bottom + 0.42)
  T.contact_row(cell, poly_left, poly_right, bar_bottom + 0.13)
  T.wire(cell, 'Metal1', poly_left, bar_bottom + 0.08, poly_right, bar_bottom + 0.34)

  # Gate down to the track
  x = left + span / 2.0
  T.via_stack(cell, x, bar_bottom + 0.21, 'Metal1', 'Metal2', 0.0, 1)
  T.wire(cell, 'Metal2', x - 0.2, track_y, x + 0.2, bar_bottom + 0.21)
  T.via_stack(cell, x, track_y, 'Metal2', 'Metal3', 0.0, 1)
end

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_bias.gds')))
