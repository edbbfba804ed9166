# tcl/lef.tcl: the LEF reader shared by the Tcl tools (its Python twin:
# scripts/lefinfo.py, which walks a LEF by the same rules).
#
#   source tcl/lef.tcl
#   lef::read FILE        -> dict MACRO name -> dict
#                              size {W H}      as written ("1.920" "5.040"), {} when absent
#                              site, foreign, class  (words), {} when absent
#                              origin {X Y}, symmetry {X Y ..}
#                              pins   dict PIN -> {direction D use U shape S
#                                                  rects {{LAYER x0 y0 x1 y1} ..}   (PORT RECTs)
#                                                  other {{LINE POLYGON|VIA} ..}}   (not read further)
#                              obs    {{LAYER x0 y0 x1 y1} ..}
#                              end    1 once "END MACRO-name" was read
#                           MACROs and PINs in file order.
#   lef::sites FILE       -> dict SITE name -> {size {W H} class C symmetry {..}}  (top-level SITEs)
#   lef::size FILE CELL   -> {W H} of MACRO CELL, {} when it has no MACRO or no SIZE
#   lef::macro FILE CELL  -> the MACRO dict of CELL, {} when absent
#   lef::dump FILE        -> every SITE, MACRO, PIN and RECT, one a line (= python3 scripts/lefinfo.py dump)
# Shell: tclsh tcl/lef.tcl macros LEF | pins LEF CELL | dump LEF (one a line).
# Numbers stay the words of the file (no reformatting). A missing file is the
# error "LEF file 'FILE' not found"; a line that does not parse
# "FILE:LINE: cannot parse 'LINE TEXT'". Lines of PROPERTYDEFINITIONS are skipped.
# A file is read once per process (again when its size or time changes).
namespace eval lef {
    variable cache [dict create]
}

# the words of a LEF line; ';' is a word of its own
proc lef::tokens {line} {
    regexp -all -inline {\S+} [string map {";" " ; "} $line]
}

proc lef::nums {file ln line words} {
    if {![llength $words]} { return -code error "$file:$ln: cannot parse '[string trim $line]'" }
    foreach w $words {
        if {![string is double -strict $w]} { return -code error "$file:$ln: cannot parse '[string trim $line]'" }
    }
    return $words
}

# {macros DICT sites DICT} of FILE
proc lef::parse {file} {
    variable cache
    if {![file isfile $file]} { return -code error "LEF file '$file' not found" }
    set key [file normalize $file]
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $cache $key] && [lindex [dict get $cache $key] 0] eq $stamp} {
        return [lindex [dict get $cache $key] 1]
    }
    set f [open $file]; set text [::read $f]; close $f
    set macros [dict create]; set sites [dict create]
    set macro ""; set site ""; set stack {}; set layer ""; set inprop 0; set ln 0
    foreach line [split $text \n] {
        incr ln
        set t [tokens $line]
        if {![llength $t]} continue
        set k [lindex $t 0]
        set a [lindex $t 1]
        if {$k eq "PROPERTYDEFINITIONS"} { set inprop 1 }
        if {$inprop} {
            set inprop [expr {!($k eq "END" && $a eq "PROPERTYDEFINITIONS")}]
            continue
        }
        if {[catch {
            if {$k eq "MACRO" && [llength $t] > 1 && $site eq ""} {
                # (also ends a MACRO left open)
                set macro $a; set stack {}; set layer ""
                if {![dict exists $macros $macro]} {
                    dict set macros $macro [dict create size {} site {} origin {} foreign {} class {} \
                        symmetry {} pins [dict create] obs {} end 0]
                }
            } elseif {$macro eq "" && $site eq ""} {
                if {$k eq "SITE" && [llength $t] > 1 && $a ne ";"} {
                    set site $a
                    if {![dict exists $sites $site]} { dict set sites $site [dict create size {} class {} symmetry {}] }
                }
            } elseif {$site ne ""} {
                switch -- $k {
                    END      { set site "" }
                    SIZE     { dict set sites $site size [nums $file $ln $line [list [lindex $t 1] [lindex $t 3]]] }
                    CLASS    { dict set sites $site class $a }
                    SYMMETRY { dict set sites $site symmetry [lsearch -all -inline -not -exact [lrange $t 1 end] ";"] }
                }
            } else {
                set blk [lindex $stack end 0]
                set pin ""
                foreach b [lreverse $stack] { if {[lindex $b 0] eq "PIN"} { set pin [lindex $b 1]; break } }
                switch -- $k {
                    END {
                        set arg [expr {$a eq ";" ? "" : $a}]
                        if {$arg eq $macro && ![llength $stack]} {
                            dict set macros $macro end 1
                            set macro ""; set stack {}; set layer ""
                        } elseif {[llength $stack]} {
                            set stack [lrange $stack 0 end-1]
                            if {[lindex $stack end 0] ne "PORT"} { set layer "" }
                        }
                    }
                    PIN {
                        if {[llength $t] > 1} {
                            lappend stack [list PIN $a]; set layer ""
                            if {![dict exists $macros $macro pins $a]} {
                                dict set macros $macro pins $a [dict create direction {} use {} shape {} rects {} other {}]
                            }
                        }
                    }
                    PORT - OBS { lappend stack [list $k]; set layer "" }
                    LAYER { if {[llength $t] > 1} { set layer $a } }
                    SIZE { dict set macros $macro size [nums $file $ln $line [list [lindex $t 1] [lindex $t 3]]] }
                    RECT {
                        set r [linsert [nums $file $ln $line [lrange $t 1 4]] 0 $layer]
                        if {[llength $r] != 5} { error "RECT of [llength $r] words" }
                        if {$blk eq "PORT" && $pin ne ""} {
                            set rs [dict get $macros $macro pins $pin rects]; lappend rs $r
                            dict set macros $macro pins $pin rects $rs
                        } elseif {$blk eq "OBS"} {
                            set o [dict get $macros $macro obs]; lappend o $r
                            dict set macros $macro obs $o
                        }
                    }
                    POLYGON - VIA {
                        if {$blk eq "PORT" && $pin ne ""} {
                            set o [dict get $macros $macro pins $pin other]; lappend o [list $ln $k]
                            dict set macros $macro pins $pin other $o
                        }
                    }
                    default {
                        if {$blk eq ""} {
                            switch -- $k {
                                SITE     { dict set macros $macro site $a }
                                ORIGIN   {
                                    set o [nums $file $ln $line [lrange $t 1 2]]
                                    if {[llength $o] != 2} { error "ORIGIN of [llength $o] words" }
                                    dict set macros $macro origin $o
                                }
                                FOREIGN  { dict set macros $macro foreign $a }
                                CLASS    { dict set macros $macro class $a }
                                SYMMETRY { dict set macros $macro symmetry [lsearch -all -inline -not -exact [lrange $t 1 end] ";"] }
                            }
                        } elseif {$blk eq "PIN" && $k in {DIRECTION USE SHAPE}} {
                            dict set macros $macro pins $pin [string tolower $k] $a
                        }
                    }
                }
            }
        } err]} {
            if {[string match "$file:$ln: *" $err]} { return -code error $err }
            return -code error "$file:$ln: cannot parse '[string trim $line]'"
        }
    }
    set r [dict create macros $macros sites $sites]
    dict set cache $key [list $stamp $r]
    return $r
}

