# ---------------------------------------------------------------
# Makefile  nickel-ifband build, benches and sign-off
# ---------------------------------------------------------------
PYTHON ?= python3
CORNER ?= typ
TEMP   ?= 27
SEED   ?= 7
CONFIG := signoff/ifband.toml
OUT    := build/signoff/ifband

.PHONY: test pytest signoff cpu pending lock tb trim core model layout datasheet

# ---------------------------------------------------------------
# regression
# ---------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The CPU table is printed whatever the verdict, so a failing run still
# shows what each bench cost.
signoff:
	signoff run $(CONFIG); status=$$?; $(PYTHON) -m benches.cpu $(OUT); exit $$status

cpu:
	$(PYTHON) -m benches.cpu $(OUT)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Copies the locked limits into the project; CI compares, never copies.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ---------------------------------------------------------------
# design runs
# ---------------------------------------------------------------
tb:
	signoff sim $(CONFIG) tone --corner $(CORNER) --at temp=$(TEMP)

# one mismatch die at typical, trimmed by the production procedure
trim:
	$(PYTHON) -m trim --seed $(SEED)

core:
	signoff sim $(CONFIG) core --corner typ

model layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
