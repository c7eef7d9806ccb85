# Hustel: build, simulate and sign off

TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/hustel_seq.sv rtl/hustel_seq_cosim.sv

.PHONY: all rtl layout sim test check flow trim sweep-model sweep-band sweep-units terminations plots sweep-cbc sweep-codes sweep-drain-peak sample-drain-peak sweep-centre-tap stopped-carrier crossed straps sweep-detector-law combiner combiner-tune combiner-drains pictures cbc one-way-ratio reference clean

all: rtl layout

# sequencer for ngspice d_cosim
rtl: build/rtl/hustel_seq.vvp

build/rtl/hustel_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s hustel_seq_cosim $(RTL)

# drawn array and detector of one way, GDS and merged extraction under build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/hustel_array.gds

# The extraction is refused, and the GDS removed, when a schematic port is not
# extracted or the substrate is left as VSUBS, since either would float in every run.
build/layout/hustel_array.gds: layout/hustel_core.tcl layout/check_extraction.tcl spice/hustel_array.spice spice/hustel_detector.spice
	mkdir -p build
	$(MAGIC) layout/hustel_core.tcl > build/layout.log 2>&1 </dev/null || (tail -20 build/layout.log; exit 1)
	test -s build/layout/hustel_array.spice && test -s build/layout/hustel_detector.spice
	$(TCLSH) layout/check_extraction.tcl spice/hustel_array.spice hustel_array \
		build/layout/hustel_array_raw.spice build/layout/hustel_array.spice || (rm -f $@; exit 1)
	$(TCLSH) layout/check_extraction.tcl spice/hustel_detector.spice hustel_detector \
		build/layout/hustel_detector_raw.spice build/layout/hustel_detector.spice || (rm -f $@; exit 1)

# whole amplifier at tt, 1.6 GHz, code 63, with the drawn core extracted as sign-off runs it
sim: rtl layout
	mkdir -p build/sim
	$(TCLSH) bench/band_point.tcl tt 1600e6 build/sim/band.txt
	cat build/sim/band.txt

# measurement and model tests
test:
	$(TCLSH) tests/run.tcl

# tests, then every sign-off configuration, whole
check: rtl layout
	$(TCLSH) tests/run.tcl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# sequencer through the stock OpenROAD flow on sky130hd, run folder build/flow
flow:
	$(TCLSH) bench/flow.tcl

# test-pin law and gain, written to model/testpin_trim.tcl
trim: rtl layout
	$(TCLSH) bench/trim.tcl

# real-number model over every code at the three corners, doc/sweeps/model.txt, and its
# unary steps against the every-code record at ff_cold, doc/sweeps/model_steps.txt
MODEL_CORNERS := tt ss_hot ff_cold
sweep-model: rtl layout
	$(MAKE) -j3 $(MODEL_CORNERS:%=build/sweep_model/%/model.txt)
	$(TCLSH) bench/model.tcl join doc/sweeps/model.txt $(MODEL_CORNERS:%=build/sweep_model/%/model.txt)
	$(TCLSH) bench/model.tcl boundaries doc/sweeps/model_steps.txt doc/sweeps/model.txt doc/sweeps/codes.txt

build/sweep_model/%/model.txt: bench/model.tcl bench/model_runs.tcl model/hustel_model.sv
	$(TCLSH) bench/model.tcl build/sweep_model/$* $*

# output power, efficiency, balance and drain swing over the band at the sign-off corners, doc/sweeps/band.txt
BAND_POINTS := $(foreach c,tt ss_hot ff_cold,$(foreach f,1200 1400 1600 1800 2000,build/points/band_$(c)_$(f).txt))
sweep-band: rtl layout
	$(MAKE) -j4 $(BAND_POINTS)
	$(TCLSH) bench/sweep_table.tcl doc/sweeps/band.txt "Band at the sign-off corners, code 63, drawn core extracted" \
		"corner fcarrier pout_dbm drain_eff_pct balance_pct drain_peak_v drain_trough_v rfout_h2_dbc rfout_h3_dbc" $(BAND_POINTS)
	$(TCLSH) bench/sweep_band_mismatch.tcl balance doc/sweeps/band_mismatch.txt

# drain peak and power at ff_cold, 1.35 and 1.4 GHz, with the sign-off mismatch samples, doc/sweeps/drain_peak_samples.txt
sample-drain-peak: rtl layout
	$(TCLSH) bench/sweep_band_mismatch.tcl peak doc/sweeps/drain_peak_samples.txt

build/points/band_%.txt: bench/band_point.tcl
	mkdir -p build/points
	$(TCLSH) bench/band_point.tcl $(patsubst %_$(lastword $(subst _, ,$*)),%,$*) $(lastword $(subst _, ,$*))e6 $@

