# Chaos oscillator layout first cut

## Resistor chains

Every res_high_po is drawn as a chain of straight pieces without a guard ring of their own, 0.21 um apart, joined in series by metal1 straps alternately at the top and at the bottom. Only the two ends of a chain reach the channel tracks. The generator still draws the li, viali and metal1 contact at both ends with guard 0, so no contact is added. The resistor body is taken from the substrate, which the VSS guard rings of the nfets tie, and the match passes with it on both blocks. Pieces are at most 13.75 um long, so a chain is about as tall as the devices beside it, and 55 um for the resistors over 1 mm (the 2600 um sense resistors, 48 pieces each), which fill a row of their own. The reference resistor xrb is nested in the middle of the chain of xry, whose strap across the gap runs just outside the heads.

Magic's DRC and the KLayout deck both pass with pieces 0.21 um apart, because the rpm layer of one chain merges into one shape. Two chains side by side failed the KLayout deck (rpm.2, 0.68 um between the rpm shapes against 0.84 um), since the device gap of 1.6 um was counted from the poly. Each chain now carries 0.1 um more on either side.

## Pieces missing from the extraction

The first chains placed one generated piece and copied it with getcell and copy. Only one instance of each chain was written, and the extraction held 4 of the 12 pieces of the multivibrator. Generating every piece at the same staging point still lost more than half of them. Each piece is now generated on its own, at its own staging point.

## Degeneration pieces 0.5 um short

With pieces of 27.5 um (the limit at the time) the match reported the degeneration resistors at 216 um against 220 um. The piece length was computed by integer division of the schematic length by the piece count, so every piece was drawn 27 um long. The division is done in floating point now.

## MIM capacitors against the channel tracks

A channel margin of 0.8 um put the last metal3 track too close to the MIM capacitors of the row above (capm.11, 1.34 um to unrelated metal3). The margin is 1.2 um.

## Swing lost at ff_hot

The first placement grouped the pairs, the tails and the resistors in rows of their own. Every degeneration node then crossed three rows and ran to a column at the right, with about 100 fF of wiring each and 3.0 pF over the block. The differential swing of x from 4 to 5 us fell to 82 mV at ff_hot against at least 100 mV, and to 3 mV in a denser version of the same grouping whose degeneration resistors were also 2% short. The rows now hold each transconductor as tail, device, resistor, device and tail, so the degeneration nodes stay inside one row. Channel tracks are packed by the left-edge rule, and only nets that leave the row run to a column. The wiring is 2.3 pF and the swing 150 to 414 mV over the three corners, the least at ss_cold. The swing moves by tens of millivolts with small changes of the placement, as expected of a chaotic state, so every change of the drawing needs the bench again.

## Wire loads in the schematic

The match refuses the chaos oscillator's schematic, because the subcircuit includes the estimated wire capacitors (spice/wires/sonchaos_chaos.spice) and these are ideal elements. The quick match of `signoff extract`, which writes the extracted netlist, passes on the same layout. The include must move out of the subcircuit to the schematic testbenches, where the extracted netlist replaces it after layout.
