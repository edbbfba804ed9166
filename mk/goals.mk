# Goals (issues 12, 23): spec/goals.tcl's goals judged on the figures in the reports, its
# items (what the brief asks to exist) on their evidence (spec/evidence.tcl).
#   make unmet             regenerate reports/unmet.md (figures not met, items not built, with
#                          their counts by kind above the tables) and reports/goals.md (every
#                          goal and item with its status), print reports/unmet.md
#   make release TAG=vX    regenerate the list; refuse (exit 1, printing its rows) while it
#                          holds a row; else tag HEAD (the lists must be committed)
# Neither runs a simulation: they read the committed reports, views and gate lists.
.PHONY: unmet release

unmet:
	@tclsh spec/judge.tcl
	@cat reports/unmet.md

release:
	@tclsh spec/release.tcl "$(TAG)"
