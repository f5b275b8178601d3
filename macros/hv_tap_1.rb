require "voles_cell"

# substrate tie below the well edge, NWell tie in an opening of the pSD
Voles.cell("hv_tap_1", 1) do |cell|
  width = Voles.t(:site, :width)
  tie = Voles.t(:tap, :tie_width)
  high = Voles.t(:tap, :tie_height)
  left = (width - tie) / 2
  overlap = Voles.t(:contact, :size) / 2 + Voles.t(:contact, :metal_end)
  substrate = Voles.t(:tap, :substrate_tie_top)
  nwell = Voles.t(:tap, :nwell_tie_bottom)
  opening = Voles.t(:tap, :psd_opening)
  implant = 0.03

  cell.frame
  cell.psd(substrate - high - implant, opening[0])
  cell.psd(opening[1], Voles.t(:site, :height))

  cell.um("Activ", left, substrate - high, left + tie, substrate)
  cell.um("Activ", left, nwell, left + tie, nwell + high)
  [substrate - high / 2, nwell + high / 2].each do |y|
    cell.contacts(Voles.nm(width / 2), Voles.nm(y) - 80, Voles.nm(y) + 80)
  end

  cell.um("Metal1", width / 2 - 0.08, 0.0, width / 2 + 0.08, substrate - high / 2 + overlap)
  cell.um("Metal1", width / 2 - 0.08, nwell + high / 2 - overlap, width / 2 + 0.08, Voles.t(:site, :height))
end
