# Independent Liberty re-simulation (issue 11): xcheck/ shares no code with
# char/ or bench/.  See xcheck/README.md.
#   make xcheck LIB=views/lib/sehold_tt_1p20V_27C.lib   every cell, two points per table
#   make xcheck LIB=... XCHECK_POINTS=gate XCHECK_CELLS="sehold_inv_x1"
#   make xcheck-limits LIB=...   just-past-limit copies and the damaged copies
#   make xcheck-all              every views/lib corner (heavy)
#   make xcheck-reports          reports/cells.md and reports/flops.md re-measured
XCHECK_POINTS ?= full
XCHECK_JOBS   ?= $(shell nproc)
XCHECK_CELLS  ?=
XCHECK_ARGS    = -points $(XCHECK_POINTS) -jobs $(XCHECK_JOBS) -work $(B)/xcheck/$(notdir $(basename $(LIB))) \
                 $(if $(XCHECK_CELLS),-cells "$(XCHECK_CELLS)")

.PHONY: xcheck xcheck-limits xcheck-all xcheck-reports
xcheck: all
	@test -n "$(LIB)" || { echo "make xcheck: name the Liberty file: make xcheck LIB=views/lib/sehold_tt_1p20V_27C.lib" >&2; exit 2; }
	tclsh xcheck/xcheck.tcl -lib $(LIB) $(XCHECK_ARGS)

xcheck-limits: all
	@test -n "$(LIB)" || { echo "make xcheck-limits: name the Liberty file (LIB=...)" >&2; exit 2; }
	tclsh xcheck/limits.tcl -lib $(LIB) -jobs $(XCHECK_JOBS) -work $(B)/xcheck/$(notdir $(basename $(LIB))) $(if $(XCHECK_CELLS),-cells "$(XCHECK_CELLS)")

xcheck-all: all
	@t0=$$(date +%s); rc=0; \
	for f in views/lib/sehold_*.lib; do n=$$(basename $$f .lib); echo "[xcheck-all] $$n"; \
	  tclsh xcheck/xcheck.tcl -lib $$f -points $(XCHECK_POINTS) -jobs $(XCHECK_JOBS) -work $(B)/xcheck/$$n \
	    > $(B)/xcheck.$$n.log 2>&1 || rc=1; tail -n 1 $(B)/xcheck.$$n.log; \
	done; \
	tclsh xcheck/report.tcl reports/xcheck.md $(B)/xcheck.sehold_*.log; \
	echo "[xcheck-all] wall time $$(( $$(date +%s) - t0 )) s"; exit $$rc

xcheck-reports: all
	tclsh xcheck/reports.tcl -jobs $(XCHECK_JOBS)
