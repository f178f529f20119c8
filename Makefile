#-------------------------------------------------------------------------------
# Makefile  Mambra benches, tests and sign-off
#-------------------------------------------------------------------------------
CONFIG  ?= signoff/mambra.toml
BENCH   ?= startup
CORNER  ?= tt
PYTHON  ?= python3
JOBS    ?= 4
RECORDS := doc/records
GDS     := build/layout/mambra_core.gds
MERGED  := build/extracted/mambra_core.merged.spice
LDO_GDS    := build/layout/mambra_ldo.gds
LDO_LVS    := build/layout/mambra_ldo.lvs.spice
LDO_MERGED := build/extracted/mambra_ldo.merged.spice
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all help deps check test layout layout-png extract signoff sim pending rules npn-pair ramp-1us ramp-1ms dropout crossings trim-yield slope-shape slope-sweeps datasheet clean

all: check

help:
	@echo "make check          pytest, layouts and own rules, pending list, signoff run"
	@echo "make sim BENCH=startup CORNER=tt   one bench at one corner"
	@echo "make test           pytest alone"
	@echo "make layout         draw the core and the pre-regulator, build/layout/*.gds"
	@echo "make layout-png     pictures of both layouts for the documents"
	@echo "make extract        Magic extraction of both blocks, fingers merged, for the whole-circuit benches"
	@echo "make rules          own LU.b and wide-metal measurement on both GDS files"
	@echo "make npn-pair       npn pair against temperature at three corners (record)"
	@echo "make ramp-1us       1 us supply ramp at ss_cold and ff_hot (record)"
	@echo "make ramp-1ms       1 ms supply ramp at ss_cold, settling and restart peak (record)"
	@echo "make dropout        regulation loss, re-hold and release on a slow dip at three corners (record)"
	@echo "make trim-yield     trim procedure on the model over 20,000 parts a corner (record)"
	@echo "make slope-shape    nominal curve and PWL lift at tt for the slope procedure, mambra/nominal_shape.csv"
	@echo "make slope-sweeps   every trim sample swept at its chosen slope code (record; CORNERS=tt ss_cold ff_hot)"
	@echo "make crossings      shortest benches at the crossings, power-up on 30 seeds at the cold ones (record)"
	@echo "make datasheet      benches of the datasheet curves at every corner, then doc/curve_*.png"
	@echo "make clean          remove build/"

