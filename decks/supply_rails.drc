# Supply rail deck

require_relative 'common'

usage = <<~TEXT
  usage: klayout -b -r decks/supply_rails.drc -rd input="CELL.gds ..." [-rd rules=rules/template.yml]

  Checks the VEE and VCC rails of every top cell of every file in input (names separated by
  spaces) against the rails entry of the rule table. Each rail is judged by the merged rail
  layer in its band, whatever shapes it is drawn from: it must be centred on the bottom (VEE)
  or top (VCC) edge of the prBoundary (189/4) at the table's width, carry its net's label,
  run unbroken between the left and right edges of the prBoundary and not past them. The
  first five stretches where a rail is broken are listed with the least metal left across
  each, and any further ones are counted. Prints one line a cell, or an ERROR line for a
  file that cannot be read. Exits 0 when every cell passes, 1 when a cell fails or a file
  cannot be read, and 2 on a usage or rule table error.
TEXT

# Breaks listed in full on a line
@shown = 5

def check_cell(cell, path)
  faults = []
  figures = []

  box, problem = CmlDeck.outline(cell)
  if problem
    faults << problem
    return CmlDeck.report('supply_rails', cell, path, faults, figures)
  end

  # Flatten the rail layer and its labels
  source(cell)
  metal = input(*@metal).merged.data
  texts = @label_layers.map { |layer| labels(*layer) }.inject(:+).data

  # Rails as layout/template.rb draws them
  { 'VEE' => box.bottom, 'VCC' => box.top }.each do |net, line|
    check_rail(cell, box, net, line, metal, texts, faults, figures)
  end

  CmlDeck.report('supply_rails', cell, path, faults, figures)
end

def check_rail(cell, box, net, line, metal, texts, faults, figures)
  dbu = cell.layout.dbu
  um = ->(value) { CmlDeck.um(value, dbu) }
  name = "#{net} rail"
  x0, x1, y0 = box.left, box.right, box.bottom
  width = (@width / dbu).round
  reach = 2 * width

  # Find the metal that crosses the centre line inside the cell
  centre_line = RBA::Edges.new(RBA::Edge.new(x0, line, x1, line))
  if (centre_line & metal).is_empty?
    faults << "no #{net} rail on #{@layer} at y #{um.(line - y0)} um"
    return
  end
  rail = metal.interacting(centre_line) & RBA::Region.new(RBA::Box.new(x0, line - reach, x1, line + reach))

  # Take as the rail's edges the top and bottom edges of the greatest length in all,
  # not the innermost ones as for the bias track. The ptap strip's Metal1 lies inside
  # the VEE rail, so across a cut its edges would be the innermost.
  tops = Hash.new(0)
  bottoms = Hash.new(0)
  rail.edges.each do |edge|
    next unless edge.y1 == edge.y2
    next if (edge.y1 - line).abs >= reach

    length = [edge.x1, edge.x2].max - [edge.x1, edge.x2].min
    tops[edge.y1] += length if edge.x2 > edge.x1 && edge.y1 > line
    bottoms[edge.y1] += length if edge.x2 < edge.x1 && edge.y1 < line
  end
  missing = { 'top' => tops, 'bottom' => bottoms }.select { |_, found| found.empty? }.keys
  unless missing.empty?
    faults << "#{name} has no #{missing.join(' or ')} edge within #{um.(reach)} um of its centre line at y #{um.(line - y0)} um"
    return
  end
  top = tops.max_by { |y, length| [length, -y] }.first
  bottom = bottoms.max_by { |y, length| [length, y] }.first

  drawn_centre = CmlDeck.figure((top + bottom - 2 * y0) * dbu / 2.0, 4)
  drawn_width = top - bottom
  faults << "#{name} centre #{drawn_centre} um, rule #{um.(line - y0)} um" if top + bottom != 2 * line
  faults << "#{name} width #{um.(drawn_width)} um, rule #{um.(width)} um" if drawn_width != width

  # List every stretch where the merged metal does not fill the rail from edge to edge
  band = RBA::Region.new(RBA::Box.new(x0, bottom, x1, top))
  breaks = stretches(band - metal)
  breaks.first(@shown).each do |left, right|
    left_over = least_height(metal, left, right, bottom, top)
    faults << "#{name} open over x #{um.(left)}..#{um.(right)} um, #{um.(left_over)} um of #{um.(drawn_width)} um left"
  end
  if breaks.size > @shown
    more = breaks.size - @shown
    faults << "#{name} open at #{more} more #{more == 1 ? 'place' : 'places'}"
  end

  # Check that the rail stops at the cell edges
  outside = [cell.bbox.left, x0].min
  span = (metal & RBA::Region.new(RBA::Box.new(outside, bottom, [cell.bbox.right, x1].max, top))).bbox
  if span.left < x0 || span.right > x1
    faults << "#{name} runs past the cell edge to x #{um.(span.left)}..#{um.(span.right)} um"
  end

  # Check the labels that lie on the rail
  names = texts.interacting(band & metal).each.map(&:string).uniq.sort
  others = names - [net]
  if !names.include?(net)
    faults << (others.empty? ? "#{name} has no #{net} label" : "#{name} labelled #{others.join(', ')}, not #{net}")
  elsif !others.empty?
    faults << "#{name} also labelled #{others.join(', ')}"
  end

  figures << "#{name} centre #{drawn_centre} um, width #{um.(drawn_width)} um, span #{um.(span.left)}..#{um.(span.right)} um"
end

# Join the x extents of the pieces into stretches, left to right
def stretches(region)
  spans = region.merged.each.map { |polygon| [polygon.bbox.left, polygon.bbox.right] }.sort
  spans.each_with_object([]) do |(left, right), joined|
    if joined.empty? || left > joined.last[1]
      joined << [left, right]
    else
      joined.last[1] = [joined.last[1], right].max
    end
  end
end

# Find the least metal height between bottom and top over x from left to right
def least_height(metal, left, right, bottom, top)
  inside = metal & RBA::Region.new(RBA::Box.new(left, bottom, right, top))
  steps = [left, right]
  inside.edges.each { |edge| steps.push(edge.x1, edge.x2) }
  steps.uniq.sort.each_cons(2).map do |from, to|
    (inside & RBA::Region.new(RBA::Box.new(from, bottom, to, top))).area / (to - from)
  end.min
end

# Read the inputs and the rule table
files = CmlDeck.inputs('supply_rails', usage)
rules = CmlDeck::Rules.new('supply_rails', $rules)
@width = rules.length('rails', 'width')
@layer = rules.name('rails', 'layer')
@metal = rules.layer(@layer)

# Look for net labels on the drawing, pin and text purposes of the rail layer
@label_layers = ['', '.pin', '.text'].map { |purpose| CmlTemplate::LAYERS["#{@layer}#{purpose}"] }.compact

# Check every top cell of every file
passed = true
files.each do |path|
  layout = CmlDeck.read_layout('supply_rails', path)
  if layout.nil?
    passed = false
    next
  end
  layout.top_cells.each { |cell| passed = false unless check_cell(cell, path) }
end
$stdout.flush
exit(passed ? 0 : 1)
