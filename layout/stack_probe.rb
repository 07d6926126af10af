# Device stack probe

require_relative 'template'

T = CmlTemplate

module StackProbe
  # Vertical pitches of cml_buf_x1
  RE_Y = 1.95
  TAIL_Y = 7.0
  CLOCK_Y = 15.1
  ROW_Y = 23.2
  LOAD_Y = 28.2

  # Least vertical gap next to a guard ring
  DEVICE_GAP = 1.0

  # Horizontal pitch of two Nx=1 devices, 8 sites
  PAIR_PITCH = 7.68

  # Guard ring spacings
  # The ptap ring's pSD overlaps the npn's by 0.01 um, as pSD.b allows no gap
  # below 0.31 um. The ntap1 nBuLay keeps 0.50 um from P+ Activ (NBL.f) and half
  # of NBL.b from the cell edge, so that abutted rings stay 1.50 um apart.
  RING_GAP = 0.02
  PSD_OVER = 0.03
  NWELL_OVER = 0.24
  NWELL_TO_PTAP = 0.50
  NWELL_TO_EDGE = 0.75
  JOINT = 0.06

  # npn13G2 bbox about its emitter row
  NPN_HALF = 3.35
  NPN_BOTTOM = 3.33
  NPN_TOP = 3.78

  # Least edge space between the hold pair devices
  HOLD_GAP = 5.0

  # rppd bbox beyond its body
  RPPD_OVER = 0.61

  def self.rail_top
    T.rules['rails']['width'] / 2.0
  end

  def self.vcc_bottom
    T.rules['site']['height'] - rail_top
  end

  # Guard ring from tap PCells
  # Columns run the full height and rows sit between them a joint apart, because
  # contact arrays that abut come closer than the Cont space.
  def self.tap_ring(cell, kind, columns, y1, y2, width)
    layout = cell.layout
    metal = T.layer(layout, 'Metal1')
    pieces = columns.map do |x1, x2|
      device = T.pcell(layout, kind, 'w' => "#{format('%.3f', x2 - x1)}u", 'l' => "#{format('%.3f', y2 - y1)}u")
      T.place(cell, device, x1, y1)
      [x1, x2, device.dbbox(metal).moved(x1, y1)]
    end

    pieces.each_cons(2) do |(_, left_x2, left_metal), (right_x1, _, right_metal)|
      length = right_x1 - left_x2 - 2 * JOINT
      [y1, y2 - width].each do |y|
        device = T.pcell(layout, kind, 'w' => "#{format('%.3f', length)}u", 'l' => "#{format('%.3f', width)}u")
        T.place(cell, device, left_x2 + JOINT, y)
        row_metal = device.dbbox(metal)

        # Fill the joints on Activ, Metal1 and pSD
        T.add_box(cell, 'Activ', left_x2, y, right_x1, y + width)
        T.add_box(cell, 'Metal1', left_metal.left, y + row_metal.bottom, right_metal.right, y + row_metal.top)
        T.add_box(cell, 'pSD', left_x2, y - PSD_OVER, right_x1, y + width + PSD_OVER) if kind == 'ptap1'
      end
    end
  end

  # Frame without wiring
  def self.frame(cell, width)
    T.boundary(cell, width)
    T.rails(cell, width)
    T.ptap_strip(cell, width)
    T.bias_track(cell, width)
  end

  # Mirror each symmetry layer about the axis and compare
  def self.check_symmetry(cell, width)
    layout = cell.layout
    mirror = RBA::ICplxTrans.new(1.0, 180.0, true, (width / layout.dbu).round, 0)
    T.rules['symmetry_layers'].each do |name|
      region = RBA::Region.new(cell.begin_shapes_rec(T.layer(layout, name)))
      asymmetric = region ^ region.transformed(mirror)
      raise "#{cell.name} is not symmetric on #{name}" unless asymmetric.is_empty?
    end
  end

  # Stack extent from the child instances, with the ptap strip left out
  def self.report(cell, width)
    boxes = []
    cell.each_inst do |inst|
      next if inst.cell.name.start_with?('ptap1') && inst.dbbox.bottom < rail_top
      boxes << inst.dbbox
    end
    bottom = boxes.map(&:bottom).min
    top = boxes.map(&:top).max
    raise "#{cell.name} reaches into the VEE rail" if bottom < rail_top - 1e-6
    pitch = T.rules['tracks']['metal1_pitch']
    tracks = ((top + rail_top) / pitch - 1e-6).ceil
    puts format('%-16s width %6.2f um (%d sites)  stack %5.2f..%5.2f um  height %5.2f um  spare %5.2f um  fits in %d tracks (%.2f um)',
                cell.name, width, T.check_width(width), bottom, top, top - rail_top, vcc_bottom - top,
                tracks, tracks * pitch)
  end

  # x1 series-gated D latch
  def self.latch_x1(layout)
    cell = layout.create_cell('stack_latch_x1')
    width = 32 * T.rules['site']['width']
    xc = width / 2.0
    frame(cell, width)

    # Tail, emitter resistor and clock pair
    T.rppd(cell, xc, RE_Y, 1.0, 0.69)
    T.npn(cell, xc, TAIL_Y, 6)
    [-1, 1].each { |side| T.npn(cell, xc + side * PAIR_PITCH / 2.0, CLOCK_Y) }

    # Data pair inside, hold pair outside
    [-1, 1].each do |side|
      T.npn(cell, xc + side * PAIR_PITCH / 2.0, ROW_Y)
      T.npn(cell, xc + side * PAIR_PITCH * 1.5, ROW_Y)
    end

    # Loads over the data pair
    [-1, 1].each { |side| T.rppd(cell, xc + side * PAIR_PITCH / 2.0, LOAD_Y, 1.0, 1.78) }

    check_symmetry(cell, width)
    report(cell, width)
    cell
  end

  # Hardened latch with guard rings
  def self.latch_h(layout)
    cell = layout.create_cell('stack_latch_h')
    site = T.rules['site']['width']
    pitch = T.rules['tracks']['metal2_pitch']
    ptap = T.rules['ptap']['length']
    ntap = T.rules['ntap_ring']['width']

    # Storage row about the axis, hold pair inside on the Metal2 grid
    hold_dx = ((HOLD_GAP / 2.0 + NPN_HALF) / pitch - 1e-6).ceil * pitch
    data_dx = hold_dx + PAIR_PITCH
    inner = hold_dx - NPN_HALF - RING_GAP
    middle = (hold_dx + data_dx) / 2.0
    middle_bar = PAIR_PITCH - 2 * (NPN_HALF + RING_GAP)
    outer = data_dx + NPN_HALF + RING_GAP
    edge = outer + ptap + NWELL_TO_PTAP + NWELL_OVER

    # Width from the ntap well and its edge space
    well_half = edge + ntap + NWELL_OVER
    width = ((2 * (well_half + NWELL_TO_EDGE)) / site - 1e-6).ceil * site
    xc = width / 2.0
    frame(cell, width)

    # Two tails side by side, each with its emitter resistor
    tail_dx = 9 * site
    [-1, 1].each do |side|
      T.rppd(cell, xc + side * tail_dx, RE_Y, 1.0, 0.69)
      T.npn(cell, xc + side * tail_dx, TAIL_Y, 6)
    end

    # Clock pair
    [-1, 1].each { |side| T.npn(cell, xc + side * PAIR_PITCH / 2.0, CLOCK_Y) }

    # Ring reach beyond the npn bbox
    ptap_reach = RING_GAP + ptap
    ntap_reach = ptap_reach + NWELL_TO_PTAP + NWELL_OVER + ntap
    well_reach = ntap_reach + NWELL_OVER

    # Raise the row until the ntap well clears the clock pair
    row_y = (CLOCK_Y + NPN_TOP + DEVICE_GAP + well_reach + NPN_BOTTOM).round(2)
    row_bottom = row_y - NPN_BOTTOM
    row_top = row_y + NPN_TOP
    [-1, 1].each do |side|
      T.npn(cell, xc + side * hold_dx, row_y)
      T.npn(cell, xc + side * data_dx, row_y)
    end

    # ptap ring around each storage device, one shared bar between the two of a node
    [-1, 1].each do |side|
      columns = [[inner - ptap, inner], [middle - middle_bar / 2.0, middle + middle_bar / 2.0], [outer, outer + ptap]]
      columns = columns.map { |a, b| [xc + side * a, xc + side * b].sort }.sort
      tap_ring(cell, 'ptap1', columns, row_bottom - ptap_reach, row_top + ptap_reach, ptap)
    end

    # ntap ring tied to VCC around both nodes and between them
    columns = [[xc - edge - ntap, xc - edge], [xc - ntap / 2.0, xc + ntap / 2.0], [xc + edge, xc + edge + ntap]]
    tap_ring(cell, 'ntap1', columns, row_bottom - ntap_reach, row_top + ntap_reach, ntap)

    # Loads over the node centres
    load_y = row_top + well_reach + DEVICE_GAP + RPPD_OVER
    [-1, 1].each { |side| T.rppd(cell, xc + side * middle, load_y, 2.0, 1.78) }

    puts format('stack_latch_h    row at %.2f um, hold pair %.2f um apart edge to edge, ntap well %.2f um from the edges',
                row_y, 2 * (hold_dx - NPN_HALF), xc - well_half)
    check_symmetry(cell, width)
    report(cell, width)
    cell
  end
end

layout = T.new_layout
StackProbe.latch_x1(layout)
top = StackProbe.latch_h(layout)
T.write(layout, top, T.output_path(File.join(T::ROOT, 'build', 'probe', 'stack_probe.gds')))
