# Shared layout template for the CML cells

require 'yaml'
require 'fileutils'

module CmlTemplate

  ROOT = File.expand_path('..', __dir__)

  # Kit layers as layer, datatype
  LAYERS = {
    'Activ' => [1, 0], 'GatPoly' => [5, 0], 'Cont' => [6, 0], 'nSD' => [7, 0],
    'nSD.block' => [7, 21], 'Metal1' => [8, 0], 'Metal1.pin' => [8, 2], 'Metal1.text' => [8, 25],
    'pSD' => [14, 0], 'Via1' => [19, 0], 'Metal2' => [10, 0], 'Metal2.pin' => [10, 2],
    'Metal2.text' => [10, 25], 'TRANS' => [26, 0], 'SalBlock' => [28, 0], 'Via2' => [29, 0],
    'Metal3' => [30, 0], 'Metal3.pin' => [30, 2], 'Metal3.text' => [30, 25], 'NWell' => [31, 0],
    'EmWind' => [33, 0], 'Substrate' => [40, 0], 'Via3' => [49, 0], 'Metal4' => [50, 0],
    'PolyRes' => [128, 0], 'EXTBlock' => [111, 0], 'prBoundary' => [189, 4],
    'TopMetal1' => [126, 0]
  }

  # Complete parameter sets of the kit PCells. A missing key or a binary string
  # makes the Python PCell return an empty cell without an error.
  PCELL_DEFAULTS = {
    'npn13G2' => {
      'cdf_version' => '8', 'Display' => 'Selected', 'model' => 'npn13G2', 'Nx' => 1, 'Ny' => 1,
      'le' => '0.9u', 'we' => '0.07u', 'STI' => '0.44u', 'baspolyx' => '0.3u', 'bipwinx' => '0.07u',
      'bipwiny' => '0.1u', 'empolyx' => '0.15u', 'empolyy' => '0.18u', 'Icmax' => '3m',
      'Iarea' => '3m', 'area' => '1', 'bn' => 'sub!', 'm' => '1', 'trise' => '',
      'Text' => 'npn13G2', 'CMetY1' => '0.0', 'CMetY2' => '0.0'
    },
    'rppd' => {
      'cdf_version' => '8', 'Display' => 'Selected', 'Calculate' => 'l', 'Recommendation' => 'No',
      'model' => 'res_rppd', 'R' => '397', 'w' => '0.50u', 'l' => '0.50u', 'b' => '0',
      'ps' => '0.18u', 'Imax' => '0.6m', 'bn' => 'sub!', 'Wmin' => '0.50u', 'Lmin' => '0.50u',
      'PSmin' => '0.18u', 'Rspec' => '260.0', 'Rkspec' => '0.0', 'Rzspec' => '35e-6',
      'tc1' => '170e-6', 'tc2' => '0.4e-6', 'PWB' => 'No', 'm' => '1', 'trise' => '0.0',
      'NumberOfSegments' => 1, 'SegmentConnection' => 'Serial', 'SegmentSpacing' => '2u'
    },
    'rsil' => {
      'cdf_version' => '8', 'Display' => 'Selected', 'Calculate' => 'l', 'model' => 'res_rsil',
      'R' => '24.9', 'w' => '0.50u', 'l' => '0.50u', 'ps' => '0.18u', 'Imax' => '1.0m',
      'bn' => 'sub!', 'Wmin' => '0.50u', 'Lmin' => '0.50u', 'PSmin' => '0.18u', 'Rspec' => '7.0',
      'Rkspec' => '0.0', 'Rzspec' => '4.5e-6', 'tc1' => '3100e-6', 'tc2' => '0.30e-6', 'm' => '1',
      'trise' => '0.0', 'NumberOfSegments' => 1, 'SegmentConnection' => 'Serial',
      'SegmentSpacing' => '2u'
    },
    'ptap1' => {
      'Calculate' => 'R,A', 'R' => '263', 'w' => '0.78u', 'l' => '0.78u',
      'A' => '6.083999999999999e-13', 'Perim' => '3.1199999999999998e-06', 'Rspec' => '0.980n'
    },
    'ntap1' => {
      'Calculate' => 'R,A', 'R' => '263', 'w' => '0.78u', 'l' => '0.78u',
      'A' => '6.083999999999999e-13', 'Perim' => '3.1199999999999998e-06', 'Rspec' => '0.980n'
    },
    'via_stack' => {
      'b_layer' => 'Metal1', 't_layer' => 'Metal2', 'vn_columns' => 2, 'vn_rows' => 2,
      'vt1_columns' => 1, 'vt1_rows' => 1, 'vt2_columns' => 1, 'vt2_rows' => 1
    },
    'nmos' => {
      'cdf_version' => '8', 'Display' => 'Selected', 'model' => 'sg13_lv_nmos', 'w' => '0.15u',
      'ws' => '0.15u', 'l' => '0.13u', 'Wmin' => '0.15u', 'Lmin' => '0.13u', 'ng' => '1', 'm' => '1',
      'trise' => ''
    }
  }

  METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']

  def self.rules
    @rules ||= YAML.load_file(File.join(ROOT, 'rules', 'template.yml'))
  end

  # Entry of one cell in the cell table
  def self.cell_entry(name)
    @cells ||= YAML.load_file(File.join(ROOT, 'cells', 'library.yml'))['cells']
    @cells[name] or raise ArgumentError, "cell #{name} is not in cells/library.yml"
  end

  # Strings must be UTF-8; integer parameters stay integers
  def self.utf8(value)
    value.is_a?(Integer) ? value : value.to_s.dup.force_encoding('UTF-8')
  end

  # Return a cell drawn from a kit PCell with its complete parameter set
  def self.pcell(layout, name, params = {})
    defaults = PCELL_DEFAULTS[name] or raise ArgumentError, "no parameter set for PCell #{name}"
    unknown = params.keys.map(&:to_s) - defaults.keys
    raise ArgumentError, "unknown parameters for #{name}: #{unknown.join(', ')}" unless unknown.empty?
    full = {}
    defaults.each { |key, value| full[key.to_s.dup.force_encoding('UTF-8')] = utf8(value) }
    params.each { |key, value| full[key.to_s.dup.force_encoding('UTF-8')] = utf8(value) }
    pcell_checked(layout, name, full)
  end

  # Place a PCell from exactly the given parameters and refuse an empty result
  def self.pcell_checked(layout, name, params)
    cell = layout.create_cell(name, 'SG13_dev', params)
    raise "PCell #{name} could not be created (is KLAYOUT_PATH the kit's klayout folder?)" if cell.nil?
    if cell.bbox.empty?
      raise "PCell #{name} came back empty: check its parameter set #{params.keys.sort.join(' ')}"
    end
    cell
  end

  # Layout in the kit's technology
  def self.new_layout
    layout = RBA::Layout.new
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    layout
  end

  def self.layer(layout, name)
    ld = LAYERS[name] or raise ArgumentError, "unknown layer #{name}"
    layout.layer(ld[0], ld[1])
  end

  def self.box(x1, y1, x2, y2)
    RBA::DBox.new([x1, x2].min, [y1, y2].min, [x1, x2].max, [y1, y2].max)
  end

  def self.add_box(cell, name, x1, y1, x2, y2)
    cell.shapes(layer(cell.layout, name)).insert(box(x1, y1, x2, y2))
  end

  def self.place(cell, child, x, y, mirror_x = false)
    trans = RBA::DCplxTrans.new(1.0, 0.0, mirror_x, x, y)
    cell.insert(RBA::DCellInstArray.new(child.cell_index, trans))
  end

  # Cell outline
  def self.check_width(width)
    site = rules['site']['width']
    sites = (width / site).round
    raise "cell width #{width} is not a whole number of #{site} um sites" if (sites * site - width).abs > 1e-6
    sites
  end

  def self.boundary(cell, width)
    check_width(width)
    add_box(cell, 'prBoundary', 0, 0, width, rules['site']['height'])
  end

  # Rails, centred on the cell edges
  def self.rails(cell, width)
    half = rules['rails']['width'] / 2.0
    height = rules['site']['height']
    pin(cell, 'Metal1', 'VEE', 0, -half, width, half)
    pin(cell, 'Metal1', 'VCC', 0, height - half, width, height + half)
  end

  # Substrate tie under the VEE rail, kept off the cell edges so that
  # the contact bars of abutted and flipped neighbours stay apart
  def self.ptap_strip(cell, width)
    tap = rules['ptap']
    length = width - 2 * tap['end_margin']
    device = pcell(cell.layout, 'ptap1', 'w' => "#{format('%.3f', length)}u", 'l' => "#{tap['length']}u")
    place(cell, device, tap['end_margin'], tap['offset'])

    # Extend its pSD to the edge, where the flipped row's pSD meets it
    edge = tap['end_margin'] - 0.03
    add_box(cell, 'pSD', edge, 0, width - edge, tap['offset'] + 0.1)
    device
  end

  # Bias track on Metal3 across the full width
  def self.bias_track(cell, width)
    track = rules['bias_track']
    y = track['center']
    half = track['width'] / 2.0
    pin(cell, track['layer'], track['net'], 0, y - half, width, y + half)
  end

  # Outline, rails, ptap strip and bias track of a cell
  def self.frame(cell, width)
    boundary(cell, width)
    rails(cell, width)
    ptap_strip(cell, width)
    bias_track(cell, width)
  end

  # Pin shape and label on the kit's pin and text purposes
  def self.pin(cell, metal, net, x1, y1, x2, y2)
    add_box(cell, metal, x1, y1, x2, y2)
    add_box(cell, "#{metal}.pin", x1, y1, x2, y2)
    b = box(x1, y1, x2, y2)
    text = RBA::DText.new(net, RBA::DTrans.new(b.center.x, b.center.y))
    cell.shapes(layer(cell.layout, "#{metal}.text")).insert(text)
  end

  # Signal pin on Metal2 centred on a track
  def self.signal_pin(cell, net, x, y1, y2)
    pins = rules['pins']
    pitch = rules['tracks']['metal2_pitch']
    raise "pin #{net} at x=#{x} is off the #{pitch} um track grid" if ((x / pitch) - (x / pitch).round).abs > 1e-6
    raise "pin #{net} is shorter than #{pins['min_length']} um" if (y2 - y1).abs < pins['min_length'] - 1e-9
    track = rules['bias_track']
    low = [y1, y2].min
    if low < track['center'] + track['width'] / 2.0 + pins['bias_clearance'] - 1e-9
      raise "pin #{net} comes within #{pins['bias_clearance']} um of the bias track"
    end
    half = pins['min_width'] / 2.0 + 0.04
    pin(cell, 'Metal2', net, x - half, y1, x + half, y2)
  end

  # Number of cuts that a current needs
  def self.cuts_for(current_ma, per_cut_ma)
    [1, (current_ma / per_cut_ma - 1e-9).ceil].max
  end

  # Via stack from the kit's PCell, with enough cuts for the current
  def self.via_stack(cell, x, y, bottom, top, current_ma = 0.0, columns = nil, rows = 1)
    need = cuts_for(current_ma, rules['current_density']['via_ma'])
    columns ||= [need, 2].max
    columns = [columns, (need.to_f / rows).ceil].max
    params = {
      'b_layer' => bottom, 't_layer' => top, 'vn_columns' => columns, 'vn_rows' => rows,
      'vt1_columns' => 1, 'vt1_rows' => 1, 'vt2_columns' => 1, 'vt2_rows' => 1
    }
    stack = pcell(cell.layout, 'via_stack', params)
    place(cell, stack, x, y)

    # Pad the metals between the ends up to the kit's least area
    inner = METALS[(METALS.index(bottom) + 1)...METALS.index(top)]
    b = stack.dbbox
    half_x = [b.width / 2.0, 0.25].max
    half_y = [b.height / 2.0, 0.25].max
    inner.each { |metal| add_box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y) }
    stack
  end

  # Write the top cell alone
  def self.write(layout, top, path)
    dir = File.dirname(path)
    FileUtils.mkdir_p(dir)
    options = RBA::SaveLayoutOptions.new
    options.format = 'GDS2'
    layout.write(path, options)
    puts "wrote #{path} (#{top.name}, #{format('%.2f', top.dbbox.width)} x #{format('%.2f', rules['site']['height'])} um)"
  end

  def self.output_path(default)
    defined?($out) && $out ? $out : default
  end
