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
    'no_track' => ->(cell) { track_shapes(cell).flatten.each(&:delete) }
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