# ss_hot power against the ff_cold drain peak over the unit width or the replica mirror, combiner retuned at each point, doc/sweeps/units.txt
# A series not run in this build keeps the section that the record holds.
UNITS_SERIES ?= reference
UNITS_RECORD ?= today sized sized_third reference
UNITS_JOBS ?= 4
UNITS_SCALES := 1.0 1.1 1.2 1.3 1.4
UNITS_CASES := ss_hot_1200 ss_hot_1600 ss_hot_2000 ff_cold_1200 ff_cold_1350 ff_cold_1400 ff_cold_1600 ff_cold_2000
# the reference series runs over the replica mirror instead of the width
UNITS_MIRRORS := 66 74 82 90
MIRROR_CASES := $(UNITS_CASES) ff_cold_1700
UNITS_POINTS := $(foreach s,$(filter-out reference,$(UNITS_SERIES)),$(foreach u,$(UNITS_SCALES),$(UNITS_CASES:%=build/units/$(s)/$(u)/%.txt))) \
	$(if $(filter reference,$(UNITS_SERIES)),$(foreach m,$(UNITS_MIRRORS),$(MIRROR_CASES:%=build/units/reference/$(m)/%.txt)))
sweep-units: rtl
	$(MAKE) -j$(UNITS_JOBS) $(UNITS_POINTS)
	$(TCLSH) bench/sweep_units.tcl join doc/sweeps/units.txt $(UNITS_RECORD)

.SECONDEXPANSION:
build/units/%.txt: $$(dir $$@)tuned.spice bench/band_point.tcl bench/band_post.tcl
	$(TCLSH) bench/sweep_units.tcl point $@

build/units/%/tuned.spice: bench/sweep_units.tcl bench/units.tcl bench/combiner.tcl bench/termination.tcl layout/hustel_core.tcl spice/hustel_bias.spice spice/hustel_combiner.spice
	$(TCLSH) bench/sweep_units.tcl prepare $@

# harmonic terminations in the linear combiner deck, each retuned, doc/sweeps/terminations.txt
terminations:
	$(TCLSH) bench/termination.tcl record doc/sweeps/terminations.txt third common

# datasheet plots in doc/ from the committed records, written with gnuplot
plots:
	$(TCLSH) doc/plots/plots.tcl

# C_bc in the whole chip at tt, 1.6 and 2.0 GHz, from 5 to 20 units (13 tuned), doc/sweeps/cbc.txt
CBC_POINTS := $(foreach m,5 8 10 13 16 20,$(foreach f,1600 2000,build/points/cbc_$(m)_$(f).txt))
sweep-cbc: rtl layout
	$(MAKE) -j4 $(CBC_POINTS)
	$(TCLSH) bench/sweep_table.tcl doc/sweeps/cbc.txt "C_bc in the whole chip at tt, code 63, drawn core extracted" \
		"cbc_pf fcarrier pout_dbm drain_eff_pct balance_pct" $(CBC_POINTS)

build/points/cbc_%.txt: bench/band_point.tcl
	mkdir -p build/points
	$(TCLSH) bench/band_point.tcl tt $(lastword $(subst _, ,$*))e6 $@ cbc_units=$(firstword $(subst _, ,$*))

# every code at ff_cold, 1.2 and 2.0 GHz, with the knee code, written to doc/sweeps/codes.txt
CODE_CASES := ff_cold_1.2e9 ff_cold_2.0e9
sweep-codes: rtl layout
	$(MAKE) -j2 $(CODE_CASES:%=build/sweep_codes/%.txt)
	$(TCLSH) bench/sweep_codes.tcl join doc/sweeps/codes.txt $(CODE_CASES:%=build/sweep_codes/%.txt)

build/sweep_codes/%.txt: bench/sweep_codes.tcl
	mkdir -p build/sweep_codes
	$(TCLSH) bench/sweep_codes.tcl run $(firstword $(subst _, ,$*))_$(word 2,$(subst _, ,$*)) $(lastword $(subst _, ,$*)) $@

# drain peak at ff_cold from 1.2 to 2.0 GHz in 50 MHz steps, doc/sweeps/drain_peak.txt
PEAK_POINTS := $(foreach f,1200 1250 1300 1350 1400 1450 1500 1550 1600 1650 1700 1750 1800 1850 1900 1950 2000,build/points/peak_$(f).txt)
sweep-drain-peak: rtl layout
	$(MAKE) -j4 $(PEAK_POINTS)
	$(TCLSH) bench/sweep_table.tcl doc/sweeps/drain_peak.txt "Drain peak at ff_cold, code 63, drawn core extracted" \
		"fcarrier drain_peak_v cm_peak_v cm_2f_v drain_trough_v pout_dbm balance_pct" $(PEAK_POINTS)

build/points/peak_%.txt: bench/band_point.tcl
	mkdir -p build/points
	$(TCLSH) bench/band_point.tcl ff_cold $*e6 $@

