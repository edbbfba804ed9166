# Split a Liberty file written by char/assemble.tcl back into its cell
# groups, one fragment per cell (the inverse of assemble: assembling the
# fragments with the same corner gives the same file).
#   tclsh char/split.tcl -lib FILE -outdir DIR
set here [file dirname [file normalize [info script]]]
source $here/common.tcl

proc split_lib {argv} {
    set opt [dict create]
    foreach {k v} $argv {
        if {$k ni {-lib -outdir}} { char::fail "unknown option '$k' (use -lib -outdir)" }
        dict set opt $k $v
    }
    foreach k {-lib -outdir} { if {![dict exists $opt $k]} { char::fail "missing option $k" } }
    set lib [dict get $opt -lib]
    if {![file exists $lib]} { char::fail "-lib $lib: no such file" }
    set f [open $lib]; set t [read $f]; close $f
    set starts [regexp -all -indices -inline -line {^  cell \(([^)]+)\) \{$} $t]
    if {![llength $starts]} { char::fail "-lib $lib: no cell group" }
    set end [string last "\n\}" $t]
    set dir [dict get $opt -outdir]
    file mkdir $dir
    set n [expr {[llength $starts] / 2}]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $starts [expr {2*$i}]] a
        lassign [lindex $starts [expr {2*$i+1}]] na nb
        set b [expr {$i+1 < $n ? [lindex $starts [expr {2*$i+2}] 0] - 1 : $end}]
        set cell [string range $t $na $nb]
        set g [open $dir/$cell.frag.tmp w]; puts -nonewline $g [string range $t $a $b]; close $g
        file rename -force $dir/$cell.frag.tmp $dir/$cell.frag
    }
    puts "split: $n cells of $lib into $dir"
}
if {[catch {split_lib $argv} msg]} { puts stderr "ERROR: $msg"; exit 1 }
