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

# Draw each cell in a folder of its own
# Magic names the generated devices per session, so two cells drawn in one
# folder could clash.
LAYOUT_CELLS ?= $(basename $(notdir $(wildcard layout/*.tcl)))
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
check: rtl
	@test -n "$(CONFIGS)" || { echo "make check: no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
