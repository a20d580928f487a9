# Bias run with one reference for every code

The bias run places sixteen bias blocks, one at each trim code, in one operating point. The first deck fed all of them from one 10 uA source on a shared iref node, so each reference diode took a sixteenth of it, and I0 read 0.23 uA at code 0 against 3.6 uA expected. Each block now has its own 10 uA source and 10 Mohm source resistance, and the fit gives Iu = 0.202 uA, an offset of 18.00 units and ima = 2.05 I0 at tt.
