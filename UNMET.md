# What is not done

The one list of what is not done: every figure that misses its target, and every id of the
brief (../shared/spec/brief.yaml, copied to docs/brief.yaml) not yet built and proven. An id
is proven by the tests docs/proofs.yaml names; tests/test_unmet.py fails when an id is in
neither place, in both, or when a mapped test does not exist. CI prints this file. No release
is cut while a row remains.

## Figures not yet met

| figure | target | measured | issue |
|---|---|---|---|
| inv_1 FO4 delay (average of cell_rise and cell_fall), tt_025C_1v80, 50 ps input slew, FO4 of each cell's own input (ours 11.24 fF, hs 11.65 fF), each inverter extracted by the same Magic R+C flow in the same bench (bench/compare.md) | no slower than sky130_fd_sc_hs__inv_1 on those terms: 75.6 ps (its nfet is nfet_01v8_lvt) | 78.5 ps (nfet_01v8 and pfet_01v8, chosen for 13 x less leakage with A low; cells/ondivra__inv_1/cell.yaml); 13 % faster than sky130_fd_sc_hd__inv_1 on the same terms (90.3 ps) | 2, 6 |

## Brief ids not yet built and proven

| id | what is missing | issue |
|---|---|---|
| `cell.tff_1` | ondivra__tff_1 is drawn, DRC/LVS clean, abuts (ours and hs), divides on its extracted netlist at every margin corner (issue 7); not yet routed in a block, and no Liberty or timing view | later |
| `cell.div23_1` | ondivra__div23_1 is drawn, DRC/LVS clean, abuts (ours and hs), divides by 2 and 3 on its extracted netlist at every margin corner (issue 7); not yet routed in a block (the programmable divider), and no Liberty or timing view | later |
| `cell.div23ao_1` | ondivra__div23ao_1 not built | later |
| `cell.clkbuf_8` | ondivra__clkbuf_8 not built | later |
| `cell.inv_2` | ondivra__inv_2 not built | later |
| `cell.inv_4` | ondivra__inv_4 not built | later |
| `cell.inv_8` | ondivra__inv_8 not built | later |
| `cell.buf_2` | ondivra__buf_2 not built | later |
| `cell.buf_4` | ondivra__buf_4 not built | later |
| `cell.buf_8` | ondivra__buf_8 not built | later |
| `cell.clkbuf_4` | ondivra__clkbuf_4 not built | later |
| `cell.clkbuf_16` | ondivra__clkbuf_16 not built | later |
| `cell.tie_1` | ondivra__tie_1 not built | later |
| `cell.fill` | fill_1 built; the wider fills (2, 4, 8 sites) not built | later |
| `cell.div23pc_1` | ondivra__div23pc_1 not built | later |
| `check.independent_bench` | the bench checks every cell of the Liberty (inv_1, tap_1, fill_1); the sequential cells have no Liberty yet (timing views: a later issue); lacking: ondivra__tff_1, ondivra__div23_1 | later |
| `view.liberty` | sequential cells have no Liberty yet (timing views: a later issue); lacking: ondivra__tff_1, ondivra__div23_1 | later |
| `view.verilog` | the two sequential cells have behavioural models but no specify block (timing views: a later issue); lacking: ondivra__tff_1, ondivra__div23_1 | later |
| `check.regenerated` | their LEF and report are regenerated and compared; no Liberty to compare; lacking: ondivra__tff_1, ondivra__div23_1 | later |
| `check.sta_read` | no Liberty of the sequential cells for OpenSTA to read; lacking: ondivra__tff_1, ondivra__div23_1 | later |
| `fig.margin_corners` | the ratioed nodes of tff_1 and div23_1 are listed in their cell.yaml, and the cells divide at every margin corner; the margin of each node is not yet measured and stated | later |
| `fig.mc_margin` | no ratioed cell yet | later |
| `fig.fmin_fmax` | no divider cell yet | later |
| `proof.prog_divider` | no routed divider yet (the cells exist: issue 7) | later |
| `ci.order` | `make test` builds and tests the central cells (tff_1, div23_1) before any other cell's steps and the routed blocks (tests/test_ci_order.py); the sequential cells' Liberty arcs do not exist yet, so their place in the order is not proven | later |
| `ci.time` | measured in each issue's note (benchmark of `.ci/run` on 2 cores), not proven by a test in the run it would time | 6 |
| `cell.div45_1` | next release | later |
