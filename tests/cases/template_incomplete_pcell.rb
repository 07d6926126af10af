# Incomplete PCell parameter sets must raise

require_relative '../../layout/template'

T = CmlTemplate
layout = T.new_layout

# Complete set: must give a device
device = T.pcell(layout, 'npn13G2', 'Nx' => 1)
puts "complete npn13G2: #{device.dbbox}"

# Only the width: the kit returns an empty cell, which must raise
begin
  T.pcell_checked(layout, 'rppd', { 'w' => '1u' })
  puts 'incomplete rppd: no error'
rescue RuntimeError => error
  puts "incomplete rppd: raised: #{error.message}"
end
begin
  T.pcell_checked(layout, 'via_stack', { 'b_layer' => 'Metal1' })
  puts 'incomplete via_stack: no error'
rescue RuntimeError => error
  puts "incomplete via_stack: raised: #{error.message}"
end

# Binary-encoded strings in an otherwise complete set
binary = {}
T::PCELL_DEFAULTS['rppd'].each { |key, value| binary[key.dup.force_encoding('UTF-8')] = value.is_a?(Integer) ? value : value.dup.force_encoding('ASCII-8BIT') }
begin
  T.pcell_checked(layout, 'rppd', binary)
  puts 'binary rppd: no error'
rescue RuntimeError => error
  puts "binary rppd: raised: #{error.message}"
end

# Unknown parameter name
begin
  T.pcell(layout, 'rppd', 'width' => '1u')
  puts 'unknown rppd parameter: no error'
rescue ArgumentError => error
  puts "unknown rppd parameter: raised: #{error.message}"
end
