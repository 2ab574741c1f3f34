# Ondivra: build every cell, every view and every report into build/ (make all),
# then the tests (make test).  Targets name the artefacts they make.
# Parallelism: make -j$(nproc) over cells; each ngspice run uses one thread.

PYTHON ?= python3
export TMPDIR := /tmp
export PYTHONDONTWRITEBYTECODE := 1

CELLS   := ondivra__inv_1 ondivra__tap_1 ondivra__fill_1
LOGIC   := ondivra__inv_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
B       := build
JOBS    ?= $(shell nproc)

PYSRC   := $(wildcard ondivra/*.py)

.PHONY: all cells views reports block test check-env deps update-lib clean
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
TAPGDS  := $(B)/ondivra__tap_1/layout/ondivra__tap_1.gds

define CELL_RULES
$(B)/$(1)/layout/$(1).gds: cells/$(1)/layout.py ondivra/layout.py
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
$(B)/$(1)/funcsim/funcsim.ok: $(B)/$(1)/extract/$(1).rc.spice $(B)/lib/ondivra.v ondivra/funcsim.py ondivra/characterize.py cells/$(1)/cell.yaml
	$$(PYTHON) -m ondivra.funcsim $(1)
$(foreach k,$(CORNERS),
$(B)/$(1)/char/$(k).json: $(B)/$(1)/extract/$(1).rc.spice ondivra/characterize.py cells/$(1)/cell.yaml docs/signoff.yaml
	$$(PYTHON) -m ondivra.characterize $(1) $(k)
)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

CELL_OKS := $(foreach c,$(CELLS),$(B)/$(c)/drc/drc.ok $(B)/$(c)/boundary/boundary.ok \
              $(B)/$(c)/lvs/lvs.ok $(B)/$(c)/funcsim/funcsim.ok)
CHAR     := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(B)/$(c)/char/$(k).json))
GDS      := $(foreach c,$(CELLS),$(call gds,$(c)))

# the abutment array: every ordered pair, both orientations, three rows, alternate rows flipped
$(B)/array/drc/array.ok: $(GDS) ondivra/array.py ondivra/drc.py
	$(PYTHON) -m ondivra.array
# the mixed array: the same with the kit's sky130_fd_sc_hs cells (read from $$FLOW_HOME at run time)
$(B)/array/mixed/array.ok: $(GDS) ondivra/array.py ondivra/drc.py ondivra/hs.py
	$(PYTHON) -m ondivra.array mixed

# no cell of ours equals a kit cell (diff, tap, poly, li1, met1; four orientations)
$(B)/xor/xor.ok: $(GDS) ondivra/xor.py
	$(PYTHON) -m ondivra.xor

cells: $(CELL_OKS) $(B)/array/drc/array.ok $(B)/array/mixed/array.ok $(B)/xor/xor.ok

# ---------------------------------------------------------------- library views (regenerated)
$(B)/lib/ondivra.tlef: ondivra/lef.py docs/signoff.yaml $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
	$(PYTHON) -m ondivra.lef tlef $@
$(B)/lib/ondivra.lef: $(GDS) ondivra/lef.py ondivra/layout.py $(wildcard cells/*/cell.yaml)
	$(PYTHON) -m ondivra.lef lef $@
$(B)/lib/ondivra__%.lib: $(CHAR) ondivra/liberty.py
	$(PYTHON) -m ondivra.liberty $* $@
$(B)/lib/ondivra.v: $(B)/lib/ondivra__tt_025C_1v80.lib ondivra/verilog.py ondivra/characterize.py ondivra/liberty.py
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
$(B)/reports/%.md: $(CELL_OKS) $(VIEWS) $(CHAR) ondivra/datasheet.py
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
# pytest-xdist spreads the tests over the cores; every test keeps its own run folder
test: all
	$(PYTHON) -m pytest -ra -n $(JOBS) tests

clean:
	rm -rf $(B)
