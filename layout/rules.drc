# ----------------------------------------------------------------------------------------------------------------------
# rules.drc : latch-up tie distance, wide-metal spacing and supply continuity
# ----------------------------------------------------------------------------------------------------------------------

# Run failure
def stop(message)
  $stderr.puts "Error: rules.drc: #{message}"
  exit 1
end

# ======================================================================================================================
# Layout
# ======================================================================================================================

stop("no layout given (-rd input=GDS)") if $input.to_s.empty?
stop("no top cell given (-rd cell=CELL)") if $cell.to_s.empty?
stop("layout #{$input} is missing") unless File.file?($input)

layout = RBA::Layout.new
begin
  layout.read($input)
rescue StandardError => error
  stop("can't read #{$input}: #{error.message.lines.first.to_s.strip}")
end

top = layout.cell($cell)
stop("#{$input} has no cell #{$cell}") unless top
stop("cell #{$cell} in #{$input} is empty") if top.bbox.empty?

source(top)
dbu = layout.dbu

# ======================================================================================================================
# Layers (ihp-sg13g2 layer map)
# ======================================================================================================================

activ     = input(1, 0)
cont      = input(6, 0)
nsd_block = input(7, 21)
psd       = input(14, 0)
nwell     = input(31, 0)

METALS = {
  "m1"  => [8, 0],
  "m2"  => [10, 0],
  "m3"  => [30, 0],
  "m4"  => [50, 0],
  "m5"  => [67, 0],
  "tm2" => [134, 0]
}
metal = METALS.transform_values { |number| input(*number) }

if activ.is_empty? && metal.values.all?(&:is_empty?)
  stop("cell #{$cell} in #{$input} has no Activ and no Metal1 to 5 or TopMetal2")
end

# ======================================================================================================================
# LU.b : N+ outside a well within 20 um of a substrate tie
# ======================================================================================================================
# N+ is Activ without pSD, so nSD (7/0) adds nothing, and ThickGateOx or other markers don't change it. Activ under
# nSD:block (7/21) is neither N+ nor P+ and is left out. Only NWell counts as a well, so N+ over PWell:block or inside
# an nBuLay ring is still checked. A tie is P+ Activ (Activ and pSD) outside NWell that holds a contact. The far
# distance reads 0 when there is no N+, and inf when there is N+ but no tie.

TIE_LIMIT  = 20.0     # um
RESOLUTION = 0.002    # um, bisection step

nplus = activ.not(psd).not(nsd_block).not(nwell).merged
pplus = activ.and(psd).not(nwell).merged
tie   = pplus.interacting(cont.and(pplus))

# Disk of a radius in database units
# The polygon lies inside the circle by 1 unit at most, so distances read high by that much, never low.
def disk(radius)
  sides = (Math::PI / Math.acos(1.0 - 1.0 / [radius, 2].max)).ceil.clamp(16, 4096)
  points = (0...sides).map do |index|
    angle = 2.0 * Math::PI * index / sides
    RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
  end
  RBA::Polygon.new(points)
end

# N+ left outside the ties grown by a radius
def beyond(nplus, tie, radius)
  return nplus - tie if radius < 1
  nplus - tie.minkowski_sum(disk(radius)).merged
end

nplus_region = nplus.data
tie_region   = tie.data
limit        = (TIE_LIMIT / dbu).round

if nplus_region.is_empty?
  far_text   = "0"
  violations = 0
elsif tie_region.is_empty?
  far_text   = "inf"
  violations = nplus_region.count
else
  outside    = beyond(nplus_region, tie_region, limit)
  violations = nplus_region.interacting(outside).count
  nplus_region.interacting(outside).each do |piece|
    box = piece.bbox
    puts "lu_b: N+ at %.3f,%.3f %.3f,%.3f is beyond %g um" % [box.left * dbu, box.bottom * dbu, box.right * dbu,
                                                             box.top * dbu, TIE_LIMIT]
  end

  # Bisection on the grown ties: low fails, high covers
  span = nplus_region.bbox + tie_region.bbox
  low  = 0
  high = Math.hypot(span.width, span.height).ceil + 1
  while high - low > RESOLUTION / dbu
    middle = (low + high) / 2
    if beyond(nplus_region, tie_region, middle).is_empty?
      high = middle
    else
      low = middle
    end
  end
  stop("bisection lost the far N+ point") unless beyond(nplus_region, tie_region, high).is_empty?
  far_text = "%.3f" % (high * dbu)
