# Sign-off STA of the routed block with OpenSTA: Liberty + routed netlist +
# the SPEF OpenROAD extracted. Setup and hold on every clocked path.
# Environment: SEHOLD_LIB SEHOLD_TOP SEHOLD_NETLIST SEHOLD_SDC SEHOLD_SPEF SEHOLD_STA_RPT
# Fails (exit 1) on negative setup or hold slack, on a constraint problem
# found by check_setup, on an instance without a Liberty cell, on an endpoint
# without a check that is not a synchroniser D pin, on a design without
# registers, or when the design has registers but no checked path. Nothing is
# skipped with a warning. The report carries the slacks rounded to 1 ps
# (*_wns_ns) and unrounded (*_wns_full_ns, 1 fs) for the limit cases.
proc fail {msg} { puts stderr "sta.tcl: FAIL: $msg"; exit 1 }
# what each cell is: the manifest (cells/cells.tcl)
source [file join [file dirname [file normalize [info script]]] .. tcl manifest.tcl]
foreach v {SEHOLD_LIB SEHOLD_TOP SEHOLD_NETLIST SEHOLD_SDC SEHOLD_SPEF SEHOLD_STA_RPT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "environment variable $v not set" }
}
foreach v {SEHOLD_LIB SEHOLD_NETLIST SEHOLD_SDC SEHOLD_SPEF} {
    if {![file readable $::env($v)]} { fail "$v file '$::env($v)' not readable" }
}
read_liberty $::env(SEHOLD_LIB)
read_verilog $::env(SEHOLD_NETLIST)
link_design $::env(SEHOLD_TOP)
foreach c [get_cells *] {
    set ref [get_property $c ref_name]
    if {[get_lib_cells -quiet */$ref] eq ""} { fail "instance [get_full_name $c] of $ref has no Liberty cell" }
}
read_sdc $::env(SEHOLD_SDC)
read_spef $::env(SEHOLD_SPEF)
set_propagated_clock [all_clocks]

puts "==== check_setup"
set cs [sta::with_output_to_variable out { check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks }]
puts $out
# Unconstrained endpoints: only synchroniser D pins (fed by the false-pathed
# asynchronous inputs) may be; a flop D or an output without a check fails.
set ue [sta::with_output_to_variable uout { check_setup -verbose -unconstrained_endpoints }]
# The list comes under one header line that states the count; that count
# must match the pins listed, and no other Warning line may appear.
set bad_ue {}; set n_ue 0; set n_ue_hdr 0
foreach line [split $uout \n] {
    set p [string trim $line]
    if {$p eq ""} continue
    if {[regexp {^Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$} $p -> k]} { incr n_ue_hdr $k; continue }
    if {[string match Warning* $p]} { fail "check_setup -unconstrained_endpoints: unexpected line '$p'" }
    incr n_ue
    set pin [get_pins -quiet $p]
    set ok 0
    if {$pin ne ""} {
        set cell [get_property [get_cells -of_objects $pin] ref_name]
        if {[manifest::has $cell] && [manifest::get $cell kind] eq "sync" && [get_property $pin lib_pin_name] eq [manifest::pin $cell data]} { set ok 1 }
    }
    if {!$ok} { lappend bad_ue $p }
}
if {$n_ue != $n_ue_hdr} { fail "check_setup announced $n_ue_hdr unconstrained endpoints but listed $n_ue" }
puts "unconstrained endpoints: $n_ue, all synchroniser D pins: [expr {[llength $bad_ue] == 0}]"
set nregs [llength [all_registers -edge_triggered]]
puts "==== setup"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
puts "==== hold"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -violators
set ws [worst_slack -max]
set wh [worst_slack -min]
set tns [total_negative_slack -max]
# Endpoints with a setup check (register D pins and constrained outputs).
set nend 0
foreach pin [all_registers -edge_triggered -data_pins] { incr nend }
set per [get_property [lindex [all_clocks] 0] period]
set r [open $::env(SEHOLD_STA_RPT).tmp w]
puts $r "clock_period_ns [format %.3f $per]"
puts $r "clock_period_full_ns [format %.6f $per]"
puts $r "registers $nregs"
puts $r "register_data_pins $nend"
puts $r "unconstrained_endpoints $n_ue"
puts $r "unconstrained_not_sync_d [llength $bad_ue]"
puts $r "setup_wns_ns [format %.3f $ws]"
puts $r "hold_wns_ns [format %.3f $wh]"
puts $r "setup_tns_ns [format %.3f $tns]"
puts $r "setup_wns_full_ns [format %.6f $ws]"
puts $r "hold_wns_full_ns [format %.6f $wh]"
close $r
file rename -force $::env(SEHOLD_STA_RPT).tmp $::env(SEHOLD_STA_RPT)
puts "sta.tcl: clock [format %.6f $per] ns, $nregs registers, worst setup slack [format %.6f $ws] ns, worst hold slack [format %.6f $wh] ns"
if {[string trim $out] ne ""} { fail "check_setup reported constraint problems (above)" }
if {[llength $bad_ue]} { fail "endpoints without a timing check that are not synchroniser D pins: [join [lrange $bad_ue 0 9] { }]" }
if {$nregs == 0} { fail "no registers in the design: no clocked path to check" }
if {$nregs > 0 && $ws > 1e20} { fail "$nregs registers but no constrained setup path" }
if {$nregs > 0 && $wh > 1e20} { fail "$nregs registers but no constrained hold path" }
if {$ws < 0} { fail "setup violated: worst slack [format %.6f $ws] ns" }
if {$wh < 0} { fail "hold violated: worst slack [format %.6f $wh] ns" }
puts "sta.tcl: PASS"
exit 0
