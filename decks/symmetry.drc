# Mirror symmetry deck

require_relative 'common'

usage = <<~TEXT
  usage: klayout -b -r decks/symmetry.drc -rd input="CELL.gds ..." [-rd rules=rules/template.yml]

  Mirrors every top cell of every file in input (names separated by spaces) about the
  vertical axis of its prBoundary (189/4) and compares it, flattened, with itself on every
  layer of symmetry_layers in the rule table. Whatever one half has that the other half's
  mirror image lacks is a residue. Prints one line a cell with the residues, largest first,
  each with its layer, area and bounding box where it is drawn, or an ERROR line for a file
  that cannot be read. Exits 0 when every cell passes, 1 when a cell fails or a file cannot
  be read, and 2 on a usage or rule table error.
TEXT

# Residues listed in full on a line
@shown = 5

def check_cell(cell, path)
  dbu = cell.layout.dbu
  um = ->(value) { CmlDeck.um(value, dbu) }
  faults = []
  figures = []

  box, problem = CmlDeck.outline(cell)
  if problem
    faults << problem
    return CmlDeck.report('symmetry', cell, path, faults, figures)
  end

  # Mirror about the axis, x to x0 + x1 - x, which stays on the grid
  mirror = RBA::ICplxTrans.new(1.0, 180.0, true, box.left + box.right, 0)

  # Keep what each half has beyond the other half's mirror image, where it is drawn,
  # so that the XOR residue of the two halves is listed once and at its own place
  source(cell)
  residues = []
  drawn = 0
  @layers.each_with_index do |(name, layer), order|
    region = input(*layer).merged
    next if region.data.is_empty?

    drawn += 1
    (region - region.transformed(mirror)).data.merged.each do |polygon|
      residues << [polygon.area, order, polygon.bbox, name]
    end
  end

  # Sort the largest residue first
  residues.sort_by! { |area, order, place, _| [-area, order, place.left, place.bottom] }
  figures << "axis at x #{CmlDeck.figure((box.left + box.right) * dbu / 2.0, 4)} um"
  figures << "#{drawn} of #{@layers.size} layers drawn"
  if drawn.zero?
    faults << 'nothing drawn on the symmetry layers'
  elsif !residues.empty?
    total = residues.sum(&:first)
    listed = residues.first(@shown).map do |area, _, place, name|
      "#{name} #{CmlDeck.figure(area * dbu * dbu, 6)} um2 at (#{um.(place.left)},#{um.(place.bottom)};#{um.(place.right)},#{um.(place.top)})"
    end
    listed << "#{residues.size - @shown} more" if residues.size > @shown
    count = residues.size == 1 ? '1 residue' : "#{residues.size} residues"
    faults << "#{count}, #{CmlDeck.figure(total * dbu * dbu, 6)} um2 in all: #{listed.join('; ')}"
  else
    figures << 'no residue'
  end

  CmlDeck.report('symmetry', cell, path, faults, figures)
end

# Read the inputs and the rule table
files = CmlDeck.inputs('symmetry', usage)
rules = CmlDeck::Rules.new('symmetry', $rules)
names = rules.entry('symmetry_layers')
unless names.is_a?(Array) && !names.empty?
  CmlDeck.stop('symmetry', "rule table #{rules.path} gives symmetry_layers as #{names.inspect}, not a list of layers")
end
@layers = names.map { |name| [name, rules.layer(name)] }

# Check every top cell of every file
passed = true
files.each do |path|
  layout = CmlDeck.read_layout('symmetry', path)
  if layout.nil?
    passed = false
    next
  end
  layout.top_cells.each { |cell| passed = false unless check_cell(cell, path) }
end
$stdout.flush
exit(passed ? 0 : 1)
