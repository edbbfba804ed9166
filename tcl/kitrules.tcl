# tcl/kitrules.tcl: GDS layers and rule values of the sehold checks, from one
# table (its Python twin: scripts/kitlayers.py, which reads the same files).
#
# The table is tech/sehold_values.json. It names the kit's tables, which hold
# the numbers, and holds only what the kit lacks, each value saying where it
# comes from (see its "about").
#
#   source tcl/kitrules.tcl
#   kitrules::ld NAME      -> {layer datatype} of a kit layer name from the kit's layer table
#                             sg13g2.lyp, e.g. [kitrules::ld Metal1.pin] eq {8 2}
#   kitrules::layers       -> dict kit layer name -> {layer datatype}
#   kitrules::rule KEY     -> a kit rule value (um) by its key in the kit's DRC rule-value JSON
#                             (e.g. M1_b -> 0.18); kitrules::rules -> dict key -> value, merged
#                             as the kit deck merges them (tech_mod.json, then default.json wins)
#   kitrules::value NAME   -> a value of the table's "values" (um): stated there, or a variable
#                             of tcl/template.tcl, checked against its above/below/multiple_of
#   kitrules::template     -> dict of the variables of tcl/template.tcl (namespace sehold)
# Errors are Tcl errors whose text is the message (a missing kit file: "kit file
# missing: <path>"). PDK_ROOT unset means /opt/pdk, as in the Makefile.
#
#   tclsh tcl/kitrules.tcl dump          every layer, rule and value, one a line (the same
#                                        lines as python3 scripts/kitlayers.py dump)
#   tclsh tcl/kitrules.tcl template      the template's variables as JSON (for scripts/kitlayers.py)
#   tclsh tcl/kitrules.tcl ld|rule|value NAME
package require json
package require json::write

namespace eval kitrules {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable TABLE [file join $root tech sehold_values.json]
    variable cache [dict create]
}

proc kitrules::rfile {path} {
    set f [open $path]; set t [read $f]; close $f; return $t
}

