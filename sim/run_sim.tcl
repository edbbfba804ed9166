# sim/run_sim.tcl: simulation gate: ngspice on the Magic C-extracted netlist
# vs the Verilog model. Plain tclsh.
#
# usage: tclsh sim/run_sim.tcl CELL CORNER [--pex FILE] [--verilog FILE] [--cdl FILE] [--out DIR]
#        CORNER: tt (mos_tt, 1.20 V, 27 C) or ss (mos_ss, 1.08 V, 125 C)
# Exit 0 pass, 1 check failed, 2 bad input / tool error.
#
# Logic cells (inputs and outputs in the CDL *.PININFO):
#   - expected outputs: the cell's module in views/verilog/sehold.v, run in
#     Icarus Verilog (iverilog -g2012) over every input vector; never a table.
#   - netlist: build/spice/CELL.pex.spice (Magic C extraction), copied into the
#     run directory with pre_layout=0 added to every sg13_lv_nmos/pmos call (the
#     model's pre_layout=1 default would add estimated parasitics a second time).
#   - stimulus: the vectors in binary order, then the first vector again (every
#     input toggles both ways), one every PERIOD (2 ns). Each input is a PWL
#     with a 20 ps ramp driving an extracted sehold_inv_x1, whose output (a real
#     inverter slew) drives the cell input; the PWL carries the inverted value.
#   - load: each output drives 4 x drive extracted sehold_inv_x1 inputs (FO4 of
#     the cell's drive, declared in cells/cells.tcl: X1 -> 4, X2 -> 8, X4 -> 16,
#     X8 -> 32; tie cells 4).
#   - sampling: each output at the end of each vector, 0.2 ns before the next
#     input edge. 1 if V >= 0.9 VDD, 0 if V <= 0.1 VDD, anything between fails.
# Tie cells (outputs, no input): the output must be within 2 % of the rail
#   (>= 0.98 VDD for a 1, <= 0.02 VDD for a 0) with the FO4 gate load and a DC
#   load of ILOAD = 1 uA drawn against the tie (Y to VSS for a 1, VDD to Y for a 0).
# Cells with no input or output (fill, tap): DC test: the supply current
#   I(VDD) at VDD of the corner must be below 1 nA, and the extracted subckt
#   must have VDD and VSS as two distinct ports. (The layout well/tap-to-rail
#   check is scripts/tap_conn.py, a separate gate line.)
#
# Sourced (sim/limits.tcl), it defines the namespace runsim (the judge's
# constants and the netlist readers) and runs nothing.

namespace eval runsim {
    variable here [file dirname [file normalize [info script]]]
    variable REPO [file dirname $here]
    # corner -> model section, VDD (V), temperature (C): the gate's check
    # corners of the one corner table (tcl/corners.tcl CHECK_TEMP, SUPPLY)
    variable CORNERS {}
    variable PERIOD 2.0e-9         ;# s per vector
    variable SAMPLE_BEFORE 0.2e-9  ;# sample this long before the next edge
    variable RAMP 20e-12           ;# PWL ramp into the driver inverter
    variable HI 0.9                ;# logic thresholds (fraction of VDD)
    variable LO 0.1
    variable TIE_HI 0.98
    variable TIE_LO 0.02
    variable ILOAD 1e-6            ;# DC load on tie cells
    variable LEAK_MAX 1e-9         ;# fill/tap supply current bound
    variable SUPPLIES {VDD VSS}
    variable DRIVER sehold_inv_x1
}

# the shared procedures: the one netlist preparation and ngspice runner
# (tcl/spice.tcl), the one Icarus runner (tcl/icarus.tcl), the cell manifest
# (tcl/manifest.tcl)
source [file join $runsim::REPO tcl spice.tcl]
source [file join $runsim::REPO tcl icarus.tcl]
source [file join $runsim::REPO tcl manifest.tcl]
source [file join $runsim::REPO tcl corners.tcl]
dict for {p t} $corners::CHECK_TEMP { dict set runsim::CORNERS $p [list mos_$p [corners::supply $p] $t] }

