# Just past the limit of lib_verilog_delays_current: char/verilog_delays.tcl
# -check holds views/verilog/sehold.v's specify numbers (and the flop models'
# behavioural-check parameters) equal to the tt 27 C Liberty at the printed
# 1 ps. Copies made at test time with one number 1 ps up or down must fail;
# the unchanged copy must pass. One number of every kind: a combinational
# path delay (rise, fall), a flop CLK->Q (rise, fall), $setup, $hold,
# $width high and low, and the T_SETUP / T_HOLD parameters.
#   tclsh tests/limits/verilog_delays_edge.tcl [WORKDIR]
# Exit 0 when every case comes out as it must, 1 otherwise, 2 on a tool error.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [expr {[llength $argv] ? [lindex $argv 0] : "$root/build/limits/verilog_delays"}]
file delete -force $work; file mkdir $work
set f [open $root/views/verilog/sehold.v]; set text [read $f]; close $f

# {name module regexp-of-the-number-with-one-group}
set cases {
    inv_x1_path_rise  sehold_inv_x1  {\(A => Y\) = \(([0-9.]+),}
    inv_x1_path_fall  sehold_inv_x1  {\(A => Y\) = \([0-9.]+, ([0-9.]+)\)}
    acff_clkq_rise    sehold_acff_x1 {\(posedge CLK => \(Q \+: D\)\) = \(([0-9.]+),}
    acff_clkq_fall    sehold_acff_x1 {\(posedge CLK => \(Q \+: D\)\) = \([0-9.]+, ([0-9.]+)\)}
    acff_setup        sehold_acff_x1 {\$setup\(D, posedge CLK, ([0-9.]+),}
    acff_hold         sehold_acff_x1 {\$hold\(posedge CLK, D, ([0-9.]+),}
    acff_width_hi     sehold_acff_x1 {\$width\(posedge CLK, ([0-9.]+),}
    acff_width_lo     sehold_acff_x1 {\$width\(negedge CLK, ([0-9.]+),}
    tgff_T_SETUP      sehold_tgff_x1 {parameter real T_SETUP = ([0-9.]+);}
    tgff_T_HOLD       sehold_tgff_x1 {parameter real T_HOLD = ([0-9.]+);}
}
proc run {vf} {
    set rc [catch {exec tclsh $::root/char/verilog_delays.tcl -check -verilog $vf 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    return [list $code $out]
}
set bad 0; set n 0
lassign [run $root/views/verilog/sehold.v] code out
if {$code != 0} { puts "FAIL unchanged sehold.v: exit $code: $out"; exit 1 }
puts "ok   unchanged sehold.v passes"
foreach {name mod re} $cases {
    set a [string first "module $mod " $text]
    set b [string first endmodule $text $a]
    if {$a < 0 || $b < 0} { puts stderr "no module $mod in sehold.v"; exit 2 }
    set body [string range $text $a $b]
    if {![regexp -indices $re $body -> g]} { puts stderr "case $name: no match for $re in $mod"; exit 2 }
    set v [string range $body {*}$g]
    foreach d {+0.001 -0.001} {
        set nv [format %.3f [expr {$v + $d}]]
        set s [expr {$a + [lindex $g 0]}]; set e [expr {$a + [lindex $g 1]}]
        set copy [string replace $text $s $e $nv]
        set vf $work/$name[expr {$d > 0 ? "_up" : "_down"}].v
        set f [open $vf w]; puts -nonewline $f $copy; close $f
        lassign [run $vf] code out
        incr n
        if {$code == 1} { puts "ok   $name $v -> $nv ns: caught" } else { puts "FAIL $name $v -> $nv ns: exit $code, expected 1: $out"; incr bad }
    }
}
puts "[expr {$n - $bad}] of $n one-ps copies caught"
exit [expr {$bad ? 1 : 0}]
