# Planted layout cases for the decks

require 'fileutils'
require_relative '../../layout/template'

module Planted
  T = CmlTemplate

  GRID = T.rules['grid']

  # Extra shapes of the residue cases, well clear of the devices
  RESIDUE_LAYER = 'Activ'
  RESIDUE_Y = 32.0

  def self.read(path)
    layout = RBA::Layout.new
    layout.read(path)
    tops = layout.top_cells
    raise "#{path} holds #{tops.size} top cells, not one" unless tops.size == 1
    [layout, tops.first]
  end

  def self.own_shapes(cell, name)
    shapes = []
    cell.shapes(T.layer(cell.layout, name)).each { |shape| shapes << shape }
    shapes
  end

  def self.boundary(cell)
    boxes = own_shapes(cell, 'prBoundary').map(&:dbox)
    raise "#{cell.name} has #{boxes.size} prBoundary shapes, not one" unless boxes.size == 1
    boxes.first
  end

  # Find the track boxes on the drawing and pin purposes, and the net label
  def self.track_shapes(cell)
    track = T.rules['bias_track']
    edge = boundary(cell)
    shapes = [track['layer'], "#{track['layer']}.pin"].flat_map { |name| own_shapes(cell, name) }
    shapes = shapes.select do |shape|
      box = shape.dbox
      shape.is_box? && (box.left - edge.left).abs < 1e-6 && (box.right - edge.right).abs < 1e-6 &&
        (box.center.y - edge.bottom - track['center']).abs < 1e-6
    end
    labels = own_shapes(cell, "#{track['layer']}.text").select { |shape| shape.is_text? && shape.text_string == track['net'] }
    raise "#{cell.name} has no #{track['net']} track to change" if shapes.empty? || labels.empty?
    [shapes, labels]
  end

  def self.resize_track(cell, delta)
    shapes, = track_shapes(cell)
    shapes.each do |shape|
      box = shape.dbox
      shape.dbox = RBA::DBox.new(box.left, box.bottom, box.right, box.top + delta)
    end
  end

  # Find the rail boxes on the drawing and pin purposes, and the net label
  def self.rail_shapes(cell, net)
    rails = T.rules['rails']
    edge = boundary(cell)
    centre = { 'VEE' => edge.bottom, 'VCC' => edge.top }.fetch(net)
    shapes = [rails['layer'], "#{rails['layer']}.pin"].flat_map { |name| own_shapes(cell, name) }
    shapes = shapes.select do |shape|
      box = shape.dbox
      shape.is_box? && (box.left - edge.left).abs < 1e-6 && (box.right - edge.right).abs < 1e-6 &&
        (box.center.y - centre).abs < 1e-6 && (box.height - rails['width']).abs < 1e-6
    end
    labels = own_shapes(cell, "#{rails['layer']}.text").select { |shape| shape.is_text? && shape.text_string == net }
    raise "#{cell.name} has no #{net} rail to change" if shapes.size != 2 || labels.empty?
    [shapes, labels]
  end

  # Remove the rail boxes over each stretch from x1 to x2, and draw there what the block gives
  def self.cut_rail(cell, net, *stretches)
    shapes, = rail_shapes(cell, net)
    edge = boundary(cell)
    ends = [edge.left, *stretches.flatten, edge.right]
    raise "#{cell.name} is too narrow for cuts at #{stretches.inspect}" unless ends.each_cons(2).all? { |a, b| a <= b }

    shapes.each do |shape|
      box = shape.dbox
      container = shape.shapes
      shape.delete
      ends.each_slice(2) do |left, right|
        container.insert(RBA::DBox.new(left, box.bottom, right, box.top)) if right - left > 1e-6
      end
      stretches.each do |x1, x2|
        replacement = yield(RBA::DBox.new(x1, box.bottom, x2, box.top)) if block_given?
        container.insert(replacement) if replacement
      end
    end
  end

  def self.move_rail_edge(cell, net, x1, x2, bottom, top)
    cut_rail(cell, net, [x1, x2]) { |box| RBA::DBox.new(box.left, box.bottom + bottom, box.right, box.top + top) }
  end

  def self.site(index)
    index * T.rules['site']['width']
  end

  # Pick the first npn13G2 instance wholly left of the axis
  def self.left_device(cell)
    axis = boundary(cell).center.x
    found = nil
    cell.each_inst do |inst|
      found ||= inst if inst.cell.basic_name == 'npn13G2' && inst.dbbox.right <= axis + 1e-6
    end
    raise "#{cell.name} has no npn13G2 left of its axis" unless found
    found
  end

  def self.add_metal3(cell, gap)
    layout = cell.layout
    track = T.rules['bias_track']
    edge = boundary(cell)
    axis = (edge.center.x / layout.dbu).round
    bottom = ((edge.bottom + track['center'] + track['width'] / 2.0 + gap) / layout.dbu).round
    box = RBA::Box.new(axis - 500, bottom, axis + 500, bottom + 500)
    cell.shapes(T.layer(layout, track['layer'])).insert(box)
  end

  # Add a 2 um2 box on one half and a 1 um2 box on the other, at places that do not mirror
  def self.add_residues(cell, larger)
    edge = boundary(cell)
    layer = T.layer(cell.layout, RESIDUE_LAYER)
    large = T.box(edge.left + 1.0, RESIDUE_Y, edge.left + 3.0, RESIDUE_Y + 1.0)
    small = T.box(edge.left + 1.0, RESIDUE_Y + 1.5, edge.left + 2.0, RESIDUE_Y + 2.5)
    flip = RBA::DTrans.new(RBA::DTrans::M90, edge.left + edge.right, 0)
    if larger == 'left'
      small = small.transformed(flip)
    else
      large = large.transformed(flip)
    end
    [large, small].each { |box| cell.shapes(layer).insert(box) }
  end

  CASES = {
    'unchanged' => ->(cell) {},
    'track_shifted' => ->(cell) { track_shapes(cell).flatten.each { |shape| shape.transform(RBA::DTrans.new(0, GRID)) } },
    'track_narrow' => ->(cell) { resize_track(cell, -GRID) },
    'track_wide' => ->(cell) { resize_track(cell, GRID) },
    'off_pitch' => lambda { |cell|
      shape = own_shapes(cell, 'prBoundary').first
      box = shape.dbox
      shape.dbox = RBA::DBox.new(box.left, box.bottom, box.right + GRID, box.top)
    },
    'metal3_inside' => ->(cell) { add_metal3(cell, T.rules['bias_track']['spacing'] - GRID) },
    'metal3_at_spacing' => ->(cell) { add_metal3(cell, T.rules['bias_track']['spacing']) },
    'npn_moved_0.100' => ->(cell) { left_device(cell).transform(RBA::DTrans.new(0.1, 0)) },
    'npn_moved_0.005' => ->(cell) { left_device(cell).transform(RBA::DTrans.new(GRID, 0)) },
    'residues_larger_left' => ->(cell) { add_residues(cell, 'left') },
    'residues_larger_right' => ->(cell) { add_residues(cell, 'right') },
    'no_boundary' => ->(cell) { cell.shapes(T.layer(cell.layout, 'prBoundary')).clear },
    'no_track' => ->(cell) { track_shapes(cell).flatten.each(&:delete) },

    # Rail cuts, made for cml_ef_x1, whose ptap strip runs from 0.48 um to 36.00 um
    'vee_cut_site' => ->(cell) { cut_rail(cell, 'VEE', [site(3), site(4)]) },
    'vcc_cut_site' => ->(cell) { cut_rail(cell, 'VCC', [site(3), site(4)]) },
    'vee_cut_grid' => ->(cell) { cut_rail(cell, 'VEE', [site(4), site(4) + GRID]) },
    'vee_cut_six_places' => ->(cell) { cut_rail(cell, 'VEE', *(1..6).map { |index| [site(2 * index), site(2 * index) + GRID] }) },
    # A separate box fills the cut at the rail's full width
    'vee_cut_refilled' => ->(cell) { cut_rail(cell, 'VEE', [site(3), site(4)]) { |box| box } },
    'vee_cut_first_site' => ->(cell) { cut_rail(cell, 'VEE', [site(0), site(1)]) },
    'vee_cut_last_site' => ->(cell) { cut_rail(cell, 'VEE', [boundary(cell).right - site(1), boundary(cell).right]) },

    # Rail edges
    'vee_narrow' => ->(cell) { move_rail_edge(cell, 'VEE', boundary(cell).left, boundary(cell).right, 0, -GRID) },
    'vee_wide' => ->(cell) { move_rail_edge(cell, 'VEE', boundary(cell).left, boundary(cell).right, 0, GRID) },
    'vcc_narrow' => ->(cell) { move_rail_edge(cell, 'VCC', boundary(cell).left, boundary(cell).right, GRID, 0) },
    'vee_notch_left' => ->(cell) { move_rail_edge(cell, 'VEE', site(0), site(15), 0, -GRID) },
    'vee_notch_right' => ->(cell) { move_rail_edge(cell, 'VEE', boundary(cell).right - site(15), boundary(cell).right, 0, -GRID) },
    'vee_narrow_most' => ->(cell) { move_rail_edge(cell, 'VEE', site(0), site(23), 0, -GRID) },
    'vee_too_wide' => lambda { |cell|
      move_rail_edge(cell, 'VEE', boundary(cell).left, boundary(cell).right, 0, 2 * T.rules['rails']['width'])
    },
    'vee_shifted' => ->(cell) { rail_shapes(cell, 'VEE').flatten.each { |shape| shape.transform(RBA::DTrans.new(0, GRID)) } },
    'vcc_shifted' => ->(cell) { rail_shapes(cell, 'VCC').flatten.each { |shape| shape.transform(RBA::DTrans.new(0, -GRID)) } },
    'vee_past_edge' => lambda { |cell|
      rail_shapes(cell, 'VEE').first.each do |shape|
        box = shape.dbox
        shape.dbox = RBA::DBox.new(box.left, box.bottom, box.right + GRID, box.top)
      end
    },
    'no_vee_rail' => ->(cell) { rail_shapes(cell, 'VEE').flatten.each(&:delete) },

    # Labels
    'vee_no_label' => ->(cell) { rail_shapes(cell, 'VEE').last.each(&:delete) },
    'vee_also_vcc' => lambda { |cell|
      label = rail_shapes(cell, 'VEE').last.first
      cell.shapes(label.layer).insert(RBA::DText.new('VCC', label.dtext.trans * RBA::DTrans.new(T.rules['site']['width'], 0)))
    },
    'rail_labels_swapped' => lambda { |cell|
      vee = rail_shapes(cell, 'VEE').last
      vcc = rail_shapes(cell, 'VCC').last
      vee.each { |shape| shape.text_string = 'VCC' }
      vcc.each { |shape| shape.text_string = 'VEE' }
    }
  }
end

# Read the arguments
source = $input or raise 'give the built cell GDS with -rd input=FILE'
folder = $out or raise 'give the folder for the cases with -rd out=FOLDER'
names = $case ? $case.split(',') : Planted::CASES.keys
unknown = names - Planted::CASES.keys
raise "unknown cases: #{unknown.join(', ')}" unless unknown.empty?
FileUtils.mkdir_p(folder)

# Write each case from a fresh copy of the cell
names.each do |name|
  layout, cell = Planted.read(source)
  Planted::CASES[name].call(cell)
  path = File.join(folder, "#{name}.gds")
  layout.write(path)
  puts "wrote #{path}"
end