end

module CmlTemplate
  EMITTER_PITCH = 1.85

  # Place an npn13G2 centred at x, with its emitter row at y
  def self.npn(cell, x, y, nx = 1)
    device = pcell(cell.layout, 'npn13G2', 'Nx' => nx)
    offset = (nx - 1) * EMITTER_PITCH / 2.0
    place(cell, device, x - offset, y)
    Npn.new(x, y, nx)
  end

  # Terminal shapes of a placed npn13G2, in cell coordinates
  class Npn
    attr_reader :x, :y, :nx

    def initialize(x, y, nx)
      @x, @y, @nx = x, y, nx
    end

    def half_span
      (nx - 1) * EMITTER_PITCH / 2.0
    end

    def left
      x - half_span - 3.35
    end

    def right
      x + half_span + 3.35
    end

    def bottom
      y - 3.33
    end

    def top
      y + 3.78
    end

    def collector_strip
      top_edge = nx == 1 ? 1.25 : 1.46
      CmlTemplate.box(x - half_span - 0.925, y + 1.01, x + half_span + 0.925, y + top_edge)
    end

    def base_strip
      CmlTemplate.box(x - half_span - 0.975, y - 1.26, x + half_span + 0.975, y - 1.02)
    end

    def emitter_bar
      CmlTemplate.box(x - half_span - 0.925, y - 0.785, x + half_span + 0.925, y + 0.77)
    end
  end

  # Place an rppd centred at x with its body starting at y; returns its head boxes
  def self.rppd(cell, x, y, w, l)
    device = pcell(cell.layout, 'rppd', 'w' => "#{w}u", 'l' => "#{l}u")
    place(cell, device, x - w / 2.0, y)
    bottom = box(x - w / 2.0 + 0.02, y - 0.43, x + w / 2.0 - 0.02, y - 0.13)
    top = box(x - w / 2.0 + 0.02, y + l + 0.13, x + w / 2.0 - 0.02, y + l + 0.43)
    [bottom, top]
  end

  # Tie an npn's base strip to its collector strip on both sides
  def self.diode_tie(cell, device)
    [-1, 1].each do |side|
      inner = device.x + side * (device.half_span + 1.3)
      outer = device.x + side * (device.half_span + 1.6)
      wire(cell, 'Metal1', device.x, device.base_strip.bottom, outer, device.base_strip.top)
      wire(cell, 'Metal1', device.x, device.collector_strip.bottom, outer, device.collector_strip.top)
      wire(cell, 'Metal1', inner, device.base_strip.bottom, outer, device.collector_strip.top)
    end
  end

  def self.wire(cell, metal, x1, y1, x2, y2)
    add_box(cell, metal, x1, y1, x2, y2)
  end

  # Heights of the tail: emitter resistor body and emitter row
  TAIL_RESISTOR_Y = 1.95
  TAIL_Y = 7.0

  # Tails run at the mirror's reference density, one emitter a 0.1 mA, with an
  # emitter resistor 0.69 um long and 1.0 um wide for every 0.6 mA
  TAIL_UNIT_MA = 0.1
  TAIL_EMITTERS_MAX = 10
  TAIL_RESISTOR_LENGTH = 0.69
  TAIL_RESISTOR_WIDTH_PER_MA = 1.0 / 0.6

  # Round a width to twice the kit's grid, so that a centred device stays on the grid
  def self.snap_width(value)
    step = 2 * rules['grid']
    ((value / step).round * step).round(3)
  end

  # Emitter count of a tail, refusing currents off the 0.1 mA step
  def self.tail_emitters(current_ma)
    count = (current_ma / TAIL_UNIT_MA).round
    if count < 1 || (count * TAIL_UNIT_MA - current_ma).abs > 1e-9
      raise "tail current #{current_ma} mA is not a whole number of #{TAIL_UNIT_MA} mA units"
    end
    raise "tail current #{current_ma} mA needs a second tail instance above Nx=#{TAIL_EMITTERS_MAX}" if count > TAIL_EMITTERS_MAX
    count
  end

  def self.tail_resistor_width(current_ma)
    snap_width(current_ma * TAIL_RESISTOR_WIDTH_PER_MA)
  end

  # Place a tail for the current, an npn13G2 over its emitter resistor, wired to VEE
  def self.tail(cell, x, current_ma)
    width = tail_resistor_width(current_ma)
    bottom, top = rppd(cell, x, TAIL_RESISTOR_Y, width, TAIL_RESISTOR_LENGTH)
    device = npn(cell, x, TAIL_Y, tail_emitters(current_ma))
    wire(cell, 'Metal1', x - 0.5, 0.5, x + 0.5, bottom.top)
    via_stack(cell, x, top.center.y, 'Metal1', 'Metal2', current_ma)
    wire(cell, 'Metal2', x - 0.5, top.bottom, x + 0.5, device.emitter_bar.center.y)
    device
  end

  # Drop a base strip at x down to the bias track
  def self.bias_tap(cell, x, top)
    track_y = rules['bias_track']['center']
    wire(cell, 'Metal1', x - 0.3, track_y - 0.3, x + 0.3, top)
    via_stack(cell, x, track_y, 'Metal1', 'Metal3')
  end

  # Carry a collector up on Metal2 to the height y, with vias for the current
  def self.riser(cell, device, y, current_ma)
    strip = device.collector_strip
    x = device.x
    wire(cell, 'Metal1', x - 0.8, strip.bottom, x + 0.8, strip.top + 1.2)
    via_stack(cell, x, strip.top + 0.8, 'Metal1', 'Metal2', current_ma)
    wire(cell, 'Metal2', x - 0.5, strip.top + 0.5, x + 0.5, y)
  end

  # Rows of the series-gated stack and the pitch of its devices
  LOWER_Y = 15.1
  UPPER_Y = 23.2
  LOAD_Y = 28.2
  STACK_PITCH = 7.68
  SeriesStack = Struct.new(:tail, :lower, :upper, :loads)

  # Place the series-gated stack about x: tail, lower pair, a row of four upper
  # devices and the two loads over the inner ones, with the tail wired up to the
  # lower pair emitters and its base filtered from the bias track at the sides of
  # span, the cell's left and right edges unless given
  def self.series_stack(cell, x, current_ma, load_length, span = nil)
    tail_device = tail(cell, x, current_ma)
    lower = [-0.5, 0.5].map { |offset| npn(cell, x + offset * STACK_PITCH, LOWER_Y) }
    upper = [-1.5, -0.5, 0.5, 1.5].map { |offset| npn(cell, x + offset * STACK_PITCH, UPPER_Y) }
    loads = upper[1..2].map { |device| rppd(cell, device.x, LOAD_Y, 1.0, load_length) }

    tail_filters(cell, tail_device, current_ma, span)
    riser(cell, tail_device, LOWER_Y + 0.4, current_ma)
    wire(cell, 'Metal2', lower[0].x, LOWER_Y - 0.4, lower[1].x, LOWER_Y + 0.4)
    SeriesStack.new(tail_device, lower, upper, loads)
  end

  # Input pin on Metal2 under a device, joined to its base strip
  def self.base_pin(cell, device, net)
    x = device.x
    wire(cell, 'Metal1', x - 0.3, device.y - 2.8, x + 0.3, device.base_strip.top)
    via_stack(cell, x, device.y - 2.4, 'Metal1', 'Metal2')
    signal_pin(cell, net, x, device.y - 3.4, device.y - 1.4)
  end
