# ============================================================================
# rules_cases.rb             case layouts for the own rule script
# ============================================================================
# klayout -b -r tests/cases/rules_cases.rb -rd out=DIR
#
# Each case is a top cell of DIR/rules_cases.gds. The script prints one line
# per run of the rule script, with the expected counts or "fail":
#   cell NAME LU_B WIDE_SPACE FILE TOP          (layout/rules.drc)
#   sum  NAME LU_B WIDE_SPACE FILE TOP ...      (layout/rules.tcl)

raise "no output folder given (-rd out=DIR)" if !$out || $out.empty?

layout     = RBA::Layout.new
layout.dbu = 0.001

ACTIV     = layout.layer(1, 0)
PSD       = layout.layer(14, 0)
NWELL     = layout.layer(31, 0)
METAL1    = layout.layer(8, 0)
METAL3    = layout.layer(30, 0)
TOPMETAL2 = layout.layer(134, 0)
OTHER     = layout.layer(235, 4)

$lines = []

def box(cell, layer, left, bottom, right, top)
  cell.shapes(layer).insert(RBA::DBox.new(left, bottom, right, top))
end

# p+ tie of 1 um with its pSD, lower left corner at (x, y)
def tie(cell, x, y)
  box(cell, ACTIV, x, y, x + 1, y + 1)
  box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
end

def n_plus(cell, x, y, width = 1.0, height = 1.0)
  box(cell, ACTIV, x, y, x + width, y + height)
end

# Two horizontal lines, the second above the first at the given space
def line_pair(cell, layer, width_low, width_high, space, length, offset = 0.0)
  box(cell, layer, 0, 0, length, width_low)
  bottom = width_low + space
  box(cell, layer, offset, bottom, offset + length, bottom + width_high)
end

def draw(layout, name, lu_b, wide_space)
  cell = layout.create_cell(name)
  yield cell
  $lines << "cell rules_#{name} #{lu_b} #{wide_space} rules_cases.gds #{name}"
end

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

draw(layout, "lu_far", 1, 0)      { |c| tie(c, 0, 0); n_plus(c, 26, 0) }
draw(layout, "lu_near", 0, 0)     { |c| tie(c, 0, 0); n_plus(c, 16, 0) }
draw(layout, "lu_at_20", 0, 0)    { |c| tie(c, 0, 0); n_plus(c, 20, 0) }
draw(layout, "lu_past_20", 1, 0)  { |c| tie(c, 0, 0); n_plus(c, 20.5, 0) }
draw(layout, "lu_two_far", 2, 0)  { |c| tie(c, 0, 0); n_plus(c, 26, 0); n_plus(c, -26, 0) }
draw(layout, "lu_no_tie", 1, 0)   { |c| n_plus(c, 0, 0) }
draw(layout, "lu_in_well", 0, 0) do |c|
  tie(c, 0, 0)
  n_plus(c, 26, 0)
  box(c, NWELL, 25, -1, 28, 2)
end

# A strip that reaches the tie's circle at one end only: the kit's deck,
# which tests whole areas, passes it
draw(layout, "lu_long_strip", 1, 0) { |c| tie(c, 0, 0); n_plus(c, 6, 0, 25, 1) }

# Near corner 21 um from the tie corner at 22.5 degrees, inside a square or
# octagon growth of 20 um, and a small area whose far corner is 19.5 um away
draw(layout, "lu_diagonal_far", 1, 0)  { |c| tie(c, 0, 0); n_plus(c, 1 + 19.40, 1 + 8.04) }
draw(layout, "lu_diagonal_near", 0, 0) { |c| tie(c, 0, 0); n_plus(c, 1 + 17.72, 1 + 7.16, 0.3, 0.3) }

# A tie inside the well does not count
draw(layout, "lu_tie_in_well", 1, 0) do |c|
  tie(c, 0, 0)
  box(c, NWELL, -1, -1, 2, 2)
  n_plus(c, 6, 0)
end

# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

