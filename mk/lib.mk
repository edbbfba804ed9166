# Liberty characterisation (issue 5).  Not part of `make` / the gate.
#   make lib        all corners -> views/lib/sehold_<corner>.lib (parallel: make -j8 lib)
#   make lib-cal    calibration: the characteriser on kit cells -> build/char/cal/
#   make lib-report reports/liberty.md (needs lib and lib-cal)
#   make datasheets docs/datasheets/<cell>.md (+ build/datasheets/*.png)
#   make lib-seed   fragments of every cell the committed Liberty holds, split from it
#                   (char/split.tcl), so that a following `make lib` characterises
#                   only cells it does not hold yet (a new cell: docs/adding-a-cell.md)
# the corners: tcl/corners.tcl
LIB_CORNERS := $(shell tclsh tcl/corners.tcl lib)
CAL_CORNERS := $(shell tclsh tcl/corners.tcl cal)
CAL_CELLS   := $(call manifest,-kit -bench cal)
CHAR_SRC    := char/common.tcl char/char.tcl char/liberty.tcl tcl/spice.tcl
# flops first: they take longest
LIB_CELLS   := $(call manifest,-bench lib -kind flop$(,)sync) $(call manifest,-bench lib -kind comb$(,)tie$(,)fill$(,)tap)
CF          := $(B)/char/frag
LIBS        := $(LIB_CORNERS:%=views/lib/sehold_%.lib)

.PHONY: lib lib-files lib-cal lib-report datasheets lib-seed

lib-seed:
	@for c in $(LIB_CORNERS); do tclsh char/split.tcl -lib views/lib/sehold_$$c.lib -outdir $(CF)/$$c || exit 1; done
	@touch $(CF)/*/*.frag

lib:
	@t0=$$(date +%s); \
	$(MAKE) --no-print-directory lib-files && \
	echo "[lib] $(words $(LIB_CORNERS)) corners x $(words $(LIB_CELLS)) cells: wall time $$(( $$(date +%s) - t0 )) s"

# longest runs first (sync3, sync2, flops over all corners), so that -j keeps
# every core busy to the end
LIB_SLOW    := $(call manifest,-bench lib -kind sync) $(call manifest,-bench lib -kind flop)
lib-files: $(foreach x,$(LIB_SLOW),$(foreach c,$(LIB_CORNERS),$(CF)/$(c)/$(x).frag)) $(LIBS)

define CHAR_RULES
$(CF)/$(1)/$(2).frag: $(B)/gds/$(2).gds $(B)/lef/$(2).lef $(CHAR_SRC) | views/lef/sehold.lef
	@echo "[lib] $(2) $(1)"
	@mkdir -p $(B)/log
	@tclsh char/char.tcl -cell $(2) -corner $(1) -out $$@ > $(B)/log/char.$(1).$(2).log 2>&1 \
	  && tail -n 1 $(B)/log/char.$(1).$(2).log \
	  || { tail -n 20 $(B)/log/char.$(1).$(2).log >&2; exit 1; }
endef
$(foreach c,$(LIB_CORNERS),$(foreach x,$(LIB_CELLS),$(eval $(call CHAR_RULES,$(c),$(x)))))

views/lib/sehold_%.lib: $(foreach x,$(LIB_CELLS),$(CF)/%/$(x).frag) char/assemble.tcl
	@echo "[lib] assemble $@"
	@tclsh char/assemble.tcl -corner $* -name sehold_$* -out $@ $(foreach x,$(LIB_CELLS),$(CF)/$*/$(x).frag)

# ---- calibration on kit cells (extracted from the kit GDS at run time into
# build/kit/: mk/kit.mk)

define CAL_RULES
$(CF)/cal/$(1)/$(2).frag: $(B)/kit/$(2).pex.spice $(CHAR_SRC)
	@echo "[lib-cal] $(2) $(1)"
	@mkdir -p $(B)/log
	@tclsh char/char.tcl -cell $(2) -corner $(1) -index kit -work $(B)/char/cal/work/$(1)/$(2) -out $$@ > $(B)/log/cal.$(1).$(2).log 2>&1 \
	  && tail -n 1 $(B)/log/cal.$(1).$(2).log \
	  || { tail -n 20 $(B)/log/cal.$(1).$(2).log >&2; exit 1; }
