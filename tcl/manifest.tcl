# Questions to the cell manifest (cells/cells.tcl). Sourced by Tcl tools, or
# run as a command by Make, shell gate lines and Python (scripts/manifest.py):
#
#   tclsh tcl/manifest.tcl list [-kind K[,K..]] [-bench B] [-kit] [-all]
#        sehold cells in build order (-kit: the kit reference cells instead;
#        -all: both), filtered by kind and by a bench that applies
#   tclsh tcl/manifest.tcl get CELL KEY      one key (see cells/cells.tcl)
#   tclsh tcl/manifest.tcl pins CELL [-role R[,R..]] [-dir D]   pin names
#   tclsh tcl/manifest.tcl json [FILE]       the whole manifest as JSON
#
# In Tcl: manifest::cells ?options?, manifest::get CELL ?KEY?,
# manifest::pins CELL ?-role R? ?-dir D?, manifest::has CELL, manifest::json.
# An unknown cell, key, kind or bench is an error that names it.
namespace eval manifest {
    variable here [file dirname [file normalize [info script]]]
}
namespace eval sehold {}
if {![info exists sehold::MANIFEST]} { source [file join $manifest::here .. cells cells.tcl] }

proc manifest::fail {msg} { return -code error -errorcode SEHOLD "manifest: $msg" }

proc manifest::has {cell} {
    expr {[dict exists $sehold::MANIFEST $cell] || [dict exists $sehold::KIT_CELLS $cell]}
}

proc manifest::get {cell {key {}}} {
    if {[dict exists $sehold::MANIFEST $cell]} {
        set rec [dict get $sehold::MANIFEST $cell]
    } elseif {[dict exists $sehold::KIT_CELLS $cell]} {
        set rec [dict get $sehold::KIT_CELLS $cell]
    } else {
        fail "unknown cell '$cell': not declared in cells/cells.tcl"
    }
    if {$key eq {}} { return $rec }
    if {![dict exists $rec $key]} { fail "no key '$key' for $cell (keys: [join [dict keys $rec] {, }])" }
    return [dict get $rec $key]
}

proc manifest::is_kit {cell} { dict exists $sehold::KIT_CELLS $cell }

# All pins (supplies last) as {NAME DIRECTION ROLE ...}
proc manifest::pintable {cell} { concat [get $cell pins] $sehold::SUPPLIES }

# Pin names, in port order, optionally of some roles / one direction
proc manifest::pins {cell args} {
    set o [opts $args {-role * -dir *}]
    set r {}
    foreach {n d role} [pintable $cell] {
        if {[dict get $o -role] ne "*" && $role ni [split [dict get $o -role] ,]} continue
        if {[dict get $o -dir] ne "*" && $d ne [dict get $o -dir]} continue
        lappend r $n
    }
    return $r
}

# The one pin of a role (clock, data, ...) or {} when the cell has none
proc manifest::pin {cell role} {
    set p [pins $cell -role $role]
    if {[llength $p] > 1} { fail "$cell has [llength $p] pins of role $role: [join $p {, }]" }
    return [lindex $p 0]
}

proc manifest::opts {argv defaults} {
    set o $defaults
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} { fail "unknown option '$k' (use [join [dict keys $defaults] {, }])" }
        dict set o $k $v
    }
    return $o
}

# Cells, in declaration order: -kind K[,K..], -bench B, -from sehold|kit|all
proc manifest::cells {args} {
    set o [opts $args {-kind * -bench * -from sehold}]
    set kinds [dict keys $sehold::KINDS]
    foreach k [split [dict get $o -kind] ,] {
        if {$k ne "*" && $k ni $kinds} { fail "unknown kind '$k' (known: [join $kinds {, }])" }
    }
    switch -- [dict get $o -from] {
        sehold { set tables [list $sehold::MANIFEST] }
        kit    { set tables [list $sehold::KIT_CELLS] }
        all    { set tables [list $sehold::MANIFEST $sehold::KIT_CELLS] }
        default { fail "-from must be sehold, kit or all (got '[dict get $o -from]')" }
    }
    set r {}
    foreach t $tables {
        dict for {c rec} $t {
            if {[dict get $o -kind] ne "*" && [dict get $rec kind] ni [split [dict get $o -kind] ,]} continue
            if {[dict get $o -bench] ne "*" && [dict get $o -bench] ni [dict get $rec benches]} continue
            lappend r $c
        }
    }
    return $r
}

