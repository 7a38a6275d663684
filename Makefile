CONFIG := signoff/sustain_sink.toml
PYTHON ?= python3
CODE ?=
VDDH ?= 3.6

.PHONY: all setup typical corners layout gds plots model logic test pytest signoff tables clean

all: rtl

include rtl/cosim.mk

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest gdstk

# TYPICAL CORNER
# With CODE given, one operating point prints the core output node. Otherwise the
# ramp, settle and ripple benches run with the logic in the loop.
ifeq ($(strip $(CODE)),)
typical: setup rtl
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) ripple --corner tt
else
typical: setup rtl
	signoff sim $(CONFIG) code_point --corner tt --at code=$(CODE) --at vddh=$(VDDH)
endif

# NOT BUILT YET
corners:
	@echo "corners: the crossing runs and the fixed-seed mismatch runs are not built yet (signoff/pending)" >&2; exit 1

model:
	@echo "model: the Python mismatch and output-conductance model is not built yet (signoff/pending)" >&2; exit 1

logic:
	@echo "logic: the self-checking bench, the Icarus reset test and the OpenROAD flow are not built yet (signoff/pending)" >&2; exit 1

# DRAWN CORE
# One run of layout/core.py writes the GDS of every drawn cell. The GDS is never committed.
DRAWN := unit_array protection
GDS := $(DRAWN:%=build/layout/%.gds)

gds: $(GDS)

$(GDS) &: layout/core.py
	$(PYTHON) layout/core.py

layout: setup gds
	@status=0; for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; exit $$status

# The pictures in doc/ are committed. Nothing else calls this target, so run it after a layout change.
plots: setup gds
	$(PYTHON) layout/plot.py

# TESTS
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: rtl gds
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# DESIGN TABLES
tables:
	$(PYTHON) design/gmid_tables.py

clean:
	rm -rf build spec
