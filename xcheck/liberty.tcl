# xcheck/liberty.tcl: a Liberty reader of the independent suite (shares no
# code with char/).  A group is a dict {type T args {..} attrs {k v ..}
# groups {G ..}}; simple attributes (k : v;) and complex ones (k (a, b);)
# both land in attrs (a complex one as its list of arguments).
namespace eval xlib {}

proc xlib::fail {msg} { return -code error -errorcode XCHECK "liberty: $msg" }

# Tokens: {kind text line}; kinds: id str punct
proc xlib::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set toks {}
    set n [string length $text]
    set i 0; set line 1
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} { incr line; incr i; continue }
        if {[string is space $c]} { incr i; continue }
        if {$c eq "\""} {
            set j [string first "\"" $text [expr {$i+1}]]
            if {$j < 0} { fail "line $line: unterminated string" }
            lappend toks [list str [string range $text [expr {$i+1}] [expr {$j-1}]] $line]
            set i [expr {$j+1}]; continue
        }
        if {[string first $c "(){}:;,"] >= 0} { lappend toks [list punct $c $line]; incr i; continue }
        if {[regexp -start $i -indices {[\s(){}:;,"]} $text m]} {
            set a $i; set b [expr {[lindex $m 0] - 1}]
        } else { set a $i; set b [expr {$n - 1}] }
        lappend toks [list id [string range $text $a $b] $line]
        set i [expr {$b+1}]
    }
    return $toks
}

# Parse a file; returns the library group.
proc xlib::load {file} {
    if {![file exists $file]} { fail "no such file: $file" }
    set f [open $file]; set text [read $f]; close $f
    variable T [tokens $text]; variable P 0
    set g [group]
    if {[dict get $g type] ne "library"} { fail "$file: top group is '[dict get $g type]', not library" }
    # the header comment: what the file states about its own method
    dict set g comment [expr {[regexp {^\s*/\*(.*?)\*/} $text -> c] ? $c : ""}]
    return $g
}

proc xlib::peek {} { variable T; variable P; return [lindex $T $P] }
proc xlib::next {} { variable T; variable P; set t [lindex $T $P]; incr P; return $t }
proc xlib::expect {txt} {
    set t [next]
    if {[lindex $t 1] ne $txt} { fail "line [lindex $t 2]: expected '$txt', found '[lindex $t 1]'" }
}

# name ( args ) { body }   or   name ( args ) ;   or   name : value ;
proc xlib::group {} {
    set t [next]
    if {[lindex $t 0] ne "id"} { fail "line [lindex $t 2]: expected a name, found '[lindex $t 1]'" }
    set type [lindex $t 1]
    expect (
    set args [arglist]
    expect \{
    set g [dict create type $type args $args attrs {} groups {}]
    while {1} {
        set t [peek]
        if {$t eq {}} { fail "end of file inside group $type ($args)" }
        if {[lindex $t 1] eq "\}"} { next; break }
        set name [lindex $t 1]
        set t2 [lindex $::xlib::T [expr {$::xlib::P+1}]]
        if {[lindex $t2 1] eq ":"} {
            next; next
            set v [next]
            expect ";"
            dict set g attrs $name [lindex $v 1]
        } elseif {[lindex $t2 1] eq "("} {
            # complex attribute or sub-group: look past the argument list
            set save $::xlib::P
            next; next; set a [arglist]
            if {[lindex [peek] 1] eq ";"} {
                next; dict set g attrs $name $a
            } else {
                set ::xlib::P $save
                dict lappend g groups [group]
            }
        } else {
            fail "line [lindex $t 2]: unexpected '[lindex $t 1]' in group $type"
        }
    }
    return $g
}
proc xlib::arglist {} {
    set a {}
    while {1} {
        set t [next]
        switch -- [lindex $t 1] {
            ) { return $a }
            , { }
            default { lappend a [lindex $t 1] }
        }
    }
}

# ---- queries
proc xlib::attr {g name {default __none}} {
    set a [dict get $g attrs]
    if {[dict exists $a $name]} { return [dict get $a $name] }
    if {$default ne "__none"} { return $default }
    fail "[dict get $g type] ([join [dict get $g args] ,]): no attribute '$name'"
}
proc xlib::groups {g type} {
    lmap s [dict get $g groups] { if {[dict get $s type] ne $type} continue; set s }
}
proc xlib::cells {lib} {
    lmap c [groups $lib cell] { lindex [dict get $c args] 0 }
}
proc xlib::cell {lib name} {
    foreach c [groups $lib cell] { if {[lindex [dict get $c args] 0] eq $name} { return $c } }
    fail "no cell '$name'"
}
proc xlib::pin {cell name} {
    foreach p [groups $cell pin] { if {[lindex [dict get $p args] 0] eq $name} { return $p } }
    fail "cell [lindex [dict get $cell args] 0]: no pin '$name'"
}
proc xlib::pins {cell {dir {}}} {
    set o {}
    foreach p [groups $cell pin] {
        if {$dir eq {} || [attr $p direction] eq $dir} { lappend o [lindex [dict get $p args] 0] }
    }
    return $o
}
# A table group (cell_rise ...) as {index_1 index_2 rows}; a 1-D table has
# index_2 {} and one row; a scalar table one value.
proc xlib::table {g key} {
    set tb [groups $g $key]
    if {![llength $tb]} { fail "[dict get $g type]: no table '$key'" }
    set t [lindex $tb 0]
    set a [dict get $t attrs]
    set i1 [expr {[dict exists $a index_1] ? [nums [lindex [dict get $a index_1] 0]] : {}}]
    set i2 [expr {[dict exists $a index_2] ? [nums [lindex [dict get $a index_2] 0]] : {}}]
    set rows [lmap r [dict get $a values] { nums $r }]
    return [list $i1 $i2 $rows]
}
proc xlib::has_table {g key} { expr {[llength [groups $g $key]] > 0} }
proc xlib::nums {s} { lmap x [split $s ,] { string trim $x } }

# Header facts the suite measures by: corner model section, supply,
# temperature, thresholds (fractions), push-out and load of the constraint
# criterion, the leakage aggregate.
proc xlib::conditions {lib} {
    set c [dict get $lib comment]
    set d [dict create]
    if {![regexp {Corner:\s*(mos_\w+)} $c -> model]} { fail "header names no model corner (Corner: mos_..)" }
    dict set d model $model
    set oc [lindex [groups $lib operating_conditions] 0]
    if {$oc eq {}} { fail "no operating_conditions group" }
    dict set d vdd [attr $oc voltage]
    dict set d temp [attr $oc temperature]
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        dict set d $k [expr {[attr $lib $k] / 100.0}]
    }
    dict set d slew_derate [attr $lib slew_derate_from_library 1]
    if {![regexp {grows by at most (\d+(?:\.\d+)?) %} $c -> po]} { fail "header states no push-out criterion (grows by at most N %)" }
    dict set d pushout [expr {1 + $po/100.0}]
    if {![regexp {\(load ([0-9.]+) pF\)} $c -> ld]} { fail "header states no constraint load (load X pF)" }
    dict set d cload $ld
    if {![regexp {cell_leakage_power is the (mean|minimum|maximum) of} $c -> agg]} {
        fail "header does not state which aggregate cell_leakage_power is (mean, minimum or maximum)"
    }
    dict set d leak_agg $agg
    return $d
}
