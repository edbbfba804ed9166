#!/usr/bin/env tclsh
# spec/judge.tcl: judge the goals of spec/goals.tcl against the figures in the
# reports, and its items (the cells, views, reports, planted faults and CI
# checks the brief asks for) against their evidence (spec/evidence.tcl), and
# write the list of what is not met.
#
#   tclsh spec/judge.tcl [-goals spec/goals.tcl] [-root DIR]
#                        [-unmet reports/unmet.md] [-status reports/goals.md]
#
#   -root    the folder the goals' report paths are relative to (default: the
#            repository); the outputs default to the repository's reports/
#   -unmet   every goal not met (goal, measured value, report and row) and every
#            item not built (the evidence missing); options not built below them
#   -status  every goal with its status (met / NOT MET / not measured) and every
#            item with its status (built / NOT BUILT / option, not built)
#
# Exit 0 when both lists were written (whatever they hold); exit 2 on an error
# (a goals file that does not load, a report row that cannot be parsed, a
# report whose own verdict or MTBF table disagrees with the judge), naming the
# report and row; nothing is written then.
#
# Comparisons are exact up to a relative 1e-9 (floating-point noise of
# factor x reference; every report prints far fewer digits); MTBF goals compare
# log10(MTBF / years) up to 1e-9.

namespace eval judge {
    variable REPO [file normalize [file join [file dirname [info script]] ..]]
    variable EPS 1e-9
    variable YEAR 3.15576e7   ;# seconds in a (Julian) year: MTBF in years
    variable NUM {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable GOALS {}         ;# list of {id dict}
    variable ITEMS {}         ;# list of {id dict}
    variable IKEYS {kind what evidence option note}
    # the kinds of item, in the order the lists count them
    variable IKINDS {cell view meta report fault ci template}
    variable KEYS {what report section keys column part unit op limit factor ref refname verdict note
                   kind cell corner temp fc fd periods}
    variable MISSING {"" - n/a}
    # The report's MTBF formula, as bench/meta/report.tcl writes it into
    # reports/metastability.md; the judge computes exactly this.
    variable FORMULA {MTBF = 1 / (fc fd W(tr)), W(tr) = 1/2 (T0_rise exp(-tr/tau_rise) + T0_fall exp(-tr/tau_fall))}
}

source [file join [file dirname [info script]] evidence.tcl]

# ---- errors and the goals file
proc judge::fail {msg} { return -code error -errorcode JUDGE $msg }

proc judge::load_goals {file} {
    variable GOALS; variable ITEMS
    set GOALS {}; set ITEMS {}
    set ip [interp create]
    interp alias $ip goal {} judge::add_goal
    interp alias $ip item {} judge::add_item
    if {[catch {$ip eval [list source $file]} e]} {
        interp delete $ip
        fail "goals file $file: $e"
    }
    interp delete $ip
    if {![llength $GOALS] && ![llength $ITEMS]} { fail "goals file $file holds no goal and no item" }
}

proc judge::defined {id} {
    variable GOALS; variable ITEMS
    foreach {gid g} [concat $GOALS $ITEMS] { if {$gid eq $id} { return 1 } }
    return 0
}

# item ID {kind K what W evidence {{type arg ...} ...} ?option 0|1? ?note N?}
# An item's status is judged from its evidence alone: there is no key that
# sets it (a 'status' or 'built' key is an unknown key, an error).
proc judge::add_item {id body} {
    variable ITEMS; variable IKEYS; variable IKINDS
    if {[llength $body] % 2} { fail "item $id: body is not a list of key value pairs" }
    foreach {k v} $body {
        if {$k ni $IKEYS} { fail "item $id: unknown key '$k' (an item's status is judged from its evidence; keys: [join $IKEYS {, }])" }
    }
    if {[defined $id]} { fail "item $id defined twice" }
    set it [dict merge {option 0 note ""} $body]
    foreach k {kind what evidence} { if {![dict exists $it $k]} { fail "item $id: no '$k'" } }
    if {[dict get $it kind] ni $IKINDS} { fail "item $id: kind '[dict get $it kind]' ([join $IKINDS {, }])" }
    if {[dict get $it option] ni {0 1}} { fail "item $id: option is 0 or 1" }
    if {![llength [dict get $it evidence]]} { fail "item $id: no evidence" }
    foreach ev [dict get $it evidence] {
        set e [evidence::syntax $ev]
        if {$e ne ""} { fail "item $id: $e" }
    }
    lappend ITEMS $id $it
}

# one item -> dict {status built|unbuilt, found N, total N, missing {reason ...}, shows}
proc judge::judge_item {root id it} {
    set missing {}; set found 0; set shows {}
    foreach ev [dict get $it evidence] {
        set r [evidence::check $root $ev]
        if {$r eq ""} { incr found; lappend shows [evidence::describe $ev] } elseif {$r ni $missing} { lappend missing $r }
    }
    set total [llength [dict get $it evidence]]
    return [dict create status [expr {$found == $total ? "built" : "unbuilt"}] found $found total $total \
        missing $missing shows [lsort -unique $shows]]
}

proc judge::pieces {n} { expr {$n == 1 ? "1 piece" : "$n pieces"} }

# the missing evidence of an item in a few lines' worth
proc judge::missing_text {r} {
    set m [dict get $r missing]
    set t "not built: [dict get $r found] of [pieces [dict get $r total]] of evidence found; missing: [join [lrange $m 0 5] {; }]"
    if {[llength $m] > 6} { append t "; and [expr {[llength $m] - 6}] more" }
    return $t
}

proc judge::add_goal {id body} {
    variable GOALS; variable KEYS
    if {[llength $body] % 2} { fail "goal $id: body is not a list of key value pairs" }
    foreach {k v} $body { if {$k ni $KEYS} { fail "goal $id: unknown key '$k'" } }
    if {[defined $id]} { fail "goal $id defined twice" }
    set g [dict merge {kind table section * part "" unit "" note "" verdict ""} $body]
    foreach k {what report op} { if {![dict exists $g $k]} { fail "goal $id: no '$k'" } }
    set op [dict get $g op]
    if {$op ni {<= >= is}} { fail "goal $id: op '$op' is not <=, >= or is" }
    set kind [dict get $g kind]
    if {$kind eq "table"} {
        foreach k {keys column} { if {![dict exists $g $k]} { fail "goal $id: no '$k'" } }
        if {[llength [dict get $g keys]] % 2} { fail "goal $id: keys is not a list of column glob pairs" }
        set rel [dict exists $g factor]
        if {$rel == [dict exists $g limit]} { fail "goal $id: give either limit or factor + ref" }
        if {$rel} {
            foreach k {ref refname} { if {![dict exists $g $k]} { fail "goal $id: relative goal without '$k'" } }
            if {![string is double -strict [dict get $g factor]]} { fail "goal $id: factor is not a number" }
            foreach {k v} [dict get $g ref] {
                if {$k ni {keys column part section}} { fail "goal $id: ref key '$k' (keys, column, part, section)" }
            }
            if {$op eq "is"} { fail "goal $id: op 'is' takes a limit, not a reference" }
        } elseif {$op ne "is" && ![string is double -strict [dict get $g limit]]} {
            fail "goal $id: limit is not a number"
        }
        set p [dict get $g part]
        if {$p ne "" && $p ne "worse" && ![string is integer -strict $p]} { fail "goal $id: part '$p'" }
    } elseif {$kind eq "mtbf"} {
        foreach k {cell corner temp fc fd periods limit} {
            if {![dict exists $g $k]} { fail "goal $id: mtbf goal without '$k'" }
        }
        if {$op ne ">="} { fail "goal $id: an MTBF goal is >=" }
        foreach k {fc fd periods limit} {
            if {![string is double -strict [dict get $g $k]] || [dict get $g $k] <= 0} { fail "goal $id: $k must be a positive number" }
        }
    } else {
        fail "goal $id: kind '$kind' (table or mtbf)"
    }
    lappend GOALS $id $g
}

# ---- reports: lines, headings, markdown tables
# judge::report PATH -> dict {lines tables} (cached); missing file -> ""
proc judge::report {path} {
    variable CACHE
    if {[info exists CACHE($path)]} { return $CACHE($path) }
    if {![file isfile $path]} { return [set CACHE($path) ""] }
    set f [open $path r]; fconfigure $f -encoding utf-8
    set lines [split [read -nonewline $f] \n]; close $f
    set tables {}
    set sec ""
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^#+\s+(.*?)\s*$} $l -> h]} { set sec $h; continue }
        if {![string match |* $l]} continue
        # a table: header, separator, rows, up to the first line not starting with |
        set sep [lindex $lines [expr {$i + 1}]]
        set j $i
        while {$j + 1 < $n && [string match |* [lindex $lines [expr {$j + 1}]]]} { incr j }
        if {[regexp {^\|[\s:|-]+\|?\s*$} $sep] && [string match *-* $sep]} {
            set hdr [cells $l]
            set rows {}
            for {set k [expr {$i + 2}]} {$k <= $j} {incr k} {
                lappend rows [list [expr {$k + 1}] [cells [lindex $lines $k]] [lindex $lines $k]]
            }
            lappend tables [dict create section $sec line [expr {$i + 1}] header $hdr rows $rows]
        }
        set i $j
    }
    return [set CACHE($path) [dict create lines $lines tables $tables]]
}

