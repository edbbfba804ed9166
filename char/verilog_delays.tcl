# Update the specify numbers of views/verilog/sehold.v from the tt 27 C
# Liberty (mid-table point: slew 0.2 ns, load 0.02 pF):
#   (A => Y) = (rise, fall);                 combinational cells
#   (posedge CLK => (Q +: D)) = (rise, fall); flops (any such path line)
#   $setup(D, posedge CLK, t) / $hold(posedge CLK, D, t)   max of rise/fall constraint
#   $width(posedge CLK, t) / $width(negedge CLK, t)         min pulse width high / low
#   parameter real T_SETUP / T_HOLD / T_WIDTH_HI / T_WIDTH_LO   the behavioural
#     checks of the flop modules (`ifdef SEHOLD_BEHAV_CHECKS), copied from the
#     module's $setup / $hold / $width numbers above
# Only numbers (and the line's PLACEHOLDER comment) change; the file is
# re-read right before writing and written through a temporary name.
#   tclsh char/verilog_delays.tcl [-check [-verilog FILE]]     (make verilog-delays)
# -check compares (FILE, default views/verilog/sehold.v) with the numbers the
# Liberty gives, to the printed 1 ps, and changes nothing.
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/liberty.tcl

namespace eval vd {}

proc vd::fmt {x} { format %.3f [expr {max($x, 0.0)}] }

proc vd::main {argv} {
    set root $::char::root
    set vf $root/views/verilog/sehold.v
    set check 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -check   { set check 1 }
            -verilog { set vf [lindex $argv [incr i]] }
            default  { char::fail "unknown option '[lindex $argv $i]' (use -check, -verilog FILE)" }
        }
    }
    if {$vf ne "$root/views/verilog/sehold.v" && !$check} { char::fail "-verilog FILE only goes with -check" }
    if {![file exists $vf]} { char::fail "Verilog file $vf not found" }
    set lib [liberty::parse $root/views/lib/sehold_tt_1p20V_27C.lib]
    set sl [lindex $::char::SLEW $::char::MID_SLEW]; set cl [lindex $::char::LOAD $::char::MID_LOAD]
    set f [open $vf]; set text [read $f]; close $f
    set out ""; set pos 0; set changed 0
    foreach {m0 m1} [regexp -all -inline -indices -line {^module\s+(\w+)} $text] {
        set a [lindex $m0 0]
        set b [expr {[string first endmodule $text $a] + [string length endmodule] - 1}]
        set name [string range $text {*}$m1]
        set body [string range $text $a $b]
        append out [string range $text $pos [expr {$a-1}]]
        set pos [expr {$b+1}]
        if {[catch {liberty::cell $lib $name} c]} { append out $body; continue }
        set note "// tt 27 C Liberty, slew $sl ns, load $cl pF (make verilog-delays)"
        # arcs, constraints and pulse widths of the cell's pins
        foreach p [liberty::sub $c pin] {
            foreach t [liberty::sub $p timing] {
                set rel [liberty::attr $t related_pin]; set out_pin [dict get $p name]
                set type [liberty::attr $t timing_type combinational]
                if {$type in {combinational rising_edge}} {
                    set r [vd::fmt [liberty::interp [liberty::table $lib $t cell_rise] $sl $cl]]
                    set fl [vd::fmt [liberty::interp [liberty::table $lib $t cell_fall] $sl $cl]]
                    if {$type eq "combinational"} {
                        set re "(\\($rel\\s*\[=*\]>\\s*$out_pin\\)\\s*=\\s*)\\(\[^)\]*\\);\[^\\n\]*"
                    } else {
                        set re "(\\(posedge\\s+$rel\\s*\[=*\]>\\s*\\(?$out_pin\[^)\]*\\)?\\)\\s*=\\s*)\\(\[^)\]*\\);\[^\\n\]*"
                    }
                    set body [regsub -all $re $body "\\1($r, $fl);  $note"]
                }
                if {$type in {setup_rising hold_rising}} {
                    set v [vd::fmt [expr {max([liberty::interp [liberty::table $lib $t rise_constraint] $sl $sl], [liberty::interp [liberty::table $lib $t fall_constraint] $sl $sl])}]]
                    if {$type eq "setup_rising"} {
                        set body [regsub -all "(\\\$setup\\(\\s*$out_pin\\s*,\\s*posedge\\s+$rel\\s*,\\s*)-?\[0-9.\]+(\[^;\]*;)\[^\\n\]*" $body "\\1$v\\2  $note"]
                    } else {
                        set body [regsub -all "(\\\$hold\\(\\s*posedge\\s+$rel\\s*,\\s*$out_pin\\s*,\\s*)-?\[0-9.\]+(\[^;\]*;)\[^\\n\]*" $body "\\1$v\\2  $note"]
                    }
                }
                if {$type eq "min_pulse_width"} {
                    set hi [vd::fmt [liberty::interp [liberty::table $lib $t rise_constraint] $sl]]
                    set lo [vd::fmt [liberty::interp [liberty::table $lib $t fall_constraint] $sl]]
                    set body [regsub -all "(\\\$width\\(\\s*posedge\\s+$out_pin\\s*,\\s*)-?\[0-9.\]+(\[^;\]*;)\[^\\n\]*" $body "\\1$hi\\2  $note"]
                    set body [regsub -all "(\\\$width\\(\\s*negedge\\s+$out_pin\\s*,\\s*)-?\[0-9.\]+(\[^;\]*;)\[^\\n\]*" $body "\\1$lo\\2  $note"]
                }
            }
        }
        # behavioural checks (`ifdef SEHOLD_BEHAV_CHECKS): the same limits
        # as the specify block's checks
        foreach {re lp} {
            {\$setup\(\s*\w+\s*,\s*posedge\s+\w+\s*,\s*(-?[0-9.]+)} T_SETUP
            {\$hold\(\s*posedge\s+\w+\s*,\s*\w+\s*,\s*(-?[0-9.]+)} T_HOLD
            {\$width\(\s*posedge\s+\w+\s*,\s*(-?[0-9.]+)} T_WIDTH_HI
            {\$width\(\s*negedge\s+\w+\s*,\s*(-?[0-9.]+)} T_WIDTH_LO
        } {
            if {[regexp $re $body -> v]} {
                set body [regsub -all "(parameter real $lp = )-?\[0-9.\]+;" $body "\\1$v;"]
            }
        }
        append out $body
    }
    append out [string range $text $pos end]
    if {$check} {
        if {$out ne $text} { puts "FAIL: $vf specify numbers differ from the tt 27 C Liberty (make verilog-delays)"; return 1 }
        puts "ok: $vf specify numbers equal the tt 27 C Liberty"; return 0
    }
    # re-read right before writing: another writer may have changed the file
    set f [open $vf]; set again [read $f]; close $f
    if {$again ne $text} { char::fail "$vf changed while updating; run again" }
    if {$out eq $text} { puts "sehold.v: specify numbers already up to date"; return 0 }
    set f [open $vf.tmp w]; puts -nonewline $f $out; close $f
    file rename -force $vf.tmp $vf
    puts "sehold.v: specify numbers updated from the tt 27 C Liberty"
    return 0
}
if {[catch {vd::main $argv} rc]} { puts stderr "ERROR: $rc"; exit 2 }
exit $rc
