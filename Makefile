# estero-subrange build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
NETDIR   := $(BUILD)/netlist
CONFIGS  := $(wildcard signoff/*.toml)

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists convert test unit signoff pending clean

all: netlists rtl

include mk/rtl.mk

netlists: $(NETLISTS)

# xschem comments out the top .subckt, so the netlist is turned into a plain subcircuit here
$(NETDIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETDIR) $(BUILD)/xschem-home/.xschem $(BUILD)/xschem-out
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath $(BUILD)/xschem-out) -N $*.raw.spice $(abspath $<) \
	    >$(BUILD)/xschem-out/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(BUILD)/xschem-out/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# Convert a full-scale sine at the typical corner and print the codes
# Print the codes even when a row is missed, then exit with signoff's status
convert: all
	@status=0; signoff sim signoff/estero.toml sine --corner tt || status=$$?; \
	tclsh scripts/print_codes.tcl build/signoff/estero.sim.sine/spec/sine/tt/sine.txt; \
	exit $$status

# Unit tests, then sign-off on every configuration
test: all unit signoff

unit:
	sh tests/run.sh

signoff: all
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# Block benches at the crossed corners, outside CI
CROSSED_BENCHES := ctrl_smoke cmp_coarse cmp_fine loop vrefc_load startup hold refwake refload trim coarse phases

.PHONY: crossed

# Run every bench even after a failed one, then exit with the last failure's status
crossed: all
	@status=0; for bench in $(CROSSED_BENCHES); do \
	    echo "crossed: $$bench"; \
	    signoff sim -j 3 sweeps/crossed.toml $$bench || status=$$?; \
	done; exit $$status

# The slow ramp at ss transistors, 1.08 V and 85 C, where clkgen is slowest; about 40 CPU minutes
.PHONY: crossed-ramp

crossed-ramp: all
	signoff sim sweeps/crossed.toml ramp --corner ss_hot

# Wake with the input held at 62.1 LSB, after 100 us at every corner and 1 ms at ff, outside CI
# (sweeps/wake.toml); four whole-converter runs of 20 to 31 CPU minutes each
.PHONY: wake-sweep

wake-sweep: all
	signoff run sweeps/wake.toml

# Conversion phases of the analog core over 14 clocks at tt, ss and ff, outside CI
# (sweeps/phases.toml); about 6 CPU minutes a corner
.PHONY: phases

phases: all
	signoff sim -j 3 sweeps/phases.toml phases

# Convergence run, outside CI. A cut of the ramp deck (cold start and 24 ramp codes) runs at ss
# under the sign-off setting (ci), gear and trap at reltol 1e-4, trap at 2e-4 and 1e-3, gear at
# 1e-3 and damped trap at 1e-3, and at tt under the sign-off setting, trap at 1e-4 and 1e-3 and
# gear at 1e-3; each is compared with trap at 1e-4. The sine deck with 10 cycles in 32 samples
# runs at tt under the sign-off setting. Each run takes one core for 30 to 90 minutes.
CONVERGE_SS := ci gear4 trap2e4 gear3 xmu3
CONVERGE_BOTH := trap4 trap3
CONVERGE_TT := ci gear3

.PHONY: converge

converge: all
	tclsh scripts/converge_decks.tcl $(BUILD)/converge 24
	@status=0; \
	for setting in $(CONVERGE_BOTH); do \
	    signoff sim sweeps/converge.toml ramp_$$setting >$(BUILD)/converge/$$setting.log 2>&1 & \
	done; \
	for setting in $(CONVERGE_SS); do \
	    signoff sim sweeps/converge.toml ramp_$$setting --corner ss >$(BUILD)/converge/$$setting.log 2>&1 & \
	done; \
	signoff sim sweeps/converge.toml sine10 --corner tt >$(BUILD)/converge/sine10.log 2>&1 || status=$$?; \
	wait; \
	SIGNOFF_VDDD=1.08 tclsh scripts/converge_compare.tcl $(BUILD)/signoff ss trap4 $(filter-out trap4,$(CONVERGE_BOTH) $(CONVERGE_SS)) || status=$$?; \
	mkdir -p $(BUILD)/converge/tt; \
	for setting in $(CONVERGE_TT); do \
	    signoff sim sweeps/converge.toml ramp_$$setting --corner tt >$(BUILD)/converge/tt/$$setting.log 2>&1 & \
	done; \
	wait; \
	SIGNOFF_VDDD=1.2 tclsh scripts/converge_compare.tcl $(BUILD)/signoff tt trap4 $(filter-out trap4,$(CONVERGE_BOTH) $(CONVERGE_TT)) || status=$$?; \
	exit $$status

clean:
	rm -rf $(BUILD)
