# ============================================================================
# mim_clear.drc  nothing of the lower layers under a MIM
# ============================================================================

# The kit's capm.10 keeps nwell, diffusion, tap, poly, li1 and metal1 from
# straddling a MIM's edge, and neither DRC deck checks it. This layout keeps
# those layers and metal2 clear of every MIM, which is stricter.
# Run: klayout -b -r layout/mim_clear.drc -rd input=build/layout/cedstore_core.gds

threads(1)
source($input)

capm = input(89, 44)
layers = {
  "nwell" => [64, 20], "diff" => [65, 20], "tap" => [65, 44], "poly" => [66, 20],
  "li1" => [67, 20], "met1" => [68, 20], "met2" => [69, 20]
}

found = []
layers.each do |name, (layer, datatype)|
  under = input(layer, datatype).overlapping(capm)
  count = under.count
  next if count == 0
  box = under.bbox
  found << "#{name}: #{count} shapes under a MIM, first within #{box}"
end

if found.empty?
  puts "mim_clear: nothing under #{capm.count} MIMs"
else
  raise "mim_clear: " + found.join("; ")
end