# coupling between the halves of every primary from 0.5 to 0.9 at ff_cold, doc/sweeps/centre_tap.txt
TAP_POINTS := $(foreach k,0.5 0.6 0.7 0.75 0.8 0.9,$(foreach f,1600 2000,build/points/tap_$(k)_$(f).txt))
sweep-centre-tap: rtl layout
	$(MAKE) -j4 $(TAP_POINTS)
	$(TCLSH) bench/sweep_table.tcl doc/sweeps/centre_tap.txt "Centre-tap coupling at ff_cold, code 63, drawn core extracted" \
		"kpp fcarrier drain_peak_v cm_peak_v cm_2f_v pout_dbm balance_pct" $(TAP_POINTS)

build/points/tap_%.txt: bench/band_point.tcl
	mkdir -p build/points
	$(TCLSH) bench/band_point.tcl ff_cold $(lastword $(subst _, ,$*))e6 $@ kpp=$(firstword $(subst _, ,$*))

# carrier stopped high and low, restarted, code step from 63 to 0, doc/sweeps/stopped_carrier.txt
STOP_CASES := tt ff_cold
stopped-carrier: rtl layout
	$(MAKE) -j2 $(STOP_CASES:%=build/stopped_carrier/%.txt)
	$(TCLSH) bench/stopped_carrier.tcl join doc/sweeps/stopped_carrier.txt $(STOP_CASES:%=build/stopped_carrier/%.txt)

build/stopped_carrier/%.txt: bench/stopped_carrier.tcl
	mkdir -p build/stopped_carrier
	$(TCLSH) bench/stopped_carrier.tcl run $* $@

# each block's shortest bench at the crossed corners, doc/sweeps/crossed.txt
CROSSED_BLOCKS := carrier detector way
CROSSED_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSED := $(foreach b,$(CROSSED_BLOCKS),$(foreach c,$(CROSSED_CORNERS),build/crossed/$(b)+$(c).txt))
# whole chip where the reference's resistor and temperature corners part
CROSSED += build/crossed/chip+ss_cold_rc_high+2000.txt build/crossed/chip+ff_hot_rc_low+1350.txt build/crossed/chip+ff_hot_rc_low+1400.txt
crossed: rtl layout
	$(MAKE) -j4 $(CROSSED)
	$(TCLSH) bench/crossed.tcl join doc/sweeps/crossed.txt $(CROSSED)

build/crossed/%.txt: bench/crossed.tcl
	mkdir -p build/crossed
	$(TCLSH) bench/crossed.tcl run $(subst +, ,$*) $@

# drawn array's straps at ff_cold from an extraction with resistance: drop, cell weights, current density, doc/sweeps/straps.txt
straps: layout
	$(TCLSH) bench/straps.tcl run doc/sweeps/straps.txt

# detector law at -40, 27 and 85 C and at ss_hot and ff_cold, doc/sweeps/detector_law.txt
sweep-detector-law:
	$(TCLSH) bench/sweep_detector_law.tcl

# linear combiner deck over the band, written to doc/sweeps/combiner.txt
combiner:
	$(TCLSH) bench/combiner.tcl record $(if $(CDRAIN),cdrain=$(CDRAIN))

# Without CDRAIN: tuned against the binding corners (smallest ss_hot real load,
# ff_cold load peak, balance at 2.0 GHz at three capacitor corners, 3f impedance
# at cap low), windings and capacitors; WRITE=1 puts the result in the netlist.
# With CDRAIN: C_bc and C_in, or the midpoint MIMs with HOLD=midpoint, re-tuned
# for a drain capacitance at typical, as the product was before the corner tuning:
# make combiner-tune CDRAIN=0.541p HOLD=midpoint WRITE=1
combiner-tune:
	$(TCLSH) bench/combiner.tcl $(if $(CDRAIN),tune cdrain=$(CDRAIN) $(if $(HOLD),hold=$(HOLD)),corners) $(if $(WRITE),write)

# drain capacitance of the extracted array and detector at tt, ss_hot and ff_cold,
# written into the combiner deck's corner parameters
combiner-drains: layout
	$(TCLSH) bench/combiner.tcl drains write

# layout pictures for the documents, committed with this generator
pictures: layout
	$(PYTHON_EXE) layout/render.py build/layout/hustel_array.gds doc/hustel_array.png 1000 300
	$(PYTHON_EXE) layout/render.py build/layout/hustel_detector.gds doc/hustel_detector.png 1000 450

# C_bc from equations (1) to (3)
cbc:
	$(TCLSH) model/cbc_size.tcl

# cell current at code 16, ff_cold over ss_hot, from two runs of bench/one_way.sp
one-way-ratio:
	$(TCLSH) bench/one_way_ratio.tcl build/one_way_ratio

# reference and replica current over the resistor corners at -40, 27 and 85 C, doc/sweeps/reference.txt
reference:
	$(TCLSH) bench/ref_sweep.tcl doc/sweeps/reference.txt

clean:
	rm -rf build
