PDK_ROOT ?= $(error PDK_ROOT must name the folder that holds sky130A)

# Magic 8.3 crashes at start-up when HOME is unset, so the tools get a home under build/
ifndef HOME
export HOME := $(CURDIR)/build/home
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELL_LISTS = cells/library.tcl cells/clock4m.tcl

.PHONY: all layouts views netlists benches committed-views signoff check-guards test sweep pictures drift-rtc reference reference-rtc crossings crosscheck ring-bulk jitter mc200 sizing characterise

all: layouts netlists benches

layouts:
	rm -rf build/mag
	mkdir -p build
	ARLO_CELLS="$(CELL_LISTS)" $(MAGIC) tools/build_layouts.tcl > build/layouts.log 2>&1 || { cat build/layouts.log; exit 1; }
	@grep -c '^built ' build/layouts.log | sed 's/$$/ layouts built/'

views:
	rm -rf build/xschem
	tclsh tools/build_views.tcl build/xschem $(CELL_LISTS) > /dev/null
	tclsh blocks/clock4m/schematic.tcl build/xschem

netlists: views
	rm -rf build/netlist
	PDK_ROOT=$(PDK_ROOT) tools/netlist.sh build/xschem build/netlist

# testbenches: every blocks/*/benches/*_tb.sch netlisted into build/benches/NAME.sp
BENCHES = $(wildcard blocks/*/benches/*_tb.sch)
benches: views
	rm -rf build/benches
	mkdir -p build/benches build/xschem-home/.xschem
	for tb in $(BENCHES); do \
		name=$$(basename $$tb _tb.sch); \
		HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
			--tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem" \
			-o build/benches -N $$name.sp $$tb > build/benches/$$name.log 2>&1; \
		grep -q "^\.end" build/benches/$$name.sp 2>/dev/null || { echo "benches: xschem wrote no deck for $$tb"; exit 1; }; \
		! grep -q "IS MISSING" build/benches/$$name.sp || { echo "benches: $$tb uses a symbol that xschem cannot find"; exit 1; }; \
	done
	python3 blocks/clock4m/benches/noise_samples.py build/benches/jitter_noise.txt --model build/benches/jitter_noise.spice

committed-views:
	tclsh tools/build_views.tcl -committed xschem $(CELL_LISTS)
	tclsh blocks/clock4m/schematic.tcl xschem

signoff: all
	status=0; \
	signoff run signoff/library.toml || status=1; \
	signoff run signoff/clock4m.toml || status=1; \
	exit $$status

check-guards: layouts
	tclsh checks/guard.tcl build/mag/*.mag

test:
	tclsh tests/all.tcl

# a score of the generators on random parameter sets, not a gate: make sweep SEED=1 COUNT=5
SEED ?= 1
COUNT ?= 5
sweep:
	tclsh tools/sweep.tcl $(SEED) $(COUNT)

# one gallery cell of each generator, drawn into doc/pictures/GENERATOR.png
PICTURES = device_n_w2l1_f4_d_de26da guard_n_6x4_w0p41_vdd_c_8f62d4 mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848 \
	pair_n_w4l2_u4_abba_s_56e2af triode_p_w1l4_s2p2_d_7b9849 resistor_w0p35_l10_s4_4ce3a7 \
	mimcap_w4_3x3_d_9607e9
pictures: layouts
	ARLO_GDS="$(PICTURES)" $(MAGIC) tools/write_gds.tcl > build/gds.log 2>&1 || { cat build/gds.log; exit 1; }
	mkdir -p doc/pictures
	for cell in $(PICTURES); do \
		klayout -zz -r tools/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/pictures/$${cell%%_*}.png \
			-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done

# the clock4m reference at every corner and crossing, as the kit's models simulate it
reference: all
	signoff sim signoff/reference.toml reference --schematic

# the clock's temperature bench with the combined library's resistor coefficients restored,
# judged against the drift row
drift-rtc: all
	PDK_ROOT=$(PDK_ROOT) tools/drift_rtc.sh -drift signoff/clock4m.toml temperature clock4m

# the temperature bench at tt, its 27 C frequency and duty against the crossing count of
# tools/crossings.py on the waveform that the same run wrote
CROSSCHECK_RUN = build/signoff/clock4m.sim.temperature/spec/temperature/tt
crosscheck: all
	signoff sim signoff/clock4m.toml temperature --schematic --corner tt
	tclsh tools/crosscheck.tcl $(CROSSCHECK_RUN)/run.log $(CROSSCHECK_RUN)/clk_27.txt

# 200 mismatch samples at tt, 27 C: the yield in band of the untrimmed block, which must reach
# 99 %; run outside CI until the trim exists
MC200_RUNS = build/signoff/mc200.sim.frequency/spec/frequency
mc200: all
	signoff sim signoff/mc200.toml frequency --schematic
	cat $(MC200_RUNS)/*/run.log > build/mc200.txt
	tclsh tools/reduce.tcl yield build/mc200.txt | tee build/mc200_yield.txt
	grep -q '^samples = 200$$' build/mc200_yield.txt
	tclsh tools/reduce.tcl judge yield $$(sed -n 's/^yield_pct = //p' build/mc200_yield.txt)

# the jitter bench alone at tt
jitter: all
	signoff sim signoff/clock4m.toml jitter --schematic --corner tt

# the ideal-feed study of design review DR14: the ring bulk on VR and on VDD, at the five
# corners and -25, 27 and 100 C; run once outside CI
ring-bulk: all
	tclsh blocks/clock4m/ideal_feed.tcl build/netlist/clock4m.spice build/study
	cp blocks/clock4m/benches/feed.sp build/study/feed_vr.sp
	cp blocks/clock4m/benches/supply.ctl blocks/clock4m/benches/core_nodeset.spice blocks/clock4m/benches/ring_ic.spice build/study/
	sed -e '1s/^\* clock4m_feed_vr: /* clock4m_feed_vdd (written by make ring-bulk from feed.sp): /' \
		-e 's/^xdut vdd 0 clk clock4m_feed_vr$$/xdut vdd 0 clk clock4m_feed_vdd/' \
		blocks/clock4m/benches/feed.sp > build/study/feed_vdd.sp
	grep -q '^xdut vdd 0 clk clock4m_feed_vdd$$' build/study/feed_vdd.sp
	signoff sim signoff/ring_bulk.toml feed_vr feed_vdd --schematic --at temp=-25,27,100

# the reference bench in the same view; run once outside CI
reference-rtc: all
	PDK_ROOT=$(PDK_ROOT) tools/drift_rtc.sh signoff/reference.toml reference reference

# the temperature bench at the passive crossings in both views, every crossing's drift judged
# against the drift row
crossings: all
	mkdir -p build/crossings
	signoff sim signoff/crossings.toml temperature --schematic --out build/crossings/sim > build/crossings/kit.txt 2>&1 \
		|| { cat build/crossings/kit.txt; exit 1; }
	cat build/crossings/kit.txt
	tclsh tools/reduce.tcl drifts build/crossings/kit.txt temperature signoff/crossings.toml
	PDK_ROOT=$(PDK_ROOT) tools/drift_rtc.sh -drift signoff/crossings.toml temperature clock4m

# the hand sizing of clock4m from the committed device table, and the table itself from ngspice
sizing:
	mkdir -p build
	tclsh blocks/clock4m/sizing.tcl > build/sizing.txt || { cat build/sizing.txt; exit 1; }
	@grep -c MISSES build/sizing.txt | sed 's/$$/ rows of the hand sizing miss; see build\/sizing.txt/'

characterise:
	PDK_ROOT=$(PDK_ROOT) tclsh blocks/clock4m/characterise.tcl -work build/clock4m_characterise
