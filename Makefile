IVERILOG ?= iverilog
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
MAGIC    ?= magic
BUILD    := build

RTL     := rtl/fag9t_standby.sv
BENCHES := $(addprefix benches/,pattern.sp read.sp write.sp wake.sp power.sp leakage.sp)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test clean

all: $(BUILD)/rtl/fag9t_standby.vvp spice/fag9t_array.sp $(BENCHES) benches/array_leakage.sp \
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