end

module CmlTemplate
  # rppd at the typical corner, from the kit's model: sheet resistance, end resistance
  # (rzspec over the width) and the width bias of the body
  RPPD_SHEET_OHM = 260.0
  RPPD_END_OHM_UM = 35.0
  RPPD_WIDTH_BIAS = 0.006

  # Height of the filter's resistor body and capacitor, above every tail
  FILTER_Y = 12.0

  FilterSize = Struct.new(:ohms, :length, :fingers)

  # Body length of an rppd for a resistance, on a 0.01 um step
  def self.rppd_length(ohms, width)
    body = ohms - 2 * RPPD_END_OHM_UM / width
    raise "an rppd #{width} um wide cannot be #{ohms.round} ohm" if body <= 0
    length = body * (width + RPPD_WIDTH_BIAS) / RPPD_SHEET_OHM
    (length * 100).round / 100.0
  end

  # Resistor and capacitor fingers of one of the filters of a tail, where sides filters
  # drawn alike share the tail's base
  def self.filter_size(current_ma, sides)
    filter = rules['bias_filter']
    ohms = 1000.0 * filter['resistance_kohm_ma'] / current_ma * sides
    capacitance_ff = filter['time_ns'] * 1e6 / ohms
    fingers = [(capacitance_ff / filter['finger_ff']).round, 1].max
    FilterSize.new(ohms, rppd_length(ohms, filter['resistor_width']), fingers)
  end

  def self.cell_width(cell)
    boxes = []
    cell.shapes(layer(cell.layout, 'prBoundary')).each { |shape| boxes << shape.dbox }
    raise "#{cell.name} needs its frame before its filters" unless boxes.size == 1
    boxes.first.width
  end

  # Filter a single tail's base on both sides of the cell, or of the span of a cell with several tails
  def self.tail_filters(cell, tail, current_ma, span = nil)
    size = filter_size(current_ma, 2)
    edge = rules['bias_filter']['edge']
    left, right = span || [0.0, cell_width(cell)]
    [left + edge, right - edge].each { |x| bias_filter(cell, tail, x, size) }
  end

  # Contacts along a gate bar, centred so that mirrored bars match
  def self.contact_row(cell, left, right, bottom)
    count = ((right - left - 0.14 + 0.18) / 0.34 + 1e-9).floor
    raise "a gate bar from #{left} to #{right} um holds no contact" if count < 1
    first = (left + right) / 2.0 - (count * 0.34 - 0.18) / 2.0
    first = (first / rules['grid']).round * rules['grid']
    count.times do |index|
      x = first + index * 0.34
      add_box(cell, 'Cont', x, bottom, x + 0.16, bottom + 0.16)
    end
  end

  # Draw one filter with its resistor column at x, the capacitor on the tail's side of it:
  # the bias track rises on Metal2 to the resistor, whose top feeds the capacitor's gate and
  # drops on Metal1 at the cell side to the tail's base strip, and the capacitor's source
  # and drain reach the VEE rail on Metal2
  def self.bias_filter(cell, tail, x, size)
    filter = rules['bias_filter']
    side = x > tail.x ? 1 : -1
    at = ->(offset) { x + side * offset }
    track_y = rules['bias_track']['center']
    # The rail's strap vias fill the rail, so this Via1 stays above it
    rail_via_y = 1.5
    finger = filter['finger_width']
    gate_length = filter['finger_length']

    # Base resistor from the track
    bottom, top = rppd(cell, x, FILTER_Y, filter['resistor_width'], size.length)
    via_stack(cell, x, bottom.center.y, 'Metal1', 'Metal2', 0.0, 1)
    wire(cell, 'Metal2', x - 0.2, track_y, x + 0.2, bottom.center.y)
    via_stack(cell, x, track_y, 'Metal2', 'Metal3', 0.0, 1)

    # Capacitor beside it, its fingers across the gate
    params = {
      'w' => "#{format('%.2f', finger * size.fingers)}u", 'ws' => "#{format('%.2f', finger)}u",
      'l' => "#{format('%.2f', gate_length)}u", 'ng' => size.fingers.to_s
    }
    device = pcell(cell.layout, 'nmos', params)
    span = device.dbbox.width
    left = side > 0 ? x - 1.21 - span : x + 1.21
    place(cell, device, left, FILTER_Y)
    pitch = 0.38 + gate_length

    # Source and drain bars down to a bar that reaches VEE on Metal2
    vee_x = at.(-0.95)
    join_bottom = FILTER_Y - 0.65
    (size.fingers + 1).times do |index|
      bar = left + 0.07 + index * pitch
      wire(cell, 'Metal1', bar, join_bottom, bar + 0.16, FILTER_Y)
    end
    wire(cell, 'Metal1', [left + 0.07, vee_x].min - 0.2, join_bottom, [left + span - 0.07, vee_x].max + 0.2, join_bottom + 0.3)
    via_stack(cell, vee_x, join_bottom + 0.15, 'Metal1', 'Metal2', 0.0, 1)
    wire(cell, 'Metal2', vee_x - 0.2, rail_via_y, vee_x + 0.2, join_bottom + 0.15)
    via_stack(cell, vee_x, rail_via_y, 'Metal1', 'Metal2', 0.0, 1)
    wire(cell, 'Metal1', vee_x - 0.2, 0.5, vee_x + 0.2, rail_via_y + 0.15)

    # Gate bar across the finger ends with its contact row
    bar_bottom = FILTER_Y + finger + 0.18
    poly_left = left + 0.34
    poly_right = left + span - 0.34
    add_box(cell, 'GatPoly', poly_left, bar_bottom, poly_right, bar_bottom + 0.42)
    contact_row(cell, poly_left, poly_right, bar_bottom + 0.13)
    gate_low = bar_bottom + 0.08
    gate_high = bar_bottom + 0.34
    wire(cell, 'Metal1', side > 0 ? poly_left : at.(0.75), gate_low, side > 0 ? at.(0.75) : poly_right, gate_high)

    # Resistor top to the gate bar, and down the cell side to the tail's base strip
    wire(cell, 'Metal1', x - 0.23, [top.bottom, gate_low].min, x + 0.23, [top.top, gate_high].max)
    base = tail.base_strip
    wire(cell, 'Metal1', at.(0.45), base.bottom, at.(0.75), gate_high)
    strip_end = side > 0 ? base.right - 0.2 : base.left + 0.2
    wire(cell, 'Metal1', at.(0.75), base.bottom, strip_end, base.top)
  end
end
