PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
COSIM := $(patsubst rtl/cosim/%.sv,build/cosim/%.vvp,$(wildcard rtl/cosim/*.sv))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists cosim logic setup demo test clean

all: netlists cosim logic build/gds/vco_core.gds build/gds/vco_decide.gds

netlists: $(NETLISTS)

cosim: $(COSIM)

logic: build/logic/echelon_eye_logic.spice

# xschem leaves the top cell's .subckt commented out; the levels above need it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -n -s -q -x -o $(CURDIR)/build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

build/cosim/%.vvp: rtl/cosim/%.sv $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -s $* -o $@ $(RTL) $<

build/logic/echelon_eye_logic.v: $(RTL) scripts/synth_logic.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(STDCELL_LIB) yosys -q -c scripts/synth_logic.tcl

build/logic/echelon_eye_logic.spice: build/logic/echelon_eye_logic.v echelon/gates.py
	$(PYTHON) -m echelon.gates $< $(STDCELL_SPICE) > $@

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

demo: all
	scripts/demo.sh

# the configurations run side by side, the short ones on two threads, because
# the long first one leaves most cores idle near its end; it prints as it goes,
# and the logs of the others follow once all have ended
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/test
	@for config in $(wordlist 2,99,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config -j 2 > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; \
	status=0; signoff run $(firstword $(CONFIGS)) || status=1; wait; \
	for config in $(wordlist 2,99,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  test "$$(cat build/test/$$name.status)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build

# comparator layouts, drawn by KLayout scripts
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

build/gds/vco_core.gds: layout/vco_core.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT_PYTHON) layout/vco_core.py $@

doc/vco_core_layout.png: build/gds/vco_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# decision logic, the kit's standard cells wired by a KLayout script
build/gds/vco_decide.gds: layout/vco_decide.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT_PYTHON) layout/vco_decide.py $@

doc/vco_decide_layout.png: build/gds/vco_decide.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# the model at one corner on two samples, judged against the specification's
# sndr and inl rows; the planted fault on the arrays runs it as its own check
check-model: all
	-signoff sim signoff/echelon_eye.toml model --corner typ --samples 2 -j 2 --out build/check_model
	$(PYTHON) -m echelon.model_check build/check_model

# the comparator's decision time and loop count against input, on transistors
# and on the model, at typ without mismatch; the README's table and a datasheet plot
comparator-table: all
	signoff sim signoff/echelon_eye.toml model --corner typ --samples 0 --out build/model_nominal
	$(PYTHON) scripts/comparator_table.py build/model_nominal/spec/model/typ build/comparator_table

# once outside CI: the whole converter at TRIM 32 on eight levels apart from
# the benches', at every corner, each level from reset in the convert bench's decks
CORNER_LEVELS = --at c1=37 --at c2=222 --at c3=389 --at c4=511 --at c5=512 --at c6=641 --at c7=813 --at c8=986

corner-levels: all
	signoff sim signoff/echelon_eye.toml convert --corner typ,slow_cold,fast_hot $(CORNER_LEVELS) -j 3 --out build/corner_levels

# once outside CI: the offset bench with the flip point also bisected on the
# decisions, four samples a corner, and a table of both methods
offset-compare: all
	signoff sim signoff/echelon_eye.toml offset --corner typ,slow_cold,fast_hot --samples 4 --at bisect=1 -j 3 \
	  --out build/offset_compare
	$(PYTHON) scripts/offset_table.py build/offset_compare/spec/offset

# once outside CI: each block's shortest bench at the crossing corners, and the
# static bench at the ends of the clock's duty range
.PHONY: crossings duty check-model comparator-table corner-levels offset-compare

crossings: netlists cosim
	signoff sim bench/crossings.toml comparator cdac_char switch_tau trim_step offset \
	  --corner ss_hot,ff_low_supply,ss_bcs,ff_wcs --samples 2 -j 3 --out build/crossings

duty: all
	signoff sim signoff/echelon_eye.toml static --corner slow_cold --at duty=0.45,0.55 -j 2 --out build/duty

# real-number model of the converter with its testbench, for Icarus
MODEL_RTL := rtl/model/model_params.sv $(filter-out rtl/model/model_params.sv,$(wildcard rtl/model/*.sv))

.PHONY: model

model: build/model/echelon_eye_model.vvp

all: model

build/model/echelon_eye_model.vvp: $(MODEL_RTL) $(RTL)
	@mkdir -p build/model
	iverilog -g2012 -s echelon_eye_model_tb -o $@ $(MODEL_RTL) $(RTL)
