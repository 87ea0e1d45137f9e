PYTHON ?= python3
F0 ?= 2.44e9
CONFIG := signoff/ledrx.toml
MACRO_BENCHES := ac sparams noise wake supply startup compression
BLOCK_BENCHES := bias replica pd rppd_noise
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tables size typ sparams blocks test check clean

tables: build/tables/nmos_tt.npz

build/tables/nmos_tt.npz: ledrx/tables.py ledrx/spice.py
	$(PYTHON) -m ledrx.tables

size: build/tables/nmos_tt.npz
	$(PYTHON) -m ledrx.size --f0 $(F0)

typ:
	@for bench in $(MACRO_BENCHES) $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

sparams:
	signoff sim $(CONFIG) sparams --corner tt --samples 0

blocks:
	@for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
