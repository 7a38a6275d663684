CONFIG := signoff/sustain_sink.toml
PYTHON ?= python3
CODE ?=
VDDH ?= 3.6
POL ?= sink
POL_LEVEL := $(if $(filter source,$(POL)),1,0)
JOBS ?= 6
SPEC_CORNERS := tt,slow,fast

.PHONY: all setup typical corners noise ripple-paths ramp-reference vss-return ci-time datasheet layout gds plots model agreement-check logic logic-bench flow test pytest signoff tables clean

all: rtl

include rtl/cosim.mk

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest gdstk

# TYPICAL CORNER
# With CODE given, one operating point prints the core output node and the current, in sink
# polarity or, with POL=source, in source polarity. Otherwise the ramp, settle and ripple
# benches run with the logic in the loop.
ifeq ($(strip $(CODE)),)
typical: setup rtl
	signoff sim $(CONFIG) ramp --corner tt
	signoff sim $(CONFIG) settle --corner tt
	signoff sim $(CONFIG) ripple --corner tt
else
typical: setup rtl
	signoff sim $(CONFIG) code_point --corner tt --at code=$(CODE) --at vddh=$(VDDH) --at pol=$(POL_LEVEL)
endif

# YIELD MODEL
# Two samples at each corner, each drawing 1000 arrays, then the yield against unit sigma.
# The table and the plot are committed.
MODEL_RUN = signoff sim $(CONFIG) model --corner $(SPEC_CORNERS) --samples 2 -j $(JOBS) --out build/model

model: setup gds
	rm -rf build/model
	$(MODEL_RUN)
	$(PYTHON) -m model.record build/model/spec/model --command "$(MODEL_RUN)" --plot doc/model_yield.png > build/model/results.md
	mv build/model/results.md model/results.md

# AGREEMENT CHECK
# Both agreement methods, the op loop and the transient staircase, on the mismatch-free netlist
# at tt, outside CI. The record is written even when the check fails, and is committed.
CHECK_RUN = signoff sim $(CONFIG) agreement_check --corner tt -j 1 --out build/agreement_check

agreement-check: setup gds
	@status=0; \
	$(CHECK_RUN) || status=1; \
	$(PYTHON) -m model.agreement_check --record build/agreement_check/spec/agreement_check/tt --command "$(CHECK_RUN)" > build/agreement_check.md || status=1; \
	if [ -s build/agreement_check.md ]; then mv build/agreement_check.md model/agreement_check.md; fi; \
	exit $$status

# LOGIC
# The decoder bench and the reset test in Icarus, then the stock OpenROAD flow on sink_logic,
# timed at the slow and fast corners, each through its bench.
logic: logic-bench flow

logic-bench:
	signoff sim $(CONFIG) logic --corner tt --out build/logic

flow:
	signoff sim $(CONFIG) flow --corner tt --out build/flow

# CROSSINGS
# Each block's shortest benches at the crossings of the specification's ranges, once and
# outside CI. Failures are recorded in corners/crossings.md too.
CROSSINGS := ss_hot,ff_hot_low,ff_cold_low,sf_hot,fs_hot,ff_passive_wcs,ss_passive_bcs
CROSSING_BENCHES := core_node zero_code compliance settle powerup driver_crossing source_match source_compliance biphasic standby wake

corners: setup rtl gds
	@status=0; \
	signoff sim corners/sustain_sink.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/corners/sustain_sink || status=1; \
	signoff sim corners/unit_array.toml array_static --corner $(CROSSINGS) -j $(JOBS) --out build/corners/unit_array || status=1; \
	signoff sim corners/protection.toml protection_core --corner $(CROSSINGS) -j $(JOBS) --out build/corners/protection || status=1; \
	$(PYTHON) corners/table.py build/corners/sustain_sink/spec build/corners/unit_array/spec build/corners/protection/spec > corners/crossings.md || status=1; \
	exit $$status

# DATASHEET
# The results table and the curves of doc/datasheet.rst come from the build folder of one whole
# run, a clean clone's after .ci/run for the committed ones. RUN names that run in the table.
RUN ?= build
RUN_NAME ?= the signoff run in $(RUN)

