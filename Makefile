# Netlists for simulation: xschem for the analog cells, Yosys for the decoder.

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON ?= python3
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
NETLIST := build/netlist

ANALOG_CELLS := rf_pad lna_core lna vga_core steer_ladder cgm_ref ducvga
ANALOG_NETLISTS := $(ANALOG_CELLS:%=$(NETLIST)/%.spice)

.PHONY: all netlist decoder layout layout-rules layout-png gate-resistance typical test signoff check clean noise-budget aux-sweep crossings logic flow datasheet-plots model model-sweep

all: netlist layout model

netlist: $(ANALOG_NETLISTS) decoder

# xschem writes the top level as a commented subcircuit and joins bus bits with commas, which
# ngspice misreads in a .subckt line. Both are mended here. undo_type memory keeps parallel runs apart.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | $(NETLIST)
	mkdir -p $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(NETLIST) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/\],/] /g' $(NETLIST)/$*.raw.spice > $@
	rm -f $(NETLIST)/$*.raw.spice

# DECODER
# A failed Yosys run can leave a partial JSON behind, so it is removed to force a rerun.
DECODER := build/decoder
YOSYS ?= yosys
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

decoder: $(NETLIST)/code_decoder.spice

$(DECODER)/code_decoder.json: rtl/code_decoder.sv scripts/code_decoder_synth.tcl $(LIBERTY)
	mkdir -p $(DECODER)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) DECODER_DIR=$(DECODER) \
	  $(YOSYS) -q -l $(DECODER)/yosys.log -c scripts/code_decoder_synth.tcl || { rm -f $@; exit 1; }

$(NETLIST)/code_decoder.spice: $(DECODER)/code_decoder.json scripts/code_decoder_spice.py $(STDCELL_SPICE) | $(NETLIST)
	$(PYTHON) scripts/code_decoder_spice.py $< $(STDCELL_SPICE) $@

$(NETLIST):
	mkdir -p $@

# LOGIC
# The decoder's Icarus benches on the RTL and the gate netlist, and its stock ORFS flow.
# The signoff benches logic and flow run these two targets.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

logic: decoder
	$(PYTHON) -m ducvga_meas.logic --kit $(KIT)

flow:
	sh flow/run.sh
	$(PYTHON) -m ducvga_meas.flow build/flow

# MODEL
# OpenVAF builds for the host CPU unless told otherwise.
OSDI := build/model/ducvga.osdi

model: $(OSDI)

$(OSDI): model/ducvga.va
	mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@

# LAYOUT
# Magic draws lna_core from its script, and the GDS gets the EXTBlock that Magic leaves off rppd.
GDS := build/gds
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(GDS)/lna_core.gds

$(GDS)/lna_core.gds: layout/lna_core.tcl scripts/gds_extblock.py
	mkdir -p $(GDS)
	rm -f $@
	cd $(GDS) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl > lna_core.magic.log 2>&1
	test -s $@ || { echo "magic wrote no $@ (see $(GDS)/lna_core.magic.log)" >&2; exit 1; }
	$(PYTHON) scripts/gds_extblock.py $@

layout-rules: $(GDS)/lna_core.gds
	$(PYTHON) scripts/layout_rules.py $<

# Layout picture for the documents, committed with its generator
layout-png: $(GDS)/lna_core.gds
	$(PYTHON) scripts/layout_png.py $< doc/lna_core_layout.png --kit $(KIT) --width 1200 --height 320

# Gate resistance of MN, MP and MA from the sizes in the layout script
gate-resistance:
	$(PYTHON) scripts/gate_resistance.py layout/lna_core.tcl

BENCHES := ac noise codes stability startup power function lna_ip3 code_change model

# Typical-corner figures of every bench, for work on the design
typical: netlist
	status=0; for bench in $(BENCHES); do signoff sim signoff/ducvga.toml $$bench --corner tt || status=1; done; exit $$status

# RECORDS
# Sweeps too long or too detailed for CI, whose outputs are kept under doc/.
noise-budget: netlist layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) scripts/noise_budget.py --corner ss_hot --freq 2.17e9 --extracted build/extracted/lna_core.spice --out doc/noise_budget.md

crossings: netlist layout
	$(PYTHON) scripts/crossings.py --out doc/crossings.md

# The model bench runs at the five corners, and the sweep then runs its cards.
# MODEL_CARDS=build/signoff/ducvga takes the cards of the last whole run instead.
MODEL_CARDS ?=

model-sweep: netlist layout model
	if [ -z "$(MODEL_CARDS)" ]; then signoff sim signoff/ducvga.toml model -j 5 --out build/model_sweep/signoff; fi
	$(PYTHON) scripts/model_sweep.py --cards $(or $(MODEL_CARDS),build/model_sweep/signoff) \
	  --csv doc/model_sweep.csv --out doc/model_sweep.md

aux-sweep: netlist
	$(PYTHON) scripts/aux_sweep.py --corner tt --out doc/aux_sweep.md --csv doc/aux_sweep.csv

# DATASHEET
# The PNGs are drawn from the records as they stand and never rerun them, so a missing record
# stops the target with its name.
SIGNOFF_RUN := build/signoff/ducvga

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_RUN) --model-sweep doc/model_sweep.csv --aux-sweep doc/aux_sweep.csv --out doc/datasheet

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and any verdict but PASS or OPEN fails.
signoff: netlist layout model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test layout-rules signoff

clean:
	rm -rf build
