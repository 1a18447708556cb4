# Metal1 to Metal5 fill of mekra_seq, run on the active layout by flow/density_fill.py.
# The kit's own metal filler takes its fill spacing from a dialog, 1.5 um on Metal1 and
# Metal2 and 2.0 um above, which leaves this 95 um block at 20 to 30% against the 35% minimum
# of Mn.j/k. This one keeps the kit's patterns and keep-outs with the spacings below.

# KEEP-OUTS (MnFil.c 0.42 um to metal, MnFil.d 1.0 um to TRANS)
trans = input(26, 0)
no_metal_fill = input(160, 0)
die = extent

# LAYERS: number, GDS layer and spacing between fill squares. MnFil.b allows 0.42 um; 0.5 um
# puts Metal1 to Metal3 at 43 to 46%, 0.8 um the emptier Metal4 and Metal5 at 50 to 51%, all
# inside the 35 to 60% of Mn.j/k (flow/run.sh prints them in build/flow/fill.log).
layers = [[1, 8, 0.5], [2, 10, 0.5], [3, 30, 0.5], [4, 50, 0.8], [5, 67, 0.8]]

layers.each do |index, number, distance|
  metal = input(number, 0)
  filler = input(number, 22)
  keep_out = metal.sized(0.42, "square_limit") | filler.sized(0.42, "square_limit") |
    trans.sized(1.0, "square_limit") | input(number, 23) | input(number, 24) | trans | no_metal_fill

  # PATTERNS: the kit's large square of two 1 um squares and their gap, then 1 um squares
  small = 1.0
  large = small + distance + small
  large_cell = fill_pattern("Met#{index}_M_FILL_CELL").shape(number, 22, box(0.0, 0.0, large, large))
  small_cell = fill_pattern("Met#{index}_S_FILL_CELL").shape(number, 22, box(0.0, 0.0, small, small))
  left = (die - keep_out).fill_with_left(large_cell, hstep(large + distance), vstep(large + distance))
  left.fill(small_cell, hstep(small + distance), vstep(small + distance))
end
