# CIM column

CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: all test pytest signoff layout layout-png tables arcs pair clean

all:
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

pair:
	$(PYTHON) model/tree.py search --pairs 20000 --seed 1 --out tests/cases/mac_longest_pair.txt

clean:
	rm -rf build
