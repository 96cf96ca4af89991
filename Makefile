# SESQUAD build and verification

CONFIG  := signoff/sesquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?=

IVERILOG := iverilog -g2012 -Wall
LOGIC    := rtl/sesquad_cal.sv

.PHONY: all rtl layout test calibrate sim check clean

all: rtl

# Compile the calibration logic
rtl: build/rtl/sesquad_cal.vvp build/rtl/sesquad_cal_cosim.vvp

build/rtl/sesquad_cal.vvp: $(LOGIC)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s sesquad_cal -o $@ $^

build/rtl/sesquad_cal_cosim.vvp: $(LOGIC) rtl/sesquad_cal_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -s sesquad_cal_cosim -o $@ $^

# Draw each cell in a folder of its own, rows.tcl being shared procedures
# Magic names the generated devices per session, so two cells drawn in one
# folder could clash.
LAYOUT_CELLS ?= $(filter-out rows,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@for cell in $(LAYOUT_CELLS); do \
		echo "layout: drawing $$cell"; \
		rm -rf build/layout/$$cell && mkdir -p build/layout/$$cell && \
		( cd build/layout/$$cell && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$$cell.tcl \
			> magic.log 2>&1 < /dev/null ) || { echo "layout: magic failed on $$cell, see build/layout/$$cell/magic.log"; exit 1; }; \
		test -s build/layout/$$cell/$$cell.gds || { echo "layout: no GDS for $$cell"; exit 1; }; \
	done

# Run the project's own tests
test: rtl
	tclsh tests/run.tcl

# Simulate one bench at one corner
calibrate:
	signoff sim $(CONFIG) calibrate --corner $(CORNER)

sim:
	@test -n "$(BENCH)" || { echo "make sim: give a bench, for example BENCH=thd"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run every sign-off configuration
check: rtl layout
	@test -n "$(CONFIGS)" || { echo "make check: no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# Run each block and cell bench once at the crossings of the specification's ranges
# The configuration lives outside signoff/, so CI and make check leave it out.
CROSSINGS        := bench/crossings.toml
CROSSING_CORNERS := ss_cold_low,ff_hot_low,ss_rc_low,ff_rc_high
CROSSING_BENCHES := biasdac ifbuf injector mim20p pdmirror rload samplehold strongarm vcmgen \
                    cccf0 cccf1 cccfb2 cccfb3 mim20p_array

.PHONY: crossings

crossings:
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $(CROSSING_CORNERS)"; \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j 1 --out build/crossings/$$bench || status=1; \
	done; \
	grep -H -E '^[a-z][a-z0-9_]* = ' build/crossings/*/spec/*/*/run.log | sed 's|build/crossings/[^/]*/spec/||; s|/run.log:| |'; \
	exit $$status