proc judge::cells {line} {
    set s [string trim $line]
    if {[string index $s 0] eq "|"} { set s [string range $s 1 end] }
    if {[string index $s end] eq "|"} { set s [string range $s 0 end-1] }
    set r {}
    foreach c [split $s |] { lappend r [string trim $c] }
    return $r
}

# judge::locate ROOT GOALID LOC -> dict
#   found 1: text (the cell), line, row (label), where (report:line (row), column)
#   found 0: reason
# LOC: report section keys column (part is applied by the caller)
proc judge::locate {root id loc} {
    set rp [dict get $loc report]
    set rep [report [file join $root $rp]]
    if {$rep eq ""} { return [dict create found 0 reason "$rp does not exist"] }
    set col [dict get $loc column]
    set keys [dict get $loc keys]
    set sec [dict get $loc section]
    set hits {}
    set ntab 0
    foreach t [dict get $rep tables] {
        if {![string match $sec [dict get $t section]]} continue
        set hdr [dict get $t header]
        set ci [lsearch -exact $hdr $col]
        if {$ci < 0} continue
        set kis {}
        foreach {kc kg} $keys {
            set ki [lsearch -exact $hdr $kc]
            if {$ki < 0} break
            lappend kis $ki $kg
        }
        if {[llength $kis] != [llength $keys]} continue
        incr ntab
        foreach r [dict get $t rows] {
            lassign $r ln cs raw
            set ok 1
            foreach {ki kg} $kis {
                if {$ki >= [llength $cs] || ![string match $kg [lindex $cs $ki]]} { set ok 0; break }
            }
            if {!$ok} continue
            if {[llength $cs] != [llength $hdr]} {
                fail "$rp line $ln: row '[string trim $raw]' cannot be parsed: [llength $cs] cells under a header of [llength $hdr] (goal $id)"
            }
            lappend hits [list $ln $cs [string trim $raw]]
        }
    }
    set kdesc [join [lmap {k v} $keys {string cat "$k $v"}] ", "]
    if {!$ntab} {
        set need [concat [list $col] [dict keys $keys]]
        return [dict create found 0 reason "$rp has no table with the columns [join [lmap c $need {string cat '$c'}] {, }][expr {$sec ne {*} ? " under a heading '$sec'" : {}}]"]
    }
    if {![llength $hits]} { return [dict create found 0 reason "$rp has no row $kdesc"] }
    if {[llength $hits] > 1} {
        fail "$rp lines [join [lmap h $hits {lindex $h 0}] {, }]: [llength $hits] rows match $kdesc, the goal's row must be one (goal $id)"
    }
    lassign [lindex $hits 0] ln cs raw
    set label [join [lmap {k v} $keys {lindex $cs [lsearch -exact [dict get [tabof $rep $ln] header] $k]}] ", "]
    set text [lindex $cs [lsearch -exact [dict get [tabof $rep $ln] header] $col]]
    return [dict create found 1 text $text line $ln row $label raw $raw \
        where "$rp:$ln ($label), column '$col'"]
}

