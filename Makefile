# Ondivra: build every cell, every view and every report into build/ (make all),
# then the tests (make test).  Targets name the artefacts they make.
# Parallelism: make -j$(nproc) over cells; each ngspice run uses one thread.

PYTHON ?= python3
export TMPDIR := /tmp
export PYTHONDONTWRITEBYTECODE := 1

SELF    := $(firstword $(MAKEFILE_LIST))
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
B       := build
JOBS    ?= $(shell nproc)

# The cells, from ondivra/common.py (one list for make and Python): CENTRAL_CELLS come first and
# CI builds and tests their steps before the others (`test` below).  SEQUENTIAL_CELLS have no
# Liberty yet (their timing views are not built: UNMET.md, view.liberty): no characterization, and their
# functional check is the proofs of ondivra/proof on the extracted netlist, not funcsim.
pycells    = $(shell $(PYTHON) -c 'from ondivra import common; print(*common.$(1))')
CELLS      := $(call pycells,CELLS)
CENTRAL    := $(call pycells,CENTRAL_CELLS)
SEQUENTIAL := $(call pycells,SEQUENTIAL_CELLS)
LIBCELLS   := $(filter-out $(SEQUENTIAL),$(CELLS))
ifeq ($(CELLS),)
$(error no cells: `$(PYTHON) -c 'from ondivra import common'` failed)
endif

# The proofs of each sequential cell: python3 -m ondivra.proof <cell> <proof>
PROOFS_ondivra__tff_1   := waves speed
PROOFS_ondivra__div23_1 := waves forbidden speed
PROOF_INV := ondivra__inv_1

