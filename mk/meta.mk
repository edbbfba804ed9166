# mk/meta.mk: metastability sweep (issue 4). See bench/meta/.
#   make metastability          all cells x corners x temperatures x D directions,
#                               in parallel over the cores (META_JOBS, default nproc),
#                               then reports/metastability.md and build/meta/plots/*.png
#   make metastability META_CELLS="sg13g2_dfrbp_1"   a subset (the report says so)
#   make meta-case CELL=.. CORNER=.. TEMP=.. DIR=..   one case, to build/meta/one/
META_ALL_CELLS := $(call manifest,-all -bench meta)
META_CELLS ?= $(META_ALL_CELLS)
META_POINTS := tt_-40 tt_27 tt_125 tt_150 ss_-40 ss_150
META_DIRS   := rise fall
# the tight-tolerance re-run (one cell, one point, both directions)
META_TIGHT_CELL ?= sehold_acff_x1
META_TIGHT_POINT := tt_27
META_JOBS ?= $(shell nproc)
META_D := $(B)/meta
META_SRC := bench/meta/meta.tcl bench/ff/sim.tcl tcl/spice.tcl
META_CASES := $(foreach c,$(META_CELLS),$(foreach p,$(META_POINTS),$(foreach d,$(META_DIRS),$(c)__$(p)__$(d))))
META_TIGHT := $(foreach d,$(META_DIRS),$(META_TIGHT_CELL)__$(META_TIGHT_POINT)__$(d))
META_OUT := $(META_TIGHT:%=$(META_D)/tight/%.txt) $(META_CASES:%=$(META_D)/case/%.txt)
META_NTOT := $(words $(META_OUT))

# netlists a case needs: the cell's extraction and the driver inverters
meta_net = $(if $(filter $(KIT_CELLS),$(1)),$(B)/kit/$(1).pex.spice,$(B)/gds/$(1).gds) \
           $(B)/gds/sehold_inv_x1.gds $(B)/gds/sehold_inv_x2.gds

.PHONY: metastability meta-check meta-run meta-case
metastability:
	@start=$$(date +%s); \
	 $(MAKE) --no-print-directory META_CELLS="$(META_CELLS)" meta-check && \
	 echo "[meta] $(META_NTOT) cases on $(META_JOBS) parallel single-thread ngspice jobs" && \
	 $(MAKE) --no-print-directory -j$(META_JOBS) META_CELLS="$(META_CELLS)" meta-run && \
	 end=$$(date +%s) && \
	 echo "$$((end - start)) $(META_JOBS) $$(nproc)" > $(META_D)/wall.txt && \
	 echo "[meta] sweep wall time $$((end - start)) s" && \
	 $(MAKE) --no-print-directory META_CELLS="$(META_CELLS)" reports/metastability.md

# Every requested cell must exist (laid out and registered) before any run.
meta-check:
	@tclsh bench/ff/check_cells.tcl "metastability (META_CELLS)" "$(META_ALL_CELLS)" $(META_CELLS)

meta-run: $(META_OUT)

define META_RULE
$(META_D)/case/$(1)__$(2)__$(3).txt: $(META_SRC) $(call meta_net,$(1))
	@mkdir -p $$(@D)
	@echo "[meta] start $(1) $(2) $(3)"
	@tclsh bench/meta/meta.tcl $(1) $(word 1,$(subst _, ,$(2))) $(word 2,$(subst _, ,$(2))) $(3) $$@ > $$@.log 2>&1 \
	  || { grep -q 'is not resolved to that offset' $$@.log \
	       && mv $$@.log $$@.normal.log \
	       && echo "[meta] $(1) $(2) $(3): balance point not resolved at the normal tolerances; re-run at the tight ones" \
	       && tclsh bench/meta/meta.tcl $(1) $(word 1,$(subst _, ,$(2))) $(word 2,$(subst _, ,$(2))) $(3) $$@ tight > $$@.log 2>&1; } \
	  || { cat $$@.log >&2; exit 1; }
	@echo "[meta] done  $(1) $(2) $(3) ($$$$(grep -o 'wall_s [0-9.]*' $$@ | cut -d' ' -f2) s; $$$$(ls $(META_D)/case/*.txt $(META_D)/tight/*.txt 2>/dev/null | wc -l)/$(META_NTOT) finished)"
endef
define META_TIGHT_RULE
$(META_D)/tight/$(1)__$(2)__$(3).txt: $(META_SRC) $(call meta_net,$(1))
	@mkdir -p $$(@D)
	@echo "[meta] start $(1) $(2) $(3) (tight tolerances)"
	@tclsh bench/meta/meta.tcl $(1) $(word 1,$(subst _, ,$(2))) $(word 2,$(subst _, ,$(2))) $(3) $$@ tight > $$@.log 2>&1 \
	  || { cat $$@.log >&2; exit 1; }
	@echo "[meta] done  $(1) $(2) $(3) tight ($$$$(grep -o 'wall_s [0-9.]*' $$@ | cut -d' ' -f2) s)"
endef
$(foreach c,$(META_CELLS),$(foreach p,$(META_POINTS),$(foreach d,$(META_DIRS),$(eval $(call META_RULE,$(c),$(p),$(d))))))
$(foreach d,$(META_DIRS),$(eval $(call META_TIGHT_RULE,$(META_TIGHT_CELL),$(META_TIGHT_POINT),$(d))))

reports/metastability.md: $(META_OUT) bench/meta/report.tcl bench/meta/fit.tcl bench/meta/png.tcl
	@tclsh bench/meta/report.tcl $@ $(META_D) "$(META_ALL_CELLS)" "$(META_CELLS)" "$(META_POINTS)" "$(META_TIGHT)"
	@echo "[meta] wrote $@ and $(META_D)/plots/*.png"

meta-case:
	@mkdir -p $(META_D)/one
	tclsh bench/meta/meta.tcl $(CELL) $(CORNER) $(TEMP) $(DIR) $(META_D)/one/$(CELL)__$(CORNER)_$(TEMP)__$(DIR).txt
