# cml_fill_4 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_fill_4')

# Draw the rails, ptap strip and bias track across 4 sites
width = 4 * T.rules['site']['width']
T.frame(cell, width)

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_fill_4.gds')))
