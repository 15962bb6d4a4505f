# CIM column

CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: all test pytest signoff layout layout-png tables arcs pair crossings mac-mismatch glitch-pair clean

all: layout
	signoff sim signoff/cim_column.toml column --corner tt
	signoff sim signoff/cim_column.toml mac --corner tt
	signoff sim signoff/cim_column.toml energy --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

layout:
	$(PYTHON) layout/cim_layout.py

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

# Run the 8/7/1 glitch pair on the compute path against the timing model, outside CI
glitch-pair: layout
	signoff sim sweeps/model_glitch.toml glitch --corner ss --at temp=-40 --out build/glitch_pair

pair:
	$(PYTHON) model/tree.py search --pairs 20000 --seed 1 --out tests/cases/mac_longest_pair.txt

clean:
	rm -rf build
