# ============================================================================
# rules.drc                  LU.b and wide-line spacing on one cell
# ============================================================================
# klayout -b -r layout/rules.drc -rd gds=FILE.gds -rd top=CELL
#
# A file, format or cell that cannot be read raises, so KLayout exits 1
# before any figure line is printed.

raise "no GDS given (-rd gds=FILE)" if !$gds || $gds.empty?
raise "no top cell given (-rd top=CELL)" if !$top || $top.empty?
raise "no such file: #{$gds}" unless File.file?($gds)

flat
threads(1)
verbose(false)
source($gds, $top)

# ----------------------------------------------------------------------------
# Layers (SG13G2 layer table)
# ----------------------------------------------------------------------------

activ       = input(1, 0)
nsd_block   = input(7, 21)
psd         = input(14, 0)
nwell       = input(31, 0)
pwell_block = input(46, 21)
digisub     = input(60, 0)

metals = {
  "Metal1"    => input(8, 0),
  "Metal2"    => input(10, 0),
  "Metal3"    => input(30, 0),
  "Metal4"    => input(50, 0),
  "Metal5"    => input(67, 0),
  "TopMetal2" => input(134, 0)
}

# ----------------------------------------------------------------------------
# LU.b, N+ outside a well against p+ substrate ties
# ----------------------------------------------------------------------------

# Regions follow the common derivations of the kit's own DRC deck.
pwell    = extent.not(pwell_block).not(nwell).not(digisub.not(digisub.sized(-1.nm)))
n_active = activ.not(psd.join(nsd_block)).and(pwell)
tie      = activ.and(psd).and(pwell)

# The kit's deck grows the ties by octagon steps and flags only N+ areas
# that miss the grown ties altogether. Here every part of N+ is measured
# against a 128-gon inscribed in the 20 um circle, which is never generous
# (axis distances exact, diagonal ones short by under 7 nm).
reach_um = 20.0
sides    = 128
dbu      = source.layout.dbu
circle   = RBA::Polygon.new((0...sides).map do |index|
  angle = 2 * Math::PI * index / sides
  RBA::Point.new((reach_um * Math.cos(angle) / dbu).truncate,
                 (reach_um * Math.sin(angle) / dbu).truncate)
end)

tie_reach = tie.data.merged.minkowski_sum(circle).merged
far_parts = (n_active.data - tie_reach).merged
lu_b      = far_parts.count

puts "LU.b #{n_active.data.merged.count} N+ areas, #{tie.data.merged.count} ties, " \
     "#{lu_b} N+ parts beyond #{reach_um} um"
far_parts.each do |part|
  puts "  LU.b far N+ part at #{part.bbox.to_dtype(dbu)}"
end

# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

# layer, rule, wider than (um), space (um), parallel run above (um)
wide_rules = [
  ["Metal1",    "M1.e",   0.30, 0.22,  1.0],
  ["Metal1",    "M1.f",  10.0,  0.60, 10.0],
  ["Metal2",    "M2.e",   0.39, 0.24,  1.0],
  ["Metal2",    "M2.f",  10.0,  0.60, 10.0],
  ["Metal3",    "M3.e",   0.39, 0.24,  1.0],
  ["Metal3",    "M3.f",  10.0,  0.60, 10.0],
  ["Metal4",    "M4.e",   0.39, 0.24,  1.0],
  ["Metal4",    "M4.f",  10.0,  0.60, 10.0],
  ["Metal5",    "M5.e",   0.39, 0.24,  1.0],
  ["Metal5",    "M5.f",  10.0,  0.60, 10.0],
  ["TopMetal2", "TM2.bR", 5.0,  5.00, 50.0]
]

# The kit's deck checks metal.sep(wide), which reports nothing when both
# lines are wide (KLayout 0.30.8). The sides of wide lines are taken as
# edges instead and checked against every metal edge. Both lines of a wide
# pair then report the same gap, and a gap may break two rules of its layer,
# so gaps are merged per layer and each merged gap counts once.
gaps = Hash.new { |hash, key| hash[key] = RBA::Region.new }
wide_rules.each do |layer_name, rule, width, space, run|
  metal      = metals[layer_name]
  wide       = metal.sized(-width / 2).sized(width / 2)
  wide_sides = metal.edges.and(wide.edges)
  pairs      = wide_sides.sep(metal.edges, space.um, projection_limits(run.um + 0.001.um, nil))
  rule_gaps  = pairs.polygons.data.merged
  puts "#{rule} #{layer_name}: #{rule_gaps.count} gaps under #{space} um beside lines " \
       "wider than #{width} um, run above #{run} um"
  gaps[layer_name] += rule_gaps
end

wide_space = 0
gaps.each do |layer_name, region|
  merged = region.merged
  merged.each do |gap|
    puts "  #{layer_name} gap at #{gap.bbox.to_dtype(dbu)}"
  end
  wide_space += merged.count
end

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "lu_b_violations = #{lu_b}"
puts "wide_space_violations = #{wide_space}"