endef
$(foreach c,$(CAL_CORNERS),$(foreach x,$(CAL_CELLS),$(eval $(call CAL_RULES,$(c),$(x)))))

$(B)/char/cal/kitcal_%.lib: $(foreach x,$(CAL_CELLS),$(CF)/cal/%/$(x).frag) char/assemble.tcl
	@echo "[lib-cal] assemble $@"
	@tclsh char/assemble.tcl -corner $* -index kit -name kitcal_$* -out $@ $(foreach x,$(CAL_CELLS),$(CF)/cal/$*/$(x).frag)

lib-cal: $(CAL_CORNERS:%=$(B)/char/cal/kitcal_%.lib)

lib-report: reports/liberty.md
reports/liberty.md: $(LIBS) $(CAL_CORNERS:%=$(B)/char/cal/kitcal_%.lib) char/report.tcl char/liberty.tcl
	tclsh char/report.tcl $@

datasheets: $(LIBS) char/datasheet.tcl char/png.tcl
	tclsh char/datasheet.tcl $(CELLS)

# views/verilog/sehold_specify.vh, the specify numbers (and behavioural-check
# limits) that views/verilog/sehold.v includes, from the tt 27 C Liberty
.PHONY: verilog-delays
verilog-delays: views/lib/sehold_tt_1p20V_27C.lib char/verilog_delays.tcl
	tclsh char/verilog_delays.tcl

# ---- hold tables only (issue 11: hold constraints were keyed by the Q edge,
# not by the D edge after the clock).  Re-runs only the hold searches of the
# clocked cells and puts the new hold_rising groups into the committed
# Liberty; every other line stays as it was (split + assemble is the identity,
# char/split.tcl).  make -j8 lib-hold
HOLD_CELLS := $(LIB_SLOW)
HB         := $(B)/char/hold
.PHONY: lib-hold
lib-hold:
	@t0=$$(date +%s); \
	$(MAKE) --no-print-directory $(foreach c,$(LIB_CORNERS),$(foreach x,$(HOLD_CELLS),$(HB)/$(c)/$(x).frag)) && \
	for c in $(LIB_CORNERS); do \
	  tclsh char/assemble.tcl -corner $$c -name sehold_$$c -out views/lib/sehold_$$c.lib \
	    $(foreach x,$(LIB_CELLS),$(if $(filter $(x),$(HOLD_CELLS)),$(HB)/$$c/$(x).frag,$(HB)/$$c/base/$(x).frag)) || exit 1; \
	  echo "[lib-hold] views/lib/sehold_$$c.lib"; \
	done; \
	echo "[lib-hold] $(words $(LIB_CORNERS)) corners x $(words $(HOLD_CELLS)) cells: wall time $$(( $$(date +%s) - t0 )) s"

# the base: the committed Liberty as it was before the first lib-hold run
# (no prerequisite: a rerun must not split its own output again)
$(HB)/%/base.stamp:
	@tclsh char/split.tcl -lib views/lib/sehold_$*.lib -outdir $(HB)/$*/base && touch $@

define HOLD_RULES
$(HB)/$(1)/$(2).frag: $(HB)/$(1)/base.stamp $(B)/gds/$(2).gds $(CHAR_SRC)
	@echo "[lib-hold] $(2) $(1)"
	@mkdir -p $(B)/log
	@tclsh char/char.tcl -cell $(2) -corner $(1) -only hold -base $(HB)/$(1)/base/$(2).frag -work $(HB)/work/$(1)/$(2) -out $$@ > $(B)/log/hold.$(1).$(2).log 2>&1 \
	  && tail -n 1 $(B)/log/hold.$(1).$(2).log \
	  || { tail -n 20 $(B)/log/hold.$(1).$(2).log >&2; exit 1; }
endef
$(foreach c,$(LIB_CORNERS),$(foreach x,$(HOLD_CELLS),$(eval $(call HOLD_RULES,$(c),$(x)))))
