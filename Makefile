# sehold: build the library (make) and run the gate (make test).
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
KIT     := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
KPY     := /opt/eda/bin/python
B       := build
# cell lists come from the manifest (cells/cells.tcl): $(call manifest,OPTIONS)
# is `tclsh tcl/manifest.tcl list OPTIONS` (-kind K,K  -bench B  -kit  -all)
manifest = $(shell tclsh tcl/manifest.tcl list $(1))
, := ,
CELLS   := $(call manifest,)
KIT_CELLS := $(call manifest,-kit)
SRC     := tcl/template.tcl tcl/extract.tcl tcl/build.tcl tcl/route.tcl $(wildcard cells/*.tcl)
export PDK_ROOT

.PHONY: all cells lef test clean
.DELETE_ON_ERROR:

all: cells $(B)/gds/sehold.gds lef cdl $(B)/manifest.json

# the manifest for the Python side (scripts/manifest.py)
$(B)/manifest.json: cells/cells.tcl tcl/manifest.tcl
	@mkdir -p $(B)
	tclsh tcl/manifest.tcl json $@

cells: $(CELLS:%=$(B)/stamp/%.stamp) $(CELLS:%=$(B)/gds/%.gds)

# One Magic run per cell writes GDS, LEF and both extracted netlists. An
# output that comes out the same as before keeps its old time stamp
# (tcl/template.tcl), so what depends on the GDS/LEF (Liberty, benches) is
# redone only for cells whose layout changed; the stamp records the run.
$(B)/stamp/%.stamp: $(SRC)
	@tclsh tcl/kit.tcl require build
	@mkdir -p $(B)/log $(B)/stamp
	@echo "[build] $*"
	@t0=$$(date +%s); SEHOLD_CELL=$* SEHOLD_BUILD=$(abspath $(B)) $(MAGIC) tcl/build.tcl > $(B)/log/$*.build.log 2>&1 \
	  || { grep -A3 '^ERROR' $(B)/log/$*.build.log >&2; exit 1; }; \
	  echo "[build] $* done in $$(( $$(date +%s) - t0 )) s"
	@touch $@
$(B)/gds/%.gds: $(B)/stamp/%.stamp ;
$(B)/lef/%.lef: $(B)/stamp/%.stamp ;

$(B)/gds/sehold.gds: $(CELLS:%=$(B)/gds/%.gds) scripts/gds_merge.py
	$(KPY) scripts/gds_merge.py $@ $(CELLS:%=$(B)/gds/%.gds)

lef: views/lef/sehold.lef
views/lef/sehold.lef: $(CELLS:%=$(B)/gds/%.gds) tcl/lef_merge.tcl
	tclsh tcl/lef_merge.tcl $@ views/lef/sehold_tech.lef $(CELLS:%=$(B)/lef/%.lef)

cdl: $(CELLS:%=$(B)/cdl/%.cdl)
$(B)/cdl/%.cdl: cdl/%.cdl
	@mkdir -p $(B)/cdl
	cp $< $@

test: all
	bash tests/gate.sh

clean:
	rm -rf $(B)

-include mk/*.mk
