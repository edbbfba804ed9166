# Gate check: re-simulate one arc of every registered cell and compare it
# with its Liberty table value (within 10 %).
#
#   tclsh char/resim.tcl [-lib FILE] [-corner C] [-cells "a b"] [-damage CELL]
#                        [-plant CELL RATIO] [-limits "CELL ..."]
#
# The arc: cell_rise at the table's mid point (index_1[3], index_2[3]) of the
# first timing arc of the first output (combinational A->Y, flops CLK->Q);
# tie cells: cell_leakage_power (one state); fill and tap cells: no arc and
# no device, so the check asserts exactly that (zero leakage, no transistor).
# The test bench here is written independently of char.tcl: one instance,
# a linear input ramp, 50 % to 50 %.
# -damage CELL: check a copy of the Liberty whose checked value of CELL is
# halved, and pass only if the check then fails on CELL (proves the check
# can fail).
# The judge: error = sim/table - 1, ok if |error| <= TOL (TOL below).
# -plant CELL RATIO: simulate CELL's arc, write a copy of the Liberty whose
# checked value of CELL is that simulated value / RATIO (%.9g), and check CELL
# on the copy as any Liberty (exit 0 within TOL, 1 not): the judge then sees
# sim/table = RATIO, an error of RATIO - 1 (printed to 1e-7 on a "plant:" line).
# -limits "CELL ..." (or CELL,CELL): just past and just inside TOL (issue 12): for each cell,
# -plant with RATIO = 1 + 1.1*TOL and 1 - 1.1*TOL must fail on that cell (exit 1
# and its judge line, not a tool error), 1 + 0.9*TOL and 1 - 0.9*TOL must pass;
# the error the judge saw must be the planted one (else the case is void, exit 2).
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/liberty.tcl

namespace eval resim {
    variable TOL 0.10
    variable LIMIT_STEPS {1.1 0.9}   ;# -limits: error planted at +- 1.1*TOL (past) and +- 0.9*TOL (inside)
    variable LAND 1e-6               ;# -limits: the judged error must sit within 1e-6 of the planted one
}

proc resim::registered {} {
    return [manifest::cells]
}

