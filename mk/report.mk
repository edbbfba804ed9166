# Cell report and layout pictures.
#   make report-cells : reports/cells.md (FO4 delay, Cin, tie level/drive, area) beside the kit cells
#   make pictures     : build/pictures/<cell>.png rendered by KLayout with the kit's layer colours
.PHONY: report-cells pictures

RPT_DIR   := $(B)/report/cells
# the cells simulated beside their kit cells: logic and tie cells of bench cells
RPT_SEH   := $(call manifest,-bench cells -kind comb$(,)tie)
RPT_KIT   := $(foreach c,$(RPT_SEH),$(shell tclsh tcl/manifest.tcl get $(c) kit))
KIT_STD   := $(KIT)/libs.ref/sg13g2_stdcell
RPT_JOBS  ?= $(shell nproc)

report-cells:
	+$(MAKE) -j$(RPT_JOBS) reports/cells.md

$(RPT_DIR)/sehold/%/result.txt: $(B)/gds/%.gds bench/cells/bench.tcl tcl/spice.tcl cells/cells.tcl
	@mkdir -p $(@D)
	@tclsh bench/cells/bench.tcl $* $(B)/spice/$*.pex.spice $(@D) > $(@D).log 2>&1 \
	  || { cat $(@D).log >&2; exit 1; }
	@tail -1 $(@D).log

# kit reference cells: C-extracted by Magic from the kit GDS into build/kit/ (mk/kit.mk)
$(RPT_DIR)/kit/%/result.txt: $(B)/kit/%.pex.spice bench/cells/bench.tcl tcl/spice.tcl
	@mkdir -p $(@D)
	@tclsh bench/cells/bench.tcl $* $(B)/kit/$*.pex.spice $(@D) > $(@D).log 2>&1 \
	  || { cat $(@D).log >&2; exit 1; }
	@tail -1 $(@D).log

reports/cells.md: $(RPT_SEH:%=$(RPT_DIR)/sehold/%/result.txt) $(RPT_KIT:%=$(RPT_DIR)/kit/%/result.txt) \
                  views/lef/sehold.lef bench/cells/report.tcl
	tclsh bench/cells/report.tcl $@ $(RPT_DIR) views/lef/sehold.lef $(KIT_STD)/lef/sg13g2_stdcell.lef $(CELLS)

pictures: $(CELLS:%=$(B)/pictures/%.png)
$(B)/pictures/%.png: $(B)/gds/sehold.gds scripts/render.py
	@mkdir -p $(@D)
	$(KPY) scripts/render.py $< $* $@
