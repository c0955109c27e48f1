PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists logic benches layout picture plots test check function-tt function-full standby-window clean
all: netlists logic benches layout

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit; a
# netlist carries its children's subcircuits, so any schematic remakes every netlist
build/cells/%.spice: cells/%.sch $(wildcard cells/sym/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath build/cells) -N $*.spice $*.sch > $(abspath build/cells)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/cells/$*.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -i 'error' build/cells/$*.log || { rm -f $@; exit 1; }

logic: build/rtl/sram_ctrl.spice

build/rtl/sram_ctrl.json: rtl/sram_ctrl.sv scripts/synth.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/rtl/synth.log -c scripts/synth.tcl

build/rtl/sram_ctrl.spice: build/rtl/sram_ctrl.json scripts/json2spice.py
	$(PYTHON) scripts/json2spice.py build/rtl/sram_ctrl.json $(STDCELL_SPICE) > $@.tmp && mv $@.tmp $@

benches:

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# every configuration in signoff/ is run whole, and the first failure fails the target
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check:
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

function-tt: all
	signoff sim signoff/tisane.toml function --corner tt

# the function bench with the checkerboard first written through the ports into all 64
# words, at every corner; about two and a half times the CI bench's cycles, so CI does not run it
function-full: all
	signoff sim signoff/tisane.toml function -D function_deck=function_full \
	  --out build/signoff/function-full

# the standby window of the first-cut clamps at typical (1.2 V, 27 C), without mismatch:
# settled cell supply and hold margin from hold_snm, leakage ratio from leakage
standby-window: all
	signoff sim signoff/tisane.toml hold_snm leakage --corner tt -j 1 --at vdd=1.2 --at temp=27 \
	  --samples 0 --out build/signoff/standby-window

# the datasheet's plots from their own runs in build/plots (leakage at five corners and three
# temperatures, hold_snm and access at ss), about 10 minutes on two cores; CI does not run it
plots: all
	$(PYTHON) scripts/plots.py simulate
	$(PYTHON) scripts/plots.py draw

# the row drawn in Magic, and its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/row.gds

build/layout/row.gds: layout/row.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag row.gds && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/row.tcl) > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	@! grep -E '^Error' build/layout/magic.log || { rm -f $@; exit 1; }

picture: doc/row.png

doc/row.png: build/layout/row.gds layout/picture.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py \
	  -rd gds=build/layout/row.gds -rd png=$@
