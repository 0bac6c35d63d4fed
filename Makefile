override PDK := ihp-sg13g2
export PDK
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS = wien_bridge current_buffer trim_dac cco level_shifter
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist cosim layout plots model-plots venv test typical signoff crossings clean
all: netlist cosim layout model

VENV = .venv
PYTHON = $(VENV)/bin/python
RUN = PATH=$(CURDIR)/$(VENV)/bin:$$PATH

venv: $(PYTHON)
$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest
	touch $@

test: venv cosim
	$(RUN) python -m pytest -q

typical: venv netlist cosim
	$(RUN) signoff sim signoff/gwatsense.toml channel --corner tt_1p20V_27C

# every configuration in signoff/: the drawn cells' own beside the channel's, each into a log of
# its own that is printed when all are done
OWN_CONFIGS = $(filter-out signoff/gwatsense.toml,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: venv netlist cosim layout model flow
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(OWN_CONFIGS); do \
	  ($(RUN) signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1) & pids="$$pids $$!"; done; \
	$(RUN) signoff run signoff/gwatsense.toml > build/logs/gwatsense.log 2>&1 || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OWN_CONFIGS) signoff/gwatsense.toml; do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

netlist: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ || { echo "bad netlist $@"; rm -f $@; exit 1; }

# conversion loop (rtl)
# the package goes first, since Verilator and Icarus read files in order
RTL = rtl/counter_pkg.sv $(filter-out rtl/counter_pkg.sv,$(wildcard rtl/*.sv))
COSIM = build/cosim/conversion_loop_cosim.so

cosim: $(COSIM)

# vlnggen names the library after the first .v file, writes it to the working
# folder and exits with status 0 when verilator fails, so check for the library
$(COSIM): rtl/conversion_loop_cosim.v $(RTL)
	@rm -rf build/cosim
	@mkdir -p build/cosim/home
	cd build/cosim && HOME=$(CURDIR)/build/cosim/home ngspice vlnggen -- \
	  --top-module conversion_loop_cosim $(addprefix ../../,$^)
	@test -f $@ || { echo "vlnggen did not build $@"; exit 1; }

# drawn core (magic tcl)
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),python3)

layout: $(DRAWN)

# each script paints into a fresh cell of its own name in build/layout; magic leaves EXTBlock off
# rppd in its GDS, so extblock.py adds it
build/layout/%.gds: layout/%.tcl layout/lib/paint.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	printf 'source ../../%s\nsave %s\ngds write %s\nquit -noprompt\n' $< $* $* > build/layout/$*.run.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.run.tcl > $*.log 2>&1
	@test -f $@ || { echo "magic did not write $@"; tail -20 build/layout/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# crossings of the specification's ranges, by hand and not in CI; the benches that set their own
# temperatures run once for each process, passives and supply
CROSSINGS = ss_1p08V_125C ff_1p08V_125C ff_1p32V_m40C ss_bcs_1p08V_m40C ss_bcs_1p08V_125C \
  ff_wcs_1p32V_m40C ff_wcs_1p32V_125C
CROSSINGS_OWN_TEMP = ff_1p08V_125C ss_bcs_1p08V_m40C ff_wcs_1p32V_m40C

crossings: venv netlist cosim layout
	@for corner in $(CROSSINGS); do for bench in cco level_shifter; do \
	  $(RUN) signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    || echo "crossing $$corner: $$bench missed a row or failed"; done; done
	@for corner in $(CROSSINGS_OWN_TEMP); do \
	  for bench in regulator_loop buffer_loop bridge buffer_signal drive channel; do \
	  $(RUN) signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    || echo "crossing $$corner: $$bench missed a row or failed"; done; done

# the analog chain's move over supply, stage by stage, at every corner and both temperature ends;
# by hand and not in CI, each run into build/chain/CORNER.TEMP.log (make -j3 chain runs three at once)
CHAIN_CORNERS = tt_1p20V_27C ss_1p08V_m40C ff_1p32V_125C
CHAIN_RUNS = $(foreach corner,$(CHAIN_CORNERS),$(foreach temp,-40 125,build/chain/$(corner).$(temp).log))

.PHONY: chain
chain: $(CHAIN_RUNS)
	@grep -H "^ *\(drive\|buffer\|ring\|shifter\|chain\|model_move\|agreement\)_c =" $(CHAIN_RUNS)

build/chain/%.log: venv netlist cosim layout model
	@mkdir -p build/chain
	$(RUN) signoff sim signoff/gwatsense.toml chain --corner $(basename $*) --at temp=$(subst .,,$(suffix $*)) \
	  --out build/chain/$* > $@ 2>&1 || { tail -20 $@; exit 1; }

# committed pictures of the drawn cells
plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py doc/plots $(DRAWN)

# committed plots of the model: the model bench at the three corners, with the mismatch samples at
# tt, by hand and not in CI (about 30 CPU minutes)
model-plots: venv netlist cosim layout model
	$(VENV)/bin/pip install --quiet matplotlib
	$(RUN) signoff sim signoff/gwatsense.toml model --corner tt_1p20V_27C --out build/plots/tt
	@for corner in ss_1p08V_m40C ff_1p32V_125C; do \
	  $(RUN) signoff sim signoff/gwatsense.toml model --corner $$corner --samples 0 --out build/plots/$$corner || exit 1; done
	$(RUN) python -m gwatsense.plots build/plots doc/plots

clean:
	rm -rf build $(VENV)

# real-number channel model: the drive-domain logic is the product's own rtl
.PHONY: model master
MODEL = build/model/channel_model
MODEL_SOURCES = rtl/counter_pkg.sv model/channel_model.sv rtl/quantizer.sv rtl/dither.sv rtl/sinc1_decimator.sv

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	@rm -rf build/model
	@mkdir -p build/model
	verilator --binary --timing -O3 -j 2 -CFLAGS -O2 --top-module channel_model \
	  -Mdir build/model -o channel_model $(MODEL_SOURCES) > build/model/build.log
	@test -f $@ || { echo "verilator did not build $@"; exit 1; }

# the committed master curve, from the model bench's block parameters at tt
master: venv netlist cosim layout model
	$(RUN) signoff sim model/master.toml master --corner tt_1p20V_27C

# logic flow: the kit's stock OpenROAD flow on the conversion loop, run from FLOW_HOME into
# build/flow; the flow bench times the routed result itself. The flow's own Makefile is run on one
# job, because its steps do not build side by side
.PHONY: flow
FLOW_DESIGN = build/flow/results/ihp-sg13g2/conversion_loop/base
FLOW_RESULT = $(FLOW_DESIGN)/6_final.spef
all: flow

flow: $(FLOW_RESULT)

$(FLOW_RESULT): flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) $(RTL)
	@rm -rf build/flow
	@mkdir -p build/flow
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow \
	  > build/flow/flow.log 2>&1 || { tail -30 build/flow/flow.log; exit 1; }
	@test -f $@ -a -f $(FLOW_DESIGN)/6_final.v || { echo "the flow did not write $@"; exit 1; }
