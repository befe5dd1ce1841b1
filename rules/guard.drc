ring_width = 0.30

raise "guard: no input given (-rd input=...)" if !$input || $input.empty?
raise "guard: no report given (-rd report=...)" if !$report || $report.empty?
raise "guard: #{$input}: layout not found" unless File.file?($input)
raise "guard: #{$input}: layout not readable" unless File.readable?($input)

source($input)
report("goguard guard ring rules", $report)
verbose(false)

# kit layers
activ = input(1, 0)
gatpoly = input(5, 0)
psd = input(14, 0)
nwell = input(31, 0)

# taps and device diffusions
ptap = activ & psd - nwell
ntap = (activ & nwell) - psd
nmos = activ - psd - nwell
pmos = activ & psd & nwell

raise "guard: #{$input}: no ptap or ntap Activ in #{source.cell_name}" if ptap.is_empty? && ntap.is_empty?

# a ring that meets itself only at a point keeps its hole as one polygon, but not once shrunk
shrink = 0.005.um
ptap_holes = ptap.sized(-shrink).holes
ntap_holes = ntap.sized(-shrink).holes
ring_wells = nwell.interacting(ntap.with_holes(1, nil))
open_nmos = nmos.not_inside(ptap_holes)
open_pmos = pmos.not_inside(ntap_holes) + pmos.not_inside(ring_wells)
(open_nmos + open_pmos).output("ring.closed", "NMOS diffusion outside every hole of the ptap ring, or PMOS diffusion outside every hole of the ntap ring or outside that ring's NWell")

# a butted tap inside a ring's hole is not ring
ptap_ring = ptap - ptap.inside(ptap.holes).interacting(nmos)
ntap_ring = ntap - ntap.inside(ntap.holes).interacting(pmos)
narrow = ptap_ring.width(ring_width.um) + ntap_ring.width(ring_width.um)
narrow.output("ring.width", "ring Activ narrower than #{ring_width} um")

(gatpoly & (ptap + ntap)).output("ring.poly", "GatPoly over ring Activ")
