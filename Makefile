# kilna build and checks

BENCHES := sp noise cmrr power tran startup stb p1db
# the stepped-tone p1db bench runs in make test and make corners only
TABLE_BENCHES := $(filter-out p1db,$(BENCHES))
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
BLOCKS := kilna_core kilna_diso kilna_sf kilna_bias
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all table test pytest signoff corners crossings records sweep touchstone settings nfmin layout extract layout-plots plots datasheet venv clean

all: table

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scikit-rf pytest matplotlib klayout
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

venv: $(VENV)/.done

# run every bench but p1db at typical and print the table (make -j runs the benches side by side)
table: $(addprefix bench-,$(TABLE_BENCHES))

bench-%: venv extract
	@signoff sim signoff/kilna.toml $* --corner tt

# measurement tests, then sign-off of every configuration
test: pytest signoff

pytest: venv extract
	$(VENV)/bin/python -m pytest -q tests

signoff: venv extract
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/corners.toml) continue;; esac; \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	  $(VENV)/bin/python crossings/run_times.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# every bench at every corner, outside CI
corners: venv extract
	@for corner in $(CORNERS); do for bench in $(BENCHES); do \
	  signoff sim signoff/kilna.toml $$bench --corner $$corner || exit 1; done; done

# each block's shortest benches at the crossings of the ranges, outside CI
crossings: venv
	$(VENV)/bin/python crossings/run.py

# every setting's intercept and compression, pad capacitance and 1 nF wake-up for the datasheet, outside CI
records: venv extract
	$(VENV)/bin/python records/run.py

# the cascade model from 0.1 to 3 GHz at every corner and crossing, outside CI
sweep: venv extract
	$(VENV)/bin/python crossings/model_sweep.py

# every gain setting's Ssd21, noise figure and IIP3 at tt, the cascade against the transistors, outside CI
# (SETTINGS_FLAGS="--transistors-iip3" adds the whole amplifier's two-tone bench, several minutes a setting)
settings: venv extract
	$(VENV)/bin/python crossings/settings.py $(SETTINGS_FLAGS)

# the model's mixed-mode two-port with noise data, build/kilna_CORNER.s2p, read back with scikit-rf
touchstone: venv extract
	$(VENV)/bin/python crossings/model_sweep.py --touchstone

# every block's GDS, each drawn by a klayout.db script with the kit's Magic resistors, then the top
# assembly kilna_split, the product kilna and its LEF abstract (order-only on the venv, so that a
# fault's build in signoff's copy of the project reuses it)
layout: | $(VENV)/.done
	@for cell in $(BLOCKS) kilna_split kilna; do $(VENV)/bin/python layout/$$cell.py || exit 1; done
	@for cell in $(BLOCKS) kilna_split kilna; do $(VENV)/bin/python layout/lef.py $$cell || exit 1; done

# the capacitance extraction of every block and of the whole kilna_split, build/extracted/CELL.spice,
# and the same with the parallel fingers merged, build/merged/CELL.spice: signoff/kilna.toml simulates
# kilna_split's, the model bench each block's
extract: layout
	@signoff extract layout/extract.toml $(BLOCKS) kilna_split
	@for cell in $(BLOCKS) kilna_split; do \
	  $(VENV)/bin/python layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# input device characterisation
nfmin: venv extract
	signoff sim signoff/kilna.toml nfmin --corner tt

# each block's picture and the whole layout's, doc/CELL.png
layout-plots: layout
	@for cell in $(BLOCKS) kilna; do $(VENV)/bin/python layout/plot.py $$cell || exit 1; done

# datasheet plots from the last signoff run of signoff/kilna.toml
# (PLOTS_FLAGS="--bench startup=build/NAME/spec/startup" takes a bench from another run)
plots: venv
	$(VENV)/bin/python doc/plots.py $(PLOTS_FLAGS)

# the datasheet's plots and its electrical table, from the last signoff run of every configuration
datasheet: plots
	$(VENV)/bin/python doc/tables.py

clean:
	rm -rf build
