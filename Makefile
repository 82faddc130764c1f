SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/rtl/kw_manchester_cosim.vvp
RTL := rtl/kw_manchester_cosim.sv rtl/kw_manchester.sv
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all decode decode-range layout-png test pytest signoff clean

all: $(COSIM) $(LAYOUTS)

# each script draws its cell in build/layout and writes the gds there
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	test -s $@

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s kw_manchester_cosim -o $@ $(RTL)

decode: $(COSIM)
	$(SIGNOFF) sim signoff/kobwake.toml decode --corner $(CORNER)
	grep -h "^delivered bits" build/signoff/kobwake.sim.decode/spec/decode/$(CORNER)/post.log

decode-range: $(COSIM)
	$(PYTHON) bench/decode_range.py --corner $(CORNER) --output doc/decode_range_$(CORNER).csv

# doc/CELL_layout.png from each drawn cell
layout-png: $(LAYOUTS)
	for gds in $(LAYOUTS); do klayout -zz -r layout/render.py -rd cell=$$(basename $$gds .gds) || exit 1; done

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
