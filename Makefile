PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest rtl-check gmid signoff pending clean

all: build/rudbio_ctrl.spice gmid

build/rudbio_ctrl.spice: rtl/rudbio_ctrl.sv rtl/synth_spice.py
	@mkdir -p build
	$(PYTHON) rtl/synth_spice.py rtl/rudbio_ctrl.sv $@

gmid:
	$(PYTHON) python/gmid.py --out build/gmid --jobs 2

rtl-check:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/rudbio_ctrl_tb rtl/rudbio_ctrl_tb.sv rtl/rudbio_ctrl.sv
	vvp -n build/rtl/rudbio_ctrl_tb

sim: build/rudbio_ctrl.spice
	signoff sim signoff/rudbioamp.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/rudbio_ctrl.spice
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all rtl-check pytest signoff

clean:
	rm -rf build spec
