KIT ?= sky130
VENV ?= build/venv
PYTHON ?= $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: size built netlist operating layout char signoff test check clean bench-size

$(VENV)/bin/python: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

BUILT := build/design/$(KIT)

# the committed sizing, report and views of design/$(KIT)
size: $(PYTHON)
	$(PYTHON) -m godwit size --kit $(KIT)
	$(PYTHON) -m godwit netlist --kit $(KIT)

# The sign-off builds its own sizing and views under build/, and signoff compares them with the
# committed ones, so a change of the tool that moves a size fails the rebuilt check.
built: $(PYTHON)
	$(PYTHON) -m godwit size --kit $(KIT) --out $(BUILT)
	$(PYTHON) -m godwit netlist --kit $(KIT) --out $(BUILT)

# the views are written only with a sizing of the same tool, so that no stale sizing reaches them
netlist: built

# every condition and crossing of both kits, their passives, the comparisons with a second run, and doc/characterisation.md
char: $(PYTHON)
	$(PYTHON) -m godwit char --kit sky130
	$(PYTHON) -m godwit char --kit sg13g2
	$(PYTHON) -m godwit passives --kit sky130
	$(PYTHON) -m godwit passives --kit sg13g2
	$(PYTHON) -m godwit compare --kit sky130
	$(PYTHON) -m godwit compare --kit sg13g2
	$(PYTHON) -m godwit char-doc

# the first cut's operating points at each corner, which the sizing report compares with its predictions
operating: $(PYTHON)
	$(PYTHON) -m godwit operating --kit $(KIT)

layout: built
	mkdir -p build/gds/devices
	$(PYTHON) layout/sky130/rfc_ldo.py --plan
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sky130/devices.tcl < /dev/null
	$(PYTHON) layout/sky130/rfc_ldo.py

# The committed views are checked against the committed sizing before the build writes its own.
signoff: $(PYTHON)
	$(PYTHON) -m godwit check --kit $(KIT)
	$(MAKE) layout
	signoff run signoff/ldo_sky130.toml; status=$$?; \
	$(PYTHON) -m godwit times build/signoff/ldo_sky130 || status=1; exit $$status

# Sizings, godwit size and one ngspice operating point for each kit, timed on one core. The
# target fails where godwit size stops or starts ngspice, never on a time.
bench-size: $(PYTHON)
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m godwit bench-size

# pytest's exit code 5 means that no test was collected, which must fail
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no test" >&2; exit 1; fi; exit $$status

check: test bench-size signoff

clean:
	rm -rf build
