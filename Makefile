# ---------------------------------------------------------------
# Makefile  nickel-ifband build, benches and sign-off
# ---------------------------------------------------------------
PYTHON ?= python3
CORNER ?= typ
TEMP   ?= 27
SEED   ?= 7
CONFIG := signoff/ifband.toml
OUT    := build/signoff/ifband
EXTRACTED := build/extracted/ifband_core_units.spice

.PHONY: test pytest signoff cpu pending lock tb trim core core-study crossings hold-mc trim-range thd-mc sweep shares model \
        model-records layout datasheet

# ---------------------------------------------------------------
# regression
# ---------------------------------------------------------------
test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn core (DRC, LVS, its own row and its layout fault) and the
# whole filter on the extracted core are judged side by side, as they
# share nothing but the extracted netlist; the core's log follows the
# filter's. The CPU table is printed whatever the verdicts, so a failing
# run still shows what each bench cost.
CORE_CONFIG := signoff/ifband_core.toml
CORE_OUT    := build/signoff/ifband_core
CORE_LOG    := build/ifband_core.signoff.log
signoff:
	@mkdir -p build
	signoff run $(CORE_CONFIG) > $(CORE_LOG) 2>&1 & core_pid=$$!; \
	signoff run $(CONFIG); status=$$?; \
	wait $$core_pid; core=$$?; cat $(CORE_LOG); \
	$(PYTHON) -m benches.cpu $(CORE_OUT) $(OUT); \
	test $$core = 0 && exit $$status || exit $$core

cpu:
	$(PYTHON) -m benches.cpu $(CORE_OUT) $(OUT)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Copies the locked limits into the project; CI compares, never copies.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ---------------------------------------------------------------
# design runs
# ---------------------------------------------------------------
tb: $(EXTRACTED)
	signoff sim $(CONFIG) tone --corner $(CORNER) --at temp=$(TEMP)

# one mismatch die at typical, trimmed by the production procedure
trim: $(EXTRACTED)
	$(PYTHON) -m trim --seed $(SEED)

core: $(EXTRACTED)
	signoff sim $(CONFIG) core --corner typ

# lag, THD and amplitude study of the core, outside CI
core-study:
	$(PYTHON) -m benches.core_study

# ---------------------------------------------------------------
# long runs, outside CI
# ---------------------------------------------------------------
CROSSINGS ?= fast_3v0,slow_3v6,ff_wcs,ss_bcs
BENCHES   ?= startup tone thd
SAMPLES   ?= 10
JOBS      ?= 2

# The corners beyond the lock stand in their own configuration outside
# signoff/, because CI runs every configuration there. thd runs at the
# binding row's 20 uA alone. signoff sim exits 1 on a missed row as on a
# failed run, so its status is ignored and the table's count of failed
# runs sets the target's.
crossings: $(EXTRACTED)
	@mkdir -p build/crossings
	@for bench in $(BENCHES); do \
	  case $$bench in thd) at="--at ipeak=2e-5" ;; *) at="" ;; esac; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) $$at -j $(JOBS) \
	    --out build/crossings/$$bench || true; \
	done
	$(PYTHON) -m benches.runs crossings build/crossings $(CROSSINGS) $(BENCHES)

# mismatch samples of the hold bench at typical and slow, seed fixed
hold-mc: $(EXTRACTED)
	signoff sim $(CONFIG) hold --corner typ,slow --samples $(SAMPLES) --seed 1 -j $(JOBS) \
	  --out build/hold_mc || true
	$(PYTHON) -m benches.runs hold build/hold_mc

# The trim bench at slow and at fast on mismatch samples (seed fixed);
# the table gives both codes' mean +- 3 sigma against their ends, and the
# status is 1 when a code comes within two of an end or a run fails.
TRIM_SAMPLES ?= 20
trim-range: $(EXTRACTED)
	signoff sim $(CONFIG) trim --corner slow,fast --samples $(TRIM_SAMPLES) --seed 1 -j $(JOBS) \
	  --out build/trim_range || true
	$(PYTHON) -m benches.runs samples trim build/trim_range

# the thd bench (20 and 40 uA, production trim) on mismatch samples at
# typical; the rows' amplitudes are given, since a row without samples
# passes none to the sample runs
thd-mc: $(EXTRACTED)
	signoff sim $(CONFIG) thd --corner typ --samples $(SAMPLES) --seed 1 -j $(JOBS) \
	  --at ipeak=2e-5,4e-5 --out build/thd_mc || true
	$(PYTHON) -m benches.runs samples thd build/thd_mc

