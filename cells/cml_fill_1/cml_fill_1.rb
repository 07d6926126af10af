# cml_fill_1 layout

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout
cell = layout.create_cell('cml_fill_1')

# Draw the rails, ptap strip and bias track across 1 site
width = 1 * T.rules['site']['width']
T.frame(cell, width)

T.write(layout, cell, T.output_path(File.join(T::ROOT, 'build', 'gds', 'cml_fill_1.gds')))