PYSRC   := $(wildcard ondivra/*.py)

.PHONY: all central cells views reports block test check-env deps update-lib clean
.DELETE_ON_ERROR:

# The kit, the flow and every tool are checked before anything is built: with PDK=nokit or
# PDK_ROOT unset, make stops here with one line naming what is missing.
ifneq ($(filter-out clean deps,$(or $(MAKECMDGOALS),all)),)
ENV_MSG := $(shell $(PYTHON) -m ondivra.env --kit-only 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(ENV_MSG))
endif
endif

all: cells views reports block

check-env:
	@$(PYTHON) -m ondivra.env

# apt packages and the Python requirements (the README's commands run this first)
APT_PACKAGES := make git procps time
deps:
	apt-get update -qq
	apt-get install -y -qq --no-install-recommends $(APT_PACKAGES) >/dev/null
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# ---------------------------------------------------------------- per cell
gds      = $(B)/$(1)/layout/$(1).gds
# the shared layout code a cell's layout.py imports: ondivra/layout.py, and the E-TSPC
# flip-flop (ondivra/etspc.py) for the cells that import it
layout_src = ondivra/layout.py $(if $(shell grep -ls 'import etspc' cells/$(1)/layout.py),ondivra/etspc.py)
TAPGDS  := $(B)/ondivra__tap_1/layout/ondivra__tap_1.gds

define CELL_RULES
$(B)/$(1)/layout/$(1).gds: cells/$(1)/layout.py $(call layout_src,$(1))
	$$(PYTHON) cells/$(1)/layout.py $$@
$(B)/$(1)/netlist/$(1).spice: cells/$(1)/$(1).sch ondivra/netlist.py
	$$(PYTHON) -m ondivra.netlist $(1)
$(B)/$(1)/drc/drc.ok: $(B)/$(1)/layout/$(1).gds $(TAPGDS) ondivra/drc.py
	$$(PYTHON) -m ondivra.drc $(1)
$(B)/$(1)/boundary/boundary.ok: $(B)/$(1)/layout/$(1).gds ondivra/boundary.py
	$$(PYTHON) -m ondivra.boundary $(1)
$(B)/$(1)/lvs/lvs.ok: $(B)/$(1)/layout/$(1).gds $(B)/$(1)/netlist/$(1).spice ondivra/lvs.py ondivra/extract.py
	$$(PYTHON) -m ondivra.lvs $(1)
$(B)/$(1)/extract/$(1).rc.spice: $(B)/$(1)/layout/$(1).gds cells/$(1)/$(1).sch ondivra/netlist.py ondivra/extract.py
	$$(PYTHON) -m ondivra.extract $(1)
endef
# cells with Liberty: the functional check on the extracted netlist, and characterization
define LIB_CELL_RULES
$(B)/$(1)/funcsim/funcsim.ok: $(B)/$(1)/extract/$(1).rc.spice $(B)/lib/ondivra.v ondivra/funcsim.py ondivra/characterize.py cells/$(1)/cell.yaml
	$$(PYTHON) -m ondivra.funcsim $(1)
$(foreach k,$(CORNERS),
$(B)/$(1)/char/$(k).json: $(B)/$(1)/extract/$(1).rc.spice ondivra/characterize.py cells/$(1)/cell.yaml docs/signoff.yaml
	$$(PYTHON) -m ondivra.characterize $(1) $(k)
)
endef
# sequential cells: the proofs on the extracted netlist (the bench drives CLK through two
# extracted inv_1 and loads Q with four; the Verilog model is the reference)
define PROOF_RULES
$(if $(PROOFS_$(1)),,$(error no PROOFS_$(1) in the Makefile for the sequential cell $(1)))
$(foreach p,$(PROOFS_$(1)),
$(B)/$(1)/proof/$(p).ok: $(B)/$(1)/extract/$(1).rc.spice $(B)/$(PROOF_INV)/extract/$(PROOF_INV).rc.spice $(B)/lib/ondivra.v $(wildcard ondivra/proof/*.py) ondivra/characterize.py cells/$(1)/cell.yaml docs/signoff.yaml
	$$(PYTHON) -m ondivra.proof $(1) $(p)
)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))
$(foreach c,$(LIBCELLS),$(eval $(call LIB_CELL_RULES,$(c))))
$(foreach c,$(SEQUENTIAL),$(eval $(call PROOF_RULES,$(c))))

# a cell's functional check: its proofs (sequential) or funcsim (the others)
check_oks = $(if $(filter $(1),$(SEQUENTIAL)),$(foreach p,$(PROOFS_$(1)),$(B)/$(1)/proof/$(p).ok),$(B)/$(1)/funcsim/funcsim.ok)
step_oks  = $(B)/$(1)/drc/drc.ok $(B)/$(1)/boundary/boundary.ok $(B)/$(1)/lvs/lvs.ok \
            $(B)/$(1)/extract/$(1).rc.spice $(call check_oks,$(1))
CELL_OKS := $(foreach c,$(CELLS),$(call step_oks,$(c)))
CHAR     := $(foreach c,$(LIBCELLS),$(foreach k,$(CORNERS),$(B)/$(c)/char/$(k).json))
GDS      := $(foreach c,$(CELLS),$(call gds,$(c)))

# the central cells' steps (layout, DRC, boundary, LVS, extraction, proofs) and what they need
central: $(foreach c,$(CENTRAL),$(call step_oks,$(c)))

# the abutment array: every ordered pair, both orientations, three rows, alternate rows flipped
$(B)/array/drc/array.ok: $(GDS) ondivra/array.py ondivra/drc.py
	$(PYTHON) -m ondivra.array
# the mixed array: the same with the kit's sky130_fd_sc_hs cells (read from $$FLOW_HOME at run time)
$(B)/array/mixed/array.ok: $(GDS) ondivra/array.py ondivra/drc.py ondivra/hs.py
	$(PYTHON) -m ondivra.array mixed

# no cell of ours equals a kit cell (diff 65/20, poly 66/20, met1 68/20; four orientations)
$(B)/xor/xor.ok: $(GDS) ondivra/xor.py ondivra/layout.py ondivra/hs.py
	$(PYTHON) -m ondivra.xor

cells: $(CELL_OKS) $(B)/array/drc/array.ok $(B)/array/mixed/array.ok $(B)/xor/xor.ok

# ---------------------------------------------------------------- library views (regenerated)
$(B)/lib/ondivra.tlef: ondivra/lef.py docs/signoff.yaml $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
	$(PYTHON) -m ondivra.lef tlef $@
$(B)/lib/ondivra.lef: $(GDS) ondivra/lef.py ondivra/layout.py $(wildcard cells/*/cell.yaml)
	$(PYTHON) -m ondivra.lef lef $@
