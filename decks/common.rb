# Shared input and report handling of the decks

require 'yaml'
require_relative '../layout/template'

module CmlDeck

  # Stop a deck on a usage or rule table error
  def self.stop(deck, message)
    $stderr.puts "#{deck}: #{message}"
    $stdout.flush
    exit 2
  end

  # Take the files from -rd input, or stop with the usage message
  def self.inputs(deck, usage)
    files = ($input || '').split
    stop(deck, usage) if files.empty?
    files
  end

  # Rule table, each entry checked as it is read
  class Rules
    attr_reader :path

    def initialize(deck, path)
      @deck = deck
      @path = path || File.expand_path('../rules/template.yml', __dir__)
      begin
        @table = YAML.load_file(@path)
      rescue StandardError => error
        CmlDeck.stop(deck, "cannot read rule table #{@path}: #{error.message}")
      end
      CmlDeck.stop(deck, "rule table #{@path} is not a table of sections") unless @table.is_a?(Hash)
    end

    def entry(section, key = nil)
      value = @table[section]
      CmlDeck.stop(@deck, "rule table #{@path} has no #{section}") if value.nil?
      return value unless key

      value = value.is_a?(Hash) ? value[key] : nil
      CmlDeck.stop(@deck, "rule table #{@path} has no #{section}.#{key}") if value.nil?
      value
    end

    def length(section, key)
      value = entry(section, key)
      return value if value.is_a?(Numeric) && value > 0

      CmlDeck.stop(@deck, "rule table #{@path} gives #{section}.#{key} as #{value.inspect}, not a positive length")
    end

    def name(section, key)
      value = entry(section, key)
      return value if value.is_a?(String) && !value.empty?

      CmlDeck.stop(@deck, "rule table #{@path} gives #{section}.#{key} as #{value.inspect}, not a name")
    end

    def layer(name)
      CmlTemplate::LAYERS[name] or CmlDeck.stop(@deck, "rule table #{@path} names layer #{name.inspect}, which the template does not know")
    end
  end

  # Read a file, or print its ERROR line and return nil
  def self.read_layout(deck, path)
    problem = if !File.exist?(path) then 'no such file'
              elsif !File.file?(path) then 'not a file'
              elsif !File.readable?(path) then 'not readable'
              end
    layout = RBA::Layout.new
    begin
      layout.read(path) unless problem
    rescue RuntimeError => error
      problem = "cannot read: #{error.message.sub(/ in Layout::read$/, '')}"
    end
    problem ||= 'holds no cell' if layout.top_cells.empty?
    return layout unless problem

    puts "#{deck} #{path} ERROR: #{problem}"
    nil
  end

  # Find the outline in the cell's own prBoundary shapes, or the reason there is none
  def self.outline(cell)
    index = cell.layout.find_layer(*CmlTemplate::LAYERS['prBoundary'])
    region = index ? RBA::Region.new(cell.shapes(index)).merged : RBA::Region.new
    return [nil, 'no prBoundary (189/4)'] if region.is_empty?
    return [nil, 'prBoundary is not one rectangle'] unless region.count == 1 && region.is_box?

    [region.bbox, nil]
  end

  # Print the cell's line, faults first, and return whether it passed
  def self.report(deck, cell, path, faults, figures)
    parts = []
    parts << faults.join('; ') unless faults.empty?
    parts << figures.join(', ') unless figures.empty?
    puts "#{deck} #{cell.name} #{faults.empty? ? 'PASS' : 'FAIL'}: #{parts.join(' | ')} (#{path})"
    faults.empty?
  end

  def self.um(value, dbu)
    format('%.3f', value * dbu)
  end

  # Print figures to three places, or more where the grid needs them
  def self.figure(value, places)
    format("%.#{places}f", value).sub(/(\.\d{3}\d*?)0+$/, '\\1')
  end
end
