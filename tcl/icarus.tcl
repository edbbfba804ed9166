# tcl/icarus.tcl: the one Icarus Verilog runner of the repository.
#
#   icarus::run RUNDIR TOP FILES ?-defines {NAME NAME=VALUE ..}? ?-incdirs {DIR ..}?
#
# Compiles FILES with `iverilog -g2012 -s TOP` into RUNDIR/TOP.vvp, then runs
# `vvp -n` on it and returns what the simulation printed (stdout and stderr).
# The include path is -incdirs, then views/verilog (the models of sehold.v
# include their sehold_specify.vh and sehold_checks.vh from there; Icarus
# looks first in the working directory). A failed step raises an error
# naming it: "iverilog (compile) failed: ..." or "vvp (simulation) failed:
# ...", with the tool's output; -errorcode {ICARUS compile|simulate}.
namespace eval ::icarus {
    variable INCDIR [file join [file dirname [file dirname [file normalize [info script]]]] views verilog]
}

proc ::icarus::run {rundir top files args} {
    variable INCDIR
    set opt [dict create -defines {} -incdirs {}]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "icarus::run: unknown option '$k' (use -defines, -incdirs)" }
        dict set opt $k $v
    }
    set cmd [list iverilog -g2012]
    foreach d [dict get $opt -defines] { lappend cmd -D$d }
    foreach d [concat [dict get $opt -incdirs] [list $INCDIR]] { lappend cmd -I$d }
    file mkdir $rundir
    set vvp [file join $rundir $top.vvp]
    if {[catch {exec {*}$cmd -o $vvp -s $top {*}$files 2>@1} msg]} {
        return -code error -errorcode {ICARUS compile} "iverilog (compile) failed: $msg"
    }
    if {[catch {exec vvp -n $vvp 2>@1} out]} {
        return -code error -errorcode {ICARUS simulate} "vvp (simulation) failed: $out"
    }
    return $out
}