# Python packages of the checks, kept out of HOME
deps:
	@PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 \
	  $(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# whole check, as CI runs it; the sign-off verdict is the last line
check: deps test layout rules extract pending signoff

test:
	$(PYTHON) -m pytest -q tests

# the main configuration runs last, so its verdict is the last line
signoff:
	@status=0; for config in $$(ls signoff/*.toml | sort -r); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Layouts from the kit PCells; the PCell import writes module copies to TMPDIR.
# The pre-regulator's LVS netlist is its schematic without the wire loads,
# which stay in the schematic as long as the whole circuit simulates it.
layout:
	@mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/mambra_core.py $(GDS)
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/mambra_ldo.py $(LDO_GDS)
	grep -v cparasitic design/mambra_ldo.spice > $(LDO_LVS)

layout-png: layout
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r layout/plot.py -rd gds=$(GDS) -rd png=doc/mambra_core_layout.png
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r layout/plot.py -rd gds=$(LDO_GDS) -rd png=doc/mambra_ldo_layout.png

# Magic's extraction of the drawn blocks (signoff extract, with its LVS match),
# and the same netlists with their parallel MOS fingers merged, which
# signoff/mambra.toml simulates in every whole-circuit bench
extract: layout
	signoff extract signoff/mambra_core.toml mambra_core
	$(PYTHON) layout/merge_fingers.py build/extracted/mambra_core.spice $(MERGED)
	signoff extract signoff/mambra_ldo.toml mambra_ldo
	$(PYTHON) layout/merge_fingers.py build/extracted/mambra_ldo.spice $(LDO_MERGED)

# project measurement of LU.b and wide-metal spacing on both blocks
rules:
	$(PYTHON) layout/rules.py $(GDS)
	$(PYTHON) layout/rules.py $(LDO_GDS)

# one bench at one corner while designing
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# npn pair against temperature, the first run of the core design
npn-pair:
	@mkdir -p $(RECORDS)
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) npn_pair --corner $$corner; \
	done 2>&1 | tee $(RECORDS)/npn_pair.txt

# 1 us supply ramp at the extreme corners, outside CI
ramp-1us:
	@mkdir -p $(RECORDS)
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) startup_1us --corner $$corner; \
	done 2>&1 | tee $(RECORDS)/ramp_1us.txt

# 1 ms supply ramp at the slow cold corner, outside CI
ramp-1ms:
	@mkdir -p $(RECORDS)
	@echo "# make ramp-1ms (signoff sim signoff/mambra.toml startup_1ms --corner ss_cold), extracted core, run on $$(date -u +%F)" > $(RECORDS)/ramp_1ms.txt
	signoff sim $(CONFIG) startup_1ms --corner ss_cold --out build/ramp_1ms 2>&1 | tee -a $(RECORDS)/ramp_1ms.txt

# supply levels of regulation loss, re-hold and release on a 2 mV/us dip, outside CI
dropout:
	@mkdir -p $(RECORDS)
	@echo "# make dropout (signoff sim signoff/mambra.toml dropout), extracted core, run on $$(date -u +%F)" > $(RECORDS)/dropout.txt
	signoff sim $(CONFIG) dropout -j 2 --out build/dropout 2>&1 | tee -a $(RECORDS)/dropout.txt

# Shortest bench of each block at the crossings of the ranges, then the power-up
# on 30 fixed seeds at the cold crossings (tt at -40 C and 3.3 V, ff at -40 C and
# 3.6 V with wcs passives, ss_cold), outside CI.
crossings: extract
	@mkdir -p $(RECORDS)
	@echo "# make crossings (signoff sim benches/crossings.toml oppoint rail psrr startup core_loop ldo_loop, then startup on 30 seeds at tt_cold_high --at vdd=3.3, ff_cold_high_wcs and ss_cold), extracted core, run on $$(date -u +%F)" > $(RECORDS)/crossings.txt
	signoff sim benches/crossings.toml oppoint rail psrr startup core_loop ldo_loop \
	  -j $(JOBS) --out build/crossings 2>&1 | tee -a $(RECORDS)/crossings.txt
	signoff sim signoff/mambra_crossings.toml startup --corner tt_cold_high --at vdd=3.3 --samples 30 \
	  -j $(JOBS) --out build/crossings-tt 2>&1 | tee -a $(RECORDS)/crossings.txt
	signoff sim signoff/mambra_crossings.toml startup --corner ff_cold_high_wcs --samples 30 \
	  -j $(JOBS) --out build/crossings-ff 2>&1 | tee -a $(RECORDS)/crossings.txt
	signoff sim $(CONFIG) startup --corner ss_cold --samples 30 \
	  -j $(JOBS) --out build/crossings-ss 2>&1 | tee -a $(RECORDS)/crossings.txt

# trim procedure on the model over a large population, outside CI
trim-yield: extract
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) model trim -j $(JOBS) --out build/yield > build/yield.log 2>&1 || (tail -20 build/yield.log; exit 1)
	@echo "# make trim-yield (signoff sim signoff/mambra.toml model trim, then python3 -m mambra.trim_yield), model fitted at each corner, run on $$(date -u +%F)" > $(RECORDS)/trim_yield.txt
	$(PYTHON) -m mambra.trim_yield build/yield | tee -a $(RECORDS)/trim_yield.txt

# Nominal shape that the slope procedure takes: the trim bench's nominal run at
# tt writes it in its run folder. Run again whenever the core changes.
# SIM_FLAGS=--schematic runs every cell from its schematic.
SIM_FLAGS ?=
slope-shape: extract
	signoff sim $(CONFIG) trim --corner tt --samples 0 $(SIM_FLAGS) --out build/slope-shape > build/slope-shape.log 2>&1 || (tail -20 build/slope-shape.log; exit 1)
	cp build/slope-shape/spec/trim/tt/nominal_shape.csv mambra/nominal_shape.csv

# Every mismatch sample of the trim bench swept from -40 to 125 C at its chosen
# slope code, outside CI (CI sweeps the nominal run and the worst samples only)
CORNERS ?= tt ss_cold ff_hot
slope-sweeps: extract
	@mkdir -p $(RECORDS)
	@echo "# make slope-sweeps (MAMBRA_SLOPE_SWEEPS=all signoff sim signoff/mambra.toml trim --samples 30$(if $(SIM_FLAGS), $(SIM_FLAGS)), then python3 -m mambra.slope_record), corners $(CORNERS), run on $$(date -u +%F)" > $(RECORDS)/slope_sweeps.txt
	for corner in $(CORNERS); do \
	  MAMBRA_SLOPE_SWEEPS=all signoff sim $(CONFIG) trim --corner $$corner --samples 30 -j $(JOBS) $(SIM_FLAGS) \
	    --out build/slope-sweeps/$$corner > build/slope-sweeps-$$corner.log 2>&1; \
	  $(PYTHON) -m mambra.slope_record build/slope-sweeps/$$corner $$corner >> $(RECORDS)/slope_sweeps.txt || exit 1; \
	  tail -1 build/slope-sweeps-$$corner.log >> $(RECORDS)/slope_sweeps.txt; \
	done
	@cat $(RECORDS)/slope_sweeps.txt

# Datasheet curves. The trim bench runs its 30 mismatch samples at each corner,
# so the target takes about 26 minutes with JOBS=3.
datasheet: extract
	signoff sim signoff/mambra.toml startup psrr dac trim model noise -j $(JOBS) --out build/datasheet
	$(PYTHON) doc/curves.py build/datasheet

clean:
	rm -rf build
