# drawing procedures of the voles_hv cells, run by klayout -b through each cell's macro

require "yaml"

module Voles
  ROOT = File.expand_path("..", __dir__)
  PATH = File.join(ROOT, "template", "hv_row.yaml")
  TOLERANCE = 1e-6

  # every key that voles/ and macros/ read, checked as voles/template.py checks them
  KEYS = {
    "site" => { "name" => "text", "width" => "positive", "height" => "positive" },
    "rails" => { "layer" => "layer", "width" => "positive" },
    "pins" => { "layer" => "layer" },
    "strips" => { "n_bottom" => "number", "n_top" => "number", "p_bottom" => "number", "p_top" => "number" },
    "well" => { "edge" => "number", "nwell_beyond" => "number", "tgo_beyond" => "number" },
    "devices" => { "nmos" => "text", "pmos" => "text", "n_length" => "positive", "p_length" => "positive",
                   "unit_n" => "positive", "gamma" => "positive", "min_finger" => "positive" },
    "poly" => { "end_cap" => "number", "space" => "number", "gate_space" => "number", "to_activ" => "number" },
    "activ" => { "space" => "number", "extension" => "number" },
    "contact" => { "size" => "positive", "space" => "number", "activ_enclosure" => "number", "poly_enclosure" => "number",
                   "to_gate" => "number", "metal_end" => "number" },
    "metal1" => { "width" => "positive", "space" => "number" },
    "via1" => { "size" => "positive", "enclosure" => "number", "end" => "number" },
    "tracks" => { "metal1" => { "pitch" => "positive", "offset" => "number" },
                  "metal2" => { "pitch" => "positive", "offset" => "number" } },
    "layout" => { "pad_y" => "number", "pad_width" => "positive", "trunk_width" => "positive", "n_trunk" => "number",
                  "p_trunk" => "number" },
    "margins" => { "n_activ" => "number", "n_activ_short" => "number", "n_activ_short_until" => "number",
                   "p_activ" => "number", "p_activ_short" => "number", "p_activ_short_from" => "number",
                   "metal1" => "number" },
    "tap" => { "tie_width" => "positive", "tie_height" => "positive", "substrate_tie_top" => "number",
               "psd_opening" => "pair", "nwell_tie_bottom" => "number" },
  }.freeze
  LAYERS = %w[Activ GatPoly Cont Metal1 pSD DigiBnd NWell ThickGateOx prBoundary].freeze

  # a bad template stops klayout with one line a fault, in place of a ruby backtrace
  def self.stop(lines)
    abort(lines.map { |line| "voles: #{PATH.delete_prefix("#{ROOT}/")}: #{line}" }.join("\n"))
  end

  def self.shown(value)
    case value
    when nil then "null"
    when Array then "[#{value.map { |item| shown(item) }.join(", ")}]"
    when Hash then "{#{value.map { |key, item| "#{key}: #{shown(item)}" }.join(", ")}}"
    when Float then value.nan? ? ".nan" : value.infinite? ? "#{"-" if value.negative?}.inf" : value.to_s
    else value.to_s
    end
  end

  def self.number?(value)
    value.is_a?(Numeric) && value.finite?
  end

  def self.whole_multiple?(value, step)
    count = (value / step).round
    count >= 1 && (value - count * step).abs <= TOLERANCE
  end

  def self.at(data, *keys)
    keys.reduce(data) { |node, key| node.is_a?(Hash) ? node[key] : nil }
  end

  # keys that YAML would keep only the last of
  def self.repeated(node, where, found)
    case node
    when Psych::Nodes::Mapping
      seen = {}
      node.children.each_slice(2) do |key, value|
        name = key.respond_to?(:value) ? key.value : key.to_s
        path = where + [name]
        found << "#{path.join(".")}: given twice, at lines #{seen[name] + 1} and #{key.start_line + 1}" if seen.key?(name)
        seen[name] ||= key.start_line
        repeated(value, path, found)
      end
    when Psych::Nodes::Node
      node.children.to_a.each { |child| repeated(child, where, found) }
    end
    found
  end

  def self.layer_faults(name, layers)
    return ["#{shown(name)} is not a layer name"] unless name.is_a?(String)
    return [] unless layers.is_a?(Hash)
    wanted = layers.key?(name) ? ["#{name}_pin", "#{name}_text"] : [name]
    wanted.reject { |layer| layers.key?(layer) }.map { |layer| "#{layer} is not in layers" }
  end

  def self.walk(node, schema, where, layers, found)
    schema.each do |key, kind|
      name = where.empty? ? key : "#{where}.#{key}"
      unless node.is_a?(Hash) && node.key?(key)
        found << "#{name}: missing"
        next
      end
      value = node[key]
      if kind.is_a?(Hash)
        walk(value, kind, name, layers, found)
      elsif kind == "text" && !(value.is_a?(String) && !value.strip.empty?)
        found << "#{name}: #{shown(value)} is not a name"
      elsif %w[number positive].include?(kind) && !number?(value)
        found << "#{name}: #{shown(value)} is not a number"
      elsif kind == "positive" && value <= 0
        found << "#{name}: #{shown(value)} is not a positive number"
      elsif kind == "pair" && !(value.is_a?(Array) && value.size == 2 && value.all? { |part| number?(part) })
        found << "#{name}: #{shown(value)} is not a pair of numbers"
      elsif kind == "layer"
        found.concat(layer_faults(value, layers).map { |line| "#{name}: #{line}" })
      end
    end
  end

  def self.faults(data)
    return ["the template is #{shown(data)}, not a mapping of keys"] unless data.is_a?(Hash)
    found = []
    layers = data["layers"]
    walk(data, KEYS, "", layers, found)
    if !layers.is_a?(Hash)
      found << (layers.nil? ? "layers: missing" : "layers: #{shown(layers)} is not a table of layers")
    else
      layers.each do |layer, pair|
        next if pair.is_a?(Array) && pair.size == 2 && pair.all? { |part| part.is_a?(Integer) && part >= 0 }
        found << "layers.#{layer}: #{shown(pair)} is not a layer number and datatype"
      end
      LAYERS.each { |layer| found << "layers.#{layer}: missing" unless layers.key?(layer) }
    end
    height, metal1 = at(data, "site", "height"), at(data, "tracks", "metal1", "pitch")
    if number?(height) && number?(metal1) && height > 0 && metal1 > 0 && !whole_multiple?(height, metal1)
      found << "site.height: #{shown(height)} is not a whole number of Metal1 tracks of #{shown(metal1)}"
    end
    width, metal2 = at(data, "site", "width"), at(data, "tracks", "metal2", "pitch")
    if number?(width) && number?(metal2) && width > 0 && metal2 > 0 && (width - metal2).abs > TOLERANCE
      found << "site.width: #{shown(width)} is not the Metal2 pitch #{shown(metal2)}"
    end
    found
  end

  def self.load_template
    tree = YAML.parse_file(PATH)
    twice = repeated(tree, [], [])
    stop(twice) unless twice.empty?
    data = tree.to_ruby
    found = faults(data)
    stop(found) unless found.empty?
    data
  rescue Psych::SyntaxError => error
    stop(["line #{error.line}: #{error.problem}"])
  rescue SystemCallError => error
    stop([error.message.sub(/ @ .*/, "").sub(" - #{PATH}", "")])
  end

  TEMPLATE = load_template

  def self.t(*keys)
    keys.map(&:to_s).each_with_index.reduce(TEMPLATE) do |node, (key, depth)|
      stop(["#{keys.first(depth + 1).join(".")}: missing"]) unless node.is_a?(Hash) && node.key?(key)
      node[key]
    end
  end

  def self.nm(value)
    (value * 1000).round
  end

  # one cell: rectangles in um, kept in nm
  class Cell
    attr_reader :name, :width, :height, :layout, :top

    def initialize(name, sites)
      @name = name
      @sites = sites
      @width = Voles.nm(sites * Voles.t(:site, :width))
      @height = Voles.nm(Voles.t(:site, :height))
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @top = @layout.create_cell(name)
      @layers = {}
      Voles.t(:layers).each { |key, (number, datatype)| @layers[key] = @layout.layer(number, datatype) }
    end

    def box(layer, x1, y1, x2, y2)
      left, right = [x1, x2].minmax
      bottom, upper = [y1, y2].minmax
      @top.shapes(@layers.fetch(layer)).insert(RBA::Box.new(left, bottom, right, upper))
    end

    def um(layer, x1, y1, x2, y2)
      box(layer, Voles.nm(x1), Voles.nm(y1), Voles.nm(x2), Voles.nm(y2))
    end

    def text(layer, label, x, y)
      @top.shapes(@layers.fetch(layer)).insert(RBA::Text.new(label, RBA::Trans.new(x, y)))
    end

    # outline, rails, wells and implants
    def frame
      nwell = Voles.nm(Voles.t(:well, :nwell_beyond))
      tgo = Voles.nm(Voles.t(:well, :tgo_beyond))
      edge = Voles.nm(Voles.t(:well, :edge))
      rail = Voles.nm(Voles.t(:rails, :width)) / 2

      box("prBoundary", 0, 0, @width, @height)
      box("DigiBnd", 0, 0, @width, @height)
      box("ThickGateOx", -tgo, -tgo, @width + tgo, @height + tgo)
      box("NWell", -nwell, edge, @width + nwell, @height + nwell)
      pin("VSS", 0, -rail, @width, rail, layer: Voles.t(:rails, :layer))
      pin("VDD", 0, @height - rail, @width, @height + rail, layer: Voles.t(:rails, :layer))
    end

    def psd(y1, y2)
      box("pSD", 0, Voles.nm(y1), @width, Voles.nm(y2))
    end

    def metal(x1, y1, x2, y2)
      box("Metal1", x1, y1, x2, y2)
    end

    # a labelled shape; the pin and text purposes are those of the layer, so the template's layers name them
    def pin(net, x1, y1, x2, y2, layer: Voles.t(:pins, :layer))
      box(layer, x1, y1, x2, y2)
      box("#{layer}_pin", x1, y1, x2, y2)
      text("#{layer}_text", net, (x1 + x2) / 2, (y1 + y2) / 2)
    end

    # a column of contacts centred on x between y1 and y2 (contact edges), with its Metal1 cover;
    # caps: :sides puts the Metal1 end caps left and right, so that the cover ends at the contacts
    def contacts(x, y1, y2, caps: :ends)
      size = Voles.nm(Voles.t(:contact, :size))
      space = Voles.nm(Voles.t(:contact, :space))
      cap = Voles.nm(Voles.t(:contact, :metal_end))
      count = [(y2 - y1 + space) / (size + space), 1].max
      start = y1 + (y2 - y1 - count * size - (count - 1) * space) / 10 * 5
      count.times do |n|
        bottom = start + n * (size + space)
        box("Cont", x - size / 2, bottom, x + size / 2, bottom + size)
      end
      finish = start + count * size + (count - 1) * space
      if caps == :sides
        metal(x - size / 2 - cap, start, x + size / 2 + cap, finish)
        return [start, finish]
      end
      metal(x - size / 2, start - cap, x + size / 2, finish + cap)
      [start - cap, finish + cap]
    end

    def poly_contact(x, y)
      size = Voles.nm(Voles.t(:contact, :size))
      enclosure = Voles.nm(Voles.t(:contact, :poly_enclosure))
      half = size / 2 + enclosure
      box("GatPoly", x - half, y - half, x + half, y + half)
      box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    end

    def write(path)
      @layout.write(path)
    end
  end

  # a generated cell: poly columns over one n strip and one p strip
  class Row < Cell
    Column = Struct.new(:gate, :x, :wn, :wp, :cut)

    def initialize(name, sites)
      super
      @columns = []
      @diffusion = {}
      @trunks = []
      @risers = []
      @pads = []
      @after = []
      @order = []
      @breaks = { n: [], p: [] }
      @spans = {}
      @tracks = {}
      @n_length = Voles.nm(Voles.t(:devices, :n_length))
      @p_length = Voles.nm(Voles.t(:devices, :p_length))
      @n_bottom = Voles.nm(Voles.t(:strips, :n_bottom))
      @p_top = Voles.nm(Voles.t(:strips, :p_top))
      @size = Voles.nm(Voles.t(:contact, :size))
      @reach = @n_length / 2 + Voles.nm(Voles.t(:contact, :to_gate)) + @size / 2
      @enclosure = Voles.nm(Voles.t(:contact, :activ_enclosure))
      @m1_space = Voles.nm(Voles.t(:metal1, :space))
      @level = {
        n: Voles.nm(Voles.t(:layout, :n_trunk)),
        p: Voles.nm(Voles.t(:layout, :p_trunk)),
        pad: Voles.nm(Voles.t(:layout, :pad_y)),
      }
      @trunk_half = Voles.nm(Voles.t(:layout, :trunk_width)) / 2
    end

    # gate order and breaks, as the trail search recorded them
    def gate_order(*gates)
      @order = gates
    end

    def breaks(n: [], p: [])
      @breaks = { n: n, p: p }
    end

    # a split column names its gates "n/p" and is cut at y between the strips
    def column(gate, x, n: nil, p: nil, cut: nil)
      @columns << Column.new(gate, Voles.nm(x), n && Voles.nm(n), p && Voles.nm(p), cut && Voles.nm(cut))
    end

    # nets at each gap of a strip: a name, nil where the diffusion is shared without a contact,
    # or [left, right] where the strip breaks
    def diffusion(side, nets)
      raise "#{@name}: #{side} strip has #{nets.size} gaps for #{@columns.size} columns" unless nets.size == @columns.size + 1
      @diffusion[side] = nets
    end

    # a wire along the inner edge of a strip; pin: true makes it the net's pin
    def trunk(net, side, from, to, pin: false)
      @trunks << [net, side, from, to, pin]
    end

    # a wire across the middle that joins the net's n and p sides; pin: a Metal2 track that it widens to
    def riser(net, gap, pin: nil)
      @risers << [net, gap, pin && Voles.nm(pin)]
    end

    # the input pad of a column, reaching a Metal2 track; it widens to pad_width on the side grow names
    # more drawing once the plan is drawn, for hand-made wiring
    def after(&block)
      @after << block
    end

    # contacts of one gap kept between y1 and y2, where wiring runs over the strip; at: :left or :right
    # places the contacts of an unbroken strip beside one gate of a gap where the other strip breaks
    def contact(side, gap, y1, y2, end_of_break: nil, caps: :ends, at: nil)
      @spans[[side, gap, end_of_break]] = [Voles.nm(y1), Voles.nm(y2), caps, at]
    end

    # heights of the hand wiring, by name
    def tracks(**heights)
      @tracks = heights.transform_values { |y| Voles.nm(y) }
    end

    # x of a place: :c3 a column, :g5 the contacts of a gap, :g5l and :g5r the ends of a break
    def x_at(place)
      kind, index, part = place.to_s.match(/\A([cg])(\d+)([lr]?)\z/).captures
      index = index.to_i
      return @columns.fetch(index).x if kind == "c"
      gap_x(index, nil, { "l" => :left, "r" => :right }[part])
    end

    # Metal1 through places at named tracks
    def wire(*points)
      half = Voles.nm(Voles.t(:metal1, :width)) / 2
      points.map { |place, track| [x_at(place), @tracks.fetch(track)] }.each_cons(2) do |(x1, y1), (x2, y2)|
        metal([x1, x2].min - half, [y1, y2].min - half, [x1, x2].max + half, [y1, y2].max + half)
      end
    end

    # a poly contact on a column, its Metal1 end caps along the track
    def tap(place, track)
      x = x_at(place)
      y = @tracks.fetch(track)
      half = @size / 2
      cap = half + Voles.nm(Voles.t(:contact, :metal_end))
      poly_contact(x, y)
      metal(x - cap, y - half, x + cap, y + half)
    end

    # a pin along a wire between two places, tall enough for a Via1 on the Metal2 track that it spans;
    # shift moves it up or down by the enclosure that the wire lacks
    def pin_at(net, from, to, track, shift: 0)
      across = Voles.nm(Voles.t(:via1, :size)) / 2 + Voles.nm(Voles.t(:via1, :enclosure))
      half = Voles.nm(Voles.t(:metal1, :width)) / 2
      y = @tracks.fetch(track) + Voles.nm(shift)
      pin(net, x_at(from) - half, y - across, x_at(to) + half, y + across)
    end

    # poly between two places at a track, outside Activ
    def bar(from, to, track)
      half = Voles.nm(Voles.t(:metal1, :width)) / 2
      y = @tracks.fetch(track)
      box("GatPoly", x_at(from), y - half, x_at(to), y + half)
    end

    # a poly contact with a bare Metal1 pad at the pad level, for a gate that an inner net drives
    def gate_contact(column, left, right)
      x = @columns[column].x
      y = @level[:pad]
      half = Voles.nm(Voles.t(:via1, :size)) / 2 + Voles.nm(Voles.t(:via1, :end))
      poly_contact(x, y)
      metal(Voles.nm(left), y - half, Voles.nm(right), y + half)
    end

    def pad(column, track, grow: :both)
      @pads << [column, Voles.nm(track), grow]
    end

    def draw
      check_plan
      frame
      psd(Voles.t(:well, :edge), Voles.t(:site, :height))
      [:n, :p].each { |side| draw_strip(side) }
      @columns.each { |column| draw_gate(column) }
      contacts_and_straps
      draw_trunks
      draw_risers
      draw_pads
      @after.each { |block| block.call(self) }
    end

    def pad_level
      @level[:pad]
    end

    private

    # the recorded gate order and breaks must be those of the columns and strips drawn
    def check_plan
      gates = @columns.map(&:gate)
      raise "#{@name}: gate order #{@order.inspect} but columns #{gates.inspect}" unless @order == gates
      [:n, :p].each do |side|
        split = @diffusion.fetch(side).each_index.select { |gap| @diffusion[side][gap].is_a?(Array) }
        raise "#{@name}: #{side} breaks #{@breaks[side].inspect} but the strip breaks at #{split.inspect}" unless split == @breaks[side]
      end
    end

    def width_of(column, side)
      side == :n ? column.wn : column.wp
    end

    def span(column, side)
      w = width_of(column, side)
      return nil unless w
      side == :n ? [@n_bottom, @n_bottom + w] : [@p_top - w, @p_top]
    end

    # x of the contacts of a gap: beside the gate at the ends, centred between gates inside
    def gap_x(gap, side = nil, end_of_break = nil)
      left = gap > 0 ? @columns[gap - 1] : nil
      right = gap < @columns.size ? @columns[gap] : nil
      return right.x - @reach if left.nil? || end_of_break == :right
      return left.x + @reach if right.nil? || end_of_break == :left
      (left.x + right.x) / 2
    end

    def draw_strip(side)
      nets = @diffusion.fetch(side)
      start = 0
      (1..@columns.size).each do |gap|
        next unless gap == @columns.size || nets[gap].is_a?(Array)
        draw_run(side, start, gap)
        start = gap
      end
    end

    # one unbroken Activ from gap first to gap last. Between devices of unequal width the narrower one
    # fills the gap and the wider one reaches only Act.c beyond its gate, so that the step keeps Gat.d
    # from the narrower gate.
    def draw_run(side, first, last)
      edge = @reach + @size / 2 + @enclosure
      length = side == :n ? @n_length : @p_length
      extension = Voles.nm(Voles.t(:activ, :extension))
      (first...last).each do |index|
        column = @columns[index]
        bottom, upper = span(column, side) || next
        left = column.x - edge
        right = column.x + edge
        if index > first
          before = @columns[index - 1]
          left = width_of(column, side) <= width_of(before, side) ? before.x + length / 2 : column.x - length / 2 - extension
        end
        if index < last - 1
          after = @columns[index + 1]
          right = width_of(column, side) <= width_of(after, side) ? after.x - length / 2 : column.x + length / 2 + extension
        end
        box("Activ", left, bottom, right, upper)
      end
    end

    def draw_gate(column)
      cap = Voles.nm(Voles.t(:poly, :end_cap))
      split = column.cut || Voles.nm(Voles.t(:well, :edge))
      apart = column.cut ? Voles.nm(Voles.t(:poly, :space)) / 2 : 0
      n = span(column, :n)
      p = span(column, :p)
      low = n ? n[0] - cap : split
      high = p ? p[1] + cap : split
      box("GatPoly", column.x - @n_length / 2, low, column.x + @n_length / 2, split - apart) if low < split
      box("GatPoly", column.x - @p_length / 2, split + apart, column.x + @p_length / 2, high) if high > split
    end

    # the contact spans of a gap: within both neighbouring devices, clear of trunks that cross it
    def contact_span(side, gap, end_of_break = nil)
      beside = { left: [gap - 1], right: [gap] }.fetch(end_of_break, [gap - 1, gap])
      spans = beside.select { |index| index >= 0 && index < @columns.size }.map { |index| span(@columns[index], side) }.compact
      bottom = spans.map(&:first).max + @enclosure
      upper = spans.map(&:last).min - @enclosure
      net = net_at(side, gap)
      net = net[end_of_break == :right ? 1 : 0] if net.is_a?(Array)
      rail = Voles.nm(Voles.t(:rails, :width)) / 2 + @m1_space + Voles.nm(Voles.t(:contact, :metal_end))
      bottom = [bottom, rail].max if side == :n && net != "VSS"
      upper = [upper, @height - rail].min if side == :p && net != "VDD"
      crossing = @trunks.any? { |name, trunk_side, from, to| trunk_side == side && name != net && from <= gap && gap <= to } ||
                 @risers.any? { |name, at| at == gap && name != net }
      if crossing && side == :n
        upper = [upper, @level[:n] - @trunk_half - @m1_space - Voles.nm(Voles.t(:contact, :metal_end))].min
      elsif crossing
        bottom = [bottom, @level[:p] + @trunk_half + @m1_space + Voles.nm(Voles.t(:contact, :metal_end))].max
      end
      [bottom, upper]
    end

    def net_at(side, gap)
      @diffusion.fetch(side)[gap]
    end

    def contacts_and_straps
      @contact_metal = {}
      @contact_x = {}
      [:n, :p].each do |side|
        @diffusion.fetch(side).each_with_index do |entry, gap|
          next if entry.nil?
          ends = entry.is_a?(Array) ? [[entry[0], :left], [entry[1], :right]] : [[entry, nil]]
          ends.each do |net, end_of_break|
            bottom, upper, caps, at = @spans.fetch([side, gap, end_of_break]) { contact_span(side, gap, end_of_break) }
            x = gap_x(gap, side, end_of_break || at)
            metal_bottom, metal_top = contacts(x, bottom, upper, caps: caps || :ends)
            @contact_metal[[side, gap, net]] = [metal_bottom, metal_top]
            @contact_x[[side, gap, net]] = x
            half = @size / 2 + (caps == :sides ? Voles.nm(Voles.t(:contact, :metal_end)) : 0)
            if net == "VSS"
              metal(x - half, 0, x + half, metal_top)
            elsif net == "VDD"
              metal(x - half, metal_bottom, x + half, @height)
            end
          end
        end
      end
    end

    def draw_trunks
      @trunks.each do |net, side, from, to, pin|
        y = @level.fetch(side)
        left = @contact_x.fetch([side, from, net]) { gap_x(from) } - @size / 2
        right = @contact_x.fetch([side, to, net]) { gap_x(to) } + @size / 2
        if pin
          pin(net, left, y - @trunk_half, right, y + @trunk_half)
        else
          metal(left, y - @trunk_half, right, y + @trunk_half)
        end
        [from, to].each { |gap| join_to_trunk(net, side, gap, y) }
      end
    end

    # a contact column of the trunk's own net reaches up or down to it
    def join_to_trunk(net, side, gap, y)
      bottom, upper = @contact_metal[[side, gap, net]] || return
      x = @contact_x.fetch([side, gap, net])
      if side == :n
        metal(x - @size / 2, upper, x + @size / 2, y)
      else
        metal(x - @size / 2, y, x + @size / 2, bottom)
      end
    end

    def end_of(net, side, gap)
      return @level.fetch(side) if @trunks.any? { |name, trunk_side| name == net && trunk_side == side }
      bottom, upper = @contact_metal.fetch([side, gap, net]) { raise "#{@name}: riser of #{net} at gap #{gap} meets neither a trunk nor a contact on the #{side} side" }
      side == :n ? upper : bottom
    end

    def draw_risers
      @risers.each do |net, gap, track|
        x = gap_x(gap)
        low = end_of(net, :n, gap)
        high = end_of(net, :p, gap)
        left = x - @size / 2
        right = x + @size / 2
        metal(left, low, right, high)
        next unless track
        via = Voles.nm(Voles.t(:via1, :size)) / 2 + Voles.nm(Voles.t(:via1, :enclosure))
        pin(net, [left, track - via].min, low, [right, track + via].max, high)
      end
    end

    def draw_pads
      via = Voles.nm(Voles.t(:via1, :size)) / 2
      enclosure = Voles.nm(Voles.t(:via1, :enclosure))
      cap = Voles.nm(Voles.t(:via1, :end))
      y = @level[:pad]
      @pads.each do |index, track, grow|
        column = @columns[index]
        poly_contact(column.x, y)
        left = [column.x - @size / 2, track - via - enclosure].min
        right = [column.x + @size / 2, track + via + enclosure].max
        short = [Voles.nm(Voles.t(:layout, :pad_width)) - (right - left), 0].max
        share = { left: short, right: 0, both: short / 10 * 5 }.fetch(grow)
        left -= share
        right += short - share
        pin(column.gate, left, y - via - cap, right, y + via + cap)
      end
    end
  end

  def self.row(name, sites)
    cell = Row.new(name, sites)
    yield cell
    cell.draw
    cell.write(ENV.fetch("VOLES_GDS", File.expand_path("../build/gds/#{name}.gds", __dir__)))
    cell
  end

  def self.cell(name, sites)
    cell = Cell.new(name, sites)
    yield cell
    cell.write(ENV.fetch("VOLES_GDS", File.expand_path("../build/gds/#{name}.gds", __dir__)))
    cell
  end
end