# bad input or a tool error: exit 2 with "run_sim: ERROR: <msg>"
proc runsim::bad {msg} { return -code error -errorcode {SEHOLD BAD} $msg }

# ---- the calls on the shared procedures ----------------------------------------

# Copy the extracted netlist SRC of CELL to DST with pre_layout=0 on every kit
# MOS call (spice::prep; an M device or a call that sets pre_layout itself is
# bad input); RENAME: the subckt's name in the copy. Returns the number of
# calls changed.
proc runsim::prepare {cell src dst {rename ""}} {
    if {![file isfile $src]} { bad "extracted netlist not found: $src" }
    set o [list -reject {m prelayout}]
    if {$rename ne ""} { lappend o -rename $rename }
    set p [spice::prep $cell $src {*}$o]
    # spice::prep gives a source's final newline as one more (empty) line: the
    # copy ends as its source does
    set text [dict get $p text]
    if {[string match *\n\n $text]} { set text [string range $text 0 end-1] }
    wfile $dst $text
    return [dict get $p ndev]
}

# Write DECK (lines) to RUNDIR/NAME and run it in ngspice (spice::run; the run
# folder holds the kit .spiceinit, spice::setup); RUNDIR/ngspice.log gets its
# output. Returns {RESULTS ERRORS}: the numeric results (spice::results, names
# in lower case), and the log lines that report a problem. The verdict is the
# judge's, on the samples: a run with problems is not an error here (-strict 0).
proc runsim::ngspice {rundir name deck} {
    set r [spice::run $rundir $name [join $deck \n] -log ngspice.log -strict 0]
    set vals [dict filter $r script {k v} { string is double -strict $v }]
    set f [open [file join $rundir ngspice.log]]; set log [read $f]; close $f
    set errs {}
    foreach l [split [string trimright $log \n] \n] {
        if {[regexp -nocase {error|Timestep too small|failed|singular} $l]} { lappend errs $l }
    }
    return [list $vals $errs]
}

# Compile FILES with top TOP in Icarus (icarus::run: iverilog -g2012, the
# views/verilog include folder) in RUNDIR and run it; returns what it printed.
proc runsim::icarus {cell rundir top files} {
    if {[catch {icarus::run $rundir $top $files} out opts]} {
        set step [expr {[dict get $opts -errorcode] eq {ICARUS simulate} ? "vvp" : "iverilog"}]
        bad "$step failed on [lindex $files 0] for $cell:\n$out"
    }
    return $out
}

# The cell's drive (X1 = 1), as cells/cells.tcl declares it.
proc runsim::drive_of {cell} {
    if {[catch {manifest::get $cell drive} d]} { bad $d }
    if {![string is integer -strict $d] || $d < 1} {
        bad "$cell: no drive declared in cells/cells.tcl (got '$d'): the FO4 load is 4 x drive"
    }
    return $d
}

# ---- netlist readers ---------------------------------------------------------

# Lines of a SPICE file with '+' continuation lines joined (spice::lines),
# without the empty last one a final newline gives.
proc runsim::logical_lines {path} {
    set l [spice::lines $path]
    if {[llength $l] && [lindex $l end] eq ""} { set l [lrange $l 0 end-1] }
    return $l
}

