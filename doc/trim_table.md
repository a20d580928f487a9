<!-- written by scripts/trim_table.tcl (make trim); do not edit -->
# Trim table

The production trim search (tcl/trim.tcl) run on the real-number model, fitted from the block runs at 1.8 V and 27 C with each set of models that the corners and crossings use. Each code is read eight times through the modelled period counter and the code nearest 2.0 MHz is kept. Frequencies in MHz are those of the model.

| models | process | res | cap | code | f0 | f1 | f2 | f3 | f4 | f5 | f6 | f7 | f8 | f9 | f10 | f11 | f12 | f13 | f14 | f15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | nominal | nominal | 4 | 1.5526 | 1.6628 | 1.7650 | 1.8890 | 1.9753 | 2.0447 | 2.1600 | 2.2914 | 2.3677 | 2.4682 | 2.6197 | 2.7222 | 2.7960 | 2.9091 | 3.0217 | 3.1128 |
| ss | ss | high | high | 10 | 1.2119 | 1.2969 | 1.3814 | 1.4642 | 1.5433 | 1.5972 | 1.6780 | 1.7882 | 1.8561 | 1.9341 | 2.0369 | 2.0956 | 2.1903 | 2.2543 | 2.3616 | 2.4372 |
| ff | ff | low | low | 0 | 2.0552 | 2.2008 | 2.3854 | 2.4980 | 2.4980 | 2.7211 | 2.8881 | 3.0593 | 3.1904 | 3.3755 | 3.5996 | 3.7515 | 3.7449 | 3.7449 | 3.7493 | 3.9216 |
| sf | sf | nominal | nominal | 4 | 1.6377 | 1.7067 | 1.8449 | 1.8807 | 2.0069 | 2.0860 | 2.2222 | 2.3130 | 2.4446 | 2.5266 | 2.6534 | 2.7292 | 2.8294 | 2.9630 | 3.0843 | 3.1793 |
| fs | fs | nominal | nominal | 5 | 1.4936 | 1.6178 | 1.7227 | 1.8328 | 1.9542 | 1.9596 | 2.1018 | 2.2184 | 2.3146 | 2.4455 | 2.5508 | 2.6756 | 2.9038 | 2.9277 | 2.9439 | 2.9425 |
| ss_passives_low | ss | low | low | 0 | 2.0311 | 2.1776 | 2.3055 | 2.4142 | 2.5137 | 2.6534 | 2.8181 | 2.9712 | 3.1189 | 3.2323 | 3.3988 | 3.5398 | 3.6509 | 3.7559 | 3.8694 | 4.0025 |
| ff_passives_high | ff | high | high | 9 | 1.2425 | 1.3037 | 1.4184 | 1.4777 | 1.5459 | 1.6068 | 1.6927 | 1.7758 | 1.8648 | 1.9626 | 2.0434 | 2.1527 | 2.2362 | 2.3063 | 2.3863 | 2.4307 |