datasheet: setup
	$(PYTHON) doc/results.py --run "$(RUN_NAME)" \
	  signoff/sustain_sink.toml=$(RUN)/signoff/sustain_sink/spec/values.csv \
	  signoff/unit_array.toml=$(RUN)/signoff/unit_array/spec/values.csv \
	  signoff/protection.toml=$(RUN)/signoff/protection/spec/values.csv \
	  signoff/cascode_bias.toml=$(RUN)/signoff/cascode_bias/spec/values.csv \
	  signoff/switch_driver.toml=$(RUN)/signoff/switch_driver/spec/values.csv > build/results.rst
	mv build/results.rst doc/results.rst
	PYTHONPATH=. $(PYTHON) doc/plots.py $(RUN)/signoff/sustain_sink/spec --run "$(RUN_NAME)" --out doc

# NOISE AND RIPPLE PATHS
# Both run outside CI at the three corners. The ripple bench runs beside the path bench, so
# that doc/ripple_paths.md holds the transient figures of the same tree. The table is committed.
noise: setup gds
	signoff sim $(CONFIG) noise --corner $(SPEC_CORNERS) -j $(JOBS) --out build/noise

ripple-paths: setup rtl gds
	@status=0; \
	signoff sim $(CONFIG) ripple_paths ripple --corner $(SPEC_CORNERS) -j $(JOBS) --out build/ripple_paths || status=1; \
	$(PYTHON) -m analysis.ripple_paths --runs build/ripple_paths/spec --corners $(SPEC_CORNERS) --out doc/ripple_paths.md || status=1; \
	exit $$status

# RAMP REFERENCE
# The ramp at typical with the first cut's 10 ns step and trtol of 1 beside the CI deck, outside
# CI. The table is committed, and the target fails when a code current of the CI deck moves
# by more than 0.002 LSB from the reference.
RAMP_REFERENCE_RUN = signoff sim $(CONFIG) ramp --corner tt --samples 0 --at fine_steps=0,1 -j 2 --out build/ramp_reference
RAMP_REFERENCE_DIR = build/ramp_reference/spec/ramp

ramp-reference: setup rtl gds
	rm -rf build/ramp_reference
	$(RAMP_REFERENCE_RUN)
	$(PYTHON) -m analysis.ramp_reference --short $(RAMP_REFERENCE_DIR)/tt_fine_steps_0.0/ramp.dat \
	  --reference $(RAMP_REFERENCE_DIR)/tt_fine_steps_1.0/ramp.dat --command "$(RAMP_REFERENCE_RUN)" \
	  --out doc/ramp_reference.md

# DRAWN CORE
# layout/core.py draws the unit array and the protection block, and layout/leaf.py the leaf
# cells, the bias block and the switch driver. Both run for any change to either, since leaf.py
# builds on core.py's helpers. The GDS is never committed.
DRAWN := unit_array protection cascode_bias switch_driver
GDS := $(DRAWN:%=build/layout/%.gds)

gds: $(GDS)

$(GDS) &: layout/core.py layout/leaf.py
	$(PYTHON) layout/core.py
	$(PYTHON) layout/leaf.py

layout: setup gds
	@status=0; for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; exit $$status

# VSS RETURN OF THE ARRAY
# The drawn array extracted with wire resistance at full scale, outside CI. The table is committed.
VSS_RUN = signoff sim layout/vss_return.toml array_vss --corner $(SPEC_CORNERS) -j 3 --out build/vss_return

vss-return: setup gds
	@status=0; $(VSS_RUN) || status=1; \
	{ printf '# VSS return of the drawn array\n\nWritten by `make vss-return` from `%s`, on the extracted array with wire resistance.\n\n' "$(VSS_RUN)"; \
	  cat build/vss_return/spec/table.md; } > build/vss_return.md || status=1; \
	mv build/vss_return.md doc/vss_return.md; exit $$status

# CI RUN TIMES
# The per-run table of doc/ci_time.md comes from the build folder of one whole run and the
# output of its .ci/run, a clean clone's for the committed one.
CI_LOG ?= $(RUN)/ci.log

ci-time:
	$(PYTHON) doc/ci_time.py $(RUN)/signoff --ci-log $(CI_LOG) --run "$(RUN_NAME)" > build/ci_time.md
	mv build/ci_time.md doc/ci_time.md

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