$(B)/lib/ondivra__%.lib: $(CHAR) ondivra/liberty.py
	$(PYTHON) -m ondivra.liberty $* $@
$(B)/lib/ondivra.v: $(B)/lib/ondivra__tt_025C_1v80.lib ondivra/verilog.py ondivra/characterize.py ondivra/liberty.py $(wildcard cells/*/cell.yaml)
	$(PYTHON) -m ondivra.verilog $< $@

VIEWS := $(B)/lib/ondivra.tlef $(B)/lib/ondivra.lef $(B)/lib/ondivra.v \
         $(foreach k,$(CORNERS),$(B)/lib/ondivra__$(k).lib)
views: $(VIEWS)

# copy the regenerated views and reports over the committed ones (a developer's step, never CI's)
REPORTS := $(foreach c,$(CELLS),$(B)/reports/$(c).md)
update-lib: $(VIEWS) $(REPORTS)
	cp $(VIEWS) lib/
	$(foreach c,$(CELLS),cp $(B)/reports/$(c).md cells/$(c)/report.md;)

# ---------------------------------------------------------------- reports
$(B)/reports/%.md: $(CELL_OKS) $(VIEWS) $(CHAR) ondivra/datasheet.py $(wildcard ondivra/proof/*.py)
	$(PYTHON) -m ondivra.datasheet $* $@
reports: $(REPORTS)

# ---------------------------------------------------------------- the routed blocks
# spine: our cells only, every corner-RC pair; mixed: our cells with sky130_fd_sc_hs cells
block: $(B)/block/signoff.ok $(B)/block_mixed/signoff.ok
# inputs: the views (committed lib/ files where they exist, else build/lib/), every cell's
# GDS, the cells' schematic netlists (LVS reference), the flow files, the block modules
BLOCK_DEPS := $(VIEWS) $(GDS) $(wildcard lib/ondivra*) \
        $(foreach c,$(CELLS),$(B)/$(c)/netlist/$(c).spice) \
        $(wildcard flow/* flow/hooks/*) $(wildcard ondivra/block/*.py) \
        ondivra/drc.py ondivra/extract.py ondivra/lvs.py
$(B)/block/signoff.ok: $(BLOCK_DEPS)
	$(PYTHON) -m ondivra.block
$(B)/block_mixed/signoff.ok: $(BLOCK_DEPS) ondivra/hs.py
	$(PYTHON) -m ondivra.block --block mixed

# ---------------------------------------------------------------- tests
# CI order (docs/deliverables.yaml ci.order): first the central cells' steps, in a make of their own
# (`central`: with only what they need of the other cells, i.e. their layout, extraction and
# characterization, the Liberty and the Verilog), and the tests of those steps; then
# everything else (`all`) and every other test.  A failure in the first half stops the run.
# tests/test_ci_order.py reads this order from `make -B -n test`.
# pytest-xdist spreads the tests over the cores; every test keeps its own run folder.
# whole test files about the central cells' steps only (their LVS damages, their proofs and
# the independent checks of their datasheets' speed claims and proof-table figures)
CENTRAL_TEST_FILES := $(wildcard tests/test_lvs_dividers.py tests/test_proof*.py \
                        tests/test_speed_claims.py tests/test_divider_figures.py)
CENTRAL_TESTS := $(foreach c,$(CENTRAL), \
        tests/test_drc.py::test_cell_drc_clean[$(c)] \
        tests/test_boundary.py::test_cell_boundary_clean[$(c)] \
        tests/test_lvs.py::test_clean_cells_pass[$(c)] \
        tests/test_extract.py::test_rc_ports_in_schematic_order[$(c)] \
        tests/test_extract.py::test_rc_net_capacitance_equals_c_only[$(c)]) \
        $(CENTRAL_TEST_FILES)
test:
	$(MAKE) -f $(SELF) central
	$(PYTHON) -m pytest -ra -n $(JOBS) $(foreach t,$(CENTRAL_TESTS),'$(t)')
	$(MAKE) -f $(SELF) all
	$(PYTHON) -m pytest -ra -n $(JOBS) $(foreach t,$(CENTRAL_TESTS),'--deselect=$(t)') tests

clean:
	rm -rf $(B)
