# tcl/spice.tcl: the one SPICE netlist preparation and the one ngspice runner
# of sehold (namespace spice). Plain tclsh 8.6, no packages. Used by
# char/common.tcl, bench/ff/sim.tcl (bench/ff, bench/meta), bench/cells/bench.tcl
# and the simulation gate; NOT by xcheck/ (the independent re-simulation keeps
# its own runner). Sourcing this file reads nothing and needs no kit: the
# callers run kit::require first. Every error is raised with -errorcode SEHOLD
# and a message that starts with "spice: ".
#
# ---- netlists -------------------------------------------------------------
#   spice::lines FILE
#       -> the lines of FILE, each '+' continuation line joined onto the line
#          before it (the '+' replaced by one space). A file ending in a
#          newline gives a last element "". Error if FILE is not there.
#
#   spice::prep CELL SRC ?-ports PINS? ?-rename NEW? ?-dropzero 0|1? ?-reject CHECKS?
#       Prepares the extracted netlist SRC of CELL (Magic ext2spice output)
#       for simulation. -> a dict:
#         text     the prepared netlist, every line followed by "\n" (write it
#                  with `puts -nonewline`, or paste it into a deck)
#         cell     the subckt name in text (CELL, or NEW with -rename)
#         ports    the subckt's ports in order (words of the .subckt line after
#                  the name, parameters x=y left out; PINS for a wrapped deck)
#         ndev     the number of sg13_lv_nmos / sg13_lv_pmos calls
#         devices  one {n|p D G S B W L NAME} per such call, in file order
#                  (W, L: the w= / l= value without a trailing 'u'; 0 if absent)
#         wrapped  1 if SRC had no .subckt line and was wrapped, else 0
#       On each line (continuations joined):
#         - a trailing Magic comment (white space, "**", to the end of the
#           line, e.g. " **FLOATING") is dropped;
#         - an X call of sg13_lv_nmos / sg13_lv_pmos gets " pre_layout=0"
#           appended, unless it sets pre_layout itself (the model's
#           pre_layout=1 default would add estimated parasitics on top of the
#           extracted ones);
#         - a .subckt line of a name other than CELL is an error;
#         - -rename NEW: the .subckt line (and a ".ends CELL") of CELL name NEW;
#         - -dropzero 1: a capacitor of value 0 ("C5 a b 0") is left out
#           (default 0: kept).
#       A flat deck (no .subckt line: a kit cell as Magic extracts it from the
#       kit GDS) is wrapped as ".subckt CELL PINS\n<lines>\n.ends\n" with the
#       pin order PINS (-ports; e.g. spice::kit_ports CELL); every pin must be
#       a net of the deck. A flat deck without -ports is an error.
#       -reject CHECKS (default none), a list of:
#         hv         an X call of a sg13_hv_* device is an error (1.2 V cells)
#         m          an M device line is an error (the extraction writes X
#                    calls of the kit subckts)
#         prelayout  an X call that sets pre_layout itself is an error
#         nodev      a netlist without any sg13_lv_nmos/pmos call is an error
#
#   spice::kit_ports CELL
#       -> the pin order (a list) of kit cell CELL (sg13g2_*) in the kit CDL
#          $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
#
# ---- ngspice --------------------------------------------------------------
#   spice::setup DIR
#       creates DIR and, if absent, DIR/.spiceinit: the kit's .spiceinit plus
#       a line "set num_threads=1" (one thread per ngspice: many runs go in
#       parallel). -> DIR
#
#   spice::run DIR DECKFILE TEXT ?-log LOGFILE? ?-need KEYS? ?-strict 0|1?
#       spice::setup DIR, writes DIR/DECKFILE (TEXT and a newline), exports
#       PDK=ihp-sg13g2, runs `ngspice -b DECKFILE` in DIR with stdout and
#       stderr into DIR/LOGFILE (default: DECKFILE with its extension replaced
#       by .log) and waits. -> the results dict of the log (spice::results).
#       It is an error (the message names the deck, the log and the reason,
#       then the log's last lines):
#         -strict 1 (default)  ngspice exits non-zero, or the log holds a line
#                              of spice::problems;
#         -need KEYS           a result of KEYS is missing (e.g. a sentinel
#                              .meas at the end of the run).
#       -strict 0 checks only -need.
#   spice::start DIR DECKFILE TEXT ?options as run?
#       the same, in the background (ngspice through a pipe): returns a handle
#       at once. Several may run at the same time (different DECKFILEs).
#   spice::wait HANDLE
#       waits for that run; -> its results dict, or the error run would raise.
#       Every handle is waited for once.
#   spice::done HANDLE
#       -> 1 if that run has finished (spice::wait then returns at once), else 0
#          (runs are noticed through the event loop: update, vwait or spice::wait).
#   spice::batch DIR ITEMS ?-jobs N? ?options as run?
#       ITEMS: a list of {NAME TEXT}, each run as deck DIR/NAME.sp (log
#       NAME.log), at most N (default 1) at a time. -> dict NAME -> results.
#       If runs fail, the first failure in ITEMS order is raised after every
#       started run has finished.
#
#   spice::results TEXT
#       -> dict: name (lower case) -> value, from the lines "NAME = VALUE" of
#          .meas, and "RES NAME VALUE" / "RESULT NAME VALUE" echoed from a
#          .control block.
#   spice::problems TEXT
#       -> the lines of an ngspice log that say the run failed ("Timestep too
#          small", "aborted", "singular matrix", "Error on line", "Could not
#          find", "unknown subckt", "no such vector", "Fatal error"; any case).

