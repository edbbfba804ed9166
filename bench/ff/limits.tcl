# bench/ff/limits.tcl: just past the Q level limits of bench/ff/func.tcl (issue 12).
#
# tclsh bench/ff/limits.tcl [CELL] [--corner tt] [--jobs 2]
#     CELL default sehold_tgff_x1, corner tt, at most --jobs func.tcl runs at once.
# func.tcl samples Q: >= QHI*VDD is 1, <= QLO*VDD is 0, anything between is X
# and fails. QHI and QLO are read from func.tcl (sourced; never retyped).
# Each case is a copy of build/spice/CELL.pex.spice, made at test time in
# build/ff/limits/, in which the extracted Q net is renamed Q_core and the
# port Q is driven by an ideal source
#     Q = VSS + lo*V(VDD,VSS) + (hi-lo)*V(Q_core,VSS)
# so the flop works as before and its rails land on lo*VDD and hi*VDD:
#     high level hi = 1 - (1-QHI)*(1 +- STEP)  (0.89 past, 0.91 inside; lo = 0)
#     low level  lo = QLO*(1 +- STEP)          (0.11 past, 0.09 inside; hi = 1)
# The copy runs through func.tcl unchanged (--netlist COPY):
#   just past  -> with --expect-fail: exit 0, "the planted fault is caught", and
#                 the mismatches are exactly the compared cycles whose model Q is
#                 the planted level, each "model Q=L, extracted Q=X" (a tool
#                 error, exit 2, or any other mismatch does not count)
#   just inside-> plain run: exit 0, "matches its Verilog model"
# The simulated Q level of every such cycle (func.log of the run) is printed
# and must sit within LAND of the planted one, else the case is void (exit 2).
# Exit 0 all cases as planned, 1 a case not as planned, 2 tool error / void case.
set here [file dirname [file normalize [info script]]]
source [file join $here func.tcl]   ;# func::QHI func::QLO func::CORNERS (its main runs only as a script)

namespace eval fflim {
    variable STEP 0.10   ;# a level's distance from its rail (0.1 VDD) times 1 +- 0.10
    variable LAND 1e-5   ;# planted Q level within 1e-5 VDD of the intended one
}

proc fflim::void {msg} { return -code error -errorcode FFLIM $msg }

# copy of the extracted netlist of cell with Q driven by the ideal source
proc fflim::plant {src dst cell lo hi} {
    if {![file exists $src]} { void "extracted netlist $src not found (run make first)" }
    set f [open $src]; set raw [read $f]; close $f
    if {[regexp {(^|\s)Q_core(\s|$)} $raw]} { void "$src: net Q_core already exists" }
    regsub -all {\n\+} $raw " " raw
    set out {}; set n 0; set inside 0; set ren 0
    foreach l [split $raw \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            if {"Q" ni [lrange $w 2 end]} { void "$src: Q is not a port of $cell" }
            incr n; set inside 1
            lappend out $l "* planted: Q = ideal source of Q_core, rails mapped to $lo and $hi VDD" \
                [format "BPLANT_Q Q VSS V = %.12g*V(VDD,VSS) + %.12g*V(Q_core,VSS)" $lo [expr {$hi - $lo}]]
            continue
        }
        if {$inside && [string match -nocase .ends* [lindex $w 0]]} { set inside 0 }
        if {$inside && [llength $w] && ![string match {\**} [lindex $w 0]]} {
            # element line: the Q net becomes Q_core (parameters hold '=' and never match)
            set i [lsearch -all -exact $w Q]
            foreach k $i { lset w $k Q_core; incr ren }
            if {[llength $i]} { set l [join $w " "] }
        }
        lappend out $l
    }
    if {$n != 1} { void "found $n .subckt $cell lines in $src" }
    if {!$ren} { void "$src: no Q net in the body of $cell" }
    set f [open $dst w]; puts $f [join $out \n]; close $f
}

# the run folder func.tcl uses for a --netlist copy (its own naming)
proc fflim::rundir {cell corner copy} {
    return $sim::build/ff/func/$cell.$corner.[file rootname [file tail $copy]].[format %08x [zlib crc32 [file normalize $copy]]]
}

