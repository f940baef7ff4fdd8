# ==============================================================================
# Makefile  Simulation, layout, tests and sign-off of the RASTIA front end
# ==============================================================================
CONFIGS   := $(wildcard signoff/*.toml)
CONFIG    := signoff/rastia.toml
BENCHES   := dc ac zin loop bufloop wake startup idd pd offset noise psrr burst ratio rerange autorange model
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
KLAYOUT   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CELLS     := $(patsubst layout/%.py,%,$(wildcard layout/rastia_*.py))
GDS       := $(CELLS:%=build/gds/%.gds)
IVERILOG  := iverilog -g2012 -Wall
CTRL_SIM  := build/rtl/burst_ctrl.vvp

CROSSINGS := crossings/rastia_crossings.toml
CROSS_AT  := ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs
LOCKED_AT := tt,ss_cold,ff_hot

.PHONY: all sim logic flow test unit layout plot datasheet rules signoff pending crossings pd_levels spread clean

all: test

# ---------------------------------------------------------------- main job
# Every bench of the whole circuit at the typical corner in one call, which
# keeps SIM_JOBS runs going side by side. All benches run, and the exit
# status is non-zero if any row was missed.
SIM_JOBS ?= $(shell nproc)

sim: $(GDS) $(CTRL_SIM)
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(SIM_JOBS)

# ---------------------------------------------------------------- controller
# The burst bench loads this file into ngspice through d_cosim.
$(CTRL_SIM): benches/burst_ctrl.sv rtl/rastia_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s burst_ctrl -o $@ $^

# Both RTL benches run into build/logic. The target fails unless each one
# prints its figure and that figure is zero.
logic:
	@status=0; \
	SIGNOFF_DIR= rtl/sim.sh bench || status=1; \
	SIGNOFF_DIR= rtl/sim.sh reset || status=1; \
	grep -qx 'failures = 0' build/logic/rastia_ctrl_tb.log || status=1; \
	grep -qx 'unknowns = 0' build/logic/rastia_ctrl_reset_tb.log || status=1; \
	exit $$status

flow:
	flow/run.sh

# ---------------------------------------------------------------- layout
# Every cell is drawn by its own script, which writes build/gds/CELL.gds.
build/gds/%.gds: layout/%.py layout/drawing.py
	$(KLAYOUT) $<

layout:
	@for cell in $(CELLS); do $(KLAYOUT) layout/$$cell.py || exit 1; done

plot: layout
	$(KLAYOUT) layout/plot.py

# The datasheet's curves from the last whole sign-off run, named by RUN.
RUN ?= $(error name the sign-off run, for example make datasheet RUN=S3)
datasheet:
	$(PYTHON) doc/plot_datasheet.py build/signoff/rastia $(RUN)

rules: $(GDS)
	@status=0; for cell in $(CELLS); do \
	    $(PYTHON) -m rastia.rules build/gds/$$cell.gds --top $$cell || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- tests
# The pending list is printed whatever the verdict, then the verdict stands.
test: unit
	@status=0; $(MAKE) --no-print-directory layout rules signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(GDS) $(CTRL_SIM)
	@status=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ---------------------------------------------------------------- crossings
# Outside sign-off: the benches and each drawn cell's row at the crossed
# corners, and the limit cases at the locked ones too. Every run is printed,
# misses too, into build/crossings.
crossings: $(GDS)
	@mkdir -p build/crossings; status=0; \
	signoff sim $(CROSSINGS) dc ac zin loop bufloop wake startup idd pd noise psrr rerange ratio \
	    --corner $(CROSS_AT) --samples 0 --out build/crossings/benches \
	    > build/crossings/benches.log 2>&1 || status=1; \
	for cell in $(CELLS); do \
	    bench=$$(sed -n 's/^name = "\(.*\)"/\1/p' crossings/$${cell}_crossings.toml); \
	    signoff sim crossings/$${cell}_crossings.toml $$bench --corner $(CROSS_AT) \
	        --out build/crossings/$$cell > build/crossings/$$cell.log 2>&1 || status=1; \
	done; \
	signoff sim $(CROSSINGS) overload --corner $(LOCKED_AT),$(CROSS_AT) --at rng=0,1 \
	    --out build/crossings/overload > build/crossings/overload.log 2>&1 || status=1; \
	signoff sim $(CROSSINGS) range_change --corner $(LOCKED_AT),$(CROSS_AT) \
	    --out build/crossings/range_change > build/crossings/range_change.log 2>&1 || status=1; \
	cat build/crossings/*.log; exit $$status

# Outside sign-off: the 500 to 50 kOhm ratio on 30 mismatch samples at tt,
# the stretch row ratio_500k_spread.
spread: $(GDS)
	signoff sim $(CROSSINGS) ratio --corner tt --out build/crossings/spread

# Outside sign-off: the spread of every inner node's power-down level when
# started from VDDA and from VSS, each range, VDDD present and absent.
pd_levels: $(GDS)
	signoff sim $(CROSSINGS) pd_levels --corner $(LOCKED_AT) --at rng=0,1,2 --at vddd_on=1,0 \
	    --out build/crossings/pd_levels

clean:
	rm -rf build .pytest_cache rastia/__pycache__ tests/__pycache__
