# dactyl: 16 x 16-bit 8T SRAM macro on IHP SG13G2.
#   make        build the control logic from source and run the checkerboard at typical
#   make test   the Python tests beside `signoff run` on each configuration in signoff/ (it draws the
#               array first: make layout)
#   make crossings   each block's shortest bench at the specification's crossings (docs/crossings.md)
#   make generated   retype the generated netlists and stimulus (committed beside their scripts)
#   make plots       the datasheet's curves from runs made for them (docs/plots)
#   make logic  the control logic's Icarus benches: random traffic and the reset test (tb/run.sh)
#   make flow   the control logic through the kit's OpenROAD flow, with its final timing (flow/run.sh)
SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# the kit's stock OpenROAD flow (OpenROAD-flow-scripts), for make flow
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
# the Python that has KLayout's module (layout/rules.py, layout/plot_layout.py)
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

# the Python packages the measurement scripts and tests import, installed once (a fresh machine)
PYDEPS := build/.pydeps
CTRL_SP := build/ctrl/dactyl_ctrl.sp
CTRL_JSON := build/ctrl/dactyl_ctrl.json
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all ctrl checkerboard test pytest signoff generated crossings clean plots logic flow

all: checkerboard

ctrl: $(CTRL_SP)

$(PYDEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(CTRL_JSON): rtl/dactyl_ctrl.sv rtl/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -c rtl/synth_ctrl.tcl

$(CTRL_SP): $(CTRL_JSON) scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $(CTRL_JSON) $(CTRL_SP)

checkerboard: ctrl layout $(PYDEPS)
	signoff sim signoff/dactyl.toml checkerboard --corner tt

# The control logic inside the macro's behavioural model (rtl/dactyl.sv), in Icarus: the model's
# own timing and retention checks, random traffic with a retention sequence, and the reset test, on
# the RTL and on the synthesised netlist (about 35 s on one core); signoff's command bench "logic".
logic: ctrl
	tb/run.sh all

# The control logic through the kit's stock OpenROAD flow, timed at the slow and fast Liberty
# (about 40 s on two cores); signoff's command bench "flow".
flow:
	flow/run.sh

# The datasheet's curves (docs/plots/*.png), each drawn by a module of plots/ from the runs made
# here into build/plots/ (outside CI; about 30 minutes on two cores, most of it the access sweep).
# Each picture's footer names its run.
PLOTS := build/plots
plots: ctrl layout $(PYDEPS)
	signoff sim signoff/dactyl.toml access --at vdd=0.9,1.08,1.2,1.32 -j 2 --out $(PLOTS)/access
	$(PYTHON) -m plots.access_supply $(PLOTS)/access/spec/values.csv docs/plots/access_supply.png \
	  "access bench, extracted array: signoff sim access --at vdd=0.9,1.08,1.2,1.32 (make plots)"
	signoff sim signoff/dactyl.toml hold --corner ss --samples 0 --at temp=-40 --out $(PLOTS)/hold
	$(PYTHON) -m plots.butterfly $(PLOTS)/hold/spec/hold/ss_temp_-40.0 docs/plots/butterfly_ss.png \
	  "hold bench, ss, 0.9 V, -40 C, nominal, schematic cell: signoff sim hold --corner ss (make plots)"
	signoff sim signoff/dactyl.toml model -j 2 --out $(PLOTS)/model
	signoff sim signoff/dactyl.toml iread --corner ss --samples 100 -j 2 --out $(PLOTS)/iread
	$(PYTHON) -m model.spread $(PLOTS)/iread/spec/iread $(PLOTS)/model/spec/model/ss/model_params.json \
	  docs/data/iread_ss_100.csv
	$(PYTHON) -m plots.iread docs/data/iread_ss_100.csv $(PLOTS)/model/spec/model/ss/model_params.json \
	  $(PLOTS)/model/spec/model docs/plots/iread_model.png \
	  "model bench, five corners; 100 transistor samples: signoff sim iread --corner ss --samples 100 (make plots)"
	signoff sim signoff/dactyl.toml rare --corner ss --out $(PLOTS)/rare
	$(PYTHON) -m plots.rare $(PLOTS)/rare/spec/rare/ss_vdd_0.9/model_params.json docs/plots/rare_vs_brute.png \
	  "the rare bench's model at ss, 0.9 V, -40 C: signoff sim rare --corner ss (make plots)"

pytest: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

# Each configuration's last line is its verdict; only SIGNOFF PASS is signed off, and SIGNOFF OPEN
# (every failure listed in signoff/pending) passes CI. Any other verdict fails. The configurations
# run side by side: the drawn array's (DRC, LVS, its leakage) on two cores beside the macro's, whose
# long transistor runs leave cores idle toward their end. Each log is printed whole afterwards.
# signoff runs without this make's flags: its command benches (make -s logic, make -s flow) must
# not inherit a parallel job server, under which the stock OpenROAD flow races.
signoff: ctrl layout $(PYDEPS)
	@rc=0; pids=""; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  j=""; [ "$$n" = dactyl ] || j="-j 2"; \
	  echo "== signoff run $$c $$j: log in build/signoff-$$n.log"; \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run $$c $$j > build/signoff-$$n.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/signoff-$$n.log; \
	  tail -n 1 build/signoff-$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || rc=1; \
	done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

# The Python tests (about 2 minutes on one core) run beside the sign-off, whose runs fill the cores;
# either failing fails the target.
test:
	$(MAKE) --no-print-directory -j2 pytest signoff

# Each block's shortest bench once at the specification's crossings (outside CI, about 17 minutes
# on two cores); writes docs/crossings.md, and fails when a case failed or missed a row.
crossings: ctrl layout $(PYDEPS)
	$(PYTHON) scripts/crossings.py

generated:
	$(PYTHON) cells/gen_array.py cells/dactyl_array.sp
	$(PYTHON) cells/gen_macro.py cells/dactyl_macro.sp
	$(PYTHON) benches/gen_stim.py checkerboard benches/checkerboard_stim.inc
	$(PYTHON) benches/gen_stim.py access benches/access_stim.inc
	$(PYTHON) benches/gen_stim.py energy benches/energy_stim.inc
	$(PYTHON) benches/gen_stim.py lanes benches/lanes_stim.inc
	$(PYTHON) benches/gen_ic.py access benches/access_ic.inc
	$(PYTHON) benches/gen_ic.py leakage benches/leakage_ic.inc
	$(PYTHON) benches/gen_macro_save.py benches/macro_save.inc
	$(PYTHON) benches/gen_rowdec_stim.py benches/rowdec_stim.inc
	$(PYTHON) benches/gen_wl_loads.py benches/wl_loads.inc
	$(PYTHON) benches/gen_array_leak.py benches/array_leak_lines.inc
	$(PYTHON) benches/gen_retention.py benches/retention_stim.inc

# The drawn array (architecture section 9): Magic draws it from layout/dactyl_array.tcl and writes
# build/layout/dactyl_array.gds, printing its area; layout-png renders the datasheet's picture of it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/dactyl_array.gds
LAYOUT_PNG := docs/plots/dactyl_array_layout.png

.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dactyl_array.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	@grep '^dactyl_array:' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }
	@test -s $(LAYOUT_GDS)

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_PNG)

clean:
	rm -rf build
