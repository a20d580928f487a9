# Bent resistors failed the layout match

The first layout of the multivibrator drew each res_high_po longer than 60 um as one generated serpentine (the generator's snake mode). The match then failed on every bent resistor: the 2 x 73.5 um reference resistor extracted to 148.98 um and each 220 um degeneration resistor to 216.23 um, beyond the 1% that the match allows. The serpentine's bends add or remove length depending on the width and the number of bends, and in snake mode the ends are drawn with no metal.

Long resistors are drawn as straight pieces in series instead. The match merges series resistors, so the schematic keeps one device, and the extracted lengths agree exactly.

## Pieces through the channel tracks

The pieces were first limited to 30 um, each with its own guard ring, 1.6 um apart, and every junction was routed through the channel tracks. The chaos oscillator's six 2600 um sense resistors alone would have needed over 500 pieces, so the resistors are now drawn as dense chains (Chaos oscillator layout first cut, section Resistor chains).