namespace eval spice {
    variable seq 0
    variable runs [dict create]
    variable finished 0
    variable PROBLEMS {{Timestep too small} {simulation\(s\) aborted} {aborted} {singular matrix}
                       {Error on line} {Could not find} {unknown subckt} {no such vector} {Fatal error}}
}

proc spice::fail {msg} { return -code error -errorcode SEHOLD "spice: $msg" }

# the kit folder ($PDK_ROOT/ihp-sg13g2), read when needed
proc spice::kitdir {} {
    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
        fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)/ihp-sg13g2
}

# ------------------------------------------------------------------ netlists
proc spice::lines {file} {
    if {![file exists $file]} { fail "netlist $file not found" }
    set f [open $file]; set raw [read $f]; close $f
    set out {}
    foreach l [split $raw \n] {
        if {[string match +* $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else { lappend out $l }
    }
    return $out
}

proc spice::prep {cell src args} {
    set o [dict create -ports {} -rename {} -dropzero 0 -reject {}]
    foreach {k v} $args {
        if {![dict exists $o $k]} { fail "prep: unknown option '$k' (known: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    if {[llength $args] % 2} { fail "prep: option '[lindex $args end]' has no value" }
    set reject [dict get $o -reject]
    foreach r $reject {
        if {$r ni {hv m prelayout nodev}} { fail "prep: unknown check '$r' (known: hv m prelayout nodev)" }
    }
    set name $cell
    if {[dict get $o -rename] ne ""} { set name [dict get $o -rename] }
    set out {}; set ports {}; set devs {}; set has_sub 0; set words [dict create]
    foreach line [lines $src] {
        regsub {\s+\*\*.*$} $line "" line
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            if {[lindex $w 1] ne $cell} { fail "$src: subckt '[lindex $w 1]', expected '$cell'" }
            set ports [lsearch -all -inline -not -glob [lrange $w 2 end] *=*]
            set has_sub 1
            if {$name ne $cell} { set line [join [lreplace $w 1 1 $name]] }
        } elseif {$k eq ".ends" && [llength $w] > 1 && [lindex $w 1] eq $cell && $name ne $cell} {
            set line ".ends $name"
        } elseif {[string match x* $k]} {
            set mi -1
            foreach i [lsearch -all -nocase -regexp $w {^sg13_lv_[np]mos$}] { if {$i > 0} { set mi $i; break } }
            if {$mi > 0} {
                if {[regexp -nocase {pre_layout=} $line]} {
                    if {"prelayout" in $reject} { fail "$src: [lindex $w 0] already sets pre_layout: $line" }
                } else {
                    append line " pre_layout=0"
                }
                set wd 0; set ld 0
                foreach p [lrange $w [expr {$mi + 1}] end] {
                    if {[regexp {^w=([0-9.e+-]+)u?$} $p -> v]} { set wd $v }
                    if {[regexp {^l=([0-9.e+-]+)u?$} $p -> v]} { set ld $v }
                }
                set np [string index [string tolower [lindex $w $mi]] end-3]
                lappend devs [list $np {*}[lrange $w 1 4] $wd $ld [lindex $w 0]]
            }
            if {"hv" in $reject} {
                set hv [lsearch -inline -nocase -glob [lrange $w 1 end] sg13_hv_*]
                if {$hv ne ""} { fail "$src: device $hv is not a 1.2 V device" }
            }
        } elseif {[string match m* $k]} {
            if {"m" in $reject} { fail "$src: unexpected M device (expected X calls of the kit subckts): $line" }
        } elseif {[dict get $o -dropzero] && [string match c* $k] && [llength $w] == 4
                  && [string is double -strict [lindex $w 3]] && [lindex $w 3] == 0} {
            continue
        }
        if {[string index $k 0] ni {* .} && $k ne ""} {
            foreach x [lrange $w 1 end] { dict set words $x 1 }
        }
        append out $line \n
    }
    if {"nodev" in $reject && ![llength $devs]} { fail "$src: no sg13_lv_nmos/pmos devices found" }
    set wrapped 0
    if {!$has_sub} {
        set ports [dict get $o -ports]
        if {![llength $ports]} { fail "$src: no .subckt line, and no pin order (-ports) to wrap it in" }
        foreach p $ports {
            if {![dict exists $words $p]} { fail "$src: pin $p of $cell is not a net of the netlist" }
        }
        set out ".subckt $name [join $ports]\n$out\n.ends\n"
        set wrapped 1
    }
    return [dict create text $out cell $name ports $ports ndev [llength $devs] devices $devs wrapped $wrapped]
}

proc spice::kit_ports {cell} {
    set cdl [kitdir]/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
    if {![file exists $cdl]} { fail "kit CDL $cdl not found" }
    set f [open $cdl]; set txt [read $f]; close $f
    if {![regexp -nocase -line "^\\.SUBCKT\\s+[string map {. \\.} $cell]\\s+(.*)\$" $txt -> ports]} {
        fail "kit cell '$cell' not found in $cdl"
    }
    return [regexp -all -inline {\S+} $ports]
}

# ------------------------------------------------------------------ ngspice
proc spice::setup {dir} {
    file mkdir $dir
    set init [file join $dir .spiceinit]
    if {![file exists $init]} {
        set src [kitdir]/libs.tech/ngspice/.spiceinit
        if {![file exists $src]} { fail "kit .spiceinit $src not found" }
        set f [open $src]; set s [read $f]; close $f
        set tmp $init.tmp[pid]
        set g [open $tmp w]; puts $g $s; puts $g "set num_threads=1"; close $g
        file rename -force $tmp $init
    }
    return $dir
}

proc spice::results {text} {
    set res [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $l -> k v]} {
            dict set res [string tolower $k] $v
        } elseif {[regexp {^\s*RES(?:ULT)?\s+(\S+)\s+(\S+)} $l -> k v]} {
            dict set res [string tolower $k] $v
        }
    }
    return $res
}

proc spice::problems {text} {
    variable PROBLEMS
    set bad {}
    foreach pat $PROBLEMS {
        foreach l [regexp -all -inline -nocase -line "^.*$pat.*\$" $text] { lappend bad [string trim $l] }
    }
    return [lsort -unique $bad]
}

proc spice::start {dir deckfile text args} {
    variable seq; variable runs
    set o [dict create -log [file rootname $deckfile].log -need {} -strict 1]
    if {[llength $args] % 2} { fail "option '[lindex $args end]' has no value" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { fail "unknown option '$k' (known: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    setup $dir
    set dir [file normalize $dir]
    set f [open $dir/$deckfile w]; puts $f $text; close $f
    set ::env(PDK) ihp-sg13g2
    set h spice[incr seq]
    set ch [open [list | sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $dir $deckfile [dict get $o -log]] r]
    fconfigure $ch -blocking 0
    dict set runs $h [dict merge $o [dict create dir $dir deck $deckfile done 0 status 0]]
    fileevent $ch readable [list spice::ended $h $ch]
    return $h
}

proc spice::ended {h ch} {
    variable runs; variable finished
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set st 0
    if {[catch {close $ch} msg opt]} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    dict set runs $h status $st
    dict set runs $h done 1
    incr finished
}

proc spice::done {h} {
    variable runs
    if {![dict exists $runs $h]} { fail "no run '$h'" }
    return [dict get $runs $h done]
}

proc spice::wait {h} {
    variable runs
    if {![dict exists $runs $h]} { fail "no run '$h' (or waited for already)" }
    while {![dict get $runs $h done]} { vwait ::spice::finished }
    set r [dict get $runs $h]
    dict unset runs $h
    dict with r {}
    set sp $dir/$deck
    set lf $dir/${-log}
    set log ""
    if {[file exists $lf]} { set f [open $lf]; set log [read $f]; close $f }
    set why {}
    if {${-strict}} {
        lappend why {*}[problems $log]
        if {$status != 0} { lappend why "ngspice exited with status $status" }
    }
    set res [results $log]
    set miss {}
    foreach k ${-need} { if {![dict exists $res [string tolower $k]]} { lappend miss $k } }
    if {[llength $miss]} { lappend why "result [join $miss {, }] missing (the run did not finish)" }
    if {[llength $why]} {
        set tail [join [lrange [split [string trim $log] \n] end-8 end] \n]
        fail "ngspice failed on $sp: [join $why {; }] (log $lf):\n$tail"
    }
    return $res
}

proc spice::run {dir deckfile text args} {
    return [wait [start $dir $deckfile $text {*}$args]]
}

proc spice::batch {dir items args} {
    variable runs; variable finished
    set jobs 1
    set rest {}
    foreach {k v} $args {
        if {$k eq "-jobs"} { set jobs $v } else { lappend rest $k $v }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} { fail "batch: -jobs '$jobs' is not a whole number >= 1" }
    set queue $items
    set started {}
    set running {}
    set err {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            lassign [lindex $queue 0] name text
            set queue [lrange $queue 1 end]
            if {[catch {start $dir $name.sp $text {*}$rest} h]} { set err $h; set queue {}; break }
            lappend started $name $h
            lappend running $h
        }
        if {![llength $running]} break
        while {[lsearch -exact [lmap h $running {dict get $runs $h done}] 1] < 0} {
            vwait ::spice::finished
        }
        set running [lmap h $running {expr {[dict get $runs $h done] ? [continue] : $h}}]
    }
    set out [dict create]
    set first {}
    foreach {name h} $started {
        if {[catch {wait $h} r]} {
            if {$first eq ""} { set first $r }
        } else { dict set out $name $r }
    }
    if {$first ne ""} { return -code error -errorcode SEHOLD $first }
    if {$err ne ""} { return -code error -errorcode SEHOLD $err }
    return $out
}
