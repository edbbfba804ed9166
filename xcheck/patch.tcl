# xcheck/patch.tcl: edit one entry of a Liberty text in place (for the
# just-past-limit cases and the damaged copies).  A group is found by a
# path of steps {type args-or-* [attr value ...]}, e.g.
#   {cell sehold_inv_x1} {pin Y} {timing * related_pin A timing_type combinational}
# and edited by setting a simple attribute or one table value.
namespace eval xpatch {}

proc xpatch::fail {msg} { return -code error -errorcode XCHECK "patch: $msg" }

# Ranges {a b} of the direct sub-groups 'type (args)' inside text[from..to]
proc xpatch::subgroups {text from to type} {
    set out {}
    set i $from
    while {[regexp -start $i -indices "\\m${type}\\s*\\((\[^)\]*)\\)\\s*\\x7b" $text m ma]} {
        lassign $m a b
        if {$a > $to} break
        # matching close brace
        set depth 0; set k $b
        while {1} {
            set c [string index $text $k]
            if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
            incr k
            if {$k > $to} { fail "unbalanced group $type" }
        }
        lappend out [list $a $k [string trim [string range $text {*}$ma]]]
        set i [expr {$k + 1}]
    }
    return $out
}
# Does group text[a..b] hold attribute k with value v at its own level?
proc xpatch::has_attr {text a b k v} {
    set body [string range $text $a $b]
    # strip nested groups so only this group's own attributes remain
    set first [string first "\{" $body]
    set inner [string range $body [expr {$first+1}] end-1]
    while {[regsub -all {\{[^{}]*\}} $inner {} inner]} {}
    return [regexp "\\m$k\\s*:\\s*\"?[regsub -all {[][\\.*+?(){}^$|]} $v {\\&}]\"?\\s*;" $inner]
}
# Range of the group at path (must be unique)
proc xpatch::find {text path} {
    set a 0; set b [expr {[string length $text] - 1}]
    foreach step $path {
        set type [lindex $step 0]; set args [lindex $step 1]; set conds [lrange $step 2 end]
        set hits {}
        # direct children only: scan sub-groups of the current range, skip nested
        foreach g [subgroups $text [expr {$a == 0 ? 0 : [string first "\{" $text $a] + 1}] $b $type] {
            lassign $g ga gb gargs
            if {$args ne "*" && $gargs ne $args} continue
            set ok 1
            foreach {k v} $conds { if {![has_attr $text $ga $gb $k $v]} { set ok 0; break } }
            if {$ok} { lappend hits [list $ga $gb] }
        }
        if {[llength $hits] != 1} { fail "[llength $hits] groups match step '$step' of '$path'" }
        lassign [lindex $hits 0] a b
    }
    return [list $a $b]
}
# Set simple attribute k of the group at path to v
proc xpatch::set_attr {text path k v} {
    lassign [find $text $path] a b
    set body [string range $text $a $b]
    if {![regsub "(\\m$k\\s*:\\s*)(\"?)\[^;\"\]*(\"?)\\s*;" $body "\\1\\2$v\\3;" body]} { fail "no attribute $k at $path" }
    return [string replace $text $a $b $body]
}
proc xpatch::get_attr {text path k} {
    lassign [find $text $path] a b
    if {![regexp "\\m$k\\s*:\\s*\"?(\[^;\"\]*)\"?\\s*;" [string range $text $a $b] -> v]} { fail "no attribute $k at $path" }
    return $v
}
# Replace the values of table 'key' in the group at path by cmd applied to
# the list of rows (each a list of numbers)
proc xpatch::map_table {text path key cmd} {
    lassign [find $text [concat $path [list [list $key *]]]] a b
    set body [string range $text $a $b]
    if {![regexp -indices {values\s*\((.*?)\)\s*;} $body -> vi]} { fail "no values in $key at $path" }
    set vals [string range $body {*}$vi]
    set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] { lmap x [split [string trim $r \"] ,] { string trim $x } }]
    set rows [{*}$cmd $rows]
    set lines [lmap r $rows { string cat "\"" [join [lmap x $r { format %.7g $x }] ", "] "\"" }]
    set body [string replace $body {*}$vi " \\\n  [join $lines ", \\\n  "] \\\n"]
    return [string replace $text $a $b $body]
}
proc xpatch::set_value {text path key i j v} {
    map_table $text $path $key [list apply {{i j v rows} { lset rows $i $j $v; return $rows }} $i $j $v]
}
proc xpatch::scale_table {text path key f} {
    map_table $text $path $key [list apply {{f rows} { lmap r $rows { lmap x $r { expr {$x*$f} } } }} $f]
}
# Swap the values of two tables (same shape)
proc xpatch::swap_tables {text path1 key1 path2 key2} {
    set get {apply {{rows} { set ::xpatch::grab $rows; return $rows }}}
    map_table $text $path1 $key1 $get; set r1 $::xpatch::grab
    map_table $text $path2 $key2 $get; set r2 $::xpatch::grab
    set text [map_table $text $path1 $key1 [list apply {{r rows} { return $r }} $r2]]
    return [map_table $text $path2 $key2 [list apply {{r rows} { return $r }} $r1]]
}
