PYTHON_EXE ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = carm_cell carm_mlsense carm_prewr carm_sense carm_predec carm_wldrv carm_replica carm_timing
NETLISTS = $(CELLS:%=build/xschem/%.spice)
SCENARIOS = search read compact handover
STIMULI = $(SCENARIOS:%=build/benches/%.stim)

.PHONY: all netlists stimuli rtl test clean

all: netlists build/spice/carm_core.spice layout stimuli rtl cosim

test:
	python3 -m pytest -q tests

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.ends' $@ || (echo "$@: netlist cut off" && rm -f $@ && false)

# CORE SCHEMATIC
# The SPICE that LVS compares with the drawn core, and that the benches use where
# the core is simulated on its schematic. It holds no wire load.
build/spice/carm_core.spice: spice/carm_row.sp spice/carm_core.sp
	@mkdir -p build/spice
	cat $^ > $@

# LAYOUT
# One script a drawn block. carm_column.py stacks carm_prewr on carm_sense and puts
# eight columns under the core, for the pictures only: nothing signs off that
# assembly yet.
DRAWN = carm_core carm_prewr carm_sense
.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds) build/layout/carm_column.gds

build/layout/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/layout
	$(PYTHON_EXE) $< $@

build/layout/carm_column.gds: layout/carm_column.py layout/drawing.py $(DRAWN:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/carm_column.py build/layout/carm_prewr.gds build/layout/carm_sense.gds \
		build/layout/carm_core.gds $@ build/layout/carm_core_column.gds

# The committed pictures of the drawn blocks
doc/carm_core.png: build/layout/carm_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

doc/carm_column.png: build/layout/carm_column.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 300

doc/carm_core_column.png: build/layout/carm_column.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/carm_core_column.gds $@ 600

# BENCH STIMULI
stimuli: $(STIMULI)

build/benches/%.stim: benches/stimulus.py benches/scenarios.py tests/cases/%.toml
	python3 benches/stimulus.py $* build/benches

clean:
	rm -rf build

# BLOCK BENCHES, ENERGY AND CROSSINGS
# Outside CI. Each block bench runs at the five corners, the energy bench splits
# the search energy by block at tt, and the crossings go to doc/crossings.md.
BLOCK_BENCHES = cell_rw cell_search mlsense_path predec_all prewr_drive timing_phases wldrv_gate cosim_smoke
CORNERS = tt,ss_cold,ff_hot,sf_cold,fs_hot
JOBS ?= $(shell awk '/^MemAvailable:/ {n = int($$2 / 3145728); print (n < 1 ? 1 : n)}' /proc/meminfo)

.PHONY: blocks energy crossings

blocks: all
	signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(CORNERS)

energy: all
	python3 benches/energy.py netlist build/benches
	signoff sim benches/blocks/blocks.toml energy --corner tt

crossings: all
	python3 benches/crossings.py -j $(JOBS)

# LOGIC
IVERILOG = iverilog -g2012 -Wall -Wno-timescale
RTL_SOURCES = rtl/sukmatch_pkg.sv rtl/sukmatch_ctrl.sv

.PHONY: logic-bench logic-reset logic-system cosim

rtl: build/rtl/sukmatch_ctrl.v

# yosys reads the RTL through slang, because read_verilog takes no package import
# inside a module.
build/rtl/sukmatch_ctrl.v: $(RTL_SOURCES)
	@mkdir -p build/rtl
	verilator --lint-only -Wall $(RTL_SOURCES)
	yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL_SOURCES) --top sukmatch_ctrl; synth -top sukmatch_ctrl; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_*; write_verilog -noattr $@'

build/tb/sukmatch_ctrl_tb.vvp: $(RTL_SOURCES) tb/carm_macro_beh.sv tb/sukmatch_ctrl_tb.sv
	@mkdir -p build/tb
	$(IVERILOG) -s sukmatch_ctrl_tb -o $@ $^

build/tb/reset_test.vvp: $(RTL_SOURCES) tb/carm_macro_beh.sv tb/reset_test.sv
	@mkdir -p build/tb
	$(IVERILOG) -s reset_test -o $@ $^

build/tb/system_top_tb.vvp: $(RTL_SOURCES) tb/carm_macro_beh.sv tb/system_top_tb.sv tb/system_top.sv
	@mkdir -p build/tb
	$(IVERILOG) -s system_top_tb -o $@ $^

# system_top must be the only root module, since ivlng takes the first root's ports.
build/tb/system_top.vvp: $(RTL_SOURCES) tb/system_top.sv
	@mkdir -p build/tb
	$(IVERILOG) -s system_top -o $@ $^

logic-bench: build/tb/sukmatch_ctrl_tb.vvp
	vvp -n $<

logic-reset: build/tb/reset_test.vvp
	vvp -n $<

logic-system: build/tb/system_top_tb.vvp
	vvp -n $<
	vvp -n $< +constant_macro

cosim: build/tb/system_top.vvp

# TRAFFIC
# Random traffic on the controller and the macro under cocotb, each response
# checked against the Python reference.
TRAFFIC_SEEDS = 1 2 3 4

.PHONY: traffic traffic-long

traffic:
	python3 tb/traffic_run.py --commands 5000 --seed 1 --build build/traffic/ci

traffic-long:
	for seed in $(TRAFFIC_SEEDS); do \
	  python3 tb/traffic_run.py --commands 25000 --seed $$seed --build build/traffic/long_$$seed || exit 1; \
	done

# FIGURES
# Outside CI, and matplotlib must be installed. The datasheet plots in doc/ come
# from their own signoff sim runs in FIGURE_RUNS, at most two at a time, since a
# macro run holds about 2.5 GB. REPORT=build/signoff/sukmatch/report.json takes the
# corner search times from a signoff run instead. figures-plot redraws from runs
# made earlier, and noise runs the sense preamplifier noise at tt and ss_cold.
FIGURE_RUNS ?= build/figures
REPORT ?=

.PHONY: figures figures-plot noise

figures: all
	python3 benches/energy.py netlist build/benches
	python3 benches/figures.py simulate --out $(FIGURE_RUNS) -j 2 $(if $(REPORT),--report $(REPORT))
	python3 benches/figures.py plot --runs $(FIGURE_RUNS) $(if $(REPORT),--report $(REPORT))

figures-plot:
	python3 benches/figures.py plot --runs $(FIGURE_RUNS) $(if $(REPORT),--report $(REPORT))

noise: all
	signoff sim benches/blocks/blocks.toml sense_noise --corner tt,ss_cold