# returns {what table_value sim_value} for one cell
proc resim::check_cell {lib corner cell work} {
    set desc [char::describe $cell]
    set c [liberty::cell $lib $cell]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set ports_flat [concat [dict get $desc inputs] [dict get $desc outputs] [dict get $desc extra_outputs] VDD VSS]
    lassign [char::prep_netlist $cell [dict get $desc source] $ports_flat] net ports nd
    set head "* resim $cell\n.lib cornerMOSlv.lib [dict get $::char::CORNERS $corner model]\n$net\n.temp [dict get $::char::CORNERS $corner temp]\n.option reltol=1e-5\n"
    set vh [expr {$vdd/2.0}]
    switch -- [dict get $desc kind] {
        fill {
            set lk [liberty::attr $c cell_leakage_power]
            if {$nd != 0} { return [list "devices" 0 $nd] }
            return [list "leakage (no devices)" $lk 0.0]
        }
        tie {
            set lk [liberty::attr $c cell_leakage_power]
            set s $head
            append s "Vdd vdd 0 $vdd\nX1 [lmap p $ports {expr {$p eq "VDD" ? "vdd" : $p eq "VSS" ? "0" : "y"}}] $cell\n"
            append s ".control\nop\nprint -i(vdd)*$vdd*1e12\nmeas_done\n.endc\n.end\n"
            # an op point: print the supply power in pW
            set s [string map [list "print -i(vdd)*$vdd*1e12\nmeas_done\n" "let p = -i(vdd)*$vdd*1e12\necho simend = 1\necho leak = \$&p\n"] $s]
            set r [char::run_deck $work $cell $s]
            return [list "leakage pW" $lk [char::need $r leak]]
        }
        comb {
            lassign [lindex [dict get $desc arcs] 0] in out sense
            set t [liberty::timing [liberty::pin $c $out] $in]
            lassign [liberty::table $lib $t cell_rise] i1 i2 rows
            set sl [lindex $i1 3]; set cl [lindex $i2 3]; set val [lindex $rows 3 3]
            # input edge that makes the output rise
            set r0 [expr {$sl/0.6}]
            if {$sense eq "negative_unate"} { set v0 $vdd; set v1 0 } else { set v0 0; set v1 $vdd }
            set s $head
            append s "Vdd vdd 0 $vdd\nVin a 0 pwl(0 $v0 2n $v0 [expr {2 + $r0}]n $v1)\n"
            append s "X1 [lmap p $ports {expr {$p eq "VDD" ? "vdd" : $p eq "VSS" ? "0" : $p eq $in ? "a" : $p eq $out ? "y" : "n_$p"}}] $cell\n"
            append s "Cl y 0 ${cl}p\n.control\ntran 10p 20n\n"
            append s "meas tran d trig v(a) val=$vh [expr {$sense eq "negative_unate" ? "fall" : "rise"}]=1 targ v(y) val=$vh rise=1\n"
            append s "meas tran simend find v(y) at=19.9n\n.endc\n.end\n"
            set r [char::run_deck $work $cell $s]
            return [list "cell_rise $in->$out slew $sl load $cl" $val [expr {[char::need $r d]*1e9}]]
        }
        flop {
            set C [dict get $desc clk]; set D [dict get $desc d]; set Q [dict get $desc q]
            set t [liberty::timing [liberty::pin $c $Q] $C rising_edge]
            lassign [liberty::table $lib $t cell_rise] i1 i2 rows
            set sl [lindex $i1 3]; set cl [lindex $i2 3]; set val [lindex $rows 3 3]
            set N [dict get $desc latency]
            # clock: period 10 ns, 2N edges; D low for the first N, then high
            set r0 [expr {$sl/0.6}]
            set pw "0 0"
            for {set k 0} {$k < 2*$N} {incr k} {
                set t50 [expr {5.0 + 10*$k}]
                append pw [format " %.4fn 0 %.4fn $vdd %.4fn $vdd %.4fn 0" [expr {$t50-$r0/2}] [expr {$t50+$r0/2}] [expr {$t50+5-$r0/2}] [expr {$t50+5+$r0/2}]]
            }
            set td [expr {5.0 + 10*$N - 5}]
            set tlast [expr {5.0 + 10*(2*$N-1)}]
            set s $head
            append s "Vdd vdd 0 $vdd\nVc c 0 pwl($pw)\nVd d 0 pwl(0 0 ${td}n 0 [expr {$td+0.1}]n $vdd)\n"
            set st [dict get $desc static]
            append s "X1 [lmap p $ports {expr {$p eq "VDD" ? "vdd" : $p eq "VSS" ? "0" : $p eq $C ? "c" : $p eq $D ? "d" : $p eq $Q ? "q" : [dict exists $st $p] ? ([dict get $st $p] ? "vdd" : "0") : "n_$p"}}] $cell\n"
            append s "Cl q 0 ${cl}p\n.control\ntran 10p [expr {$tlast + 5}]n\n"
            append s "meas tran d trig v(c) val=$vh rise=1 td=[expr {$tlast-2}]n targ v(q) val=$vh rise=1 td=[expr {$tlast-2}]n\n"
            append s "meas tran simend find v(q) at=[expr {$tlast + 4.9}]n\n.endc\n.end\n"
            set r [char::run_deck $work $cell $s]
            return [list "cell_rise $C->$Q slew $sl load $cl" $val [expr {[char::need $r d]*1e9}]]
        }
    }
}

# copy of a Liberty with the checked value of one cell halved (or, with
# newval, written as newval)
proc resim::damage {src dst cell {newval {}}} {
    set f [open $src]; set t [read $f]; close $f
    set i [string first "cell ($cell)" $t]
    if {$i < 0} { char::fail "no cell $cell in $src" }
    set desc [char::describe $cell]
    switch -- [dict get $desc kind] {
        comb - flop {
            # 4th row, 4th value of the first cell_rise table of the cell
            set j [string first "cell_rise" $t $i]
            set v [string first "values" $t $j]
            set pos $v
            for {set n 0} {$n < 3} {incr n} { set pos [string first "\"" $t [expr {$pos+1}]]; set pos [string first "\"" $t [expr {$pos+1}]] }
            # pos: closing quote of row 3; the opening quote of row 4 follows
            set q0 [string first "\"" $t [expr {$pos+1}]]
            set q1 [string first "\"" $t [expr {$q0+1}]]
            set vals [split [string range $t [expr {$q0+1}] [expr {$q1-1}]] ,]
            lset vals 3 " [expr {$newval ne {} ? $newval : [char::ft [expr {[string trim [lindex $vals 3]]/2.0}]]}]"
            set t [string replace $t [expr {$q0+1}] [expr {$q1-1}] [join $vals ,]]
        }
        tie - fill {
            regexp -start $i -indices {cell_leakage_power : ([-0-9.]+);} $t -> ix
            set old [string range $t {*}$ix]
            set t [string replace $t {*}$ix [expr {$newval ne {} ? $newval : [char::fl [expr {$old/2.0 + ($old == 0 ? 1.0 : 0)}]]}]]
        }
    }
    set f [open $dst w]; puts -nonewline $f $t; close $f
}

