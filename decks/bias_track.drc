# Bias track deck

require_relative 'common'

usage = <<~TEXT
  usage: klayout -b -r decks/bias_track.drc -rd input="CELL.gds ..." [-rd rules=rules/template.yml]

  Checks every top cell of every file in input (names separated by spaces) against the
  bias_track and site entries of the rule table: the track on its layer and net lies at the
  table's centre height and width across the full prBoundary (189/4), the cell width is a
  whole number of sites, and no other shape on the bias layer comes within the table's
  spacing of the track. Prints one line a cell, or an ERROR line for a file that cannot be
  read. Exits 0 when every cell passes, 1 when a cell fails or a file cannot be read, and 2
  on a usage or rule table error.
TEXT

def check_cell(cell, path)
  dbu = cell.layout.dbu
  um = ->(value) { CmlDeck.um(value, dbu) }
  faults = []
  figures = []

  box, problem = CmlDeck.outline(cell)
  if problem
    faults << problem
    return CmlDeck.report('bias_track', cell, path, faults, figures)
  end
  x0, x1, y0 = box.left, box.right, box.bottom

  # Convert the rules to the layout grid
  centre = (@track['center'] / dbu).round
  width = (@track['width'] / dbu).round
  spacing = (@track['spacing'] / dbu).round
  site = (@site_width / dbu).round
  line_y = y0 + centre

  # Take the merged bias layer shapes that carry the net's label as the track
  source(cell)
  metal = input(*@metal).merged
  names = @label_layers.map { |layer| labels(*layer) }.inject(:+).texts(@track['net'])
  track = metal.interacting(names)
  others = metal.not_interacting(names)
  track_region = track.data

  if track_region.is_empty?
    faults << "no #{@track['net']} track on #{@track['layer']}"
  else
    # Pads and branches only add metal outside the track, so judge the track by its
    # innermost horizontal edges above and below the centre line. A pad widens the
    # track only where it sits, while a track shifted, narrowed or widened along its
    # length moves these edges.
    tops = []
    bottoms = []
    track_region.edges.each do |edge|
      next unless edge.y1 == edge.y2
      next if [edge.x1, edge.x2].max <= x0 || [edge.x1, edge.x2].min >= x1

      tops << edge.y1 if edge.x2 > edge.x1 && edge.y1 > line_y
      bottoms << edge.y1 if edge.x2 < edge.x1 && edge.y1 < line_y
    end

    if tops.empty? || bottoms.empty?
      extent = track_region.bbox
      faults << "track misses its centre line at #{um.(centre)} um"
      figures << "track from #{um.(extent.bottom - y0)} to #{um.(extent.top - y0)} um"
    else
      top = tops.min
      bottom = bottoms.max
      drawn_centre = CmlDeck.figure((top + bottom - 2 * y0) * dbu / 2.0, 4)
      drawn_width = top - bottom
      faults << "track centre #{drawn_centre} um, rule #{um.(centre)} um" if top + bottom != 2 * line_y
      faults << "track width #{um.(drawn_width)} um, rule #{um.(width)} um" if drawn_width != width

      # Check that the track runs from edge to edge and stops there
      row = track_region & RBA::Region.new(RBA::Box.new(track_region.bbox.left, bottom, track_region.bbox.right, top))
      span = row.bbox
      gaps = RBA::Region.new(RBA::Box.new(x0, bottom, x1, top)) - track_region
      unless gaps.is_empty?
        faults << "track open over x #{um.(gaps.bbox.left)}..#{um.(gaps.bbox.right)} um of #{um.(x0)}..#{um.(x1)} um"
      end
      if span.left < x0 || span.right > x1
        faults << "track runs past the cell edge to x #{um.(span.left)}..#{um.(span.right)} um"
      end
      figures << "track centre #{drawn_centre} um, width #{um.(drawn_width)} um, span #{um.(span.left)}..#{um.(span.right)} um"
    end
  end

  # Check the cell width against the site pitch
  cell_width = x1 - x0
  if cell_width % site == 0
    figures << "cell width #{um.(cell_width)} um (#{cell_width / site} sites)"
  else
    faults << "cell width #{um.(cell_width)} um is not a whole number of #{um.(site)} um sites"
    figures << "cell width #{um.(cell_width)} um (#{format('%.3f', cell_width.to_f / site)} sites)"
  end

  # Find the nearest other shape on the bias layer
  unless track_region.is_empty?
    reach = [box.width, box.height].max * dbu
    nearest = nil
    others.separation(track, reach).data.each do |pair|
      nearest = pair if nearest.nil? || pair.distance < nearest.distance
    end
    if nearest.nil?
      figures << "no other #{@track['layer']}"
    else
      place = nearest.first.bbox.center
      where = "at (#{um.(place.x)},#{um.(place.y)})"
      if nearest.distance < spacing
        faults << "other #{@track['layer']} #{um.(nearest.distance)} um from the track #{where}, rule #{um.(spacing)} um"
      end
      figures << "nearest other #{@track['layer']} #{um.(nearest.distance)} um #{where}"
    end
  end

  CmlDeck.report('bias_track', cell, path, faults, figures)
end

# Read the inputs and the rule table
files = CmlDeck.inputs('bias_track', usage)
rules = CmlDeck::Rules.new('bias_track', $rules)
@track = {}
%w[width center spacing].each { |key| @track[key] = rules.length('bias_track', key) }
%w[layer net].each { |key| @track[key] = rules.name('bias_track', key) }
@site_width = rules.length('site', 'width')
@metal = rules.layer(@track['layer'])

# Look for net labels on the drawing, pin and text purposes of the bias layer
@label_layers = ['', '.pin', '.text'].map { |purpose| CmlTemplate::LAYERS["#{@track['layer']}#{purpose}"] }.compact

# Check every top cell of every file
passed = true
files.each do |path|
  layout = CmlDeck.read_layout('bias_track', path)
  if layout.nil?
    passed = false
    next
  end
  layout.top_cells.each { |cell| passed = false unless check_cell(cell, path) }
end
$stdout.flush
exit(passed ? 0 : 1)
