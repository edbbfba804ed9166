# spec/testlib.tcl: what the judge's self-tests (selftest.tcl, itemtest.tcl)
# share: UTF-8 file reading and writing, and one line per check counted into
# npass / nfail ("ok   NAME" or "FAIL NAME DETAIL").
proc wfile {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; fconfigure $f -encoding utf-8 -translation lf; puts -nonewline $f $text; close $f
}
proc rfile {path} { set f [open $path r]; fconfigure $f -encoding utf-8; set t [read $f]; close $f; return $t }

set npass 0; set nfail 0
proc check {name ok {detail ""}} {
    global npass nfail
    if {$ok} { incr npass; puts "ok   $name" } else { incr nfail; puts "FAIL $name $detail" }
}
