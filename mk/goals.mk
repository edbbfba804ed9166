# Goals (issue 12): spec/goals.tcl judged on the figures in the reports.
#   make unmet             regenerate reports/unmet.md (goals not met) and reports/goals.md
#                          (every goal with its status), print reports/unmet.md
#   make release TAG=vX    regenerate the list; refuse (exit 1, printing its rows) while it
#                          holds a row; else tag HEAD (the lists must be committed)
# Neither runs a simulation: they read the committed reports.
.PHONY: unmet release

unmet:
	@tclsh spec/judge.tcl
	@cat reports/unmet.md

release:
	@tclsh spec/release.tcl "$(TAG)"
