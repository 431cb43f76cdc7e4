SIGNOFF ?= signoff
CONFIG  := signoff/abesin.toml
CONFIGS := signoff/abesin_core.toml $(CONFIG)
MAGIC   ?= magic
KLAYOUT ?= klayout
PYTHON  ?= python3

.PHONY: all rtl netlist layout layout-png check test sine trim cmp dc ac noise loop startup model quad quad-records scale-sweep mismatch mismatch-corners mismatch-ss-cold drive-samples budget decision-noise crossings model-records logic flow plots clean

all: rtl netlist layout

.DELETE_ON_ERROR:

# search logic for d_cosim
rtl: build/rtl/abesin_search.vvp build/rtl/abesin_search_pair.vvp

build/rtl/abesin_search.vvp: rtl/abesin_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# both searches of the quadrature pair in one Icarus run
# A second d_cosim instance of the same Icarus design stops with "This VVP simulation has
# already run and can not be reused".
build/rtl/abesin_search_pair.vvp: rtl/abesin_search.sv benches/abesin_search_pair.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# xschem leaf netlists
# The cells are netlisted without lvs_netlist, because it drops the junction areas.
# HOME/.xschem is made first, because xschem needs it and CI runs with an empty HOME.
# xschem exits 0 on a missing symbol, so each netlist is searched for the comment left in
# its place, for open pins and for unnamed nets (every net here is labelled).
XSCHEM_CELLS := abesin_core abesin_cmp abesin_outstage abesin_load abesin_bias abesin_feed abesin_wells abesin_clamp abesin_trim
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

netlist: $(XSCHEM_CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	cd xschem && XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $*.sch </dev/null
	grep -q '^\.subckt $* ' $@
	! grep -E 'IS MISSING|UNCONNECTED_PIN|[[:space:]]net[0-9]+([[:space:]]|$$)' $@

# drawn core leaf and its PNG
layout: build/layout/abesin_core.gds

build/layout/abesin_core.gds: layout/abesin_core.tcl
	rm -f $@
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/abesin_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

layout-png: layout
	$(KLAYOUT) -zz -r layout/abesin_core_png.py

# abesin_trim's netlist includes its branch cell
build/xschem/abesin_trim.spice: xschem/abesin_trim_branch.sch xschem/abesin_trim_branch.sym

# measurement tests
test: rtl
	$(PYTHON) -m pytest -q tests

# CI, the whole sign-off of each configuration
check: test netlist layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# one bench at typical
sine trim cmp dc ac noise loop startup model quad: rtl netlist layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# recorded scale-code sweeps
# The codes picked from them are stored in signoff/scale_code.spice.
SWEEP_CORNERS ?= tt ss_cold ff_hot
scale-sweep: rtl netlist layout
	mkdir -p runs
	for corner in $(SWEEP_CORNERS); do \
	  { echo "# make scale-sweep: sine bench at $$corner, Iin = +-Ib/2, 200 kHz, one run per SCALE code"; \
	    echo "# (signoff sim $(CONFIG) sine --corner $$corner --samples 0 --at scale_force=0..15), $$(date -u +%F)"; \
	    $(SIGNOFF) sim $(CONFIG) sine --corner $$corner --samples 0 \
	      --at scale_force=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 | grep '^sine'; } > runs/scale_sweep_$$corner.txt; \
	  cat runs/scale_sweep_$$corner.txt; \
	done

# mismatch samples at tt, failures kept
MISMATCH_SAMPLES ?= 30
mismatch: rtl netlist layout
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) sine trim --corner tt --samples $(MISMATCH_SAMPLES) --out build/mismatch | tee build/mismatch.log
	{ echo "# make mismatch: signoff sim $(CONFIG) sine trim --corner tt --samples $(MISMATCH_SAMPLES), $$(date -u +%F), written by benches/samples.py"; \
	  $(PYTHON) benches/samples.py build/mismatch sine trim; } > runs/mismatch_tt.csv

# the sine bench at ff_hot and ss_cold and the trim bench at ss_cold with SCALE 15, 30 samples each
mismatch-corners: mismatch-ss-cold rtl netlist layout
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) sine --corner ff_hot --samples $(MISMATCH_SAMPLES) --out build/mismatch_ff_hot | tee build/mismatch_ff_hot.log
	{ echo "# make mismatch-corners: signoff sim $(CONFIG) sine --corner ff_hot --samples $(MISMATCH_SAMPLES), $$(date -u +%F), written by benches/samples.py"; \
	  $(PYTHON) benches/samples.py build/mismatch_ff_hot sine; } > runs/mismatch_ff_hot.csv
	$(SIGNOFF) sim $(CONFIG) trim --corner ss_cold --samples $(MISMATCH_SAMPLES) --at scale_force=15 --out build/copy_range | tee build/copy_range.log
	{ echo "# make mismatch-corners: signoff sim $(CONFIG) trim --corner ss_cold --samples $(MISMATCH_SAMPLES) --at scale_force=15, $$(date -u +%F), written by benches/samples.py"; \
	  $(PYTHON) benches/samples.py build/copy_range trim; } > runs/copy_range_ss_cold.csv