# -limits: the four -plant cases of each cell, each run as its own resim
proc resim::limits {cells corner libf} {
    variable TOL; variable LIMIT_STEPS; variable LAND
    puts "resim limits: TOL [expr {$TOL*100}] %, error = sim/table - 1; cases at +-[join [lmap s $LIMIT_STEPS {format %g [expr {$s*$TOL*100}]}] { and +-}] % ($libf)"
    set nbad 0; set n 0
    foreach cell $cells {
        foreach s $LIMIT_STEPS kind {past inside} {
            foreach sign {+1 -1} {
                set e [expr {$sign*$s*$TOL}]
                set ratio [format %.12g [expr {1.0 + $e}]]
                set t0 [clock milliseconds]
                set rc [catch {exec tclsh [file join $::here resim.tcl] -corner $corner -lib $libf -plant $cell $ratio 2>@1} out opt]
                if {$rc} {
                    set ec [dict get $opt -errorcode]
                    set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 2}]
                }
                set dt [expr {([clock milliseconds] - $t0)/1000.0}]
                # the judge line of the cell and the error it saw, to 1e-7
                if {$rc == 2 || ![regexp -line [string map [list @CELL@ $cell] {^(ok  |FAIL) @CELL@ .* table +(\S+)  sim +(\S+)  error +(\S+) %$}] $out line st tv sv] ||
                    ![regexp -line {^plant: .* error = sim/table - 1 = (\S+) \(planted (\S+)\)$} $out -> got want]} {
                    char::fail "case $cell ratio $ratio void: resim -plant exit $rc, no judge line:
$out"
                }
                if {abs($got - $e) > $LAND} { char::fail "case $cell ratio $ratio void: the judge saw error $got, planted $e" }
                if {$kind eq "past"} {
                    set ok [expr {$rc == 1 && $st eq "FAIL" && [regexp -line "^0 of 1 cells within" $out]}]
                    set why [expr {$ok ? "caught: [string trim $line]" : "NOT caught: resim exit $rc (want 1): [string trim $line]"}]
                } else {
                    set ok [expr {$rc == 0 && $st eq "ok  " && [regexp -line "^1 of 1 cells within" $out]}]
                    set why [expr {$ok ? "passes: [string trim $line]" : "does NOT pass: resim exit $rc: [string trim $line]"}]
                }
                puts [format "%s %-16s %-6s ratio %-8s error %+.7f (limit +-%g) %.1f s: %s" [expr {$ok ? "ok  " : "FAIL"}] $cell $kind $ratio $got $TOL $dt $why]
                incr n; if {!$ok} { incr nbad }
            }
        }
    }
    puts "[expr {$nbad ? "FAIL" : "PASS"}]: [expr {$n - $nbad}] of $n resim tolerance cases as planned (past TOL caught, inside passes)"
    return [expr {$nbad > 0}]
}