# ports, pininfo dict, body lines of subckt NAME in PATH
proc runsim::subckt {path name} {
    if {![file isfile $path]} { bad "netlist not found: $path" }
    set ports {}; set found 0; set info [dict create]; set body {}; set inside 0
    foreach s [logical_lines $path] {
        set w [regexp -all -inline {\S+} $s]
        if {![llength $w]} continue
        if {[string toupper [lindex $w 0]] eq ".SUBCKT" && [llength $w] > 1 &&
            [string tolower [lindex $w 1]] eq [string tolower $name]} {
            set ports [lsearch -all -inline -not [lrange $w 2 end] *=*]
            set found 1; set inside 1
            continue
        }
        if {$inside && [string match .ENDS* [string toupper [lindex $w 0]]]} break
        if {$inside} {
            if {[string match {\*.PININFO*} [string toupper $s]]} {
                foreach t [lrange $w 1 end] {
                    set k [string first : $t]
                    if {$k < 0} { dict set info $t "" } else {
                        dict set info [string range $t 0 $k-1] [string toupper [string range $t $k+1 end]]
                    }
                }
            }
            lappend body $s
        }
    }
    if {!$found} { bad "subckt $name not found in $path" }
    return [list $ports $info $body]
}

# ---- printing as the Python gate printed --------------------------------------

