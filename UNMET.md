# What is not done

The one list of what is not done: every figure that misses its target, and every id of the
deliverables list (../shared/spec/deliverables.yaml, copied to docs/deliverables.yaml) not yet
built and proven. An id is proven by the tests docs/proofs.yaml names; tests/test_unmet.py fails
when an id is in neither place, in both, or when a mapped test does not exist. CI prints this
file. No release is cut while a row remains.

## Figures not yet met

| figure | target | measured | why |
|---|---|---|---|
| inv_1 FO4 delay (average of cell_rise and cell_fall), tt_025C_1v80, 50 ps input slew, FO4 of each cell's own input (ours 11.24 fF, hs 11.65 fF), each inverter extracted by the same Magic R+C flow in the same bench (bench/compare.md) | no slower than sky130_fd_sc_hs__inv_1 on those terms: 75.6 ps (its nfet is nfet_01v8_lvt) | 78.5 ps (nfet_01v8 and pfet_01v8, chosen for 13.6 x less leakage with A low than hs inv_1; cells/ondivra__inv_1/cell.yaml); 13 % faster than sky130_fd_sc_hd__inv_1 on the same terms (90.3 ps) | a faster inv_1 needs the nfet_01v8_lvt and its leakage; not chosen |

## Deliverables not yet built and proven

| id | what is missing | why |
|---|---|---|
| `cell.tff_1` | ondivra__tff_1 is drawn, DRC/LVS clean, abuts (ours and hs) and divides on its extracted netlist at every margin corner; it is in no routed block and has no Liberty or timing view | its timing views (Liberty arcs, specify) are not built, and a routed block needs them |
| `cell.div23_1` | ondivra__div23_1 is drawn, DRC/LVS clean, abuts (ours and hs) and divides by 2 and 3 on its extracted netlist at every margin corner; it is in no routed block (the programmable divider) and has no Liberty or timing view | as tff_1 |
| `cell.div23ao_1` | ondivra__div23ao_1 not built | not started |
| `cell.clkbuf_8` | ondivra__clkbuf_8 not built | not started |
| `cell.inv_2` | ondivra__inv_2 not built | not started |
| `cell.inv_4` | ondivra__inv_4 not built | not started |
| `cell.inv_8` | ondivra__inv_8 not built | not started |
| `cell.buf_2` | ondivra__buf_2 not built | not started |
| `cell.buf_4` | ondivra__buf_4 not built | not started |
| `cell.buf_8` | ondivra__buf_8 not built | not started |
| `cell.clkbuf_4` | ondivra__clkbuf_4 not built | not started |
| `cell.clkbuf_16` | ondivra__clkbuf_16 not built | not started |
| `cell.tie_1` | ondivra__tie_1 not built | not started |
| `cell.fill` | fill_1 built; the wider fills (2, 4, 8 sites) not built | not started |
| `cell.div23pc_1` | ondivra__div23pc_1 not built | not started |
| `check.independent_bench` | the bench checks every cell of the Liberty (inv_1, tap_1, fill_1); the sequential cells have no Liberty to check; lacking: ondivra__tff_1, ondivra__div23_1 | no Liberty of the sequential cells (view.liberty) |
| `view.liberty` | no Liberty of the sequential cells (clock-to-Q, MC setup and hold, minimum pulse width, minimum period); lacking: ondivra__tff_1, ondivra__div23_1 | the sequential arcs of the characterizer are not built |
| `view.verilog` | the two sequential cells have behavioural models (lib/ondivra.v) but no specify block; and their state regs start X and stay X (S3 <= ~S3), where the cells leave any power-up state within two clock edges (tff_1 toggles from any state; div23_1 leaves 10 on the first edge: proof `forbidden`); lacking: ondivra__tff_1, ondivra__div23_1 | no Liberty to read delays from; the model's power-up is not yet written |
| `check.regenerated` | their LEF and report are regenerated and compared; no Liberty to compare; lacking: ondivra__tff_1, ondivra__div23_1 | no Liberty of the sequential cells |
| `check.sta_read` | no Liberty of the sequential cells for OpenSTA to read; lacking: ondivra__tff_1, ondivra__div23_1 | no Liberty of the sequential cells |
| `fig.margin_corners` | the ratioed nodes of tff_1 and div23_1 are listed in their cell.yaml, and the cells divide at every margin corner (proof `waves`, 1 GHz); the margin of each node is not measured or stated | no margin measurement is built |
| `fig.mc_margin` | no Monte Carlo make target; both sequential cells are ratioed (every inner node of tff_1 and div23_1 is ratioed and dynamic), so the figure applies to them | the Monte Carlo run (spec monte_carlo, *_mm sections) is not built |
| `fig.fmin_fmax` | fmin is not measured at all; fmax only as the datasheets' speed figure (tt and ss, grid 1 to 6 GHz 0.5 GHz apart, every CLK transition of the divider envelope, Q into 4 x ondivra__inv_1), not at ff, sf, fs or fmin_corner, not across Q loads up to max_capacitance, and not beside sky130_fd_sc_hd__clkbuf_4 and dfxtp_1 in the same bench | the fmin search and the kit comparison bench are not built; the cells have no Liberty max_capacitance to bound the load |
| `fig.speed_vs_kit` | not measured: no bench of sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hs__dfxtp_1 wired as divide-by-2; target >= 2.5 x hd dfxtp_1 and >= 1.7 x hs dfxtp_1 at every margin corner | the kit comparison bench is not built |
| `fig.energy_vs_kit` | not measured against sky130_fd_sc_hs__dfxtp_1; the cells' own VPWR energy per clock at 1 GHz, tt, is in their datasheets (proof `waves`); target <= 1.0 x hs dfxtp_1 at 0.8 x own fmax and <= 1.5 x at 1 GHz | the kit comparison bench is not built |
| `fig.static_current` | the supply current with the clock stopped is not measured in any state, not in the datasheets and not in Liberty | not built |
| `proof.envelope` | the speed grid covers every CLK transition of the envelope (10 to 122.4745 ps, at most T/4) at tt and ss only, 0.5 GHz apart from 1 GHz, at one Q load (4 x ondivra__inv_1); the envelope asks every margin corner, a 0.1 GHz grid from the stated fmin, and Q loads from 0.5 fF to the Liberty max_capacitance | no fmin and no Liberty max_capacitance; the full grid is not built |
| `proof.clean_output` | not met: Q is a pulse, not a clock. Q = CLK & !Q2B (tff_1: CLK & !S3): Q is high only for the CLK-high half after every N-th rising edge, a duty of 1/(2N) (25 % at /2, 17 % at /3; proof `waves` at every margin corner, 1 GHz, Q into 4 x ondivra__inv_1), where a clean output is 50 % at /2 and 33 or 67 % at /3 | the E-TSPC cells drive Q from the stage-3 node, which holds the state only while CLK is high; a held output needs another stage, not built |
| `proof.prog_divider` | no routed programmable divider of cascaded div23_1 | the cells have no Liberty, so no block can be timed |
| `ci.order` | `make test` builds and tests the central cells (tff_1, div23_1) before any other cell's steps and the routed blocks (tests/test_ci_order.py); the sequential cells' Liberty arcs do not exist, so their place in the order is not proven | no Liberty of the sequential cells |
| `ci.time` | measured in each change's note (`.ci/run` on 2 cores), not proven by a test in the run it would time | a test cannot time the run it is part of |
| `cell.div45_1` | next release | release 2 |
