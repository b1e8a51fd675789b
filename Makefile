IVERILOG ?= iverilog
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
MAGIC    ?= magic
BUILD    := build

RTL     := rtl/fag9t_standby.sv
BENCHES := $(addprefix benches/,pattern.sp read.sp write.sp write_ones.sp write_sigma.sp wake.sp power.sp leakage.sp)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test clean

all: $(BUILD)/rtl/fag9t_standby.vvp spice/fag9t_array.sp $(BENCHES) benches/array_leakage.sp benches/hold_margin.sp \
     $(BUILD)/layout/fag9t_array.gds

# ivlng.vpi drives the first top-level module that it finds, so the top is named
$(BUILD)/rtl/fag9t_standby.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s fag9t_standby -o $@ $^

spice/fag9t_array.sp: spice/gen_array.tcl
	$(TCLSH) $<

# the write bench lists the row decoder's devices from the netlists
$(BENCHES) &: benches/gen_benches.tcl spice/fag9t_top.sp spice/fag9t_macro.sp spice/fag9t_rowdec.sp \
              spice/fag9t_array.sp spice/fag9t_cell.sp
	$(TCLSH) $<

benches/array_leakage.sp: benches/gen_array_leakage.tcl
	$(TCLSH) $<

benches/hold_margin.sp: benches/gen_hold_margin.tcl spice/fag9t_cell.sp
	$(TCLSH) $<

# the array's layout; Magic exits 0 after a script error, so the recipe wants the script's
# closing message and a new GDS
.PHONY: layout
layout: $(BUILD)/layout/fag9t_array.gds

$(BUILD)/layout/fag9t_array.gds: layout/fag9t_array.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< < /dev/null > $(@D)/magic.log 2>&1
	@grep -q '^cell .* array .* um$$' $(@D)/magic.log && test -s $@ || { cat $(@D)/magic.log; exit 1; }

# own tests of the measurement code
check: all
	$(TCLSH) tests/run_tests.tcl
	$(MAKE) rules

# the sign-off of every configuration
# each configuration's wall time, and the CPU time of its processes (the second line of times)
test: check
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    start=$$(date +%s); \
	    ( $(SIGNOFF) run $$config; status=$$?; echo "cpu of signoff run $$config (user, system):"; times; exit $$status ) || exit 1; \
	    echo "wall of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

# LU.b and the wide-line spacing rules on the drawn array, by the project's own script
.PHONY: rules
rules:
	@test -f $(BUILD)/layout/fag9t_array.gds || { \
	    echo "rules: $(BUILD)/layout/fag9t_array.gds does not exist, build the array layout first" >&2; \
	    exit 1; }
	$(TCLSH) rules/layout_rules.tcl $(BUILD)/layout/fag9t_array.gds fag9t_array

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/tests

# records too long for CI

# the lowest supply at which the pattern still reads back, from transistor runs of the extracted
# macro, in steps of 0.1 V below the lowest supply that signoff/sram.toml runs. signoff sim exits
# non-zero when a row is missed, which is the expected outcome at the lowest supplies, so each
# run must instead print the judgement of the pattern row at both of its supplies.
.PHONY: supply-floor
supply-floor: all
	@mkdir -p $(BUILD)/records
	-$(SIGNOFF) sim signoff/sram.toml pattern --corner tt --at vdd=0.9,0.8 -j 2 \
	    --out $(BUILD)/records/floor_tt > $(BUILD)/records/floor_tt.log 2>&1
	-$(SIGNOFF) sim signoff/sram.toml pattern --corner ss_cold --at vdd=1.0,0.9 -j 2 \
	    --out $(BUILD)/records/floor_ss_cold > $(BUILD)/records/floor_ss_cold.log 2>&1
	@for run in tt_vdd_0.9 tt_vdd_0.8 ss_cold_vdd_1.0 ss_cold_vdd_0.9; do \
	    log=$$(ls $(BUILD)/records/floor_*/spec/pattern/$$run/run.log 2>/dev/null); \
	    bits=$$(grep -h '^correct_bits = ' $$log 2>/dev/null | awk '{print $$3 + 0}'); \
	    test -n "$$bits" || { echo "supply-floor: no pattern figure at $$run"; exit 1; }; \
	    echo "pattern at $$run: $$bits of 512 bits correct"; \
	done

# model curves for the datasheet: the model bench at tt, ss_cold and ff_hot, then the model's
# standby current against temperature and its read access against supply with each corner's
# parameters, into build/records and doc
.PHONY: model-records
model-records: all
	$(TCLSH) records/model_records.tcl

# bitlines and SAE of the first read at ss, 1.08 V, 85 C, and the row write at ss_cold, from
# the decks that signoff ran, rerun with their waveforms written out
.PHONY: waveforms
waveforms: all
	$(TCLSH) records/waveforms.tcl

# delay and reset of the temperature-flat timer stage over process, supply and temperature, with
# its resistor options, trim and mismatch, into build/records
.PHONY: timer-flat
timer-flat:
	$(TCLSH) records/timer_flat.tcl
