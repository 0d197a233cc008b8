# SKY130 guard ring rule

# Largest distance between a device group and its ring, um
distance = 2.0

# Device markers, one entry per device kind
markers = [
  [82, 44],  # PNPID
]

# Ring layers
tap_layer = [65, 44]
psdm_layer = [94, 20]
nwell_layer = [64, 20]
li1_layer = [67, 20]
met1_layer = [68, 20]

# Stop with a message and a non-zero exit status
stop = lambda do |message|
  $stdout.flush
  $stderr.puts "guard ring: error: #{message}"
  exit 1
end

# Check the variables
stop.call("no input given, run with -rd input=FILE.gds") if $input.to_s.empty?
stop.call("no report given, run with -rd report=FILE.lyrdb") if $report.to_s.empty?

# Drop an old report so that a failed run leaves none behind
File.delete($report) if File.exist?($report)

# Read the layout
stop.call("input #{$input} does not exist") unless File.file?($input)
begin
  source($input)
rescue => error
  stop.call("cannot read #{$input}: #{error.message}")
end
tops = source.layout.top_cells
stop.call("#{$input} has #{tops.size} top cells, expected one") if tops.size != 1
top = source.cell_name

# Collect the devices
devices = markers.map { |layer, datatype| input(layer, datatype) }.inject(:+)
stop.call("top cell #{top} contains no device, so there is nothing to check") if devices.is_empty?

# Group devices less than twice the distance apart
# One database unit is taken off the sizing because touching shapes merge,
# and devices exactly twice the distance apart form separate groups.
groups = devices.sized(distance - dbu).merged

# Build the ring material
tap = input(*tap_layer)
psdm = input(*psdm_layer)
nwell = input(*nwell_layer)
li1 = input(*li1_layer)
met1 = input(*met1_layer)
ring = (((tap & psdm) - nwell) & li1 & met1).merged
holes = ring.holes.data

# Set up the report
rdb = RBA::ReportDatabase.new("guard ring")
rdb.description = "SKY130 guard ring rule"
rdb.generator = "rules/sky130_guard_ring.drc"
rdb.original_file = $input
rdb.top_cell_name = top
rdb_cell = rdb.create_cell(top)
open_category = rdb.create_category("no_closed_ring")
open_category.description = "No closed ring of p-tap, li1 and met1 encloses the group"
far_category = rdb.create_category("ring_too_far")
far_category.description = "The ring around the group is more than #{distance} um from it"

# Keep abutting units apart, which merged semantics would join
device_shapes = devices.data.dup
device_shapes.merged_semantics = false

# Judge each group
limit = (distance / dbu).round
failures = 0
groups.data.each do |group|
  members = device_shapes.interacting(RBA::Region.new(group))
  extent = members.bbox
  where = extent.to_dtype(dbu)
  count = members.count
  label = count == 1 ? "1 device" : "#{count} devices"

  # Find the holes that contain every device of the group
  enclosing = holes.each.select { |hole| (members - RBA::Region.new(hole)).is_empty? }
  next if enclosing.any? { |hole| hole.bbox.inside?(extent.enlarged(limit, limit)) }

  if enclosing.empty?
    category = open_category
    message = "no closed ring of p-tap, li1 and met1 around #{label} at #{where}"
  else
    category = far_category
    gap = enclosing.map { |hole| hole.bbox }.map do |box|
      [extent.left - box.left, extent.bottom - box.bottom, box.right - extent.right, box.top - extent.top].max
    end.min
    message = "ring #{(gap * dbu).round(3)} um from #{label} at #{where}, more than #{distance} um"
  end
  item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
  item.add_value(where)
  item.add_value(message)
  failures += 1
end

# Write the report and the summary
begin
  rdb.save($report)
rescue => error
  stop.call("cannot write #{$report}: #{error.message}")
end
total = groups.count
puts "guard ring: #{total} #{total == 1 ? "group" : "groups"}, #{failures} without a closed ring within #{distance} um"
if failures > 0
  $stdout.flush
  exit 1
end