proc kitrules::kit_dir {} {
    if {![info exists ::env(PDK_ROOT)]} { return /opt/pdk/ihp-sg13g2 }
    if {[string trim $::env(PDK_ROOT)] eq ""} {
        return -code error "PDK_ROOT is set but empty (the IHP SG13G2 kit is looked for in \$PDK_ROOT/ihp-sg13g2; e.g. export PDK_ROOT=/opt/pdk)"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# the table file, parsed
proc kitrules::table {} {
    variable cache; variable TABLE
    if {![dict exists $cache table]} {
        if {![file isfile $TABLE]} { return -code error "table $TABLE not found" }
        if {[catch {json::json2dict [rfile $TABLE]} d]} { return -code error "cannot read $TABLE: $d" }
        dict set cache table $d
    }
    return [dict get $cache table]
}

# absolute path(s) of the kit table WHAT (layers, or rules: a list) the table names
proc kitrules::kit_file {what} {
    set d [kit_dir]
    set p [dict get [table] kit $what]
    if {$what eq "rules"} { return [lmap q $p {file join $d $q}] }
    return [file join $d $p]
}

proc kitrules::layers {} {
    variable cache
    if {![dict exists $cache layers]} {
        set path [kit_file layers]
        if {![file isfile $path]} { return -code error "kit file missing: $path (the kit's layer table)" }
        set out [dict create]
        foreach {- body} [regexp -all -inline {<properties>(.*?)</properties>} [rfile $path]] {
            if {[regexp {<source>\s*(\d+)/(\d+)} $body -> l d]} {
                set n ""
                regexp {<name>([^<]*)</name>} $body -> n
                dict set out [string trim $n] [list [scan $l %d] [scan $d %d]]
            }
        }
        dict set cache layers $out
    }
    return [dict get $cache layers]
}

proc kitrules::ld {name} {
    set lay [layers]
    if {![dict exists $lay $name]} { return -code error "the kit's layer table [kit_file layers] has no layer $name" }
    return [dict get $lay $name]
}

# dict key -> value of the kit's rule-value JSON files, later file winning; sources: key -> file
proc kitrules::rules {{what values}} {
    variable cache
    if {![dict exists $cache rules]} {
        set vals [dict create]; set src [dict create]
        set paths [kit_file rules]
        set key [expr {[dict exists [table] kit rules_key] ? [dict get [table] kit rules_key] : "drc_rules"}]
        foreach path $paths {
            if {![file isfile $path]} {
                if {$path eq [lindex $paths end]} { return -code error "kit file missing: $path (the kit's rule values)" }
                continue
            }
            if {[catch {dict get [json::json2dict [rfile $path]] $key} d]} {
                return -code error "cannot read $key from $path: $d"
            }
            dict for {k v} $d { dict set vals $k $v; dict set src $k $path }
        }
        dict set cache rules [list $vals $src]
    }
    lassign [dict get $cache rules] vals src
    return [expr {$what eq "sources" ? $src : $vals}]
}

proc kitrules::rule {key} {
    set r [rules]
    if {![dict exists $r $key]} { return -code error "the kit's rule table has no key $key" }
    return [dict get $r $key]
}

# the variables of tcl/template.tcl (namespace sehold), read in an interpreter of their own
proc kitrules::template {} {
    variable cache; variable root
    if {![dict exists $cache template]} {
        set ip [interp create]
        set rc [catch {
            # only its variables are wanted: the files it sources (Magic helpers) are not read
            $ip eval {rename source _source; proc source {args} {}}
            $ip eval [list _source [file join $root tcl template.tcl]]
            $ip eval {
                set r {}
                foreach v [lsort [info vars ::sehold::*]] {
                    if {![array exists $v]} { dict set r [namespace tail $v] [set $v] }
                }
                set r
            }
        } r]
        interp delete $ip
        if {$rc} { return -code error "cannot read tcl/template.tcl: $r" }
        dict set cache template $r
    }
    return [dict get $cache template]
}

proc kitrules::raw {name} {
    variable TABLE
    set vals [dict get [table] values]
    if {![dict exists $vals $name]} { return -code error "$TABLE has no value $name" }
    set e [dict get $vals $name]
    if {[dict exists $e template]} {
        set t [template]
        set var [dict get $e template]
        if {![dict exists $t $var]} { return -code error "$TABLE: value $name: tcl/template.tcl has no variable $var" }
        return [expr {double([dict get $t $var])}]
    }
    return [expr {double([dict get $e value])}]
}

proc kitrules::ref {r} {
    if {[dict exists [table] values $r]} { return [raw $r] }
    return [expr {double([rule $r])}]
}

proc kitrules::value {name} {
    variable TABLE
    set v [raw $name]
    set e [dict get [table] values $name]
    if {[dict exists $e above]} {
        foreach r [dict get $e above] {
            if {!($v > [ref $r])} { return -code error "$TABLE: $name = $v is not above $r = [ref $r]" }
        }
    }
    if {[dict exists $e below]} {
        foreach r [dict get $e below] {
            if {!($v < [ref $r])} { return -code error "$TABLE: $name = $v is not below $r = [ref $r]" }
        }
    }
    if {[dict exists $e multiple_of]} {
        set g [ref [dict get $e multiple_of]]
        if {$g <= 0 || abs($v / $g - round($v / $g)) > 1e-9} {
            return -code error "$TABLE: $name = $v is not a multiple of [dict get $e multiple_of] = $g"
        }
    }
    return $v
}

proc kitrules::nm {um} { expr {round($um * 1000)} }

proc kitrules::g {v} {
    if {[string is double -strict $v]} { return [format %.6g $v] }
    return $v
}

proc kitrules::dump {} {
    set out {}
    set lay [layers]
    foreach n [lsort [dict keys $lay]] { lappend out "layer $n [join [dict get $lay $n] { }]" }
    set r [rules]
    foreach k [lsort [dict keys $r]] { lappend out "rule $k [g [dict get $r $k]]" }
    foreach n [lsort [dict keys [dict get [table] values]]] { lappend out "value $n [g [value $n]]" }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rc [catch {
        switch -- [lindex $argv 0] {
            dump     { puts [join [kitrules::dump] \n] }
            template {
                set t [kitrules::template]
                puts [json::write object {*}[concat {*}[lmap {k v} $t {list $k [json::write string $v]}]]]
            }
            ld - rule - value {
                if {[llength $argv] != 2} { error "usage: tclsh tcl/kitrules.tcl [lindex $argv 0] NAME" }
                puts [kitrules::[lindex $argv 0] [lindex $argv 1]]
            }
            default { error "usage: tclsh tcl/kitrules.tcl dump|template|ld NAME|rule KEY|value NAME" }
        }
    } e]
    if {$rc} { puts stderr "kitrules: $e"; exit 2 }
}