# the drive bench's samples at every corner, the drive_h2 row's 8 and 22 more
drive-samples: rtl netlist layout
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) drive --corner tt,ss_cold,ff_hot --samples $(MISMATCH_SAMPLES) --out build/drive_samples | tee build/drive_samples.log
	{ echo "# make drive-samples: signoff sim $(CONFIG) drive --corner tt,ss_cold,ff_hot --samples $(MISMATCH_SAMPLES), $$(date -u +%F), written by benches/samples.py"; \
	  $(PYTHON) benches/samples.py build/drive_samples drive; } > runs/drive_samples.csv

mismatch-ss-cold: rtl netlist layout
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) sine --corner ss_cold --samples $(MISMATCH_SAMPLES) --out build/mismatch_ss_cold | tee build/mismatch_ss_cold.log
	{ echo "# make mismatch-ss-cold: signoff sim $(CONFIG) sine --corner ss_cold --samples $(MISMATCH_SAMPLES), $$(date -u +%F), written by benches/samples.py"; \
	  $(PYTHON) benches/samples.py build/mismatch_ss_cold sine; } > runs/mismatch_ss_cold.csv

# records of the quadrature pair, outside CI, failures kept
# The corners are ranked by the worse channel's THD, because without mismatch the two
# channels are one netlist and match exactly. The samples run at tt and at the worst corner.
QUAD_CORNERS ?= tt ss_cold ff_hot
QUAD_SAMPLES ?= 8
QUAD_NOMINAL = sim $(CONFIG) quad --corner $$(echo $(QUAD_CORNERS) | tr ' ' ,) --samples 0 -j 2
QUAD_MISMATCH = sim benches/quad_samples.toml quad --corner $$corner --samples $(QUAD_SAMPLES) -j 2
quad-records: rtl netlist layout
	mkdir -p runs
	$(SIGNOFF) $(QUAD_NOMINAL) --out build/quad_records/corners | tee build/quad_records_corners.log
	{ echo "# make quad-records: signoff $(QUAD_NOMINAL), $$(date -u +%F), written by benches/quad_records.py"; \
	  $(PYTHON) benches/quad_records.py corners build/quad_records/corners $(QUAD_CORNERS); } > runs/quad_corners.csv
	cat runs/quad_corners.csv
	worst=$$($(PYTHON) benches/quad_records.py worst runs/quad_corners.csv) || exit 1; \
	corners=tt; [ $$worst = tt ] || corners="tt $$worst"; \
	status=0; for corner in $$corners; do \
	  $(SIGNOFF) $(QUAD_MISMATCH) --out build/quad_records/samples_$$corner | tee build/quad_records_samples_$$corner.log; \
	  { echo "# make quad-records: signoff $(QUAD_MISMATCH), $$(date -u +%F), written by benches/quad_records.py"; \
	    $(PYTHON) benches/quad_records.py samples build/quad_records/samples_$$corner || status=1; } > runs/quad_samples_$$corner.csv; \
	  cat runs/quad_samples_$$corner.csv; \
	done; exit $$status

# crossings of the ranges, outside CI
# A crossing has no stored scale code, so each runs at the code of the corner with its
# process and temperature.
CROSSING_CORNERS ?= ss_cold_hv ss_cold_rlow ff_hot_lv ff_hot_rhigh
CROSSING_PLAIN ?= core
CROSSING_BENCHES ?= dc loop ac cmp trim sine startup
crossings: rtl netlist layout
	mkdir -p runs
	{ echo "# make crossings: signoff sim benches/crossings/abesin_crossings.toml $(CROSSING_PLAIN) $(CROSSING_BENCHES) --samples 0, $$(date -u +%F)"; \
	  echo "# ff_hot_lv with no scale code given: the deck must refuse"; \
	  $(SIGNOFF) sim benches/crossings/abesin_crossings.toml sine --corner ff_hot_lv --samples 0 --out build/crossings 2>&1 | grep -v '^Not a sign-off'; \
	  for corner in $(CROSSING_CORNERS); do \
	    code=$$(sed -n "s/^\.param scale_$${corner%_*} = //p" signoff/scale_code.spice); \
	    echo "# $$corner"; \
	    $(SIGNOFF) sim benches/crossings/abesin_crossings.toml $(CROSSING_PLAIN) --corner $$corner --samples 0 \
	      --out build/crossings 2>&1 | grep -v '^Not a sign-off'; \
	    echo "# $$corner: SCALE = $$code, the stored code of $${corner%_*}"; \
	    $(SIGNOFF) sim benches/crossings/abesin_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	      --at scale_force=$$code --out build/crossings 2>&1 | grep -v '^Not a sign-off'; \
	  done; } | tee runs/crossings.txt