# The whole filter's gain against frequency at four amplitudes at
# typical, each tone after the production trim, beside the small-signal
# gain at the same tone; the table is written to doc/records/ with its
# command.
SWEEP_TONES ?= 1.80e6,1.85e6,1.90e6,1.95e6,2.00e6,2.05e6,2.10e6,2.15e6,2.20e6
sweep: $(EXTRACTED)
	signoff sim $(CONFIG) sweep --corner typ --at ipeak=1e-6,1e-5,2e-5,4e-5 --at freq=$(SWEEP_TONES) \
	  -j $(JOBS) --out build/sweep || true
	$(PYTHON) -m benches.runs sweep build/sweep doc/records/sweep_typ.csv

# The sources of the change at full scale: one offpeak run at a corner,
# then the same measure with each source taken out (benches/shares.py);
# SHARES=base takes the base currents apart and adds Q's drift.
SHARES        ?= sources
SHARES_CORNER ?= typ
shares: $(EXTRACTED)
	signoff sim $(CONFIG) offpeak --corner $(SHARES_CORNER) --out build/shares_$(SHARES_CORNER) || true
	$(PYTHON) -m benches.shares build/shares_$(SHARES_CORNER)/spec/offpeak/$(SHARES_CORNER) \
	  --study $(SHARES) --jobs $(JOBS)

# ---------------------------------------------------------------
# layout
# ---------------------------------------------------------------
# The drawn core, then its extraction. Magic's netlist of the core
# (signoff extract) loses the schematic's selft=0 on every npn13G2 unit
# and keeps the dummies, whose three terminals and substrate are all on
# VSS; the netlist the configurations simulate is Magic's with selft=0
# put back on each unit and the dummies left out, and nothing else
# changed (every capacitor that Magic extracted stays). A layout that
# does not match its schematic leaves no netlist: signoff run's lvs check
# then fails on the drawing, and the models configuration on the missing
# netlist. The netlist is also removed when its npn13G2 units differ in
# number from those the script drew, which it writes to
# build/layout/ifband_core.units.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	@mkdir -p build/layout build/extracted
	@rm -f $(EXTRACTED) build/layout/ifband_core.gds build/layout/ifband_core.units
	$(KLAYOUT_ENV) klayout -zz -r layout/ifband_core.py
	@test -s build/layout/ifband_core.gds -a -s build/layout/ifband_core.units || \
	  { echo "make layout: layout/ifband_core.py wrote no drawing"; exit 1; }
	@if signoff extract signoff/ifband_core.toml ifband_core -D extracted=; then \
	  sed -E '/ npn13g2 /{/ VSS VSS VSS VSS npn13g2 /d; s/$$/ selft=0/}' \
	    build/extracted/ifband_core.spice > $(EXTRACTED); \
	  units=$$(grep -c ' npn13g2 .*selft=0$$' $(EXTRACTED)); \
	  drawn=$$(cat build/layout/ifband_core.units); \
	  echo "make layout: $(EXTRACTED) holds $$units npn13G2 units"; \
	  test "$$units" = "$$drawn" || { rm -f $(EXTRACTED); echo "make layout: the drawing has $${drawn:-no unit count}"; exit 1; }; \
	else \
	  echo "make layout: the layout does not match its schematic, so no extracted netlist"; \
	fi

# The extracted core is remade when the layout script or the core's
# netlist is newer, so a fresh clone can run any simulating target alone.
$(EXTRACTED): layout/ifband_core.py spice/ifband_core.spice
	$(MAKE) layout
	@test -f $@

# ---------------------------------------------------------------
# model
# ---------------------------------------------------------------
# The model bench runs the block simulations at typical and writes the
# model's parameters into its run folder; the self-checking bench is
# built on them. Both fail loudly: signoff sim on a missed or unmeasured
# row, vvp on any figure of the check.
MODEL_OUT    := build/model
MODEL_PARAMS := $(MODEL_OUT)/spec/model/typ/model_parameters.txt
model: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner typ --out $(MODEL_OUT)
	@test -s $(MODEL_PARAMS) || { echo "make model: no $(MODEL_PARAMS)"; exit 1; }
	iverilog -g2012 -I model -o $(MODEL_OUT)/ifband_tb.vvp \
	  $$(awk '{printf "-Pifband_tb.%s=%s ", toupper($$1), $$2}' $(MODEL_PARAMS)) \
	  model/ifband.sv model/ifband_tb.sv
	vvp -n $(MODEL_OUT)/ifband_tb.vvp

# The datasheet from the last make test (both configurations' runs), the
# model's records in doc/records/ and the layout plot.
datasheet:
	$(PYTHON) doc/datasheet.py

# Long records of the model at typical, written to doc/records/ with the
# command that made them: THD against amplitude, the spectrum of a 20 uA
# tone and the trim over mismatch draws.
MODEL_SAMPLES ?= 200
model-records: model
	$(PYTHON) -m benches.model_records thd --parameters $(MODEL_PARAMS)
	$(PYTHON) -m benches.model_records spectrum --parameters $(MODEL_PARAMS)
	$(PYTHON) -m benches.model_records trim --parameters $(MODEL_PARAMS) --samples $(MODEL_SAMPLES)
