# cml_fill_8 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_fill_8')

# Draw the rails, ptap strip and bias track across 8 sites
width = 8 * T.rules['site']['width']
T.frame(cell, width)

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_fill_8.gds')))
