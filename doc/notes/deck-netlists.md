# Deck benches labelled schematic that simulate the extracted section

The datasheet and the design review marked the offset, cmfb, headroom and startup rows as schematic figures, because those benches are decks. Only cmfb and headroom instance the section's allpass and cmfb cells directly. The offset and startup decks instance the whole tap, and the cells.spice of their run folders holds the section as Magic extracted it, so offset_sigma and bias_startup were extracted figures all along (read from the run folders of the whole run at 4b77b75).

Fix: the datasheet, the README and the design review mark offset and startup as extracted, and cmfb and headroom as schematic.
