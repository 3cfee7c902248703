CELLS := orrbq_dac orrbq_branch orrbq_ssf orrbq_fvf orrbq_osc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/orrbq.toml
CORE_CONFIG := signoff/orrbq_core.toml
DRAWN := orrbq_ssf orrbq_fvf orrbq_branch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build netlist layout picture mim-unit rtl model yield cal test sections osc-sweep early-en track-ends crossings supply plots clean flow
CROSSINGS := ss_plow,ff_lowv,ff_phigh,sf_cold,fs_hot,ss_hot,ff_cold

all: cal

build: netlist rtl model layout

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

layout: build/layout/drawn

# drawn again only when the script changes, so a bench that is reading the GDS keeps it
build/layout/drawn: layout/orrbq_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/orrbq_core.tcl >build/layout/magic.log 2>&1 </dev/null
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "magic wrote no $$cell.gds, see build/layout/magic.log"; exit 1; }; done
	@touch $@

picture: layout
	klayout -zz -r layout/picture.py

# one kit MIM unit extracted alone, bare and drawn as in the arrays
mim-unit:
	@rm -rf build/mim_unit && mkdir -p build/mim_unit
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mim_unit.tcl >build/mim_unit/magic.log 2>&1 </dev/null
	@grep -E '^mim_[a-z0-9_]+ = ' build/mim_unit/magic.log || true
	@grep -q '^mim_pair30_a_b_ratio_pct = ' build/mim_unit/magic.log || { echo "magic printed no mim_pair30_a_b_ratio_pct, see build/mim_unit/magic.log"; exit 1; }

rtl: build/rtl/orrbq_cal.vvp

model: build/model/orrbq.osdi

build/model/orrbq.osdi: model/orrbq.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

build/rtl/orrbq_cal.vvp: rtl/orrbq_cal.sv rtl/build.sh
	bash rtl/build.sh

cal: build
	signoff sim $(CONFIG) cal --corner tt

# every configuration runs even when an earlier one fails
test: build
	python3 -m pytest -q tests
	status=0; for config in $(CONFIG) $(CORE_CONFIG); do signoff run $$config || status=1; done; exit $$status

sections: build
	signoff sim $(CONFIG) sections --corner tt

osc-sweep: build
	signoff sim $(CONFIG) osc_sweep --corner tt

early-en: build
	signoff sim $(CONFIG) cal_early_en --corner tt

track-ends: build
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) track_ends --corner $$corner --samples 0 || exit 1; done

# each block's shortest bench at the crossed corners of benches/crossings.toml
crossings: build
	signoff sim benches/crossings.toml dc loop dac_sweep startup track noise --corner $(CROSSINGS) --samples 0 --out build/crossings

supply: build
	signoff sim $(CONFIG) supply --corner tt,ss_cold,ff_hot

# the histogram reads build/yield/yield.csv as make yield left it
plots: build
	@test -s build/yield/yield.csv || { echo "build/yield/yield.csv is missing: run make yield first"; exit 1; }
	signoff sim $(CONFIG) noise thd --corner tt,ss_cold,ff_hot --out build/plots/sim -j 3
	signoff sim $(CONFIG) model --corner tt --out build/plots/model
	python3 -m doc.plots

# calibration logic through OpenROAD-flow-scripts on sky130hd
flow:
	bash flow/run.sh build/flow

# the cutoff yield through the model's search over 200 mismatch samples at ss_cold
yield: build
	signoff sim benches/yield.toml model --corner ss_cold --out build/yield
	python3 -m benches.yield_record build/yield ss_cold 200 | tee build/yield/summary.txt

clean:
	rm -rf build
