# exlatch build and test

BASE_PYTHON ?= python3.11
VENV := .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/exlatch.toml
LIBRARY_CELLS = $(shell $(BASE_PYTHON) -c 'import tomllib; print(*tomllib.load(open("$(CONFIG)", "rb"))["library"]["cells"])')
ARRAYS = exlatch_array_d2 exlatch_array_d4
KIT_ARRAY = exlatch_array_kit
BLOCKS = "sampler" "array --depth 2" "array --depth 4" "array --kit"

export PYTHONPATH := $(CURDIR)

# time each stage and keep its exit status
timed = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all spice gds lef extract lib verilog block array-skew array-guard array-strike kit-word array-timing array-writes write-timing views datasheet study-table bit-d4 study-checks between unit area signoff test clean

all: spice gds lef extract lib verilog block

# project environment with the pinned packages, rebuilt when the package list changes
$(VENV)/installed: pyproject.toml constraints.txt
	@$(call timed,$(BASE_PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install -q -c constraints.txt -e ".[test]",set-up)
	touch $@

spice: $(VENV)/installed
	$(PYTHON) -m exlatch netlists --out build/spice

gds: spice
	@$(call timed,$(PYTHON) -m exlatch layout --all --jobs 6 --out build/gds,layout)

lef: gds
	$(PYTHON) -m exlatch lef --all --gds build/gds --out build/lef

# flat netlists with wiring capacitance, the ones that signoff simulates
extract: gds
	$(SIGNOFF) extract $(CONFIG) $(LIBRARY_CELLS)

lib: extract
	@$(call timed,$(PYTHON) -m exlatch characterise --out build/lib,characterise)

# the depth-4 bit alone, the narrow build of the planted faults
bit-d4: $(VENV)/installed
	@$(call timed,$(PYTHON) -m exlatch netlists --out build/spice && $(PYTHON) -m exlatch layout --cell exl_gglatch_d4_1 --out build/gds && $(SIGNOFF) extract $(CONFIG) exl_gglatch_d4_1,depth-4 bit)

# second simulations of the guard-delay bench on the extracted bits: their stages one by one, and four kit inverters
study-checks: $(VENV)/installed
	$(SIGNOFF) extract $(CONFIG) sg13g2_inv_1
	@$(call timed,$(PYTHON) -m exlatch study stages && $(PYTHON) -m exlatch.study.kitchain,guard-delay checks)

# every setup, hold and pulse width tried in ngspice at the value that the library gives between its points
between: $(VENV)/installed
	@$(call timed,$(PYTHON) -m exlatch.characterise.between,constraints between points)

# delays from the typical Liberty
verilog: lib
	$(PYTHON) -m exlatch verilog --out build/verilog

# sampler block of every row cell for signoff's routed check, the two 8x8 arrays and the kit-cell array, side by side
block: gds lef
	@$(call timed,status=0; pids=; for block in $(BLOCKS); do $(PYTHON) -m exlatch block $$block --threads 3 --out build/block & pids="$$pids $$!"; done; for pid in $$pids; do wait $$pid || status=1; done; (exit $$status),place and route)

# word-line skew in the extracted arrays, each written from its own clock gate, and beside it one
# read edge of the depth-2 array, which the unit tests hold the static timing to
array-skew: $(VENV)/installed
	$(SIGNOFF) extract $(CONFIG) $(ARRAYS)
	@$(call timed,$(PYTHON) -m exlatch.array.read_edge exlatch_array_d2 & edge=$$!; $(PYTHON) -m exlatch.array.skew $(ARRAYS); status=$$?; wait $$edge || status=1; (exit $$status),word-line skew and read edge)

# guard delay of the bits inside the extracted arrays, written through their own data columns
array-guard: $(VENV)/installed
	$(SIGNOFF) extract $(CONFIG) $(ARRAYS)
	@$(call timed,$(PYTHON) -m exlatch.study.guard_array $(ARRAYS),guard delay in the arrays)

# the word slice's least charge on the clock gate's latch node, tried on the whole extracted
# depth-2 array at 3% below and above it
array-strike: $(VENV)/installed
	$(SIGNOFF) extract $(CONFIG) exlatch_array_d2 exl_wcgate_1 exl_wldrv_1 exl_gglatch_d2_1 exl_rdrv_1 sg13g2_nor4_1
	@$(call timed,$(PYTHON) -m exlatch.study.strike_array exlatch_array_d2,array strike)

# the same word slice of kit cells, struck at the typical corner for the study guide; not part of make test
kit-word: $(VENV)/installed
	$(SIGNOFF) extract $(CONFIG) $(KIT_ARRAY) sg13g2_nor4_1 sg13g2_lgcp_1 sg13g2_buf_2 sg13g2_ebufn_2 sg13g2_dlhq_1
	mkdir -p build/strike
	@$(call timed,$(PYTHON) -m exlatch.study.strike --array $(KIT_ARRAY) --corner typ_1p20V_25C > build/strike/$(KIT_ARRAY).log; status=$$?; cat build/strike/$(KIT_ARRAY).log; (exit $$status),kit-cell word strike)

# static timing and energy of the routed arrays at both corners, with OpenRCX parasitics
array-timing: $(VENV)/installed
	@$(call timed,$(PYTHON) -m exlatch.array.timing $(ARRAYS) $(KIT_ARRAY),array timing)

# every word of the extracted arrays written in back-to-back cycles at the write timing of the
# guide, on the arrays as signoff extract last wrote them, extracted when missing
array-writes: $(VENV)/installed $(ARRAYS:%=build/extracted/%.spice)
	@$(call timed,$(PYTHON) -m exlatch.array.writes $(ARRAYS),back-to-back writes)

build/extracted/exlatch_array_%.spice:
	$(SIGNOFF) extract $(CONFIG) exlatch_array_$*

# the least CLK high phase of each array searched at the setups of make array-timing, written as
# the guide's write-timing table, with RUN naming the run; not part of make test
write-timing: $(VENV)/installed
	$(SIGNOFF) extract $(CONFIG) $(ARRAYS)
	$(PYTHON) -m exlatch.array.writes --search --run "$(RUN)" $(ARRAYS)

# copy the built views over the committed ones
views: all
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	cp build/verilog/*.v views/verilog/
	mkdir -p views/lib
	cp build/lib/*/*.lib views/lib/

# timing tables of the cell guide from the built libraries
datasheet: lib
	$(PYTHON) -m exlatch.characterise.datasheet --lib build/lib --out doc/timing.rst

# critical-charge and array-strike tables of the study guide from the last signoff run, and the
# kit-cell word from make kit-word
study-table: $(VENV)/installed
	$(PYTHON) -m exlatch.study.table --logs build/signoff/exlatch/spec --out doc/qcrit.rst
	$(PYTHON) -m exlatch.study.table --strike --logs build/signoff/exlatch/spec --kit-log build/strike/$(KIT_ARRAY).log --out doc/strike.rst

unit: $(VENV)/installed
	@$(call timed,$(PYTHON) -m pytest -q -rxX,unit tests)

# stand-in for signoff's area rows, which take the bounding box
area: $(VENV)/installed
	$(PYTHON) -m exlatch area --gds build/gds

signoff:
	@$(call timed,$(SIGNOFF) run $(CONFIG),signoff)

# rebuild from source, then every check; signoff's verdict decides
test:
	rm -rf build
	$(MAKE) all
	$(MAKE) study-checks
	$(MAKE) between
	$(MAKE) array-skew
	$(MAKE) array-guard
	$(MAKE) array-strike
	$(MAKE) array-timing
	$(MAKE) -j2 unit array-writes
	$(MAKE) area
	@$(call timed,$(SIGNOFF) run $(CONFIG); verdict=$$?; echo "--- signoff/pending"; cat signoff/pending; (exit $$verdict),signoff)

clean:
	rm -rf build
