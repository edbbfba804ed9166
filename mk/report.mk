# Cell report and layout pictures.
#   make report-cells : reports/cells.md (FO4 delay, Cin, tie level/drive, area) beside the kit cells
#   make pictures     : build/pictures/<cell>.png rendered by KLayout with the kit's layer colours
.PHONY: report-cells pictures

RPT_PAIRS := bench/cells/pairs.txt
RPT_DIR   := $(B)/report/cells
RPT_SEH   := $(shell awk '!/^[ \t]*\#/ && NF && ($$2=="logic" || $$2 ~ /^tie/) {print $$1}' $(RPT_PAIRS))
RPT_KIT   := $(shell awk '!/^[ \t]*\#/ && NF && ($$2=="logic" || $$2 ~ /^tie/) {print $$5}' $(RPT_PAIRS))
KIT_STD   := $(KIT)/libs.ref/sg13g2_stdcell
RPT_JOBS  ?= $(shell nproc)

report-cells:
	+$(MAKE) -j$(RPT_JOBS) reports/cells.md

# Kit reference cells, C-extracted by Magic from the kit GDS (never committed)
$(B)/kit/extract.stamp: bench/cells/kit_extract.tcl $(RPT_PAIRS)
	@tclsh tcl/kit.tcl require kit_extract
	@mkdir -p $(B)/kit
	KIT_GDS=$(KIT_STD)/gds/sg13g2_stdcell.gds KIT_CDL=$(KIT_STD)/cdl/sg13g2_stdcell.cdl \
	  KIT_CELLS="$(RPT_KIT)" OUTDIR=$(abspath $(B)/kit/spice) \
	  $(MAGIC) bench/cells/kit_extract.tcl > $(B)/kit/extract.log 2>&1 \
	  || { tail -5 $(B)/kit/extract.log >&2; exit 1; }
	@touch $@

$(RPT_DIR)/sehold/%/result.txt: $(B)/gds/%.gds bench/cells/bench.tcl $(RPT_PAIRS)
	@mkdir -p $(@D)
	@tclsh bench/cells/bench.tcl $* $(B)/spice/$*.pex.spice $(@D) > $(@D).log 2>&1 \
	  || { cat $(@D).log >&2; exit 1; }
	@tail -1 $(@D).log

$(RPT_DIR)/kit/%/result.txt: $(B)/kit/extract.stamp bench/cells/bench.tcl
	@mkdir -p $(@D)
	@tclsh bench/cells/bench.tcl $* $(B)/kit/spice/$*.pex.spice $(@D) > $(@D).log 2>&1 \
	  || { cat $(@D).log >&2; exit 1; }
	@tail -1 $(@D).log

reports/cells.md: $(RPT_SEH:%=$(RPT_DIR)/sehold/%/result.txt) $(RPT_KIT:%=$(RPT_DIR)/kit/%/result.txt) \
                  views/lef/sehold.lef bench/cells/report.tcl
	tclsh bench/cells/report.tcl $@ $(RPT_DIR) views/lef/sehold.lef $(KIT_STD)/lef/sg13g2_stdcell.lef $(CELLS)

pictures: $(CELLS:%=$(B)/pictures/%.png)
$(B)/pictures/%.png: $(B)/gds/sehold.gds scripts/render.py
	@mkdir -p $(@D)
	$(KPY) scripts/render.py $< $* $@
