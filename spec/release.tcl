#!/usr/bin/env tclsh
# spec/release.tcl TAG: `make release TAG=vX`.
#
# Regenerates the list of goals not met (spec/judge.tcl -> reports/unmet.md,
# reports/goals.md) in the repository this script belongs to, and refuses
# (exit 1, printing the rows) while the list holds a row. With an empty list
# it also refuses unless the regenerated lists are the committed ones (a tag
# must point at a commit whose list is current); otherwise it tags HEAD
# (git tag TAG). Nothing here can be switched off: there is no option. The
# rows are every table row of the list: figures not met and items of the brief
# not built; the brief's options not built are listed below the tables, as
# text, and do not hold a release.
set repo [file normalize [file join [file dirname [info script]] ..]]
cd $repo

proc refuse {msg} { puts stderr "release: REFUSED: $msg"; exit 1 }

if {[llength $argv] != 1 || [string trim [lindex $argv 0]] eq ""} {
    refuse "no tag given (make release TAG=vX)"
}
set tag [lindex $argv 0]
if {[catch {exec git check-ref-format refs/tags/$tag}]} { refuse "'$tag' is not a valid tag name" }
if {![catch {exec git rev-parse -q --verify refs/tags/$tag}]} { refuse "tag $tag exists already" }

# regenerate the list
if {[catch {exec tclsh spec/judge.tcl 2>@1} out]} {
    puts stderr $out
    refuse "the list of goals not met could not be regenerated (spec/judge.tcl failed)"
}
puts $out

# the rows of reports/unmet.md: the lines of its table below the separator
set f [open reports/unmet.md r]; fconfigure $f -encoding utf-8
set lines [split [read -nonewline $f] \n]; close $f
set rows {}
set intab 0
foreach l $lines {
    if {[regexp {^\|[-|: ]+\|\s*$} $l]} { set intab 1; continue }
    if {$intab && [string match "|*" $l]} { lappend rows $l; continue }
    set intab 0
}
if {[llength $rows]} {
    puts "release: reports/unmet.md holds [llength $rows] goal(s) not met or item(s) not built:"
    foreach r $rows { puts $r }
    refuse "$tag not created: [llength $rows] goal(s) not met or item(s) not built (reports/unmet.md)"
}

# an empty list: it must be the committed one
foreach p {reports/unmet.md reports/goals.md} {
    if {[catch {exec git ls-files --error-unmatch -- $p}]} { refuse "$p is not committed" }
    if {[catch {exec git diff --quiet HEAD -- $p}]} {
        refuse "the regenerated $p differs from the committed one: commit it first"
    }
}
if {[catch {exec git tag -- $tag} e]} { refuse "git tag $tag failed: $e" }
puts "release: every goal met; tagged [exec git rev-parse --short HEAD] as $tag"
exit 0
