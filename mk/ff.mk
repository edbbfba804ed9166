# mk/ff.mk: flip-flop benches (issue 3). See bench/ff/.
#   make kit-extract   Magic C-extraction of the kit reference flops into build/kitff/
#   make report-flops  measure every sehold flop/sync and the kit flops -> reports/flops.md
KIT_REF_FLOPS := sg13g2_dfrbp_1 sg13g2_dfrbpq_1
KIT_EXT := $(KIT_REF_FLOPS:%=$(B)/kitff/%.pex.spice)

.PHONY: kit-extract
kit-extract: $(KIT_EXT)

$(B)/kitff/%.pex.spice: bench/ff/kit_extract.tcl
	@tclsh tcl/kit.tcl require kit_extract
	@mkdir -p $(B)/kitff
	@echo "[kit-extract] $*"
	@KIT_CELL=$* KIT_OUT=$(abspath $@) $(MAGIC) bench/ff/kit_extract.tcl > $(B)/kitff/$*.log 2>&1 \
	  || { grep ERROR $(B)/kitff/$*.log >&2; exit 1; }

# ---- flop characterisation report ------------------------------------------
FF_ALL_CELLS := sehold_acff_x1 sehold_tgff_x1 sehold_sync2_acff sehold_sync3_acff \
                sehold_sync2_tgff sehold_sync3_tgff sg13g2_dfrbp_1 sg13g2_dfrbpq_1
FF_CELLS ?= $(FF_ALL_CELLS)
FF_JOBS ?= $(shell nproc)
FF_D := $(B)/ff
FF_SRC := bench/ff/ff.tcl bench/ff/sim.tcl
ff_net = $(if $(filter sg13g2_%,$(1)),$(B)/kitff/$(1).pex.spice,$(B)/gds/$(1).gds $(B)/lef/$(1).lef) \
         $(B)/gds/sehold_inv_x1.gds $(B)/gds/sehold_inv_x2.gds

.PHONY: report-flops ff-check ff-run
report-flops:
	@$(MAKE) --no-print-directory FF_CELLS="$(FF_CELLS)" ff-check
	@start=$$(date +%s); \
	 $(MAKE) --no-print-directory -j$(FF_JOBS) FF_CELLS="$(FF_CELLS)" ff-run && \
	 echo "[ff] benches took $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory FF_CELLS="$(FF_CELLS)" reports/flops.md

ff-check:
	@tclsh bench/ff/check_cells.tcl "report-flops (FF_CELLS)" "$(FF_ALL_CELLS)" $(FF_CELLS)

ff-run: $(FF_CELLS:%=$(FF_D)/char/%.txt)

define FF_RULE
$(FF_D)/char/$(1).txt: $(FF_SRC) $(call ff_net,$(1))
	@mkdir -p $$(@D)
	@echo "[ff] start $(1)"
	@tclsh bench/ff/ff.tcl $(1) $$@ > $$@.log 2>&1 || { cat $$@.log >&2; exit 1; }
	@echo "[ff] done  $(1) ($$$$(grep -o 'wall_s [0-9.]*' $$@ | cut -d' ' -f2) s)"
endef
$(foreach c,$(FF_CELLS),$(eval $(call FF_RULE,$(c))))

reports/flops.md: $(FF_CELLS:%=$(FF_D)/char/%.txt) bench/ff/report.tcl
	@tclsh bench/ff/report.tcl $@ $(FF_D)/char "$(FF_ALL_CELLS)" "$(FF_CELLS)"
	@echo "[ff] wrote $@"
