SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/rtl/kw_decoder_host.vvp
RTL := bench/kw_decoder_host.sv rtl/kw_manchester.sv
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

RECORD_CORNERS := tt slow_cold fast_hot hot_low
MODEL_RUN := build/records/model

RANGE_TARGETS := $(foreach corner,$(RECORD_CORNERS),decode-range-$(corner))
MISMATCH_TARGETS := $(foreach corner,$(RECORD_CORNERS),mismatch-seeds-$(corner))

.PHONY: all setup decode decode-range $(RANGE_TARGETS) mismatch-seeds $(MISMATCH_TARGETS) mismatch-seeds-strong layout-png test pytest signoff clean model-parameters records datasheet-plots

all: $(COSIM) $(LAYOUTS)

# python packages that the scripts, the model and the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy numba matplotlib pytest

# each script draws its cell in build/layout and writes the gds there
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	test -s $@

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s kw_decoder_host -o $@ $(RTL)

decode: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) sim signoff/kobwake.toml decode --corner $(CORNER)
	grep -h "^delivered bits" build/signoff/kobwake.sim.decode/spec/decode/$(CORNER)/post.log

# every corner, two cores each: make -j 4 decode-range
decode-range: $(RANGE_TARGETS)

$(RANGE_TARGETS): decode-range-%: $(COSIM) $(LAYOUTS)
	$(PYTHON) bench/decode_range.py --corner $* --alone 0.5,1,2 --output doc/decode_range_$*.csv

# the 4-chip burst at 1 mVpp over 20 seeds at every corner, then the 16-chip
# burst at 1 Vpp over 20 seeds at hot_low, outside CI: make -j 4 mismatch-seeds.
# A seed that fails is written down with its reason, so make goes on.
mismatch-seeds: $(MISMATCH_TARGETS) mismatch-seeds-strong

$(MISMATCH_TARGETS): mismatch-seeds-%: $(COSIM) $(LAYOUTS)
	-$(PYTHON) bench/mismatch_seeds.py --corner $* --samples 20 --jobs 2 --output doc/mismatch_$*.csv

mismatch-seeds-strong: $(MISMATCH_TARGETS)
	-$(PYTHON) bench/mismatch_seeds.py --strong --corner hot_low --samples 20 --jobs 8 --output doc/mismatch_strong_hot_low.csv

# doc/CELL_layout.png from each drawn cell
layout-png: $(LAYOUTS)
	for gds in $(LAYOUTS); do klayout -zz -r layout/render.py -rd cell=$$(basename $$gds .gds) || exit 1; done

# model parameters at every corner, from the block benches through signoff
model-parameters: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) sim signoff/kobwake.toml model -j 4 --out $(MODEL_RUN)

# long records of the model, committed in doc
records: model-parameters
	$(MAKE) -j 4 $(foreach corner,$(RECORD_CORNERS),ber-$(corner) false-wake-$(corner)) record-speed

ber-%:
	$(PYTHON) model/records.py ber --params $(MODEL_RUN)/spec/model/$*/params.json --output doc/ber_$*.csv

false-wake-%:
	$(PYTHON) model/records.py false-wake --params $(MODEL_RUN)/spec/model/$*/params.json --output doc/false_wake_$*.csv

record-speed:
	$(PYTHON) model/records.py speed --bursts 200 --params $(MODEL_RUN)/spec/model/tt/params.json --output doc/record_speed.csv

# the datasheet's plots, from the last signoff run of kobwake.toml and the model records
datasheet-plots:
	$(PYTHON) doc/plots.py --run build/signoff/kobwake --output doc

pytest: $(COSIM)
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) $(LAYOUTS)
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
