# ---------------------------------------------------------------
# Makefile  nickel-ifband build, benches and sign-off
# ---------------------------------------------------------------
PYTHON ?= python3
CORNER ?= typ
TEMP   ?= 27
SEED   ?= 7
CONFIG := signoff/ifband.toml

.PHONY: test pytest signoff pending lock tb trim core model layout datasheet

# ---------------------------------------------------------------
# regression
# ---------------------------------------------------------------
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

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


core:
	signoff sim $(CONFIG) core --corner typ

trim model layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
