CELLS := lkm_core lkm_servo lkm_mirror lkm_comp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists deps test signoff check device function blocks flips crossings layout sweep trim area plots clean

all: netlists build/lkmon.osdi

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt card, which the top level needs
build/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

# the verilog-a model, compiled for ngspice
build/lkmon.osdi: model/lkmon.va
	@mkdir -p build
	openvaf $< -o $@

layout: build/lkm_core.gds

build/lkm_core.gds: layout/lkm_core.tcl
	@mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< < /dev/null > build/lkm_core.magic.log 2>&1
	test -f $@

deps:
	python3 -m pip install -q --disable-pip-version-check numpy pytest matplotlib

test: all
	python3 -m pytest -q tests

signoff: all layout
	signoff run signoff/lkm_core.toml | tee build/signoff_core.log
	signoff run signoff/lkmon.toml | tee build/signoff.log
	tail -n 1 build/signoff_core.log | grep -q -E '^SIGNOFF (PASS|OPEN)( |$$)'
	tail -n 1 build/signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)( |$$)'

check: test signoff

# kit pmos at l = 0.13 um, each corner
device:
	for corner in typical slow fast; do signoff sim signoff/lkmon.toml device --corner $$corner; done

# block runs outside ci: copies, windows, sense chain, well step, start-up at the least leaky point
blocks: all layout
	for bench in mirror windows chain wellstep coldstart; do \
	  for corner in typical slow fast; do signoff sim benches/blocks.toml $$bench --corner $$corner; done; \
	done

# one comparator flipped a few hundred times in each of 64 runs, outside ci: runs that stop count
FLIP_PERIODS := 17u,19u,23u,29u,31u,37u,41u,43u
FLIP_WINDOWS := 2.5n,4n,6.9n,9n,13n,20n,35n,60n
flips: all
	signoff sim benches/blocks.toml flips --corner typical --at per=$(FLIP_PERIODS) --at iw=$(FLIP_WINDOWS)

# each block's shortest testbench where the corner ranges cross, outside ci
CROSSINGS := slow_cold_high,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc
crossings: all layout
	signoff sim benches/crossings.toml core stability mirror chain --corner $(CROSSINGS)

# the model over 0 to 100 C in 5 C and VNW 1.2 to 1.8 V in 50 mV at each corner, outside ci,
# from the cards that the model testbench fits, into build/sweep/model_grid.csv
sweep: all layout
	signoff sim signoff/lkmon.toml model --corner typical,slow,fast -j 3
	python3 benches/sweep.py

# the whole circuit's 1x trip at each trim code, typical corner, outside ci
trim: all layout
	signoff sim benches/blocks.toml trim --corner typical --at code=0,1,2,3,4,5,6,7 -j 4

# area: the drawn core from its gds, the other blocks estimated from their devices
area: all layout
	python3 benches/area.py

# whole circuit over a leakage ramp at typical, with its plot
function: all layout deps
	signoff sim signoff/lkmon.toml function --corner typical
	python3 doc/plots.py function build/signoff/lkmon.sim.function/spec/function/typical/function.txt "make function at $(REVISION)" doc/function_typical.png

# the datasheet's plots: from the folders of a sign-off run (RUN, the project folder that ran it,
# and LABEL, which names the run), the model grid of make sweep and the runs of make trim
REVISION := $(shell git rev-parse --short HEAD 2>/dev/null)
RUN ?= .
LABEL ?= sign-off run of $(REVISION)
TRIM_LABEL ?= make trim at $(REVISION)
plots: deps
	python3 doc/plots.py function $(RUN)/build/signoff/lkmon/spec/function/typical/function.txt "$(LABEL)" doc/flags_typical.png
	python3 doc/plots.py magnification $(RUN)/build/signoff/lkmon/spec/values.csv build/sweep/model_grid.csv "$(LABEL)" doc/magnification.png
	python3 doc/plots.py trim build/signoff/blocks.sim.trim/spec/trim "$(TRIM_LABEL)" doc/trim.png
	python3 doc/plots.py settle $(RUN)/build/signoff/lkmon/spec/settle/slow/settle_step.txt "$(LABEL)" doc/settle_slow.png

clean:
	rm -rf build