# a list of strings as Python prints it: ['A', 'Y']
proc runsim::pylist {l} {
    return "\[[join [lmap s $l { pystr $s }] {, }]\]"
}
proc runsim::pystr {s} {
    set q '
    if {[string first ' $s] >= 0 && [string first \" $s] < 0} { set q \" }
    set m [list \\ \\\\ \n \\n \r \\r \t \\t]
    if {$q eq "'"} { lappend m ' \\' }
    return "$q[string map $m $s]$q"
}
# a float as Python's str() prints it (shortest digits that read back the same)
proc runsim::pyfloat {x} {
    if {$x != $x} { return nan }
    if {$x == Inf} { return inf }
    if {$x == -Inf} { return -inf }
    set sign [expr {$x < 0 || ($x == 0 && [string index [format %e $x] 0] eq "-") ? "-" : ""}]
    set a [expr {abs($x)}]
    for {set p 0} {$p < 17} {incr p} {
        if {[format %.${p}e $a] == $a} break
    }
    regexp {^([0-9])\.?([0-9]*)e([+-][0-9]+)$} [format %.${p}e $a] -> d0 ds e
    set d [string trimright $d0$ds 0]
    if {$d eq ""} { set d 0 }
    set e [scan $e %d]
    set n [string length $d]
    if {$e >= -4 && $e < 16} {
        if {$e >= $n - 1} {
            set s "$d[string repeat 0 [expr {$e - $n + 1}]].0"
        } elseif {$e >= 0} {
            set s "[string range $d 0 $e].[string range $d $e+1 end]"
        } else {
            set s "0.[string repeat 0 [expr {-$e - 1}]]$d"
        }
    } else {
        set s [string index $d 0]
        if {$n > 1} { append s .[string range $d 1 end] }
        append s [format e%s%02d [expr {$e < 0 ? "-" : "+"}] [expr {abs($e)}]]
    }
    return $sign$s
}
proc runsim::pyval {x} { expr {$x eq "" ? "None" : [pyfloat $x]} }

# os.path.relpath: PATH relative to START, both made absolute from the working folder
proc runsim::abspath {p} {
    set out {}
    foreach c [file split [file join [pwd] $p]] {
        if {$c eq "/" || $c eq "." || $c eq ""} continue
        if {$c eq ".."} { set out [lrange $out 0 end-1] } else { lappend out $c }
    }
    return $out
}
proc runsim::relpath {path start} {
    set p [abspath $path]; set s [abspath $start]
    set i 0
    while {$i < [llength $p] && $i < [llength $s] && [lindex $p $i] eq [lindex $s $i]} { incr i }
    set r [concat [lrepeat [expr {[llength $s] - $i}] ..] [lrange $p $i end]]
    expr {[llength $r] ? [join $r /] : "."}
}

proc runsim::wfile {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# ---- the gate ------------------------------------------------------------------

# Run the cell's Verilog module over all input vectors; a list of {invec outvec}.
proc runsim::verilog_expect {cell vfile inputs outputs rundir} {
    if {![file isfile $vfile]} { bad "Verilog model not found: $vfile" }
    set n [llength $inputs]; set m [llength $outputs]
    set conns {}
    set k 0
    foreach p $inputs { lappend conns ".$p\(i\[[expr {$n - 1 - $k}]\])"; incr k }
    set k 0
    foreach p $outputs { lappend conns ".$p\(o\[[expr {$m - 1 - $k}]\])"; incr k }
    set t "`timescale 1ns/1ps\nmodule tb;\n"
    append t "  reg \[[expr {max($n - 1, 0)}]:0\] i; wire \[[expr {$m - 1}]:0\] o;\n"
    append t "  $cell dut ([join $conns {, }]);\n"
    append t "  integer k;\n  initial begin\n"
    append t "    for (k = 0; k < [expr {2 ** $n}]; k = k + 1) begin\n"
    append t "      i = k; #10;\n"
    append t [expr {$n ? "      \$display(\"VEC %b %b\", i, o);\n" : "      \$display(\"VEC - %b\", o);\n"}]
    append t "    end\n    \$finish;\n  end\nendmodule\n"
    wfile [file join $rundir tb.v] $t
    set out [icarus $cell $rundir tb [list $vfile [file join $rundir tb.v]]]
    set vecs {}
    foreach l [split $out \n] {
        if {![string match "VEC *" $l]} continue
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 3} { error "unexpected Verilog output line: $l" }
        lassign $w - iv ov
        if {![regexp {^[01]*$} $ov]} {
            bad "Verilog model of $cell gives non-binary output $ov for input $iv"
        }
        lappend vecs [list [expr {$iv eq "-" ? "" : $iv}] $ov]
    }
    if {[llength $vecs] != 2 ** $n} {
        bad "Verilog run of $cell gave [llength $vecs] vectors, expected [expr {2 ** $n}]:\n$out"
    }
    return $vecs
}

# an X line: NAME, the nets of CELL's PORTS from CONN, CELL
proc runsim::inst {name cell ports conn} {
    return "$name [join [lmap p $ports { dict get $conn $p }]] $cell"
}

proc runsim::usage {} {
    return "usage: run_sim.tcl \[-h\] \[--pex PEX\] \[--verilog VERILOG\] \[--cdl CDL\] \[--out OUT\] cell corner"
}

# the command line, as the Python gate's argparse took it: two positionals and
# the options in any order, --opt VALUE or --opt=VALUE, unique prefixes
proc runsim::parse_args {argv} {
    variable REPO
    set o [dict create pex "" verilog [file join $REPO views/verilog/sehold.v] cdl "" out ""]
    set pos {}
    set opts {--pex --verilog --cdl --out}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "--"} { lappend pos {*}[lrange $argv $i+1 end]; break }
        if {$a in {-h --help}} {
            set f [open [info script]]; set t [read $f]; close $f
            puts [usage]\n
            foreach l [split $t \n] { if {![string match #* $l]} break; puts [string range $l 2 end] }
            exit 0
        }
        if {[string match -?* $a] && ![string is double -strict $a]} {
            set v ""; set hasv 0
            if {[regexp {^(--[^=]+)=(.*)$} $a -> a v]} { set hasv 1 }
            set hit [lsearch -all -inline -glob $opts $a*]
            if {$a in $opts} { set hit [list $a] }
            if {[llength $hit] != 1} {
                usage_error [expr {[llength $hit] ? "ambiguous option: $a could match [join $hit {, }]" : "unrecognized arguments: $a"}]
            }
            set a [lindex $hit 0]
            if {!$hasv} {
                set v [lindex $argv [incr i]]
                if {$i >= [llength $argv] || ([string match -* $v] && ![string is double -strict $v])} {
                    usage_error "argument $a: expected one argument"
                }
            }
            dict set o [string range $a 2 end] $v
            continue
        }
        lappend pos $a
    }
    if {[llength $pos] < 2} {
        usage_error "the following arguments are required: [join [lrange {cell corner} [llength $pos] end] {, }]"
    }
    if {[llength $pos] > 2} { usage_error "unrecognized arguments: [join [lrange $pos 2 end]]" }
    return [dict merge $o [dict create cell [lindex $pos 0] corner [lindex $pos 1]]]
}
proc runsim::usage_error {msg} {
    puts stderr [usage]
    puts stderr "run_sim.tcl: error: $msg"
    exit 2
}

proc runsim::main {argv} {
    variable REPO; variable CORNERS; variable SUPPLIES; variable DRIVER
    variable PERIOD; variable SAMPLE_BEFORE; variable RAMP; variable HI; variable LO
    variable TIE_HI; variable TIE_LO; variable ILOAD; variable LEAK_MAX
    set a [parse_args $argv]
    set cell [dict get $a cell]; set corner [dict get $a corner]
    if {![dict exists $CORNERS $corner]} {
        bad "unknown corner '$corner' (use [join [dict keys $CORNERS] /])"
    }
    lassign [dict get $CORNERS $corner] lib vdd temp
    set pex [expr {[dict get $a pex] ne "" ? [dict get $a pex] : [file join $REPO build/spice/$cell.pex.spice]}]
    set cdl [expr {[dict get $a cdl] ne "" ? [dict get $a cdl] : [file join $REPO build/cdl/$cell.cdl]}]
    set drv_pex [file join $REPO build/spice/$DRIVER.pex.spice]
    set rundir [expr {[dict get $a out] ne "" ? [dict get $a out] : [file join $REPO build/sim/${cell}_$corner]}]
    file delete -force $rundir
    file mkdir $rundir
    spice::setup $rundir

    lassign [subckt $cdl $cell] - info -
    set sig [lmap p [dict keys $info] { expr {$p in $SUPPLIES ? [continue] : $p} }]
    set inputs [lmap p $sig { expr {[dict get $info $p] eq "I" ? $p : [continue]} }]
    set outputs [lmap p $sig { expr {[dict get $info $p] eq "O" ? $p : [continue]} }]
    set other [lmap p $sig { expr {[dict get $info $p] ni {I O} ? $p : [continue]} }]
    if {[llength $other]} {
        bad "$cell: pins with direction other than I/O not supported: [pylist $other]"
    }
    # the schematic's pins are the manifest's (cells/cells.tcl), which decides the check
    foreach {dir have} [list input $inputs output $outputs] {
        if {$have ne [manifest::pins $cell -dir $dir]} {
            bad "$cell: $dir pins of $cdl ([pylist $have]) differ from cells/cells.tcl ([pylist [manifest::pins $cell -dir $dir]])"
        }
    }
    lassign [subckt $pex $cell] pports - -
    foreach p [concat $inputs $outputs $SUPPLIES] {
        if {$p ni $pports} {
            bad "$cell: pin $p of the schematic is not a port of the extracted netlist $pex (ports [pylist $pports])"
        }
    }
    puts [format "cell %s corner %s (%s, %.2f V, %g C): inputs %s outputs %s" \
        $cell $corner $lib $vdd $temp [pylist $inputs] [pylist $outputs]]
    puts "extracted ports: [pylist $pports]"

    set local_pex [file join $rundir $cell.pex.spice]
    # the DUT subckt is renamed so that it never collides with the driver/load cells
    set ndev [prepare $cell $pex $local_pex dut_$cell]
    puts "pre_layout=0 added to $ndev extracted MOS calls"
    set head [list "* sehold sim gate: $cell at $corner" \
        ".lib cornerMOSlv.lib $lib" \
        ".include [file tail $local_pex]" \
        [format ".temp %g" $temp] ".options savecurrents=0" \
        [format "VDD VDD 0 %g" $vdd] "VSS VSS 0 0"]

    if {![llength $inputs] && ![llength $outputs]} {
        # fill / tap: DC supply current and distinct rails
        set ok 1
        if {[llength [lsort -unique $pports]] != [llength $pports] || "VDD" ni $pports || "VSS" ni $pports} {
            puts "FAIL: extracted ports [pylist $pports]: VDD and VSS must be two distinct ports"; set ok 0
        }
        set deck [concat $head [list [inst XDUT dut_$cell $pports {VDD VDD VSS VSS}] \
            .control op {echo RESULT IVDD $&i(VDD)} .endc .end]]
        lassign [ngspice $rundir dc.sp $deck] vals errs
        if {![dict exists $vals ivdd]} {
            puts "FAIL: no supply current from ngspice; errors: [pylist [lrange $errs 0 4]]"; return 1
        }
        set i [expr {abs([dict get $vals ivdd])}]
        set r [expr {$i < $LEAK_MAX}]
        puts [format "%s I(VDD) = %.3e A at %.2f V (bound %.0e A)" [expr {$r ? "ok  " : "FAIL"}] $i $vdd $LEAK_MAX]
        set ok [expr {$ok && $r}]
        puts "[expr {$ok ? "PASS" : "FAIL"}]: $cell $corner DC test"
        return [expr {$ok ? 0 : 1}]
    }

    set vecs [verilog_expect $cell [dict get $a verilog] $inputs $outputs $rundir]
    puts "Verilog expects: [join [lmap v $vecs { join $v -> }] {, }]"
    set seq [lmap v $vecs { lindex $v 0 }]
    set exp [lmap v $vecs { lindex $v 1 }]
    if {[llength $inputs]} {
        lappend seq [lindex $vecs 0 0]
        lappend exp [lindex $vecs 0 1]
    }

    lassign [subckt $drv_pex $DRIVER] dports - -
    prepare $DRIVER $drv_pex [file join $rundir drv_$DRIVER.pex.spice]
    set head [linsert $head 3 ".include drv_$DRIVER.pex.spice"]
    set deck $head
    set conn [dict create VDD VDD VSS VSS]
    set k 0
    foreach p $inputs {
        # PWL carries the inverted value; the extracted driver inverter restores it
        set pts {}
        set j 0
        foreach v $seq {
            set lvl [expr {[string index $v $k] eq "1" ? 0.0 : $vdd}]
            set t0 [expr {$j * $PERIOD}]
            if {$j == 0} {
                lappend pts [format "0 %g" $lvl]
            } else {
                lappend pts [format "%.6g %g" [expr {$t0 + $RAMP}] $lvl]
            }
            lappend pts [format "%.6g %g" [expr {($j + 1) * $PERIOD}] $lvl]
            incr j
        }
        lappend deck "VIN_$p src_$p 0 PWL([join $pts])"
        lappend deck [inst XDRV_$p $DRIVER $dports [dict create A src_$p Y $p VDD VDD VSS VSS]]
        dict set conn $p $p
        incr k
    }
    set nload [expr {4 * [drive_of $cell]}]
    foreach p $outputs {
        dict set conn $p $p
        for {set k 0} {$k < $nload} {incr k} {
            lappend deck [inst XLD_${p}_$k $DRIVER $dports [dict create A $p Y ld_${p}_$k VDD VDD VSS VSS]]
        }
    }
    if {![llength $inputs]} {
        # tie cell: DC load against the tie
        foreach p $outputs e [split [lindex $exp 0] ""] {
            if {$p eq "" || $e eq ""} continue
            lappend deck [expr {$e eq "1" ? [format "ILOAD_%s %s %s %g" $p $p VSS $ILOAD]
                                          : [format "ILOAD_%s %s %s %g" $p VDD $p $ILOAD]}]
        }
    }
    lappend deck [inst XDUT dut_$cell $pports $conn]
    set tstop [expr {[llength $seq] * $PERIOD}]
    set ctl [list .control [format "tran 2p %.6g" $tstop]]
    for {set j 0} {$j < [llength $seq]} {incr j} {
        set ts [expr {($j + 1) * $PERIOD - $SAMPLE_BEFORE}]
        foreach p $outputs {
            set q [string tolower $p]
            lappend ctl [format "meas tran s_%s_%d find v(%s) at=%.6g" $q $j $p $ts]
            lappend ctl "echo RESULT s_${q}_$j \$&s_${q}_$j"
        }
        foreach p $inputs {
            set q [string tolower $p]
            lappend ctl [format "meas tran i_%s_%d find v(%s) at=%.6g" $q $j $p $ts]
            lappend ctl "echo RESULT i_${q}_$j \$&i_${q}_$j"
        }
    }
    lappend ctl .endc .end
    lappend deck {*}$ctl
    set dpath [file join $rundir tran.sp]
    lassign [ngspice $rundir tran.sp $deck] vals errs
    if {![llength $inputs]} { set hi $TIE_HI; set lo $TIE_LO } else { set hi $HI; set lo $LO }
    puts [format "levels: 1 if V >= %.2f*VDD = %.3f V, 0 if V <= %.2f*VDD = %.3f V%s" \
        $hi [expr {$hi * $vdd}] $lo [expr {$lo * $vdd}] \
        [expr {[llength $inputs] ? "" : [format "; DC load %.0e A" $ILOAD]}]]
    set ok 1; set nchk 0
    set j 0
    foreach v $seq {
        set k 0
        foreach p $inputs {
            set key i_[string tolower $p]_$j
            set x [expr {[dict exists $vals $key] ? [dict get $vals $key] : ""}]
            set want [expr {[string index $v $k] eq "1"}]
            if {$x eq "" || !($want ? $x >= $HI * $vdd : $x <= $LO * $vdd)} {
                puts "FAIL: vector $j input $p = [pyval $x], driver should give [string index $v $k]"; set ok 0
            }
            incr k
        }
        set k 0
        foreach p $outputs {
            set key s_[string tolower $p]_$j
            set e [string index [lindex $exp $j] $k]
            incr k
            if {![dict exists $vals $key]} {
                puts "FAIL: vector $j ([expr {$v eq "" ? "-" : $v}]): no sample of $p from ngspice"; set ok 0; continue
            }
            set x [dict get $vals $key]
            set got [expr {$x >= $hi * $vdd ? "1" : $x <= $lo * $vdd ? "0" : "X"}]
            incr nchk
            puts [format "%s vector %d in %s=%s: %s = %.4f V -> %s, Verilog %s" \
                [expr {$got eq $e ? "ok  " : "FAIL"}] $j \
                [expr {[llength $inputs] ? [join $inputs ""] : "-"}] [expr {$v eq "" ? "-" : $v}] \
                $p $x $got $e]
            set ok [expr {$ok && $got eq $e}]
        }
        incr j
    }
    if {[llength $errs]} { puts "ngspice messages: [join [lrange $errs 0 4] { | }]" }
    if {$nchk == 0} { puts "FAIL: nothing compared"; set ok 0 }
    puts [format "%s: %s at %s: %d samples vs Verilog model (%s)" [expr {$ok ? "PASS" : "FAIL"}] \
        $cell $corner $nchk [relpath $dpath $REPO]]
    return [expr {$ok ? 0 : 1}]
}

# Run MAIN ARGV as a command: its result is the exit code; a SEHOLD error
# (bad input, tool failure) prints "PREFIX: MESSAGE" and exits 2, anything
# else prints the Tcl trace and exits 1 (sim/run_sim.tcl, sim/limits.tcl)
proc runsim::command {main argv prefix} {
    if {[catch {$main $argv} rc opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "SEHOLD"} {
            puts "$prefix: $rc"
            exit 2
        }
        puts stderr [dict get $opts -errorinfo]
        exit 1
    }
    exit $rc
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # the kit files this gate uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
    source [file join $runsim::REPO tcl kit.tcl]
    kit::require sim
    runsim::command runsim::main $argv "run_sim: ERROR"
}