draw(layout, "m1_wide_020", 0, 1)      { |c| line_pair(c, METAL1, 0.5, 0.5, 0.20, 2.0) }
draw(layout, "m1_wide_022", 0, 0)      { |c| line_pair(c, METAL1, 0.5, 0.5, 0.22, 2.0) }
draw(layout, "m1_short_run", 0, 0)     { |c| line_pair(c, METAL1, 0.5, 0.5, 0.20, 2.0, 1.2) }
draw(layout, "m1_narrow_020", 0, 0)    { |c| line_pair(c, METAL1, 0.25, 0.25, 0.20, 2.0) }
draw(layout, "m1_width_030", 0, 0)     { |c| line_pair(c, METAL1, 0.30, 0.30, 0.20, 2.0) }
draw(layout, "m1_wide_narrow", 0, 1)   { |c| line_pair(c, METAL1, 0.2, 0.5, 0.20, 2.0) }
draw(layout, "m1_narrow_wide", 0, 1)   { |c| line_pair(c, METAL1, 0.5, 0.2, 0.20, 2.0) }
draw(layout, "m1_huge_050", 0, 1)      { |c| line_pair(c, METAL1, 10.5, 10.5, 0.50, 12.0) }
draw(layout, "m1_huge_060", 0, 0)      { |c| line_pair(c, METAL1, 10.5, 10.5, 0.60, 12.0) }
draw(layout, "m1_huge_020", 0, 1)      { |c| line_pair(c, METAL1, 10.5, 10.5, 0.20, 12.0) }
draw(layout, "m1_huge_short", 0, 0)    { |c| line_pair(c, METAL1, 10.5, 10.5, 0.50, 12.0, 2.5) }
draw(layout, "m3_wide_023", 0, 1)      { |c| line_pair(c, METAL3, 0.5, 0.5, 0.23, 2.0) }
draw(layout, "m3_wide_024", 0, 0)      { |c| line_pair(c, METAL3, 0.5, 0.5, 0.24, 2.0) }
draw(layout, "m3_width_035", 0, 0)     { |c| line_pair(c, METAL3, 0.35, 0.35, 0.23, 2.0) }
draw(layout, "tm2_run_60", 0, 1)       { |c| line_pair(c, TOPMETAL2, 6.0, 6.0, 4.0, 60.0) }
draw(layout, "tm2_run_40", 0, 0)       { |c| line_pair(c, TOPMETAL2, 6.0, 6.0, 4.0, 40.0) }

# Wide line drawn as two abutting narrow strips, beside a narrow line
draw(layout, "m1_split_wide", 0, 1) do |c|
  box(c, METAL1, 0, 0, 2.0, 0.2)
  box(c, METAL1, 0, 0.4, 2.0, 0.65)
  box(c, METAL1, 0, 0.65, 2.0, 0.9)
end

# Narrow fingers 0.2 um apart off a wide bus: the gaps end on the bus edge
draw(layout, "m1_fingers", 0, 0) do |c|
  box(c, METAL1, 0, 0, 3.0, 1.0)
  (0..3).each { |index| box(c, METAL1, 0.4 * index, 1.0, 0.4 * index + 0.2, 3.0) }
end

# Three wide lines with two tight gaps
draw(layout, "m1_three", 0, 2) do |c|
  line_pair(c, METAL1, 0.5, 0.5, 0.20, 2.0)
  box(c, METAL1, 0, 1.41, 2.0, 1.91)
end

# Same shapes on another layer only
draw(layout, "other_layer", 0, 0) do |c|
  box(c, OTHER, 0, 0, 2.0, 0.5)
  box(c, OTHER, 0, 0.7, 2.0, 1.2)
end

# ----------------------------------------------------------------------------
# Cells with both counts, for the sums
# ----------------------------------------------------------------------------

draw(layout, "both_small", 1, 1) do |c|
  tie(c, 0, 0)
  n_plus(c, 26, 0)
  line_pair(c, METAL1, 0.5, 0.5, 0.20, 2.0)
end

draw(layout, "both_large", 2, 3) do |c|
  tie(c, 0, 0)
  n_plus(c, 26, 0)
  n_plus(c, -26, 0)
  line_pair(c, METAL1, 0.5, 0.5, 0.20, 2.0)
  box(c, METAL1, 0, 1.41, 2.0, 1.91)
  c.shapes(TOPMETAL2).insert(RBA::DBox.new(0, 10, 60, 16))
  c.shapes(TOPMETAL2).insert(RBA::DBox.new(0, 20, 60, 26))
end

# Hierarchy must be flattened: the far N+ sits in a child placed twice
draw(layout, "lu_placed_child", 2, 0) do |c|
  child = layout.create_cell("lu_child")
  n_plus(child, 0, 0)
  tie(c, 0, 0)
  c.insert(RBA::DCellInstArray.new(child.cell_index, RBA::DTrans.new(RBA::DVector.new(26, 0))))
  c.insert(RBA::DCellInstArray.new(child.cell_index, RBA::DTrans.new(RBA::DVector.new(-26, 0))))
end

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

Dir.mkdir($out) unless File.directory?($out)
gds = File.join($out, "rules_cases.gds")
layout.write(gds)

File.binwrite(File.join($out, "rules_junk.gds"), "\x13\x37junk\x00\x06")
bytes = File.binread(gds)
File.binwrite(File.join($out, "rules_cut.gds"), bytes[0, bytes.size / 2])
File.delete(File.join($out, "rules_missing.gds")) if File.exist?(File.join($out, "rules_missing.gds"))

$lines << "cell rules_missing_file fail fail rules_missing.gds lu_far"
$lines << "cell rules_junk_file fail fail rules_junk.gds lu_far"
$lines << "cell rules_cut_file fail fail rules_cut.gds lu_far"
$lines << "cell rules_no_cell fail fail rules_cases.gds no_such_cell"

$lines << "sum rules_sum_small_first 3 4 rules_cases.gds both_small rules_cases.gds both_large"
$lines << "sum rules_sum_large_first 3 4 rules_cases.gds both_large rules_cases.gds both_small"
$lines << "sum rules_sum_missing_last fail fail rules_cases.gds both_large rules_missing.gds dulna_bank"
$lines << "sum rules_sum_missing_first fail fail rules_missing.gds dulna_input rules_cases.gds both_large"

puts $lines
