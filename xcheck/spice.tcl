# xcheck/spice.tcl: netlists, decks, the ngspice runner and waveform
# measurements of the independent suite (no code shared with char/ or
# bench/).  Decks dump their waveforms with wrdata; every measurement
# (crossings, integrals, values) is made here in Tcl on the dumped points.
namespace eval xsp {
    variable PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    variable JOBS 1
    variable WORK {}
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    # decks run and decks answered from the cache in this process
    variable NRUN 0
    variable NCACHED 0
}

proc xsp::fail {msg} { return -code error -errorcode XCHECK "xcheck: $msg" }

# The kit files the suite uses; a missing kit stops here with their path.
# The list is the project's one table of kit files per tool (tcl/kit.tcl).
proc xsp::kit_check {} {
    variable ROOT
    uplevel #0 [list source [file join $ROOT tcl kit.tcl]]
    set p [::kit::problems xcheck]
    if {[llength $p]} { fail [join $p "\nxcheck: "] }
    if {[auto_execok ngspice] eq ""} { fail "ngspice not found on PATH" }
}

# Subckt text of an extracted cell netlist, with its port order.  Magic's
# C extraction already holds the wiring parasitics, so every kit MOS call
# gets pre_layout=0 (the model's own parasitic estimate off).
proc xsp::netlist {cell file} {
    if {![file exists $file]} { fail "$cell: netlist $file not found (run make)" }
    set f [open $file]; set raw [read $f]; close $f
    set lines {}
    foreach l [split $raw \n] {
        if {[string match +* $l]} { lset lines end "[lindex $lines end] [string range $l 1 end]"; continue }
        lappend lines $l
    }
    set ports {}; set body {}; set inside 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt"} {
            if {[lindex $w 1] ne $cell} { fail "$file: subckt [lindex $w 1], not $cell" }
            set ports [lmap p [lrange $w 2 end] { if {[string match *=* $p]} continue; set p }]
            set inside 1
        }
        if {[regexp -nocase {^x} [lindex $w 0]] && [lsearch -regexp $w {^sg13_lv_[np]mos$}] >= 0
            && [lsearch -glob $w pre_layout=*] < 0} {
            append l " pre_layout=0"
        }
        append body $l \n
    }
    if {!$inside} { fail "$file: no .subckt $cell" }
    return [list $body $ports]
}

# Deck head: the model section and temperature the Liberty names.
proc xsp::head {cond title} {
    return "* xcheck: $title\n.lib cornerMOSlv.lib [dict get $cond model]\n.temp [dict get $cond temp]\n.option reltol=1e-5 abstol=1e-14 method=gear\n"
}

# Linear ramp source: level v0 -> v1 with the 50 % point at t (ns) and a
# (lo..hi) fraction time of 'slew' (ns): full swing in slew/(hi-lo).  A list
# of edges {t slew} alternates the level, starting from v0.  Where two
# ramps overlap (a pulse narrower than its edges) they meet where their
# lines cross, which keeps both 50 % crossings in place.
proc xsp::ramps {v0 v1 edges frac} {
    set pts [list [list 0 $v0]]
    set from $v0; set to $v1
    foreach e $edges {
        lassign $e t sl
        set full [expr {$sl / $frac}]
        set a [expr {$t - $full/2.0}]; set b [expr {$t + $full/2.0}]
        lassign [lindex $pts end] pt pv
        if {$a < $pt} {
            # overlap with the previous ramp's end: replace its end point by
            # the crossing of the two lines
            lassign [lindex $pts end-1] qt qv
            set s1 [expr {($pv - $qv) / ($pt - $qt)}]
            set s2 [expr {($to - $from) / ($b - $a)}]
            set tx [expr {($from - $s2*$a - $qv + $s1*$qt) / ($s1 - $s2)}]
            if {$tx <= $qt} { fail "ramps: edges at $t ns too close" }
            lset pts end [list $tx [expr {$qv + $s1*($tx - $qt)}]]
        } else {
            lappend pts [list $a $from]
        }
        lappend pts [list $b $to]
        lassign [list $to $from] from to
    }
    return "pwl([join [lmap p $pts { format {%.6gn %.6g} {*}$p }] { }])"
}

