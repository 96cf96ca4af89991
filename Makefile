# SESQUAD build and verification

CONFIG  := signoff/sesquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?=

IVERILOG := iverilog -g2012 -Wall
LOGIC    := rtl/sesquad_cal.sv

.PHONY: all rtl layout model test calibrate sim check clean

all: rtl model

# Compile the calibration logic
rtl: build/rtl/sesquad_cal.vvp build/rtl/sesquad_cal_cosim.vvp

build/rtl/sesquad_cal.vvp: $(LOGIC)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s sesquad_cal -o $@ $^

build/rtl/sesquad_cal_cosim.vvp: $(LOGIC) rtl/sesquad_cal_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -s sesquad_cal_cosim -o $@ $^

# Compile the filter model for ngspice
model: build/model/sesquad_biquad.osdi

build/model/sesquad_biquad.osdi: model/sesquad_biquad.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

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

# Draw each cell's picture from its GDS, after make layout
LAYOUT_PNG_DIR ?= doc/layout

.PHONY: layout-png

layout-png:
	@mkdir -p $(LAYOUT_PNG_DIR)
	@for cell in $(LAYOUT_CELLS); do \
		test -s build/layout/$$cell/$$cell.gds || { echo "layout-png: no GDS for $$cell, run make layout"; exit 1; }; \
		klayout -zz -r layout/png.py -rd gds=build/layout/$$cell/$$cell.gds -rd png=$(LAYOUT_PNG_DIR)/$$cell.png \
			-rd width=800 || exit 1; \
		test -s $(LAYOUT_PNG_DIR)/$$cell.png || { echo "layout-png: no picture of $$cell"; exit 1; }; \
	done

# Draw the datasheet's plots from a sign-off run, outside CI
RUN ?= build/signoff/sesquad

.PHONY: plots

plots:
	tclsh doc/plots/plots.tcl $(RUN)

# Run the project's own tests
test: rtl
	tclsh tests/run.tcl

# Simulate one bench at one corner
# Both build the logic, the drawn core and the model first, since the benches
# read them from build/.
calibrate: rtl layout model
	signoff sim $(CONFIG) calibrate --corner $(CORNER)

sim: rtl layout model
	@test -n "$(BENCH)" || { echo "make sim: give a bench, for example BENCH=thd"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Place and route the calibration logic with ORFS
.PHONY: flow

flow:
	tclsh flow/run.tcl build/flow

# Run every sign-off configuration
check: rtl layout model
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

# Calibrate the chip at every process corner, temperature end and supply end
# The configuration lives outside signoff/, so CI and make check leave it out.
# The first stage reads f0 of the core at both extremes of the passives, and
# bench/tuning.tcl chooses where the second stage calibrates. A point is named
# as PROCESS_TEMP_SUPPLY (sf_cold_1v62), and all 20 run when TUNING_POINTS is
# empty.
TUNING        := bench/tuning.toml
TUNING_JOBS   ?= 2
TUNING_POINTS ?=

.PHONY: tuning

tuning: rtl layout model
	@corners=$$(tclsh bench/tuning.tcl corners $(TUNING_POINTS)) || exit 1; \
	echo "tuning: untrimmed f0 at $$corners"; \
	signoff sim $(TUNING) untrimmed --corner $$corners --at ipd=0 -j $(TUNING_JOBS) \
		--out build/tuning/untrimmed || exit 1; \
	tclsh bench/tuning.tcl select build/tuning/untrimmed build/tuning/chosen.txt $(TUNING_POINTS) || exit 1; \
	status=0; corners=$$(cat build/tuning/chosen.txt); \
	echo "tuning: calibrating at $$corners"; \
	signoff sim $(TUNING) calibrate --corner $$corners --at ipd=0 -j $(TUNING_JOBS) \
		--out build/tuning/calibrate || status=1; \
	tclsh bench/tuning.tcl table build/tuning/untrimmed build/tuning/calibrate $(TUNING_POINTS) || status=1; \
	exit $$status

# Record the filter model's figures over codes, supply and temperature, and drift
# The configuration lives outside signoff/, so CI and make check leave it out.
# Each record keeps its figures when a run fails, and fails itself afterwards.
RECORDS       := bench/records.toml
RECORD_CORES  := 3
RECORD_VDD    := 1.62,1.71,1.80,1.89,1.98
RECORD_TEMP   := -40,-10,27,55,85

.PHONY: records record-codes record-sweep record-drift

records:
	@status=0; for record in record-codes record-sweep record-drift; do \
		$(MAKE) --no-print-directory $$record || status=1; \
	done; exit $$status

record-codes: model
	@status=0; signoff sim $(RECORDS) model_codes --corner tt,ss_cold,ff_hot,ss_hot,ff_cold -j $(RECORD_CORES) \
		--out build/records/codes || status=1; \
	grep -H -E '^f0_error_(code[0-9]+_)?pct = ' build/records/codes/spec/model_codes/*/command.log \
		| sed 's|build/records/codes/spec/||; s|/command.log:| |'; \
	exit $$status

record-sweep: model
	@status=0; signoff sim $(RECORDS) model_cal --corner tt,ss,ff --samples 0 --at vdd=$(RECORD_VDD) \
		--at temp=$(RECORD_TEMP) -j $(RECORD_CORES) --out build/records/sweep || status=1; \
	grep -H -E '^(code|code_margin|trim|f0_error_pct) = ' build/records/sweep/spec/model_cal/*/command.log \
		| sed 's|build/records/sweep/spec/||; s|/command.log:| |'; \
	exit $$status

record-drift: model
	@status=0; signoff sim $(RECORDS) model_drift --corner tt,ss,ff -j $(RECORD_CORES) \
		--out build/records/drift || status=1; \
	grep -H -E '^(code|f0_drift_[a-z0-9]+_pct) = ' build/records/drift/spec/model_drift/*/command.log \
		| sed 's|build/records/drift/spec/||; s|/command.log:| |'; \
	exit $$status
