# Just past the limit of lib_verilog_delays_current: char/verilog_delays.tcl
# -check holds views/verilog/sehold_specify.vh, the specify numbers and the
# flop models' behavioural-check limits that sehold.v includes, equal to the
# tt 27 C Liberty at the printed 1 ps. Copies of the folder made at test time
# (sehold.v with its sehold_specify.vh) with one number of sehold_specify.vh
# 1 ps up or down must fail; the unchanged copy must pass. One number of every
# kind: a combinational path delay (rise, fall), a flop CLK->Q (rise, fall),
# $setup, $hold, $width high and low, and the T_SETUP / T_HOLD limits. And the
# model must take its numbers from there: copies of sehold.v with a number
# typed in a specify block (the right one), or with another cell's number,
# must fail too.
#   tclsh tests/limits/verilog_delays_edge.tcl [WORKDIR]
# Exit 0 when every case comes out as it must, 1 otherwise, 2 on a tool error.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [expr {[llength $argv] ? [lindex $argv 0] : "$root/build/limits/verilog_delays"}]
file delete -force $work; file mkdir $work
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set model [rd $root/views/verilog/sehold.v]
set gen [rd $root/views/verilog/sehold_specify.vh]

# {name regexp-of-the-number-in-sehold_specify.vh-with-one-group}
set cases {
    inv_x1_path_rise  {`define sehold_inv_x1_A_Y ([0-9.]+),}
    inv_x1_path_fall  {`define sehold_inv_x1_A_Y [0-9.]+, ([0-9.]+)\n}
    acff_clkq_rise    {`define sehold_acff_x1_CLK_Q ([0-9.]+),}
    acff_clkq_fall    {`define sehold_acff_x1_CLK_Q [0-9.]+, ([0-9.]+)\n}
    acff_setup        {`define sehold_acff_x1_setup_D_CLK ([0-9.]+)\n}
    acff_hold         {`define sehold_acff_x1_hold_D_CLK ([0-9.]+)\n}
    acff_width_hi     {`define sehold_acff_x1_width_hi_CLK ([0-9.]+)\n}
    acff_width_lo     {`define sehold_acff_x1_width_lo_CLK ([0-9.]+)\n}
    tgff_T_SETUP      {`define sehold_tgff_x1_limits parameter real T_SETUP = ([0-9.]+),}
    tgff_T_HOLD       {`define sehold_tgff_x1_limits parameter real [^\n]*T_HOLD = ([0-9.]+),}
}
# a copy of the folder: sehold.v and sehold_specify.vh with their texts
proc copy {name v g} {
    file mkdir $::work/$name
    foreach {f t} [list sehold.v $v sehold_specify.vh $g] { set h [open $::work/$name/$f w]; puts -nonewline $h $t; close $h }
    return $::work/$name/sehold.v
}
proc run {vf} {
    set rc [catch {exec tclsh $::root/char/verilog_delays.tcl -check -verilog $vf 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    return [list $code $out]
}
set bad 0; set n 0
lassign [run [copy unchanged $model $gen]] code out
if {$code != 0} { puts "FAIL unchanged sehold.v and sehold_specify.vh: exit $code: $out"; exit 1 }
puts "ok   unchanged sehold.v and sehold_specify.vh pass"
foreach {name re} $cases {
    if {![regexp -indices $re $gen -> g]} { puts stderr "case $name: no match for $re in sehold_specify.vh"; exit 2 }
    set v [string range $gen {*}$g]
    foreach d {+0.001 -0.001} {
        set nv [format %.3f [expr {$v + $d}]]
        set vf [copy $name[expr {$d > 0 ? "_up" : "_down"}] $model [string replace $gen {*}$g $nv]]
        lassign [run $vf] code out
        incr n
        if {$code == 1} { puts "ok   $name $v -> $nv ns: caught" } else { puts "FAIL $name $v -> $nv ns: exit $code, expected 1: $out"; incr bad }
    }
}
puts "[expr {$n - $bad}] of $n one-ps copies caught"
# the model's own numbers: {name what from to} in sehold.v
if {![regexp -line {^`define sehold_inv_x1_A_Y (.+)$} $gen -> typed]} { puts stderr "no sehold_inv_x1_A_Y in sehold_specify.vh"; exit 2 }
set mcases [list \
    typed_number "sehold_inv_x1 with its numbers typed" "(A => Y) = (`sehold_inv_x1_A_Y);" "(A => Y) = ($typed);" \
    other_number "sehold_inv_x2 with sehold_inv_x1's numbers" "(A => Y) = (`sehold_inv_x2_A_Y);" "(A => Y) = (`sehold_inv_x1_A_Y);"]
set m 0; set mbad 0
foreach {name what from to} $mcases {
    if {[string first $from $model] < 0} { puts stderr "case $name: no '$from' in sehold.v"; exit 2 }
    set i [string first $from $model]
    lassign [run [copy $name [string replace $model $i [expr {$i + [string length $from] - 1}] $to] $gen]] code out
    incr m
    if {$code == 1} { puts "ok   $name ($what: $to): caught" } else { puts "FAIL $name ($what): exit $code, expected 1: $out"; incr mbad }
}
puts "[expr {$m - $mbad}] of $m model copies caught"
exit [expr {$bad || $mbad ? 1 : 0}]
