# LU.b on every part of the N+ diffusion outside NWell: none more than 20 um from a substrate tie.
# The kit's deck marks only a shape that no grown tie touches at all, so a long channel whose end
# is near a tie passes there. Run: klayout -b -r layout/lu_b.drc -rd input=GDS -rd top=CELL

raise "lu_b: no input (-rd input=GDS)" unless $input && !$input.empty?
raise "lu_b: no top cell (-rd top=CELL)" unless $top && !$top.empty?
raise "lu_b: #{$input} does not exist" unless File.file?($input)

source($input)
raise "lu_b: #{$input} has no cell #{$top}" unless source.layout.cell($top)
source($input, $top)
flat
verbose(false)

# layers and derivations as the kit's deck makes them
activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
pwell_block = input(46, 21)

pwell = extent.sized(1.0).not(pwell_block).not(nwell)
ptap = activ.and(psd).and(pwell)
nact = activ.not(psd.join(nsd_block)).and(pwell)

# the ties grown by 20 um in 0.5 um steps, each step limited to an octagon, as the kit grows them
limit = 20.0
grown = ptap.dup
step = 0.0
while step < limit
  grown = grown.sized(0.5.um, octagon_limit)
  step += 0.5
end

far = nact.not(grown)
parts = far.data.each.collect { |polygon| polygon.bbox.to_dtype(source.layout.dbu) }
parts.sort_by! { |box| [box.left, box.bottom] }

puts "lu_b #{$top}: #{parts.size} part(s) of N+Activ more than #{limit} um from a substrate tie"
parts.each do |box|
  puts format("  %.3f %.3f %.3f %.3f", box.left, box.bottom, box.right, box.top)
end
exit(parts.empty? ? 0 : 1)
