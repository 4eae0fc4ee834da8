# eftrack row template deck, run by python -m eftrack.decks template

require "yaml"

module TemplateDeck
  extend self

  PER_CELL = "per_cell"
  KINDS = %w[name length track shapes]
  LAYERS = %w[prBoundary.boundary Metal1.drawing Metal1.pin Metal1.text Via1.drawing Metal2.drawing Metal2.pin
              NWell.drawing pSD.drawing Activ.drawing]
  INNER_SHAPE = /\A(NWell|pSD) (hole|island) around (ntap|ptap)\z/

  CATEGORIES = [
    ["boundary", "one prBoundary box with its lower left corner at the origin"],
    ["height", "cell height equal to the template's"],
    ["width", "cell width a whole number of sites"],
    ["rails", "a Metal1 rail of the template's width across the full width, centred on each horizontal edge"],
    ["past_rails", "no Metal1 past the outer edge of either rail"],
    ["well_edges", "NWell and pSD meet both sides at the template's edges"],
    ["inner_edges", "no NWell or pSD edge inside the cell but those of the inner shapes the template allows"],
    ["pins", "signal pins on Metal1, their vertices on the pin grid, every pin with a bar, every bar centred on a track"],
    ["labels", "every Metal1 label on a pin shape that lies on Metal1, one label name to a net, and every pin shape on a named net"],
    ["edges_per_cell", "NWell and pSD at the sides where the template leaves the edges to each cell (information)"],
  ]

  class DeckError < RuntimeError
  end

  def stop(message)
    raise DeckError, "template deck: #{message}"
  end

  def argument(name)
    value = eval("$#{name}")
    (value.is_a?(String) && !value.empty?) or stop("no -rd #{name}=... given")
    value
  end

  # strict template reader

  def read_mapping(path)
    File.file?(path) or stop("file is missing: #{path}")
    begin
      document = Psych.parse_file(path)
    rescue Psych::SyntaxError => error
      stop("cannot parse #{path}: #{error.message}")
    end
    root = document && document.root
    root.is_a?(Psych::Nodes::Mapping) or stop("#{path} is not a mapping of keys to values")
    values = {}
    root.children.each_slice(2) do |key_node, value_node|
      key_node.is_a?(Psych::Nodes::Scalar) or stop("#{path}: a key is not a plain name (line #{key_node.start_line + 1})")
      key = key_node.value
      values.key?(key) and stop("#{path}: key '#{key}' appears twice (line #{key_node.start_line + 1})")
      values[key] = read_value(path, key, value_node)
    end
    values
  end

  # a plain value, or a list of plain values
  def read_value(path, key, node)
    return node.to_ruby if node.is_a?(Psych::Nodes::Scalar)
    unless node.is_a?(Psych::Nodes::Sequence) && node.children.all? { |child| child.is_a?(Psych::Nodes::Scalar) }
      stop("#{path}: '#{key}' is neither a single value nor a list of values")
    end
    node.children.map(&:to_ruby)
  end

  def read_kinds(path)
    kinds = {}
    read_mapping(path).each do |key, text|
      words = text.is_a?(String) ? text.split : []
      if words.size == 1 && KINDS.include?(words[0])
        kinds[key] = [words[0], false]
      elsif words.size == 3 && KINDS.include?(words[0]) && words[1..2] == ["or", PER_CELL]
        kinds[key] = [words[0], true]
      else
        stop("#{path}: key '#{key}' has unknown kind #{text.inspect}")
      end
    end
    kinds
  end

  def number?(value)
    value.is_a?(Integer) || value.is_a?(Float)
  end

  def read_template(path, keys_path)
    kinds = read_kinds(keys_path)
    values = read_mapping(path)
    missing = kinds.keys - values.keys
    unknown = values.keys - kinds.keys
    problems = []
    problems << "missing key(s) #{missing.join(', ')}" unless missing.empty?
    problems << "unknown key(s) #{unknown.join(', ')}" unless unknown.empty?
    problems.empty? or stop("#{path}: #{problems.join('; ')}")
    kinds.each do |key, (kind, per_cell)|
      value = values[key]
      next if per_cell && value == PER_CELL
      ok = case kind
           when "name" then value.is_a?(String) && !value.empty? && value != PER_CELL
           when "length" then number?(value) && value >= 0
           when "shapes" then value.is_a?(Array) && value.all? { |entry| entry.is_a?(String) && entry =~ INNER_SHAPE }
           else value.is_a?(Integer) && value >= 0
           end
      allowed = per_cell ? "#{kind} or #{PER_CELL}" : kind
      ok or stop("#{path}: '#{key}' must be a #{allowed}, not #{value.inspect}")
    end
    if (values["tap_cell"] == PER_CELL) != (values["tap_inner_shapes"] == PER_CELL)
      stop("#{path}: tap_cell and tap_inner_shapes must both be values or both be #{PER_CELL}")
    end
    values
  end

  def read_layers(text)
    table = {}
    text.split(",").each do |entry|
      entry =~ /\A([\w.]+)=(\d+)\/(\d+)\z/ or stop("cannot read layer '#{entry}' in -rd layers")
      table[$1] = [$2.to_i, $3.to_i]
    end
    missing = LAYERS - table.keys
    missing.empty? or stop("-rd layers lacks #{missing.join(', ')}")
    table
  end

  # lengths in database units

  def units(value, dbu, key)
    steps = value / dbu
    (steps - steps.round).abs < 1e-6 or stop("#{key} = #{value} um is off the #{dbu} um database grid")
    steps.round
  end

  def um(value, dbu)
    format("%.3f", value * dbu)
  end

  def region(layout, cell, layer)
    index = layout.find_layer(*layer)
    index ? RBA::Region.new(cell.begin_shapes_rec(index)).merged : RBA::Region.new
  end

  # the y range around an edge over which the metal runs the cell's full width, or nil where it does not
  def full_width_span(metal, width, edge, reach)
    window = RBA::Box.new(0, edge - reach, width, edge + reach)
    low, high = edge - reach, edge + reach
    (RBA::Region.new(window) - metal).each do |gap|
      bottom, top = gap.bbox.bottom, gap.bbox.top
      return nil if bottom < edge && top > edge
      low = [low, top].max if top <= edge
      high = [high, bottom].min if bottom >= edge
    end
    low < high ? [low, high] : nil
  end

  def vertices(polygon)
    points = polygon.each_point_hull.to_a
    polygon.holes.times { |hole| points.concat(polygon.each_point_hole(hole).to_a) }
    points
  end

  # maximal rectangles of a Manhattan polygon at least min_across wide and twice as long as wide
  def bars(polygon, min_across)
    points = vertices(polygon)
    xs = points.map(&:x).uniq.sort
    ys = points.map(&:y).uniq.sort
    doubled = polygon.transformed(RBA::ICplxTrans.new(2.0))
    inside = (0...ys.size - 1).map do |j|
      (0...xs.size - 1).map { |i| doubled.inside?(RBA::Point.new(xs[i] + xs[i + 1], ys[j] + ys[j + 1])) }
    end

    found = []
    (0...ys.size - 1).each do |j0|
      columns = inside[j0].dup
      (j0 + 1...ys.size).each do |j1|
        columns = columns.each_with_index.map { |value, i| value && inside[j1 - 1][i] } if j1 > j0 + 1
        break unless columns.any?
        height = ys[j1] - ys[j0]
        next if height < min_across
        i = 0
        while i < columns.size
          unless columns[i]
            i += 1
            next
          end
          start = i
          i += 1 while i < columns.size && columns[i]
          below = j0 > 0 && (start...i).all? { |k| inside[j0 - 1][k] }
          above = j1 < ys.size - 1 && (start...i).all? { |k| inside[j1][k] }
          next if below || above
          width = xs[i] - xs[start]
          across, along = [width, height].min, [width, height].max
          next if across < min_across || along < 2 * across
          found << [RBA::Box.new(xs[start], ys[j0], xs[i], ys[j1]), width > height ? :horizontal : :vertical]
        end
      end
    end
    found
  end

  def nearest(value, offset, pitch)
    offset + ((value - offset).to_f / pitch).round * pitch
  end

  # checks of one cell

  class CellCheck
    include TemplateDeck

    def initialize(layout, cell, template, layers, rdb, categories)
      @layout, @cell, @template, @layers = layout, cell, template, layers
      @rdb, @categories = rdb, categories
      @dbu = layout.dbu
      @entry = rdb.create_cell(cell.name)
    end

    def value(key)
      units(@template[key], @dbu, key)
    end

    def report(category, message, shape = nil)
      item = @rdb.create_item(@entry.rdb_id, @categories[category].rdb_id)
      item.add_value(shape.to_dtype(@dbu)) if shape
      item.add_value(message)
    end

    def run
      boundary = region(@layout, @cell, @layers["prBoundary.boundary"])
      shapes = boundary.each.to_a
      if shapes.size != 1 || !shapes[0].is_box?
        report("boundary", "#{shapes.size} prBoundary shapes where one box is needed, so no other check ran")
        return
      end
      box = boundary.bbox
      if box.left != 0 || box.bottom != 0
        report("boundary", "lower left corner at (#{um(box.left, @dbu)}, #{um(box.bottom, @dbu)}) um, not at the origin, " \
                           "so no other check ran", box)
        return
      end
      @width, @height = box.width, box.height
      frame
      rails
      past_rails
      edges("NWell", "NWell.drawing", "nwell_bottom", "nwell_top")
      edges("pSD", "pSD.drawing", "psd_bottom", "psd_top")
      pins
      labels
    end

    def where(box)
      "x = #{um(box.left, @dbu)} to #{um(box.right, @dbu)}, y = #{um(box.bottom, @dbu)} to #{um(box.top, @dbu)} um"
    end

    def frame
      height = value("height")
      if @height != height
        report("height", "cell is #{um(@height, @dbu)} um high, the template's height is #{um(height, @dbu)} um")
      end
      site = value("site_width")
      if @width % site != 0
        report("width", "cell is #{um(@width, @dbu)} um wide, #{format('%.4f', @width.to_f / site)} sites of " \
                        "#{um(site, @dbu)} um")
      end
    end

    def rails
      metal = region(@layout, @cell, @layers["Metal1.drawing"])
      width = value("rail_width")
      [["bottom", 0], ["top", @height]].each do |side, edge|
        span = full_width_span(metal, @width, edge, @height / 2)
        if span.nil?
          report("rails", "no Metal1 runs the full cell width across the #{side} edge (y = #{um(edge, @dbu)} um)",
                 RBA::Box.new(0, edge - width / 2, @width, edge + width / 2))
          next
        end
        low, high = span
        problems = []
        problems << "is #{um(high - low, @dbu)} um wide, the template's rail is #{um(width, @dbu)} um" if high - low != width
        if low + high != 2 * edge
          off = (low + high - 2 * edge) * @dbu / 2
          problems << "is centred #{format('%.4f', off.abs)} um #{off > 0 ? 'above' : 'below'} the edge"
        end
        next if problems.empty?
        report("rails", "the #{side} rail (y = #{um(low, @dbu)} to #{um(high, @dbu)} um) #{problems.join(' and ')}",
               RBA::Box.new(0, low, @width, high))
      end
    end

    # In a flipped row the metal past a rail's outer edge lies inside the next row, so none is allowed there,
    # over any part of the width.
    def past_rails
      metal = region(@layout, @cell, @layers["Metal1.drawing"]) + region(@layout, @cell, @layers["Metal1.pin"])
      return if metal.is_empty?
      half = value("rail_width") / 2
      reach = [metal.bbox.width, metal.bbox.height, @width, @height].max * 2
      [["bottom", RBA::Box.new(-reach, -reach, @width + reach, -half)],
       ["top", RBA::Box.new(-reach, @height + half, @width + reach, @height + reach)]].each do |side, outside|
        edge = side == "bottom" ? -half : @height + half
        (metal & RBA::Region.new(outside)).merged.each do |piece|
          report("past_rails", "Metal1 at #{where(piece.bbox)} lies past the #{side} rail's outer edge " \
                               "(y = #{um(edge, @dbu)} um)", piece)
        end
      end
    end

    def side_strips(low, high)
      RBA::Region.new([RBA::Box.new(-1, low, 1, high), RBA::Box.new(@width - 1, low, @width + 1, high)])
    end

    def edges(name, layer, bottom_key, top_key)
      drawn = region(@layout, @cell, @layers[layer])
      per_cell = [bottom_key, top_key].map { |key| @template[key] == PER_CELL }
      if per_cell.uniq.size > 1
        stop("#{bottom_key} and #{top_key} must both be values or both be #{PER_CELL}")
      end
      extent = drawn.is_empty? ? 0 : [drawn.bbox.top.abs, drawn.bbox.bottom.abs].max
      reach = [extent, @height].max * 2
      if per_cell[0]
        spans = [0, @width].map do |x|
          pieces = drawn & RBA::Region.new(RBA::Box.new(x == 0 ? 0 : x - 1, -reach, x == 0 ? 1 : x, reach))
          spans = pieces.merged.each.map { |piece| "#{um(piece.bbox.bottom, @dbu)} to #{um(piece.bbox.top, @dbu)}" }
          spans.empty? ? "none" : spans.join(" and ")
        end
        report("edges_per_cell", "#{name} at the left side from #{spans[0]} um, at the right side from #{spans[1]} um")
        return
      end

      # Only what meets the sides from inside the cell is judged. A band that runs on past a side, as the kit's
      # NWell does, overlaps its neighbour and keeps its edges.
      drawn &= RBA::Region.new(RBA::Box.new(0, -reach, @width, reach))
      bottom, top = value(bottom_key), value(top_key)
      band = RBA::Region.new(RBA::Box.new(0, bottom, @width, top))
      sides = side_strips(-reach, reach)
      band_text = "the template's band (#{um(bottom, @dbu)} to #{um(top, @dbu)} um)"
      (drawn - band).interacting(sides).each do |piece|
        report("well_edges", "#{name} outside #{band_text} at a side, y = #{um(piece.bbox.bottom, @dbu)} to " \
                             "#{um(piece.bbox.top, @dbu)} um", piece)
      end
      (band - drawn).interacting(sides).each do |piece|
        report("well_edges", "#{name} missing from #{band_text} at a side, y = #{um(piece.bbox.bottom, @dbu)} to " \
                             "#{um(piece.bbox.top, @dbu)} um", piece)
      end
      inner_edges(name, (band - drawn).not_interacting(sides), (drawn - band).not_interacting(sides))
    end

    # inner shapes

    def tap_cell?
      @template["tap_cell"] != PER_CELL && @cell.name == @template["tap_cell"]
    end

    def allowed_shapes
      tap_cell? ? @template["tap_inner_shapes"].map { |entry| entry.match(INNER_SHAPE).captures } : []
    end

    # the tie whose Activ a shape holds whole, as the only Activ it touches: an ntap in NWell, a ptap outside it
    def held_tie(piece)
      @activ ||= region(@layout, @cell, @layers["Activ.drawing"])
      @nwell ||= region(@layout, @cell, @layers["NWell.drawing"])
      shape = RBA::Region.new(piece)
      touched = @activ.interacting(shape)
      return nil if touched.count != 1 || !(touched - shape).is_empty?
      return "ntap" if (touched - @nwell).is_empty?
      return "ptap" if (touched & @nwell).is_empty?
      nil
    end

    # Every piece of the layer that differs from the band and meets no side is an edge inside the cell. Each
    # must be one of the template's inner shapes for this cell, and each allowed shape is used once.
    def inner_edges(name, holes, islands)
      allowed = allowed_shapes
      listed = tap_cell? && !allowed.empty? ? @template["tap_inner_shapes"].join(", ") : "none"
      pieces = holes.each.map { |piece| [piece, "hole"] } + islands.each.map { |piece| [piece, "island"] }
      pieces.sort_by { |piece, _| [piece.bbox.bottom, piece.bbox.left] }.each do |piece, kind|
        tie = held_tie(piece)
        match = tie && allowed.index([name, kind, tie])
        if match
          allowed.delete_at(match)
          next
        end
        held = { "ntap" => "around an ntap", "ptap" => "around a ptap" }.fetch(tie, "around no tie")
        report("inner_edges", "#{name} #{kind} #{held} at #{where(piece.bbox)} meets no side, and the template " \
                              "allows no such shape here (inner shapes of this cell: #{listed})", piece)
      end
    end

    def pins
      grid = value("pin_grid")
      across = value("pin_width")
      metal1, metal2 = value("metal1_pitch"), value("metal2_pitch")
      offset = value("metal2_offset")
      rail_lines = RBA::Region.new([RBA::Box.new(0, -1, @width, 1), RBA::Box.new(0, @height - 1, @width, @height + 1)])
      region(@layout, @cell, @layers["Metal2.pin"]).each do |pin|
        report("pins", "pin shape at x = #{um(pin.bbox.left, @dbu)} to #{um(pin.bbox.right, @dbu)}, y = " \
                       "#{um(pin.bbox.bottom, @dbu)} to #{um(pin.bbox.top, @dbu)} um is on Metal2, where the " \
                       "template's pins are Metal1", pin)
      end

      shapes = region(@layout, @cell, @layers["Metal1.pin"])
      shapes.not_interacting(rail_lines).each do |pin|
        where = "pin shape at x = #{um(pin.bbox.left, @dbu)} to #{um(pin.bbox.right, @dbu)}, " \
                "y = #{um(pin.bbox.bottom, @dbu)} to #{um(pin.bbox.top, @dbu)} um"
        off = vertices(pin).reject { |point| point.x % grid == 0 && point.y % grid == 0 }
        unless off.empty?
          report("pins", "#{where} has #{off.size} vertices off the #{um(grid, @dbu)} um pin grid, the first at " \
                         "(#{um(off[0].x, @dbu)}, #{um(off[0].y, @dbu)}) um", pin)
        end

        found = bars(pin, across)
        if found.empty?
          report("pins", "#{where} has no bar at least #{um(across, @dbu)} um across and twice as long", pin)
        end
        found.each do |bar, direction|
          if direction == :horizontal
            doubled, pitch, start, kind = bar.bottom + bar.top, metal1, 0, "Metal1 track"
          else
            doubled, pitch, start, kind = bar.left + bar.right, metal2, offset, "Metal2 column"
          end
          next if (doubled - 2 * start) % (2 * pitch) == 0
          centre = doubled / 2.0
          track = nearest(centre, start, pitch)
          report("pins", "#{direction} bar at x = #{um(bar.left, @dbu)} to #{um(bar.right, @dbu)}, y = " \
                         "#{um(bar.bottom, @dbu)} to #{um(bar.top, @dbu)} um is centred at #{format('%.4f', centre * @dbu)} um, " \
                         "#{format('%.4f', (centre - track).abs * @dbu)} um off the nearest #{kind} " \
                         "(#{format('%.3f', track * @dbu)} um)", bar)
        end
      end
    end

    # labels

    # Metal1 pieces joined through Via1 and Metal2, as an index of a net for each Metal1 piece
    def metal1_nets(metal1)
      pieces = metal1.each.to_a
      upper = region(@layout, @cell, @layers["Metal2.drawing"]).each.to_a
      parent = (0...(pieces.size + upper.size)).to_a
      find = lambda do |index|
        index = parent[index] = parent[parent[index]] while parent[index] != index
        index
      end
      region(@layout, @cell, @layers["Via1.drawing"]).each do |via|
        cut = RBA::Region.new(via)
        joined = pieces.each_index.select { |index| !(RBA::Region.new(pieces[index]) & cut).is_empty? }
        joined += upper.each_index.select { |index| !(RBA::Region.new(upper[index]) & cut).is_empty? }
                       .map { |index| pieces.size + index }
        joined.each_cons(2) { |first, second| parent[find.call(first)] = find.call(second) }
      end
      [pieces, pieces.each_index.map { |index| find.call(index) }]
    end

    def labels
      index = @layout.find_layer(*@layers["Metal1.text"])
      texts = index ? RBA::Texts.new(@cell.begin_shapes_rec(index)).each.to_a : []
      metal = region(@layout, @cell, @layers["Metal1.drawing"])
      pins = region(@layout, @cell, @layers["Metal1.pin"]).each.to_a
      pieces, nets = metal1_nets(metal)

      named = {}
      texts.sort_by { |text| [text.string, text.x, text.y] }.each do |text|
        point = RBA::Point.new(text.x, text.y)
        at = "label #{text.string} at (#{um(point.x, @dbu)}, #{um(point.y, @dbu)}) um"
        pin = pins.find { |shape| shape.inside?(point) }
        unless pin
          report("labels", "#{at} lies on no Metal1 pin shape", RBA::Box.new(point, point))
          next
        end
        bare = RBA::Region.new(pin) - metal
        unless bare.is_empty?
          report("labels", "#{at} lies on a pin shape that is not all on Metal1 drawing (bare at #{where(bare.bbox)})", pin)
        end
        piece = pieces.index { |shape| shape.inside?(point) }
        (named[nets[piece]] ||= []) << [text.string, at, pin] if piece
      end

      named.each_value do |found|
        names = found.map(&:first).uniq
        next if names.size == 1
        report("labels", "labels #{names.join(' and ')} lie on pins of one net (#{found.map { |entry| entry[1] }.join(', ')})",
               found[0][2])
      end

      # a pin shape of no named net, such as one left behind when its label moved
      pins.each do |pin|
        shape = RBA::Region.new(pin)
        under = pieces.each_index.select { |piece| !(RBA::Region.new(pieces[piece]) & shape).is_empty? }
        next if under.any? { |piece| named.key?(nets[piece]) }
        report("labels", "pin shape at #{where(pin.bbox)} lies on no net that a label names", pin)
      end
    end
  end
end

# run

deck = TemplateDeck
template = deck.read_template(deck.argument("template"), deck.argument("keys"))
layers = deck.read_layers(deck.argument("layers"))
files = deck.argument("gds").split(",")
report_path = deck.argument("report")

rdb = RBA::ReportDatabase.new("template")
rdb.generator = "decks/template.drc"
categories = {}
deck::CATEGORIES.each do |name, description|
  categories[name] = rdb.create_category(name)
  categories[name].description = description
end

checked = 0
files.each do |path|
  File.file?(path) or deck.stop("layout is missing: #{path}")
  layout = RBA::Layout.new
  begin
    layout.read(path)
  rescue => error
    deck.stop("cannot read #{path}: #{error.message}")
  end
  cells = layout.top_cells
  cells.empty? and deck.stop("#{path} holds no cell")
  cells.each do |cell|
    deck::CellCheck.new(layout, cell, template, layers, rdb, categories).run
    checked += 1
  end
end
checked > 0 or deck.stop("no cell was checked")

# The report is saved only after every cell, so a run that stops part way leaves none to be read as clean.
rdb.save(report_path)
