# SESQUAD build and verification

CONFIG  := signoff/sesquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?=

IVERILOG := iverilog -g2012 -Wall
LOGIC    := rtl/sesquad_cal.sv

.PHONY: all rtl test calibrate sim check clean

all: rtl

# Compile the calibration logic
rtl: build/rtl/sesquad_cal.vvp build/rtl/sesquad_cal_cosim.vvp

build/rtl/sesquad_cal.vvp: $(LOGIC)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s sesquad_cal -o $@ $^

build/rtl/sesquad_cal_cosim.vvp: $(LOGIC) rtl/sesquad_cal_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -s sesquad_cal_cosim -o $@ $^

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