# offset budget by device and search phase, one corner at a time
# Each corner is about 900 operating points, some 26 minutes on one core. The copy DAC's
# range is also checked at ss_cold with SCALE 15, where the copies' offset is largest.
budget: netlist
	mkdir -p runs
	for corner in $(SWEEP_CORNERS); do $(PYTHON) benches/budget.py --corner $$corner --out runs/budget_$$corner.txt || exit 1; done
	$(PYTHON) benches/budget.py --corner ss_cold --scale 15 --out runs/budget_ss_cold_scale15.txt

# decision noise of the search at typical, an estimate
# The output noise at zero input over 10 kHz to 10 MHz (noise bench) is put on every
# decision of a two-phase search with the trim bench's output steps, fixed seed.
decision-noise: rtl netlist layout
	rm -rf build/decision; mkdir -p runs build/decision
	$(SIGNOFF) sim $(CONFIG) noise trim --corner tt --samples 0 --out build/decision/runs | tee build/decision/sim.log
	noise=$$(sed -n 's/^noise tt: .*decision_noise_na=\([^,]*\).*/\1/p' build/decision/sim.log); \
	step=$$(sed -n 's/^trim tt: .*[ ,]step_out_na=\([^,]*\).*/\1/p' build/decision/sim.log); \
	copy=$$(sed -n 's/^trim tt: .*copy_step_out_na=\([^,]*\).*/\1/p' build/decision/sim.log); \
	test -n "$$noise" && test -n "$$step" && test -n "$$copy" || { echo "decision-noise: a figure is missing from the runs"; exit 1; }; \
	{ echo "# make decision-noise: signoff sim $(CONFIG) noise trim --corner tt --samples 0, then"; \
	  echo "# benches/decision_noise.py --noise-na $$noise --step-na $$step --copy-step-na $$copy, $$(date -u +%F)"; \
	  $(PYTHON) benches/decision_noise.py --noise-na $$noise --step-na $$step --copy-step-na $$copy; } > runs/decision_noise_tt.txt
	cat runs/decision_noise_tt.txt

# records on the model, too long for CI, failures kept
# The model bench runs at each corner for its parameters, then the records run on the model.
# The procedure's check on transistors reads the recorded scale-code sweep of tt, in which
# every code ran its own search.
RECORD_CORNERS ?= tt ss_cold ff_hot
model-records: rtl netlist layout
	mkdir -p runs build/records
	for corner in $(RECORD_CORNERS); do \
	  { echo "# make model-records: signoff sim $(CONFIG) model --corner $$corner, $$(date -u +%F)"; \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out build/records/$$corner | grep '^model'; \
	  } > runs/model_bench_$$corner.txt; cat runs/model_bench_$$corner.txt; \
	  params=build/records/$$corner/spec/model/$$corner/model_params.txt; \
	  $(PYTHON) benches/model_records.py procedure --params $$params --corner $$corner \
	    --folder build/records/$$corner/work --out runs/model_trim_procedure_$$corner.txt || exit 1; \
	  if [ $$corner = tt ]; then \
	    $(PYTHON) benches/model_records.py transfer --params $$params --corner tt \
	      --folder build/records/tt/work --out runs/model_transfer_tt.txt || exit 1; \
	    $(PYTHON) benches/model_records.py spectrum --params $$params --corner tt \
	      --folder build/records/tt/work --out runs/model_spectrum_tt.txt || exit 1; \
	  fi; \
	done
	$(PYTHON) benches/model_records.py transistors --sweep runs/scale_sweep_tt.txt --corner tt \
	  --out runs/trim_procedure_transistors_tt.txt

# datasheet plots at typical
# The transfer curve is drawn last and stops the target with a message until the model has
# written runs/model_transfer_tt.txt, because no stand-in curve may reach doc/.
PLOT_SINE  := $(SIGNOFF) sim $(CONFIG) sine --corner tt --samples 0 --out build/plots/sine
PLOT_NOISE := $(SIGNOFF) sim $(CONFIG) noise --corner tt --samples 0 --out build/plots/noise
plots: rtl netlist layout layout-png
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PLOT_SINE)
	$(PYTHON) doc/abesin_plots.py spectrum build/plots/sine --run '$(PLOT_SINE)' --out doc/abesin_spectrum_tt.png
	$(PLOT_NOISE)
	$(PYTHON) doc/abesin_plots.py noise build/plots/noise --run '$(PLOT_NOISE)' --out doc/abesin_noise_tt.png
	$(PYTHON) doc/abesin_plots.py thd-scale runs/scale_sweep_tt.txt runs/scale_sweep_ss_cold.txt runs/scale_sweep_ff_hot.txt \
	  --codes signoff/scale_code.spice --out doc/abesin_thd_scale.png
	$(PYTHON) doc/abesin_plots.py transfer runs/model_transfer_tt.txt --out doc/abesin_transfer_tt.png

# search logic through the stock OpenROAD flow
flow:
	bash flow/flow.sh

clean:
	rm -rf build
