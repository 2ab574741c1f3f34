# Figures not yet met

Every figure that misses its target is a row here; CI prints this file. No release is cut
while a row remains.

| figure | target | measured | issue |
|---|---|---|---|
| inv_1 FO4 delay (average of cell_rise and cell_fall), tt_025C_1v80, 50 ps input slew, 11.98 fF load (4 x our inv_1 input) | no slower than sky130_fd_sc_hs__inv_1: 67.5 ps (its Liberty, bilinear) | 82.6 ps (extracted RC netlist, bench/compare.md); 11 % faster than sky130_fd_sc_hd__inv_1's netlist in the same bench (92.6 ps) | 2 |
