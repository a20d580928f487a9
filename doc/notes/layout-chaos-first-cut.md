# Chaos oscillator layout first cut

## Resistor chains

Every res_high_po is drawn as a chain of straight pieces without a guard ring of their own, 0.21 um apart, joined in series by metal1 straps alternately at the top and at the bottom. Only the two ends of a chain reach the channel tracks. The generator still draws the li, viali and metal1 contact at both ends with guard 0, so no contact is added. The resistor body is taken from the substrate, which the VSS guard rings of the nfets tie, and the match passes with it on both blocks. Pieces are at most 55 um long at 0.35 um width and 27.5 um at the wider sizes, so the 220 um degeneration resistors of the transconductors fit the height of their pair and tail devices.

Magic's DRC and the KLayout deck both pass with pieces 0.21 um apart, because the rpm layer of one chain merges into one shape. Two chains side by side failed the KLayout deck (rpm.2, 0.68 um between the rpm shapes against 0.84 um), since the device gap of 1.6 um was counted from the poly. Each chain now carries 0.1 um more on either side.

## Pieces missing from the extraction

The first chains placed one generated piece and copied it with getcell and copy. Only one instance of each chain was written, and the match found a quarter of the resistors. Generating every piece at the same staging point lost every second piece as well. Each piece is now generated on its own, at its own staging point.

## Degeneration pieces 0.5 um short

With pieces of 27.5 um the match reported the degeneration resistors at 216 um against 220 um. The piece length was computed by integer division of the schematic length by the piece count, so every piece was drawn 27 um long. The division is done in floating point now.

## MIM capacitors against the channel tracks

A channel margin of 0.8 um put the last metal3 track too close to the MIM capacitors of the row above (capm.11, 1.34 um to unrelated metal3). The margin is 1.2 um.

## Swing lost at ff_hot

The first placement grouped the pairs, the tails and the resistors in rows of their own. Every degeneration node then crossed three rows and ran to a column at the right, with about 100 fF of wiring each and 3.0 pF over the block. The differential swing of x from 4 to 5 us fell to 82 mV at ff_hot against at least 100 mV, and to 3 mV when the degeneration resistors were also 2% short. The rows now hold each transconductor as tail, device, resistor, device and tail, so the degeneration nodes stay inside one row. Channel tracks are packed by the left-edge rule, and only nets that leave the row run to a column. The wiring is 2.3 pF and the swing 268 to 441 mV over the three corners.

## Wire loads in the schematic

The match refuses the chaos oscillator's schematic, because the subcircuit includes the estimated wire capacitors (spice/wires/sonchaos_chaos.spice) and these are ideal elements. The quick match of `signoff extract`, which writes the extracted netlist, passes on the same layout. The include must move out of the subcircuit to the schematic testbenches, where the extracted netlist replaces it after layout.
