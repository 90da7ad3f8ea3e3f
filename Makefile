PYTHON ?= python3
# parallel ngspice runs for the targets run outside CI
JOBS ?= 8
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest logic gmid signoff pending clean layout model crossings timing-reference flow plots thd-sweep thd-plot

all: build/rudbio_ctrl.spice gmid layout model

build/rudbio_ctrl.spice: rtl/rudbio_ctrl.sv rtl/synth_spice.py
	@mkdir -p build
	$(PYTHON) rtl/synth_spice.py rtl/rudbio_ctrl.sv $@

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py cells/core.spice cells/bias_ref.spice cells/ota.spice cells/cap_array.spice
	$(PYTHON) layout/core.py --out $@ --work build/layout

model: build/model/ota.osdi

build/model/ota.osdi: model/ota.va
	@mkdir -p build/model
	openvaf $< -o $@

gmid:
	$(PYTHON) python/gmid.py --out build/gmid --jobs 2

logic:
	tb/run_logic.sh

sim: build/rudbio_ctrl.spice build/gds/core.gds
	signoff sim signoff/rudbioamp.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/rudbio_ctrl.spice build/gds/core.gds build/model/ota.osdi
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all logic pytest signoff

clean:
	rm -rf build spec

crossings: build/rudbio_ctrl.spice build/gds/core.gds
	signoff sim runs/crossings.toml ac loop noise cmrr thd step settle startup --samples 0 -j $(JOBS) --out build/crossings \
	  --corner ss_rclow_0c_1v62,ff_rchigh_70c_1v62,ff_70c_1v62,ff_0c_1v98,sf_27c_1v8,fs_27c_1v8,fs_70c_1v98,tt_rc_high,tt_rc_low,tt_rchigh_70c_1v8

# The startup bench (reset release after the supply ramp, then EN) and the step bench (reset
# release with MODE at 1) at a 1 ns step limit, outside CI: each prints logic_error_us against the
# RTL's schedule, to compare with the same benches at the 20 ns limit of CI and the crossings.
timing-reference: build/rudbio_ctrl.spice build/gds/core.gds
	signoff sim runs/timing_reference.toml startup step --samples 0 -j $(JOBS) --out build/timing_reference \
	  --corner ref_tt,ref_ss_cold,ref_ff_hot,ref_sf_27c_1v8,ref_ff_0c_1v98

# The control logic through the kit's stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# The datasheet's plots from the extracted core, outside CI, because they need matplotlib and
# KLayout's Python module. The last line gives the commit and the run for the datasheet to name.
PLOTS_RUN = signoff sim signoff/rudbioamp.toml noise loop step --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/plots

plots: build/rudbio_ctrl.spice build/gds/core.gds
	$(PLOTS_RUN)
	$(PYTHON) python/plots.py noise build/plots doc/plots/noise_density.png
	$(PYTHON) python/plots.py loop build/plots doc/plots/loop_gain_phase.png
	$(PYTHON) python/plots.py step build/plots doc/plots/test_step.png
	$(PYTHON) layout/plot.py build/gds/core.gds doc/plots/core_layout.png
	@commit=$$(git rev-parse --short HEAD); \
	  [ -z "$$(git status --porcelain -- . ':!doc/plots')" ] || commit="$$commit with uncommitted changes"; \
	  echo "plots made on commit $$commit by: $(PLOTS_RUN)"

# THD against output amplitude on the OTA model fitted at each locked corner, with the transistors
# at 0.4 and 1.2 Vpp beside it, outside CI. thd-plot draws doc/plots/thd_amplitude.png from the
# table, and needs matplotlib.
thd-sweep: build/rudbio_ctrl.spice build/gds/core.gds build/model/ota.osdi
	signoff sim runs/thd_sweep.toml thd_sweep --samples 0 -j $(JOBS) --out build/thd_sweep --corner tt,ss_cold,ff_hot
	$(PYTHON) model/thd_sweep.py merge build/thd_sweep/spec/thd_sweep/*/thd_sweep.csv --out build/thd_sweep.csv

thd-plot:
	$(PYTHON) model/thd_sweep.py plot build/thd_sweep.csv --out doc/plots/thd_amplitude.png