proc judge::tabof {rep ln} {
    foreach t [dict get $rep tables] {
        foreach r [dict get $t rows] { if {[lindex $r 0] == $ln} { return $t } }
    }
    fail "internal: no table holds line $ln"
}

# judge::number TEXT UNIT CTX -> {value note}; error naming CTX when TEXT is not
# a number (optionally followed by a unit word and a "(...)" note)
proc judge::number {text unit ctx} {
    variable NUM
    if {![regexp "^($NUM)(?:\\s+(\[A-Za-z%/\]\[A-Za-z0-9%/\]*))?(?:\\s*\\((\[^()\]*)\\))?\$" $text -> v u note]} {
        fail "$ctx: '$text' cannot be parsed as a number"
    }
    if {$u ne "" && $unit ne "" && $u ne $unit} {
        fail "$ctx: '$text' is in $u, the goal is in $unit"
    }
    return [list $v $note $u]
}

# the figure of a cell: whole, one " / " part, or the worse (largest) part
# -> dict {missing 1} or {value v show text note n}
proc judge::figure {text part unit ctx} {
    variable MISSING
    if {$part eq ""} {
        if {$text in $MISSING} { return {missing 1} }
        lassign [number $text $unit $ctx] v note wu
        return [dict create missing 0 value $v show $text note $note how "" unit $wu]
    }
    set ps [lmap p [split [string map [list " / " \x01] $text] \x01] {string trim $p}]
    if {$part eq "worse"} {
        set best ""; set all {}
        foreach p $ps {
            if {$p in $MISSING} { return {missing 1} }
            lassign [number $p $unit $ctx] v note wu
            lappend all $p
            if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $p $note $wu] }
        }
        lassign $best v p note wu
        set how [expr {[llength $ps] > 1 ? "worse of [join $all { / }]" : ""}]
        return [dict create missing 0 value $v show $p note $note how $how unit $wu]
    }
    if {$part >= [llength $ps]} {
        fail "$ctx: '$text' has no part $part (parts are separated by ' / ')"
    }
    set p [lindex $ps $part]
    if {$p in $MISSING} { return {missing 1} }
    lassign [number $p $unit $ctx] v note wu
    return [dict create missing 0 value $v show $p note $note how "" unit $wu]
}

