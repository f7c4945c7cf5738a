#------------------------------------------------------------------------------
# Makefile   inicasc build, stage run and checks
#------------------------------------------------------------------------------
PYTHON   ?= python3
KPYTHON  ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF  ?= signoff
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
JOBS     ?= 8
MAIN_CONFIG   := signoff/inicasc.toml
# longest first, so the lanes end close together
BLOCK_ORDER   := mdac ota_core strongarm decoder bias
BLOCK_CONFIGS := $(BLOCK_ORDER:%=signoff/%.toml)
BLOCK_CONFIGS += $(filter-out $(MAIN_CONFIG) $(BLOCK_CONFIGS),$(CONFIGS))
BLOCK_LANES   ?= 2
DRAWN    := ota_core mdac bias strongarm decoder

# schematic files of each drawn cell, children first
LVS_FILES_ota_core  := spice/ota.spice spice/cmfb.spice spice/ota_core.spice
LVS_FILES_mdac      := spice/mdac.spice
LVS_FILES_bias      := spice/bias.spice
LVS_FILES_strongarm := spice/strongarm.spice
LVS_FILES_decoder   := spice/decoder.spice

.PHONY: all stage layout lvs rules plot FORCE plots share held headroom cm-rank crossings stress linearity test model-check check pending clean

all: layout stage

stage: layout
	$(SIGNOFF) sim signoff/inicasc.toml stage --corner typical --samples 0

#------------------------------------------------------------------------------
# drawn cells
#------------------------------------------------------------------------------
# Each drawn cell has its own targets (layout-mdac, lvs-mdac, rules-mdac,
# plot-mdac), so a fault's build redraws only its own cell. The layout
# targets are forced, so a patched copy of a script always draws again.
layout: $(DRAWN:%=layout-%)
lvs:    $(DRAWN:%=lvs-%)
rules:  $(DRAWN:%=rules-%)
plot:   $(DRAWN:%=plot-%)

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder, so two drawings at once (a fault's build beside a
# block configuration's) removed each other's files. Each drawing gets a
# temporary folder of its own.
layout-%: FORCE
	@tmp=$$(mktemp -d) && echo "klayout -zz -r layout/$*.py" \
	&& KLAYOUT_PATH=$(KIT)/libs.tech/klayout TMPDIR=$$tmp klayout -zz -r layout/$*.py; \
	status=$$?; rm -rf $$tmp; exit $$status

# The kit's reader takes M, R and C lines only and stops on $ comments, so the
# cell's netlist is flattened into that form first. run_lvs.py exits 0 on a
# mismatch, so its log is read.
lvs-%: layout-%
	rm -rf build/lvs/$* && mkdir -p build/lvs/$*
	cat $(LVS_FILES_$*) | sed -e 's/\$$.*//' -e '/^\.include/d' \
	    -e 's/^x\(.* sg13_hv_[np]mos \)/M\1/' -e 's/^x\(.* rppd \)/R\1/' -e 's/^x\(.* cap_cmim \)/C\1/' \
	    > build/lvs/$*/$*.cdl
	$(KPYTHON) $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/$*.gds \
	    --netlist=build/lvs/$*/$*.cdl --topcell=$* --run_dir=build/lvs/$* > build/lvs/$*/run.log 2>&1 \
	    || { tail -20 build/lvs/$*/run.log; exit 1; }
	@grep -q "Netlists match" build/lvs/$*/$*.log \
	    && echo "lvs: the kit's KLayout deck matches $*" \
	    || { echo "lvs: the kit's KLayout deck does not match $* (build/lvs/$*/$*.log)"; exit 1; }

rules-%: layout-%
	$(KPYTHON) layout/rules.py build/gds/$*.gds --top $*

plot-%: layout-%
	$(KPYTHON) layout/plot_layout.py $*

FORCE:

#------------------------------------------------------------------------------
# records outside CI
#------------------------------------------------------------------------------
# CMFB share of the tail current (review R3), from device currents of the
# schematic, since the extracted core renumbers its devices
share: layout
	$(SIGNOFF) sim signoff/inicasc.toml share --schematic \
	    --corner typical,slow_hot,slow_cold,fast_cold --out build/share

# charge held by the next stage against the output at the read instant
held: layout
	$(SIGNOFF) sim signoff/inicasc.toml held --corner slow_hot,fast_cold --samples 0 -j 2 --out build/held

# saturation margin of every core and bias device at 0 V and +/-1 V
# differential output, from device operating points of the schematic
headroom:
	$(SIGNOFF) sim signoff/inicasc.toml headroom --schematic \
	    --corner typical,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2 --out build/headroom

# output common-mode spread of each device group, DC, 20 seeds at typical
cm-rank:
	$(PYTHON) bench/cm_rank.py --seeds 20 --jobs 4

# each block's shortest bench at the crossings of the ranges, extracted core
crossings: layout
	$(SIGNOFF) sim bench/crossings.toml ota_gain loop_cm loop_dm startup threshold stage settle \
	    --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 3 --out build/crossings

# peak device voltages over start-up and full-scale cycles at 3.6 V, cold and
# hot, on the extracted core
stress: layout
	$(SIGNOFF) sim bench/crossings.toml stress --corner fast_cold,fast_hot_high -j 2 --out build/stress

# code-density DNL and INL of the model pipeline, with the parameters that
# the pipeline bench takes from the block benches at typical
linearity: layout
	$(SIGNOFF) sim signoff/inicasc.toml pipeline --corner typical --out build/linearity
	$(PYTHON) -m inicasc.linearity build/linearity/codes build/linearity/spec/pipeline/typical/command.log

# datasheet plots from one signoff sim of their benches at typical
PLOT_BENCHES := settle loop_dm loop_cm noise pipeline
PLOT_SIM     := $(SIGNOFF) sim signoff/inicasc.toml $(PLOT_BENCHES) --corner typical --out build/plots -j 2

plots: layout
	$(PLOT_SIM)
	$(PYTHON) doc/plots.py build/plots --command "$(PLOT_SIM)" --benches $(PLOT_BENCHES)

#------------------------------------------------------------------------------
# checks
#------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# self-checking testbench of the stage model, in Icarus
model-check:
	mkdir -p build/model
	iverilog -g2012 -o build/model/stage_tb.vvp model/stage.sv model/stage_tb.sv
	vvp -n build/model/stage_tb.vvp

# The configurations run at once, each in its own folder: inicasc.toml,
# which holds most of the runs, with JOBS jobs, and the block configurations
# one at a time on each of BLOCK_LANES lanes at a lower priority, so they
# take the cores that inicasc.toml leaves idle. Their logs are printed in
# turn.
check: test model-check lvs rules
	@mkdir -p build/signoff
	@set -u; \
	$(SIGNOFF) run -j $(JOBS) $(MAIN_CONFIG) > build/signoff/$(notdir $(MAIN_CONFIG:.toml=.log)) 2>&1 & main=$$!; \
	status=0; \
	printf '%s\n' $(BLOCK_CONFIGS) | xargs -P $(BLOCK_LANES) -I {} sh -c \
	    'nice -n 5 $(SIGNOFF) run -j 1 {} > build/signoff/$$(basename {} .toml).log 2>&1' || status=1; \
	wait $$main || status=1; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
