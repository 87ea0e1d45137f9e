PYTHON ?= python3
F0 ?= 2.44e9
CONFIG := signoff/ledrx.toml
MACRO_BENCHES := ac sparams noise heavy wake supply pd_rf startup compression stress
BLOCK_BENCHES := bias replica pd rppd_noise headroom
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MC_SAMPLES ?= 200
CORES ?= 2

.PHONY: tables size typ sparams blocks mc corners crossings model linearity datasheet layout test check clean picture drc lvs pex pd_rf_sweep

tables: build/tables/nmos_tt.npz

build/tables/nmos_tt.npz: ledrx/tables.py ledrx/spice.py
	$(PYTHON) -m ledrx.tables

size: build/tables/nmos_tt.npz
	$(PYTHON) -m ledrx.size --f0 $(F0)

typ: layout
	@for bench in $(MACRO_BENCHES) $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

sparams: layout
	signoff sim $(CONFIG) sparams --corner tt --samples 0

blocks:
	@for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# Outside CI, on CORES cores each
mc: layout
	signoff sim $(CONFIG) ac sparams headroom --corner tt --samples $(MC_SAMPLES) -j $(CORES) --out build/mc
	$(PYTHON) -m ledrx.mismatch build/mc/spec --samples $(MC_SAMPLES)

corners: layout
	$(PYTHON) -m ledrx.corners --config $(CONFIG) --out build/corners --cores $(CORES)

crossings: layout
	$(PYTHON) -m ledrx.crossings --config $(CONFIG) --workers $(CORES)

model: layout
	$(PYTHON) -m ledrx.model_records --config $(CONFIG) --out build/model --cores $(CORES)

# Outside CI: power-down current against the tone's level at ff_hot, on CORES cores
pd_rf_sweep:
	signoff sim $(CONFIG) pd_rf --corner ff_hot --samples 0 -j $(CORES) --out build/pd_rf_sweep \
		--at tone_dbm=-15,-12.5,-10,-7.5,-5,-2.5,0,2.5,5

# DATASHEET_OPTIONS points the generator at other inputs, such as --run FOLDER ...
datasheet:
	$(PYTHON) -m ledrx.datasheet $(DATASHEET_OPTIONS)

# Outside CI, with the fits of make model
linearity:
	$(PYTHON) -m ledrx.linearity --config $(CONFIG) --fit build/model/fit/spec/model --out build/model/linearity --cores $(CORES)

layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py
	$(PYTHON) layout/ledrx_ic.py

test:
	$(PYTHON) -m pytest -q tests

# The datasheet names the commit that each sign-off run simulated, which signoff does not record.
check: layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
		git describe --always --dirty --abbrev=7 > build/signoff/$$(basename $$config .toml)/commit.txt; \
	done

clean:
	rm -rf build

picture: layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

drc: layout
	signoff run signoff/ledrx_ic.toml --only drc

lvs: layout
	signoff run signoff/ledrx_ic.toml --only lvs

pex: layout
	signoff run signoff/ledrx_ic.toml --only pex,spec