proc judge::cmp {v op g} {
    variable EPS
    set e [expr {$EPS * abs($g)}]
    if {$op eq "<="} { return [expr {$v <= $g + $e}] }
    return [expr {$v >= $g - $e}]
}

# a figure as the report writes it, with the goal's unit unless the cell has one
proc judge::shown {f g} {
    expr {[dict get $f unit] ne "" ? [dict get $f show] : "[dict get $f show][u $g]"}
}

proc judge::paren {s} { expr {$s ne "" ? " ($s)" : ""} }

proc judge::num {x} { return [format %.6g $x] }

proc judge::u {g} { expr {[dict get $g unit] ne "" ? " [dict get $g unit]" : ""} }

# ---- one goal -> dict {status met|unmet|nm, goal, measured, from, note}
proc judge::judge_table {root id g} {
    variable MISSING
    set loc [dict filter $g key report section keys column]
    set r [locate $root $id $loc]
    set op [dict get $g op]
    set rel [dict exists $g factor]
    # the goal text, as far as it is known without the reference's value
    if {$op eq "is"} {
        set gtext "is `[dict get $g limit]`"
    } elseif {$rel} {
        set gtext "$op [dict get $g factor] x [dict get $g refname]"
    } else {
        set gtext "$op [dict get $g limit][u $g]"
    }
    set res [dict create goal $gtext note [dict get $g note] from "" measured ""]
    if {![dict get $r found]} {
        return [dict merge $res [dict create status nm measured "not measured" from [dict get $r reason]]]
    }
    set ctx "[dict get $g report] line [dict get $r line] (row '[dict get $r raw]')"
    set where [dict get $r where]
    if {[dict get $g part] ne ""} { append where ", part [dict get $g part]" }
    dict set res from $where
    if {$op eq "is"} {
        set t [dict get $r text]
        regsub {\s*\([^()]*\)\s*$} $t {} t
        if {$t in $MISSING} { return [dict merge $res {status nm measured "not measured"}] }
        dict set res measured "`[dict get $r text]`"
        dict set res status [expr {[string match [dict get $g limit] $t] ? "met" : "unmet"}]
        return [verdict_check $root $id $g $res]
    }
    set f [figure [dict get $r text] [dict get $g part] [dict get $g unit] "$ctx, column '[dict get $g column]'"]
    if {[dict get $f missing]} {
        return [dict merge $res [dict create status nm measured "not measured (empty cell)"]]
    }
    dict set res measured "[shown $f $g][paren [dict get $f how]]"
    if {$rel} {
        set rloc [dict merge $loc [dict filter [dict get $g ref] key keys column section]]
        set rpart [expr {[dict exists $g ref part] ? [dict get $g ref part] : [dict get $g part]}]
        set rr [locate $root $id $rloc]
        if {![dict get $rr found]} {
            dict set res goal "$gtext (reference not measured: [dict get $rr reason])"
            return [dict merge $res {status nm}]
        }
        set rctx "[dict get $g report] line [dict get $rr line] (row '[dict get $rr raw]')"
        set rf [figure [dict get $rr text] $rpart [dict get $g unit] "$rctx, column '[dict get $rloc column]'"]
        if {[dict get $rf missing]} {
            dict set res goal "$gtext (reference not measured: empty cell at $rctx)"
            return [dict merge $res {status nm}]
        }
        set lim [expr {[dict get $g factor] * [dict get $rf value]}]
        set how [expr {[dict get $rf how] ne "" ? ", [dict get $rf how]" : ""}]
        dict set res goal "$gtext ([shown $rf $g]$how; line [dict get $rr line]) = [num $lim][u $g]"
    } else {
        set lim [dict get $g limit]
    }
    dict set res status [expr {[cmp [dict get $f value] $op $lim] ? "met" : "unmet"}]
    return [verdict_check $root $id $g $res]
}