proc resim::main {argv} {
    variable TOL
    set opt [dict create -corner tt_1p20V_27C -lib {} -cells {} -damage {} -plant {} -limits {}]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set k [lindex $argv $i]
        if {![dict exists $opt $k]} { char::fail "unknown option '$k' (use -lib -corner -cells -damage -plant -limits)" }
        if {$k eq "-plant"} {
            if {$i + 2 >= [llength $argv]} { char::fail "-plant wants CELL RATIO" }
            dict set opt $k [lrange $argv [expr {$i+1}] [expr {$i+2}]]; incr i 2; continue
        }
        if {$i + 1 >= [llength $argv]} { char::fail "option $k wants a value" }
        dict set opt $k [lindex $argv [incr i]]
    }
    set corner [dict get $opt -corner]
    if {![dict exists $::char::CORNERS $corner]} { char::fail "unknown corner '$corner'" }
    set libf [dict get $opt -lib]
    if {$libf eq {}} { set libf $::char::root/views/lib/sehold_$corner.lib }
    set cells [dict get $opt -cells]
    if {$cells eq {}} { set cells [registered] }
    set dmg [dict get $opt -damage]
    set plant [dict get $opt -plant]
    if {[dict get $opt -limits] ne {}} {
        if {$dmg ne {} || $plant ne {}} { char::fail "-limits runs alone (no -damage, -plant)" }
        return [limits [regexp -all -inline {[^\s,]+} [dict get $opt -limits]] $corner $libf]
    }
    if {$dmg ne {} && $plant ne {}} { char::fail "-damage and -plant exclude each other" }
    # each kind of run works in its own folder: the gate runs them in parallel
    set work $::char::root/build/char/resim/$corner[expr {$dmg ne {} ? ".damage" : ""}]
    if {$plant ne {}} {
        lassign $plant pcell ratio
        if {![string is double -strict $ratio] || $ratio <= 0} { char::fail "-plant RATIO '$ratio' is not a positive number" }
        set work $::char::root/build/char/resim/$corner.plant.$pcell.[format %.6f $ratio]
    }
    file delete -force $work
    if {$plant ne {}} {
        file mkdir $work
        if {[dict get [char::describe $pcell] kind] eq "fill"} { char::fail "$pcell: fill/tap cells have no value to plant (their check is zero leakage, no device)" }
        lassign [check_cell [liberty::parse $libf] $corner $pcell $work] what tv0 sv0
        if {$sv0 == 0} { char::fail "$pcell: simulated $what is 0, nothing to scale" }
        set pv [format %.9g [expr {$sv0/double($ratio)}]]
        damage $libf $work/planted.lib $pcell $pv
        puts "planted copy: $work/planted.lib: $pcell $what = sim [format %.9g $sv0] / $ratio = $pv (was $tv0)"
        set libf $work/planted.lib
        set cells [list $pcell]
    }
    if {$dmg ne {}} {
        file mkdir $work
        damage $libf $work/damaged.lib $dmg
        puts "damaged copy: $work/damaged.lib ($dmg checked value halved)"
        set libf $work/damaged.lib
        set cells [list $dmg]
    }
    set lib [liberty::parse $libf]
    set bad {}
    foreach cell $cells {
        if {[catch {check_cell $lib $corner $cell $work} res]} {
            puts "FAIL $cell: $res"; lappend bad $cell; continue
        }
        lassign $res what tv sv
        if {$what eq "devices"} {
            puts "FAIL $cell: fill/tap cell holds $sv transistors"; lappend bad $cell; continue
        }
        if {$tv == 0 && $sv == 0} {
            puts "ok   $cell: $what = 0 (table) and 0 (netlist)"; continue
        }
        set err [expr {$tv == 0 ? 1e9 : ($sv - $tv)/double($tv)}]
        set st [expr {abs($err) <= $TOL ? "ok  " : "FAIL"}]
        puts [format "%s %-18s %-40s table %10.5f  sim %10.5f  error %+6.2f %%" $st $cell $what $tv $sv [expr {100*$err}]]
        if {$plant ne {}} { puts [format "plant: %s table %.9g sim %.9g error = sim/table - 1 = %+.7f (planted %+.7f)" $cell $tv $sv $err [expr {$ratio - 1}]] }
        if {$st eq "FAIL"} { lappend bad $cell }
    }
    if {$dmg ne {}} {
        if {$dmg in $bad} { puts "PASS: the halved value of $dmg was caught"; return 0 }
        puts "FAIL: the halved value of $dmg was NOT caught"; return 1
    }
    puts "[expr {[llength $cells]-[llength $bad]}] of [llength $cells] cells within [expr {int($TOL*100)}] % ($libf)"
    return [expr {[llength $bad] > 0}]
}

# the kit files the re-simulation uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join $here .. tcl kit.tcl]
kit::require resim
if {[catch {resim::main $argv} rc]} { puts stderr "ERROR: $rc"; exit 2 }
exit $rc