# The cell report's view of a cell (reports/cells.md, bench/cells/): the row
# {CELL KIND IN OUT KITCELL KITIN KITOUT} ("-" for none), KIND logic | tiehi |
# tielo | fill. CELL may be a sehold cell of bench "cells" or its kit cell.
proc manifest::cells_row {cell} {
    foreach c [cells -bench cells] {
        set m [get $c]
        set k [expr {[dict get $m kit] eq {} ? "-" : [dict get $m kit]}]
        if {$cell ni [list $c $k]} continue
        switch -- [dict get $m kind] {
            comb    { set kind logic }
            tie     { set kind tie[expr {[dict get $m function Y] ? "hi" : "lo"}] }
            default { set kind fill }
        }
        set in [expr {[pins $c -dir input] eq {} ? "-" : [pins $c -dir input]}]
        set out [expr {[pins $c -dir output] eq {} ? "-" : [pins $c -dir output]}]
        return [list $c $kind $in $out $k {*}[dict get $m kitpins]]
    }
    fail "cell '$cell' is neither a cell of the cell report (bench cells) nor the kit counterpart of one"
}

# ---- JSON export (no package needed: the manifest holds words and numbers)
proc manifest::jstr {s} { return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\"" }
proc manifest::jval {key v} {
    switch -- $key {
        pins {
            set l {}
            foreach {n d r} $v { lappend l "{\"name\": [jstr $n], \"direction\": [jstr $d], \"role\": [jstr $r]}" }
            return "\[[join $l {, }]\]"
        }
        function - ff {
            set l {}
            foreach {k x} $v { lappend l "[jstr $k]: [jstr $x]" }
            return "{[join $l {, }]}"
        }
        builder - benches - reset - unused - kitpins {
            return "\[[join [lmap x $v { jstr $x }] {, }]\]"
        }
        latency - stages - height {
            return $v
        }
        drive { return [expr {$v eq {} ? "null" : $v}] }
        default { return [jstr $v] }
    }
}
proc manifest::json {} {
    set parts {}
    foreach {tname t} [list cells $sehold::MANIFEST kit_cells $sehold::KIT_CELLS] {
        set cl {}
        dict for {c rec} $t {
            set fl {}
            dict for {k v} [dict merge $rec [list pins [pintable $c]]] { lappend fl "      [jstr $k]: [jval $k $v]" }
            lappend cl "    [jstr $c]: {\n[join $fl ",\n"]\n    }"
        }
        lappend parts "  [jstr $tname]: {\n[join $cl ",\n"]\n  }"
    }
    return "{\n  \"generated_by\": \"tcl/manifest.tcl json from cells/cells.tcl\",\n[join $parts ",\n"]\n}\n"
}

# ---- command line
proc manifest::main {argv} {
    set argv [lassign $argv cmd]
    switch -- $cmd {
        list {
            set o {}; set from sehold
            for {set i 0} {$i < [llength $argv]} {incr i} {
                switch -- [lindex $argv $i] {
                    -kind - -bench { dict set o [lindex $argv $i] [lindex $argv [incr i]] }
                    -kit { set from kit }
                    -all { set from all }
                    default { fail "list: unknown option '[lindex $argv $i]' (use -kind, -bench, -kit, -all)" }
                }
            }
            foreach c [cells {*}$o -from $from] { puts $c }
        }
        get {
            if {[llength $argv] != 2} { fail "usage: manifest.tcl get CELL KEY" }
            puts [get {*}$argv]
        }
        pins {
            if {[llength $argv] < 1} { fail "usage: manifest.tcl pins CELL ?-role R? ?-dir D?" }
            puts [join [pins {*}$argv]]
        }
        json {
            set text [json]
            if {[llength $argv] == 0} { puts -nonewline $text; return }
            set out [lindex $argv 0]
            set tmp $out.tmp[pid]
            set f [open $tmp w]; puts -nonewline $f $text; close $f
            file rename -force $tmp $out
        }
        default { fail "unknown command '$cmd' (use list, get, pins, json)" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {manifest::main $argv} msg]} { puts stderr $msg; exit 2 }
}