# the report's own verdict line for this goal, when the goal names one
proc judge::verdict_check {root id g res} {
    set pat [dict get $g verdict]
    if {$pat eq ""} { return $res }
    set rp [dict get $g report]
    set rep [report [file join $root $rp]]
    set hits {}
    set i 0
    foreach l [dict get $rep lines] {
        incr i
        if {[string match $pat $l]} { lappend hits $i $l }
    }
    if {![llength $hits]} {
        dict append res from "; the report holds no verdict line for it"
        return $res
    }
    if {[llength $hits] != 2} {
        fail "$rp: [expr {[llength $hits] / 2}] lines match the verdict line '$pat' of goal $id (one expected)"
    }
    lassign $hits ln l
    if {[string match "*MISSES the goal*" $l]} { set theirs unmet
    } elseif {[string match "*meets the goal*" $l]} { set theirs met
    } else { fail "$rp line $ln: verdict line of goal $id says neither 'meets the goal' nor 'MISSES the goal'" }
    if {$theirs ne [dict get $res status]} {
        fail "$rp line $ln: the report's own verdict ($theirs) disagrees with the judge's ([dict get $res status]) for goal $id"
    }
    dict append res from "; the report's verdict, line $ln, agrees"
    return $res
}

# ---- MTBF goals (reports/metastability.md): see spec/goals.tcl
proc judge::judge_mtbf {root id g} {
    variable YEAR; variable FORMULA; variable EPS
    dict with g {}
    set rp $report
    set gtext ">= [num $limit] years (log10(MTBF / years) >= [num [expr {log10($limit)}]])"
    set res [dict create goal $gtext note [dict get $g note] measured "not measured" from ""]
    set rep [report [file join $root $rp]]
    if {$rep eq ""} { return [dict merge $res [dict create status nm from "$rp does not exist"]] }
    set lines [dict get $rep lines]
    # the formula line
    set fline 0; set i 0
    foreach l $lines { incr i; if {[string first $FORMULA $l] >= 0} { set fline $i; break } }
    # the formula on the cell's tau / T0 row
    set flog ""; set fnote ""; set bound 0
    set loc [dict create report $rp section * keys [list cell $cell corner "$corner *" "T (C)" $temp]]
    set tr [expr {$periods / $fc}]
    set rt [locate $root $id [dict merge $loc {column "tau rise / fall (ps)"}]]
    set r0 [locate $root $id [dict merge $loc {column "T0 rise / fall (s)"}]]
    set trow ""
    if {$fline && [dict get $rt found] && [dict get $r0 found]} {
        set trow [dict get $rt line]
        set ctx "$rp line $trow (row '[dict get $rt raw]')"
        set lw {}; set ok 1
        foreach p {0 1} {
            set ft [figure [dict get $rt text] $p "" "$ctx, column 'tau rise / fall (ps)'"]
            set f0 [figure [dict get $r0 text] $p "" "$ctx, column 'T0 rise / fall (s)'"]
            if {[dict get $ft missing] || [dict get $f0 missing]} { set ok 0; break }
            set tau [expr {[dict get $ft value] * 1e-12}]
            set T0 [dict get $f0 value]
            if {$tau <= 0 || $T0 <= 0} { fail "$ctx: tau and T0 must be positive" }
            if {[dict get $f0 note] ne ""} { set bound 1 }
            lappend lw [expr {log($T0) - $tr / $tau}]
        }
        if {$ok} {
            # ln W = ln(1/2 (e^a + e^b)), summed from the larger term
            set m [tcl::mathfunc::max {*}$lw]
            set s 0.0
            foreach x $lw { set s [expr {$s + exp($x - $m)}] }
            set lnW [expr {$m + log($s / 2.0)}]
            set flog [expr {(-$lnW - log($fc * $fd)) / log(10.0) - log10($YEAR)}]
        }
    }
    # the report's own table, if it has this exact condition
    set tlog ""; set tline ""; set why ""
    set hd 0; set i 0
    foreach l $lines {
        incr i
        if {[regexp {^##\s+MTBF example: fc = (\S+) MHz, fd = (\S+) MHz\s*$} $l -> hfc hfd]} { set hd $i; break }
    }
    if {!$hd} {
        set why "$rp has no MTBF table"
    } elseif {![string is double -strict $hfc] || ![string is double -strict $hfd]} {
        fail "$rp line $hd: MTBF heading cannot be parsed: '[lindex $lines $hd-1]'"
    } elseif {abs($hfc * 1e6 - $fc) > 1e-9 * $fc || abs($hfd * 1e6 - $fd) > 1e-9 * $fd} {
        set why "$rp line $hd: the MTBF table is for fc = $hfc MHz, fd = $hfd MHz"
    } elseif {[lsearch -glob [lrange $lines $hd $hd+3] "*tr = (N - 1) clock periods*"] < 0} {
        set why "$rp line $hd: the MTBF table does not state tr = (N - 1) clock periods"
    } else {
        set sec [string trim [regsub {^#+} [lindex $lines $hd-1] {}]]
        set col "$corner $temp C"
        set rm [locate $root $id [dict create report $rp section $sec keys [list synchroniser $cell] column $col]]
        if {![dict get $rm found]} {
            set why [dict get $rm reason]
        } else {
            set tline [dict get $rm line]
            set ctx "$rp line $tline (row '[dict get $rm raw]')"
            set rs [locate $root $id [dict create report $rp section $sec keys [list synchroniser $cell] column stages]]
            set st [lindex [number [dict get $rs text] "" "$ctx, column 'stages'"] 0]
            if {$st != $periods + 1} {
                set why "$ctx: $st stages resolve in [expr {$st - 1}] periods, the goal has $periods"
                set tline ""
            } else {
                set f [figure [dict get $rm text] "" "" "$ctx, column '$col'"]
                if {[dict get $f missing]} { set why "$ctx: empty cell"; set tline "" } else { set tlog [dict get $f value] }
            }
        }
    }
    set goal_log [expr {log10($limit)}]
    if {$tlog ne "" && $flog ne ""} {
        if {abs($tlog - $flog) > 0.51} {
            fail "$rp line $tline: MTBF table value $tlog (log10 years) disagrees with the report's formula (line $fline) on its own tau/T0 row (line $trow): [format %.2f $flog]"
        }
    }
    if {$tlog ne ""} {
        dict set res measured "log10(MTBF / years) = [dict get $f show] (report's table; the formula gives [format %.2f $flog])"
        dict set res from "$rp:$tline ($cell), column '$col'; tau/T0 $rp:$trow; formula $rp:$fline"
        if {$tlog - 0.5 >= $goal_log - 1e-9} {
            set met 1
        } elseif {$tlog + 0.5 < $goal_log} {
            set met 0
        } else {
            # the rounding of the table could decide: the formula decides
            set met [expr {$flog >= $goal_log - $EPS}]
            dict append res measured "; the table's rounding could decide the goal, judged on the formula"
        }
    } elseif {$flog ne ""} {
        dict set res measured "log10(MTBF / years) = [format %.2f $flog] (computed: $why)"
        dict set res from "$rp:$trow ($cell, $corner $temp C), columns 'tau rise / fall (ps)', 'T0 rise / fall (s)', with the report's formula, $rp:$fline"
        set met [expr {$flog >= $goal_log - $EPS}]
    } else {
        set w [list $why]
        if {!$fline} { lappend w "$rp does not state the formula '$FORMULA'" }
        foreach x [list $rt $r0] { if {![dict get $x found]} { lappend w [dict get $x reason] } }
        dict set res from [join [lsort -unique [lsearch -all -inline -not -exact $w ""]] "; "]
        return [dict merge $res {status nm}]
    }
    if {$met && $bound} {
        dict append res measured "; an upper bound only (T0 one side), so not shown to meet the goal"
        set met 0
    }
    dict set res status [expr {$met ? "met" : "unmet"}]
    if {$fline} { dict set res fcite "$rp line $fline" }
    return $res
}

# ---- the lists
proc judge::md {s} { string map {| \\|} $s }

proc judge::run {goals root unmet status} {
    variable GOALS; variable ITEMS; variable IKINDS; variable FORMULA; variable YEAR
    load_goals $goals
    set res {}
    foreach {id g} $GOALS {
        if {[dict get $g kind] eq "mtbf"} { set r [judge_mtbf $root $id $g] } else { set r [judge_table $root $id $g] }
        lappend res $id $g $r
    }
    set ires {}
    foreach {id it} $ITEMS { lappend ires $id $it [judge_item $root $id $it] }
    set n 0; set nmet 0; set nun 0; set nnm 0; set flines {}
    foreach {id g r} $res {
        incr n
        switch [dict get $r status] { met { incr nmet } unmet { incr nun } nm { incr nnm } }
        if {[dict exists $r fcite]} { lappend flines [dict get $r fcite] }
    }
    # items: required ones by kind, options apart
    set ni 0; set nbuilt 0; set nopt 0; set noptun 0; set bykind {}
    foreach {id it r} $ires {
        if {[dict get $it option]} { incr nopt; if {[dict get $r status] ne "built"} { incr noptun }; continue }
        incr ni
        if {[dict get $r status] eq "built"} { incr nbuilt } else { dict incr bykind [dict get $it kind] }
    }
    set nib [expr {$ni - $nbuilt}]
    set summary [list "- Figures: [expr {$nun + $nnm}] of $n not met ($nnm of them not measured); $nmet met."]
    set kinds [join [lmap k $IKINDS {expr {[dict exists $bykind $k] ? "$k [dict get $bykind $k]" : [continue]}}] ", "]
    lappend summary "- Items of the brief (cells, views, reports, planted faults, CI checks): $nib of $ni not built[expr {$nib ? " ($kinds)" : ""}]; $nbuilt built."
    if {$nopt} { lappend summary "- Options of the brief: $noptun of $nopt not built (listed last: an option does not hold a release)." }
    set formula {}
    if {[llength $flines]} {
        set formula [list "" "MTBF rows use the report's own formula ([join [lsort -unique $flines] {, }]): $FORMULA, with tr = periods / fc; years of $YEAR s."]
    }
    # unmet
    set L [list "# Not met: figures below their goals, items of the brief not built" "" \
        "Generated by `make unmet` (spec/judge.tcl judges the goals of spec/goals.tcl on the figures in the reports, and its items on their evidence: spec/evidence.tcl). Do not edit: rerun to refresh. Every goal and item, met or not: reports/goals.md." "" \
        {*}$summary "" "## Figures not met" ""]
    set rows {}
    set notes {}
    foreach {id g r} $res {
        if {[dict get $r status] eq "met"} continue
        set m [dict get $r measured]
        if {[dict get $r status] eq "nm" && ![string match "not measured*" $m]} { set m "not measured (reference); $m" }
        lappend rows "| $id | [md [dict get $g what]] | [md [dict get $r goal]] | [md $m] | [md [dict get $r from]] |"
        if {[dict get $r note] ne ""} { lappend notes "- $id: [dict get $r note]" }
    }
    if {[llength $rows]} {
        lappend L "| id | what | goal | measured | from (report:line (row), column) |" "|---|---|---|---|---|" {*}$rows
    } else {
        lappend L "None: every goal is met."
    }
    lappend L "" "## Items not built" ""
    set irows {}; set orows {}
    foreach {id it r} $ires {
        if {[dict get $r status] eq "built"} continue
        if {[dict get $it note] ne ""} { lappend notes "- $id: [dict get $it note]" }
        if {[dict get $it option]} {
            lappend orows "- $id ([dict get $it kind]): [dict get $it what]. [missing_text $r]"
        } else {
            lappend irows "| $id | [dict get $it kind] | [md [dict get $it what]] | [md [missing_text $r]] |"
        }
    }
    if {[llength $irows]} {
        lappend L "| id | kind | what | evidence |" "|---|---|---|---|" {*}$irows
    } else {
        lappend L [expr {$ni ? "None: every item is built." : "No item is declared."}]
    }
    if {[llength $orows]} { lappend L "" "## Options not built (they do not hold a release)" "" {*}$orows }
    if {[llength $notes]} { lappend L "" "Notes:" "" {*}$notes }
    lappend L {*}$formula
    write $unmet $L
    # status
    set S [list "# Goals and items: the status of each" "" \
        "Generated by `make unmet` (spec/judge.tcl, spec/goals.tcl, spec/evidence.tcl). Do not edit: rerun to refresh. What is not met alone: reports/unmet.md." "" \
        {*}$summary "" "## Figures" "" \
        "| status | id | what | goal | measured | from (report:line (row), column) |" "|---|---|---|---|---|---|"]
    foreach {id g r} $res {
        set st [dict get {met met unmet "NOT MET" nm "not measured"} [dict get $r status]]
        lappend S "| $st | $id | [md [dict get $g what]] | [md [dict get $r goal]] | [md [dict get $r measured]] | [md [dict get $r from]] |"
    }
    if {[llength $ires]} {
        lappend S "" "## Items of the brief" "" "| status | id | kind | what | evidence |" "|---|---|---|---|---|"
        foreach {id it r} $ires {
            if {[dict get $r status] eq "built"} {
                set st built
                set ev "[expr {[dict get $r total] == 1 ? "its" : "all"}] [pieces [dict get $r total]] found: [join [dict get $r shows] {, }]"
            } else {
                set st [expr {[dict get $it option] ? "option, not built" : "NOT BUILT"}]
                set ev [missing_text $r]
            }
            lappend S "| $st | $id | [dict get $it kind] | [md [dict get $it what]] | [md $ev] |"
        }
    }
    if {[llength $notes]} { lappend S "" "Notes:" "" {*}$notes }
    lappend S {*}$formula
    write $status $S
    return [expr {$nun + $nnm + $nib}]
}

proc judge::write {path lines} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]; fconfigure $f -encoding utf-8 -translation lf
    puts $f [join $lines \n]; close $f
    file rename -force $tmp $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -goals [file join $judge::REPO spec/goals.tcl] -root $judge::REPO \
        -unmet [file join $judge::REPO reports/unmet.md] -status [file join $judge::REPO reports/goals.md]]
    if {[llength $argv] % 2} { puts stderr "usage: tclsh spec/judge.tcl [dict keys $opt] (each with a value)"; exit 2 }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { puts stderr "judge: unknown option $k ([dict keys $opt])"; exit 2 }
        dict set opt $k $v
    }
    # collect everything first, write only when no goal raised an error
    if {[catch {
        set tmpu [file join [file dirname [dict get $opt -unmet]] .unmet.[pid].md]
        set tmps [file join [file dirname [dict get $opt -status]] .goals.[pid].md]
        set n [judge::run [dict get $opt -goals] [dict get $opt -root] $tmpu $tmps]
        file rename -force $tmpu [dict get $opt -unmet]
        file rename -force $tmps [dict get $opt -status]
    } e]} {
        catch {file delete $tmpu $tmps}
        puts stderr "judge: ERROR $e"
        exit 2
    }
    puts "judge: $n goal(s) or item(s) not met: [dict get $opt -unmet]"
    exit 0
}