proc lef::read {file} { dict get [parse $file] macros }

proc lef::sites {file} { dict get [parse $file] sites }

proc lef::macro {file cell} {
    set m [read $file]
    if {![dict exists $m $cell]} { return {} }
    return [dict get $m $cell]
}

proc lef::size {file cell} {
    set m [macro $file $cell]
    if {$m eq {}} { return {} }
    return [dict get $m size]
}

# every SITE, MACRO, PIN and RECT of FILE, one a line (python3 scripts/lefinfo.py dump prints the same)
proc lef::f4 {l} { lmap x $l {format %.4f $x} }
proc lef::dump {file} {
    set out {}
    dict for {n s} [sites $file] {
        set c [dict get $s class]
        lappend out [join [concat SITE $n [f4 [dict get $s size]] [expr {$c eq "" ? "-" : $c}] [dict get $s symmetry]] " "]
    }
    dict for {n m} [read $file] {
        set w {}
        foreach k {site foreign class} {
            set v [dict get $m $k]
            lappend w $k [expr {$v eq "" ? "-" : $v}]
        }
        lappend out [join [concat MACRO $n size [f4 [dict get $m size]] origin [f4 [dict get $m origin]] \
            $w symmetry [dict get $m symmetry] end [dict get $m end]] " "]
        dict for {p v} [dict get $m pins] {
            set w {}
            foreach k {direction use shape} { set x [dict get $v $k]; lappend w [expr {$x eq "" ? "-" : $x}] }
            lappend out "  PIN $p [join $w { }]"
            foreach r [dict get $v rects] {
                set l [lindex $r 0]
                lappend out "    RECT [expr {$l eq "" ? "-" : $l}] [join [f4 [lrange $r 1 end]] { }]"
            }
        }
        foreach r [dict get $m obs] {
            set l [lindex $r 0]
            lappend out "  OBS [expr {$l eq "" ? "-" : $l}] [join [f4 [lrange $r 1 end]] { }]"
        }
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # tclsh tcl/lef.tcl dump LEF | macros LEF | pins LEF CELL   (for shell scripts)
    lassign $argv cmd file cell
    set ok [expr {([llength $argv] == 2 && $cmd in {dump macros}) || ([llength $argv] == 3 && $cmd eq "pins")}]
    if {!$ok} { puts stderr "usage: tclsh tcl/lef.tcl dump LEF | macros LEF | pins LEF CELL"; exit 2 }
    if {[catch {
        switch -- $cmd {
            dump   { set out [lef::dump $file] }
            macros { set out [dict keys [lef::read $file]] }
            pins   {
                set m [lef::macro $file $cell]
                if {$m eq {}} { error "$file has no MACRO $cell" }
                set out [dict keys [dict get $m pins]]
            }
        }
        if {[llength $out]} { puts [join $out \n] }
    } e]} { puts stderr "lef: $e"; exit 2 }
}
