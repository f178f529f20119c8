#-------------------------------------------------------------------------------
# Makefile  Mambra benches, tests and sign-off
#-------------------------------------------------------------------------------
CONFIG  ?= signoff/mambra.toml
BENCH   ?= startup
CORNER  ?= tt
PYTHON  ?= python3
RECORDS := doc/records
GDS     := build/layout/mambra_core.gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all check test layout layout-png signoff sim pending rules npn-pair ramp-1us clean

all: check

# whole check, as CI runs it
check: test layout rules signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# core layout from the kit PCells; the PCell import writes module copies to TMPDIR
layout:
	@mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/mambra_core.py $(GDS)

layout-png: layout
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r layout/plot.py -rd gds=$(GDS) -rd png=doc/mambra_core_layout.png

# project measurement of LU.b and wide-metal spacing on the core
rules:
	$(PYTHON) layout/rules.py $(GDS)

# one bench at one corner while designing
sim:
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

clean:
	rm -rf build
