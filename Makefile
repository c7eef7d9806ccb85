# Hustel: build, simulate and sign off

TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/hustel_seq.sv rtl/hustel_seq_cosim.sv

.PHONY: all rtl layout sim test check trim sweep-cbc cbc clean

all: rtl layout

# sequencer for ngspice d_cosim
rtl: build/rtl/hustel_seq.vvp

build/rtl/hustel_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s hustel_seq_cosim $(RTL)

# drawn array and detector of one way, GDS and merged extraction under build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/hustel_array.gds

build/layout/hustel_array.gds: layout/hustel_core.tcl spice/hustel_array.spice spice/hustel_detector.spice
	mkdir -p build
	$(MAGIC) layout/hustel_core.tcl > build/layout.log 2>&1 </dev/null || (tail -20 build/layout.log; exit 1)
	test -s build/layout/hustel_array.spice && test -s build/layout/hustel_detector.spice

# whole amplifier at tt, 1.6 GHz, code 63
sim: rtl layout
	$(TCLSH) bench/run_deck.tcl bench/band.sp build/sim/band tt fcarrier=1.6e9
	$(TCLSH) bench/band_post.tcl build/sim/band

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

# test-pin law and gain, written to model/testpin_trim.tcl
trim: rtl
	$(TCLSH) bench/trim.tcl

# recorded C_bc sweep, written to doc/sweeps/cbc.txt
sweep-cbc: rtl
	$(TCLSH) bench/sweep_cbc.tcl

# C_bc from equations (1) to (3)
cbc:
	$(TCLSH) model/cbc_size.tcl

clean:
	rm -rf build
