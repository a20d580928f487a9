# Ring frequency set by threshold voltages

## Starved inverters trip near Vth

Each stage of the five-stage ring drove the next starved inverter directly, so a node only had to ramp from its rail to about one threshold voltage before the next stage turned. The period followed C (Vthn + |Vthp|) / I, and the ring ran at 107.5 MHz at ss_cold, 185.2 MHz at tt and 281.8 MHz at ff_hot with the 10 uA of iring nearly constant over the corners. The ring now has three cells, each a starved stage read by a plain inverter with its threshold near VDD/2, so the period follows C VDD / I and the threshold voltages drop out.

## Charge sharing at the starve drains

A plain inverter behind each stage of the old kind oscillated at about 700 MHz with a 0.5 V swing. The starve devices at the rails fall into triode while their stage is off, and the node picks up a step of about 0.3 V from their channel charge when the stage switches. Moving the starve devices to the stage node made it worse (27 MHz), because the 3/4 um starve nfet then loads the node with most of its 100 fF gate capacitance. The starve currents are now steered by a pair of switches between the stage node and the opposite rail, so the sources stay saturated and their drain voltage does not change at an edge.

## Two cells did not oscillate

A ring of two cells and a closing inverter (five inversions) came to rest at its mid point at tt, because only the two stage nodes give slow poles. With dump switches driven by the stage input, the rest point also had no gain. Three cells give three slow poles, and cell 3 feeds cell 1 with its complementary outputs swapped, which gives the odd inversion without a closing stage. The ring starts from the operating point at every corner run.
