# CIM column

CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: all test setup pytest signoff cosim layout layout-png tables arcs crossings mac-mismatch mac-pairs mac4-energy glitch-pair header-drop header-drop-ss-cold header-drop-ss-hot header-drop-fs sequencer-bench flow sequencer-netlist tg-compare tg-compare-ss tg-compare-tt clean

all: setup layout cosim
	signoff sim signoff/cim_column.toml column --corner tt
	signoff sim signoff/cim_column.toml mac --corner tt
	signoff sim signoff/cim_column.toml energy --corner tt

test: setup pytest signoff

# Install the Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

pytest: setup
	$(PYTHON) -m pytest -v tests

signoff: layout cosim
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

layout: setup
	$(PYTHON) layout/cim_layout.py

# Compile the sequencer for the column bench's d_cosim run
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/column_cosim.vvp rtl/sequencer.sv tb/column_cosim.sv

layout-png: layout
	$(PYTHON) layout/plot_layout.py

tables:
	$(PYTHON) benches/device_table.py

arcs:
	signoff sim signoff/cim_column.toml arcs --corner ss --at temp=-40,125
	signoff sim signoff/cim_column.toml arcs --corner fs
	signoff sim signoff/cim_column.toml arcs --corner tt

# Shortest bench of each block, with its mismatch samples
CROSSING_BENCHES := rsnm:10 write:10 read:2 arcs: mac:

# Run every bench at each crossing and fail at the end if any run failed
crossings:
	@status=0; for entry in $(CROSSING_BENCHES); do \
		bench=$${entry%:*}; samples=$${entry#*:}; \
		run="signoff sim signoff/cim_column.toml $$bench -j $(JOBS) $${samples:+--samples $$samples}"; \
		$$run --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/$$bench/ss_1v32 || status=1; \
		$$run --corner ff --at vdd=1.08 --at temp=125 --out build/crossings/$$bench/ff_1v08 || status=1; \
		$$run --corner ss --at vdd=1.08 --at temp=125 --out build/crossings/$$bench/ss_125c || status=1; \
		$$run --corner sf,fs --at vdd=1.08 --at temp=-40,125 --out build/crossings/$$bench/sf_fs || status=1; \
		$$run --corner tt --at vdd=1.2 --at temp=-40,125 --out build/crossings/$$bench/tt || status=1; \
	done; exit $$status

# Run the mac bench under mismatch in a configuration of its own, outside CI
mac-mismatch:
	signoff sim sweeps/mac_mismatch.toml mac -j $(JOBS) --corner ss --at temp=-40 --samples 10 --out build/mac_mismatch

# Run every kept worst pair on the compute path at ss and -40 C, outside CI
mac-pairs: layout
	signoff sim sweeps/mac_pairs.toml pairs --corner ss --at temp=-40 --out build/mac_pairs

# Run one 4-bit MAC of the column bench on the compute path at tt, outside CI
mac4-energy:
	signoff sim signoff/cim_column.toml mac4 --corner tt --out build/mac4_energy

# Run the 8/7/1 glitch pair on the compute path against the timing model, outside CI
glitch-pair: layout
	signoff sim sweeps/model_glitch.toml glitch --corner ss --at temp=-40 --out build/glitch_pair

# Run one MAC's clock edges on the routed sequencer through its header, outside CI
# A PMOS switch is weakest hot, so ss runs at both temperatures and fs at its own 125 C.
# Each point is a target of its own, so that make -j3 header-drop runs them together.
HEADER_DROP := signoff sim signoff/cim_column.toml header_drop

header-drop: header-drop-ss-cold header-drop-ss-hot header-drop-fs

header-drop-ss-cold:
	$(HEADER_DROP) --corner ss --at temp=-40 --out build/header_drop/ss_cold

header-drop-ss-hot:
	$(HEADER_DROP) --corner ss --at temp=125 --out build/header_drop/ss_hot

header-drop-fs:
	$(HEADER_DROP) --corner fs --out build/header_drop/fs

# Run the transmission-gate tree and the mirror tree on the compute path, outside CI
# Each point is a target of its own, so that make -j2 tg-compare runs them together.
TG_COMPARE := signoff sim sweeps/tg_compare.toml tg_mac mirror_mac -j 1

tg-compare: tg-compare-ss tg-compare-tt

tg-compare-ss: layout
	$(TG_COMPARE) --corner ss --at temp=-40 --out build/tg-tree/ss_cold

tg-compare-tt: layout
	$(TG_COMPARE) --corner tt --out build/tg-tree/tt

SEQUENCER_DIR := $(or $(SIGNOFF_DIR),build/sequencer)
SEQUENCER_SOURCES := rtl/sequencer.sv tb/column_model.sv tb/sequencer_bench.sv

# Run the sequencer bench in Icarus, and fail when a figure line is missing
sequencer-bench:
	@mkdir -p $(SEQUENCER_DIR)
	@echo "iverilog -g2012 $(SEQUENCER_SOURCES)"
	@iverilog -g2012 -Wall -s sequencer_bench -o $(SEQUENCER_DIR)/sequencer_bench.vvp $(SEQUENCER_SOURCES)
	@vvp -n $(SEQUENCER_DIR)/sequencer_bench.vvp > $(SEQUENCER_DIR)/sequencer_bench.log; status=$$?; \
		cat $(SEQUENCER_DIR)/sequencer_bench.log; \
		[ $$status -eq 0 ] || { echo "vvp exited with $$status" >&2; exit 1; }; \
		for figure in failures unknown_outputs; do \
			[ $$(grep -c "^$$figure = [0-9][0-9]*$$" $(SEQUENCER_DIR)/sequencer_bench.log) -eq 1 ] || \
				{ echo "no single line '$$figure = N' in the bench's output" >&2; exit 1; }; \
		done

# Sequencer flow, its figures and its routed netlist in SPICE
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base
FLOW_SOURCES := rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/make_tracks.tcl flow/fastroute.tcl
SEQUENCER_PORTS := clk rst_n start x col_in col_mac result busy done

flow:
	flow/run_flow.sh

$(FLOW_RESULTS)/6_final.v: $(FLOW_SOURCES)
	flow/run_flow.sh

sequencer-netlist: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) flow/spice_netlist.py --verilog $(FLOW_RESULTS)/6_final.v --def $(FLOW_RESULTS)/6_final.def \
		--library $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
		--ports "$(SEQUENCER_PORTS)" --command "make sequencer-netlist" \
		--tool "OpenROAD $(strip $(shell openroad -version))" --output top/sequencer_netlist.sp

clean:
	rm -rf build