end

puts "lu_b_nplus_pieces = #{nplus_region.count}"
puts "lu_b_ties = #{tie_region.count}"
puts "lu_b_far_um = #{far_text}"
puts "lu_b_violations = #{violations}"

# ======================================================================================================================
# Wide-metal spacing
# ======================================================================================================================
# A line counts as wide where an opening by half the width keeps it, so a line of exactly the width drops out and
# "wider than" holds on the grid. The run is the projection of one facing edge onto the other, above the bound.

SPACING = [
  # rule      metal   space  width   run
  ["m1_e",    "m1",   0.22,  0.30,   1.0],
  ["m1_f",    "m1",   0.60,  10.0,   10.0],
  ["m2_e",    "m2",   0.24,  0.39,   1.0],
  ["m2_f",    "m2",   0.60,  10.0,   10.0],
  ["m3_e",    "m3",   0.24,  0.39,   1.0],
  ["m3_f",    "m3",   0.60,  10.0,   10.0],
  ["m4_e",    "m4",   0.24,  0.39,   1.0],
  ["m4_f",    "m4",   0.60,  10.0,   10.0],
  ["m5_e",    "m5",   0.24,  0.39,   1.0],
  ["m5_f",    "m5",   0.60,  10.0,   10.0],
  ["tm2_br",  "tm2",  5.00,  5.0,    50.0]
]

SPACING.each do |rule, name, space, width, run|
  lines   = metal[name].merged
  wide    = lines.sized(-width / 2.0).sized(width / 2.0)
  pairs   = lines.sep(wide, space.um, projection_limits(run + dbu, nil))
  markers = pairs.polygons.merged.data
  markers.each do |marker|
    center = marker.bbox.center
    puts "#{rule}: space below #{space} um at %.3f,%.3f" % [center.x * dbu, center.y * dbu]
  end
  puts "#{rule}_violations = #{markers.count}"
end

# ======================================================================================================================
# Supply continuity
# ======================================================================================================================
# LVS joins every substrate tie through the substrate, so a VSS wire left open between two blocks still matches. Here
# the labels of each supply, at every level of the hierarchy, must stand on one piece of metal, joined by metal and
# vias alone. A label on X/25 stands on X/0; a label on no metal counts as a piece of its own.

SUPPLIES   = %w[VDD VSS VDDG]
CONDUCTORS = [[8, 0], [19, 0], [10, 0], [29, 0], [30, 0], [49, 0], [50, 0], [66, 0], [67, 0], [125, 0], [126, 0],
              [133, 0], [134, 0]]

netlist_of = RBA::LayoutToNetlist.new(top.name, dbu)
conductors = CONDUCTORS.map do |number|
  index = layout.find_layer(*number)
  region = index ? RBA::Region.new(top.begin_shapes_rec(index)) : RBA::Region.new
  netlist_of.register(region, number.join("_"))
  region
end
conductors.each { |region| netlist_of.connect(region) }
conductors.each_cons(2) { |lower, upper| netlist_of.connect(lower, upper) }
netlist_of.extract_netlist

pieces = Hash.new { |hash, name| hash[name] = {} }
labels = 0
CONDUCTORS.each_with_index do |(number, datatype), position|
  next if position.odd?
  index = layout.find_layer(number, 25)
  next unless index
  texts = top.begin_shapes_rec(index)
  until texts.at_end?
    shape = texts.shape
    if shape.is_text? && SUPPLIES.include?(shape.text_string)
      name  = shape.text_string
      point = texts.trans * RBA::Point.new(shape.text_pos.x, shape.text_pos.y)
      net   = netlist_of.probe_net(conductors[position], point)
      pieces[name][net ? net.cluster_id : "none #{labels}"] = true
      puts "supply: #{name} label on no metal at %.3f,%.3f" % [point.x * dbu, point.y * dbu] unless net
      labels += 1
    end
    texts.next
  end
end
pieces.each { |name, nets| puts "supply: #{name} in #{nets.size} pieces" if nets.size > 1 }
puts "supply_labels = #{labels}"
puts "supply_pieces = #{pieces.values.sum(&:size)}"
puts "supply_violations = #{pieces.values.sum { |nets| nets.size - 1 }}"