# Run decks {name text} (each must 'wrdata NAME.dat VECTORS' and end with
# 'echo xcheck_end'), JOBS at once, one ngspice thread each.  A deck whose
# text was run before (same text, any name) is not run again: ngspice is
# deterministic, so its dumped waveforms are the answer.  Returns
# name -> data file.
proc xsp::run {decks} {
    variable WORK; variable JOBS; variable PDK_ROOT; variable NRUN; variable NCACHED
    set cache $WORK/cache
    file mkdir $cache
    if {![file exists $cache/.spiceinit]} {
        set f [open $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit]; set s [read $f]; close $f
        set g [open $cache/.spiceinit w]; puts $g "$s\nset num_threads=1"; close $g
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) $PDK_ROOT
    set todo {}; set out [dict create]
    foreach d $decks {
        lassign $d name text
        set key [format %08x_%d [zlib crc32 $text] [string length $text]]
        set text [string map [list @DAT@ $key.dat] $text]
        dict set out $name $cache/$key.dat
        if {[file exists $cache/$key.ok]} {
            set f [open $cache/$key.sp]; set old [read $f]; close $f
            if {$old eq $text} { incr NCACHED; continue }
            set key ${key}b; # a crc collision: keep both
            set text [string map [list @DAT@ $key.dat] [lindex $d 1]]
            dict set out $name $cache/$key.dat
            if {[file exists $cache/$key.ok]} { incr NCACHED; continue }
        }
        if {[lsearch -exact -index 0 $todo $key] >= 0} continue
        set f [open $cache/$key.sp w]; puts -nonewline $f $text; close $f
        lappend todo [list $key $name]
        incr NRUN
    }
    set running [dict create]
    set cwd [pwd]; cd $cache
    try {
        while {[llength $todo] || [dict size $running]} {
            while {[dict size $running] < $JOBS && [llength $todo]} {
                lassign [lindex $todo 0] key name; set todo [lrange $todo 1 end]
                file delete -force $key.rc
                exec sh -c "ngspice -b $key.sp > $key.log 2>&1; echo \$? > $key.rc.tmp; mv $key.rc.tmp $key.rc" &
                dict set running $key $name
            }
            after 40
            dict for {key name} $running {
                if {![file exists $key.rc]} continue
                dict unset running $key
                set f [open $key.log]; set log [read $f]; close $f
                # ngspice echoes the sentinel after an aborted transient too
                if {![string match "*xcheck_end*" $log] || ![file exists $key.dat]
                    || [regexp {simulation\(s\) aborted|Timestep too small} $log]} {
                    set tail [join [lrange [split [string trim $log] \n] end-6 end] \n]
                    fail "ngspice did not finish $name ($cache/$key.sp):\n$tail"
                }
                close [open $key.ok w]
            }
        }
    } finally { cd $cwd }
    return $out
}

# Read a wrdata file: columns t v1 t v2 ...; returns a dict with 't' and the
# given vector names -> lists.
proc xsp::wave {file names} {
    set f [open $file]; set txt [read $f]; close $f
    set t {}; foreach n $names { set col($n) {} }
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 2*[llength $names]} continue
        lappend t [lindex $w 0]
        set i 1
        foreach n $names { lappend col($n) [lindex $w $i]; incr i 2 }
    }
    if {[llength $t] < 3} { fail "$file: no waveform" }
    set d [dict create t $t]
    foreach n $names { dict set d $n $col($n) }
    return $d
}

# Time (s) of the k-th crossing of level in direction dir (rise|fall|any) at
# or after t0 (s); linear interpolation between points.  {} if none.
proc xsp::cross {w n level dir t0 {k 1}} {
    set t [dict get $w t]; set v [dict get $w $n]
    set len [llength $t]
    for {set i 1} {$i < $len} {incr i} {
        set tb [lindex $t $i]
        if {$tb < $t0} continue
        set va [lindex $v $i-1]; set vb [lindex $v $i]
        set up [expr {$va < $level && $vb >= $level}]
        set dn [expr {$va > $level && $vb <= $level}]
        if {($dir eq "rise" && $up) || ($dir eq "fall" && $dn) || ($dir eq "any" && ($up || $dn))} {
            set ta [lindex $t $i-1]
            set tx [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
            if {$tx < $t0} continue
            if {[incr k -1] == 0} { return $tx }
        }
    }
    return {}
}
# Number of crossings of level between t0 and t1
proc xsp::ncross {w n level t0 t1} {
    set c 0; set tx $t0
    while {1} {
        set tx [cross $w $n $level any $tx]
        if {$tx eq {} || $tx > $t1} { return $c }
        incr c; set tx [expr {$tx + 1e-15}]
    }
}
# Value at time tx (linear interpolation)
proc xsp::at {w n tx} {
    set t [dict get $w t]; set v [dict get $w $n]
    set len [llength $t]
    for {set i 1} {$i < $len} {incr i} {
        if {[lindex $t $i] >= $tx} {
            set ta [lindex $t $i-1]; set tb [lindex $t $i]
            set va [lindex $v $i-1]; set vb [lindex $v $i]
            if {$tb == $ta} { return $vb }
            return [expr {$va + ($vb - $va) * ($tx - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $v end]
}
# Trapezoidal integral of vector n from t0 to t1 (s)
proc xsp::integ {w n t0 t1} {
    set t [dict get $w t]; set v [dict get $w $n]
    set s 0.0
    set len [llength $t]
    for {set i 1} {$i < $len} {incr i} {
        set ta [lindex $t $i-1]; set tb [lindex $t $i]
        if {$tb <= $t0} continue
        if {$ta >= $t1} break
        set va [lindex $v $i-1]; set vb [lindex $v $i]
        if {$ta < $t0} { set va [expr {$va + ($vb-$va)*($t0-$ta)/($tb-$ta)}]; set ta $t0 }
        if {$tb > $t1} { set vb [expr {$va + ($vb-$va)*($t1-$ta)/($tb-$ta)}]; set tb $t1 }
        set s [expr {$s + 0.5*($va + $vb)*($tb - $ta)}]
    }
    return $s
}
proc xsp::mean {w n t0 t1} { expr {[integ $w $n $t0 $t1] / ($t1 - $t0)} }

# Write result rows (one Tcl list a line) whole or not at all
proc xsp::write_rows {file rows} {
    if {$file eq {}} return
    set f [open $file.tmp w]; foreach r $rows { puts $f $r }; close $f
    file rename -force $file.tmp $file
}
# Entry point of a suite tool: main's result is the exit code; an error
# exits 2 (with the Tcl trace unless it is one of the suite's own)
proc xsp::entry {tool main argv} {
    if {[catch {$main $argv} rc opts]} {
        puts stderr "$tool: ERROR: $rc"
        if {[dict get $opts -errorcode] ne "XCHECK"} { puts stderr [dict get $opts -errorinfo] }
        exit 2
    }
    exit $rc
}
