# mk/kit.mk: the kit reference cells (sg13g2_*, read only), C-extracted by Magic
# from the kit GDS at run time into one folder, build/kit/ (never committed),
# by one script (tcl/kit_extract.tcl, the one extraction of tcl/extract.tcl)
# and this one rule. Its users: the flop benches and the metastability sweep
# (mk/ff.mk, mk/meta.mk), the characteriser's calibration (mk/lib.mk) and the
# cell report (mk/report.mk). The netlist is Magic's plain (flat) output; the
# .subckt wrapper is added where it is read (tcl/spice.tcl, spice::prep).
#   make kit-extract    every kit cell of the manifest (KIT_CELLS, Makefile)
.PHONY: kit-extract
kit-extract: $(KIT_CELLS:%=$(B)/kit/%.pex.spice)

# kept when a pattern rule needed it (mk/report.mk): not an intermediate file
# (written through temporary names, so never half-written either)
.PRECIOUS: $(B)/kit/%.pex.spice
$(B)/kit/%.pex.spice: tcl/kit_extract.tcl tcl/extract.tcl
	@tclsh tcl/kit.tcl require kit_extract
	@mkdir -p $(B)/kit
	@echo "[kit-extract] $*"
	@KIT_CELLS=$* KIT_OUT=$(abspath $(B)/kit) $(MAGIC) tcl/kit_extract.tcl > $(B)/kit/$*.log 2>&1 \
	  || { grep ERROR $(B)/kit/$*.log >&2; exit 1; }
