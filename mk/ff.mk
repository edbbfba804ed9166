# mk/ff.mk: flip-flop benches (issue 3). See bench/ff/.
#   (the kit reference flops are C-extracted into build/kit/ by mk/kit.mk)
#   make report-flops  measure every sehold flop/sync and the kit flops -> reports/flops.md

# ---- flop characterisation report ------------------------------------------
FF_ALL_CELLS := $(call manifest,-all -bench flops)
FF_CELLS ?= $(FF_ALL_CELLS)
FF_JOBS ?= $(shell nproc)
FF_D := $(B)/ff
FF_SRC := bench/ff/ff.tcl bench/ff/sim.tcl tcl/spice.tcl
ff_net = $(if $(filter $(KIT_CELLS),$(1)),$(B)/kit/$(1).pex.spice,$(B)/gds/$(1).gds $(B)/lef/$(1).lef) \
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