# judge one finished func.tcl run; returns {ok text}
proc fflim::judge {c rc out vdd} {
    variable LAND
    lassign $c name cell corner copy level kind f
    if {$rc == 2 || ![regexp -line {^model Q    : (\S+)$} $out -> mq] || ![regexp -line {^extracted Q: (\S+)$} $out -> xq]
        || ![regexp -line {^compared (\d+) cycles, (\d+) mismatches$} $out -> ncmp nbad]} {
        void "$name: func.tcl exit $rc, no result:\n[join [lrange [split $out \n] end-15 end] \n]"
    }
    # the simulated Q of every compared cycle at the planted level
    set log [rundir $cell $corner $copy]/func.log
    if {![file exists $log]} { void "$name: no $log" }
    set fh [open $log]; set lt [read $fh]; close $fh
    set lv {}; set want {}
    for {set k 0} {$k < [string length $mq]} {incr k} {
        set e [string index $mq $k]
        if {$e ni {0 1}} continue
        if {![regexp -line "^qs$k\\s+=\\s+(\\S+)" $lt -> v]} { void "$name: qs$k missing in $log" }
        if {$e eq $level} {
            if {abs($v/$vdd - $f) > $LAND} { void "$name: cycle $k: simulated Q = $v V = [expr {$v/$vdd}] VDD, planted $f VDD" }
            lappend lv $v
        }
        # what the judge must give: X at the planted level (past), the model's value elsewhere
        append want [expr {$e eq $level && $kind eq "past" ? "X" : $e}]
    }
    if {![llength $lv]} { void "$name: no compared cycle with model Q=$level" }
    set got ""
    for {set k 0} {$k < [string length $mq]} {incr k} {
        if {[string index $mq $k] in {0 1}} { append got [string index $xq $k] }
    }
    set lvs [lsort -real -unique $lv]
    set lvtxt "Q = [format %.7g [lindex $lvs 0]][expr {[llength $lvs] > 1 ? "..[format %.7g [lindex $lvs end]]" : ""}] V\
= [format %.6f [expr {[lindex $lvs 0]/$vdd}]] VDD over [llength $lv] cycles"
    if {$kind eq "past"} {
        set lines [regexp -all -inline -line {^  cycle \d+: .*$} $out]
        set xl [lsearch -all -inline -regexp $lines "^  cycle \\d+: model Q=$level, extracted Q=X \\(\[0-9.\]+ V\\)\$"]
        set ok [expr {$rc == 0 && [regexp -line {^PASS: the planted fault is caught} $out] && $got eq $want
                      && $nbad == [llength $lv] && [llength $lines] && [llength $xl] == [llength $lines]}]
        set why [expr {$ok ? "caught: $nbad of $ncmp cycles X, e.g. '[string trim [lindex $xl 0]]'"
                       : "NOT caught as planned: func.tcl --expect-fail exit $rc, $nbad mismatches (want [llength $lv], all X at model Q=$level), extracted $got want $want"}]
    } else {
        set ok [expr {$rc == 0 && [regexp -line {^PASS: extracted \S+ matches its Verilog model} $out] && $got eq $want && $nbad == 0}]
        set why [expr {$ok ? "passes: $ncmp cycles match" : "does NOT pass: func.tcl exit $rc, $nbad mismatches"}]
    }
    return [list $ok "$lvtxt; $why"]
}

proc fflim::main {argv} {
    variable STEP
    set cell sehold_tgff_x1; set corner tt; set jobs 2
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --corner { set corner [lindex $argv [incr i]] }
            --jobs { set jobs [lindex $argv [incr i]] }
            default { if {[string match -* $a]} { void "unknown option '$a'" }; set cell $a }
        }
    }
    if {![dict exists $func::CORNERS $corner]} { void "unknown corner '$corner' (func.tcl has [dict keys $func::CORNERS])" }
    if {![string is integer -strict $jobs] || $jobs < 1} { void "--jobs wants a positive integer" }
    set vdd [sim::corner_vdd $corner]
    set QHI $func::QHI; set QLO $func::QLO
    set src $sim::build/spice/$cell.pex.spice
    set work $sim::build/ff/limits
    file mkdir $work
    puts "func.tcl Q levels: 1 if >= QHI $QHI VDD, 0 if <= QLO $QLO VDD; $cell at $corner ($vdd V); up to $jobs runs at once"
    set cases {}
    foreach level {1 0} {
        foreach {kind k} [list past [expr {1 + $STEP}] inside [expr {1 - $STEP}]] {
            if {$level} {
                set f [expr {1.0 - (1.0 - $QHI)*$k}]; set lo 0.0; set hi $f
            } else {
                set f [expr {$QLO*$k}]; set lo $f; set hi 1.0
            }
            set name ${cell}_${corner}_q_[expr {$level ? "high" : "low"}]_$kind
            set copy $work/$name.pex.spice
            plant $src $copy $cell [format %.12g $lo] [format %.12g $hi]
            lappend cases [list $name $cell $corner $copy $level $kind $f]
        }
    }
    set func [file join $::here func.tcl]
    set nbad 0; set t0 [clock seconds]
    for {set b 0} {$b < [llength $cases]} {incr b $jobs} {
        set chans {}
        foreach c [lrange $cases $b [expr {$b + $jobs - 1}]] {
            lassign $c name cell corner copy level kind
            set extra [expr {$kind eq "past" ? "--expect-fail" : ""}]
            lappend chans [open |[list tclsh $func $cell $corner --netlist $copy {*}$extra 2>@1] r]
        }
        foreach c [lrange $cases $b [expr {$b + $jobs - 1}]] ch $chans {
            set out [read $ch]
            set rc 0
            if {[catch {close $ch} err opt]} {
                set ec [dict get $opt -errorcode]
                set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 2}]
            }
            lassign $c name - - copy level kind f
            set fh [open $work/$name.log w]; puts $fh $out; close $fh
            lassign [judge $c $rc $out $vdd] ok why
            puts [format "%s %-32s %s level planted %.4f VDD (limit %s %.2f): %s" [expr {$ok ? "ok  " : "FAIL"}] $name \
                      [expr {$level ? "high" : "low"}] $f [expr {$level ? ">=" : "<="}] [expr {$level ? $QHI : $QLO}] $why]
            if {!$ok} { incr nbad }
        }
    }
    set n [llength $cases]
    puts "[expr {$nbad ? "FAIL" : "PASS"}]: [expr {$n - $nbad}] of $n Q level limit cases as planned\
(past the limit caught, inside passes) in [expr {[clock seconds] - $t0}] s; copies and logs in [file tail $sim::build]/ff/limits"
    return [expr {$nbad > 0}]
}

if {[catch {fflim::main $argv} rc]} {
    puts "ff limits: ERROR (case void, not a result): $rc"
    exit 2
}
exit $rc
