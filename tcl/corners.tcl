# The process corners of sehold, declared once: every bench, the
# characteriser, the Liberty list, the gate's checks and the judge read them
# here (Tcl: source this file; Make and shell: `tclsh tcl/corners.tcl KEY`).
#
#   SUPPLY       process corner -> its supply (V): the kit's models mos_tt,
#                mos_ss, mos_ff with the kit's nominal, -10 % and +10 % VDD
#   CORNERS      characterisation corner -> {model vdd temp}, named
#                <process>_<vdd>V_<temp>C (m for minus) as the kit's Liberty
#   LIB_CORNERS  the corners written to views/lib (tt_1p20V_25C is for the
#                calibration against the kit's own 25 C typical Liberty)
#   CAL_CORNERS  the corners of the calibration on kit cells (make lib-cal)
#   CHECK_TEMP   process corner -> temperature of the gate's functional checks
#                (sim/, bench/ff/func.tcl): tt at 27 C, ss at its hot 125 C
#
#   tclsh tcl/corners.tcl lib | cal | all      corner names, one line
#   tclsh tcl/corners.tcl supply PROCESS       its VDD
namespace eval corners {
    variable SUPPLY {tt 1.2 ss 1.08 ff 1.32}
    variable CORNERS [dict create \
        tt_1p20V_m40C {model mos_tt vdd 1.20 temp -40} \
        tt_1p20V_27C  {model mos_tt vdd 1.20 temp 27} \
        tt_1p20V_125C {model mos_tt vdd 1.20 temp 125} \
        tt_1p20V_150C {model mos_tt vdd 1.20 temp 150} \
        ss_1p08V_125C {model mos_ss vdd 1.08 temp 125} \
        ss_1p08V_150C {model mos_ss vdd 1.08 temp 150} \
        ff_1p32V_m40C {model mos_ff vdd 1.32 temp -40} \
        tt_1p20V_25C  {model mos_tt vdd 1.20 temp 25} \
    ]
    variable LIB_CORNERS {tt_1p20V_m40C tt_1p20V_27C tt_1p20V_125C tt_1p20V_150C
                          ss_1p08V_125C ss_1p08V_150C ff_1p32V_m40C}
    variable CAL_CORNERS {tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C}
    variable CHECK_TEMP {tt 27 ss 125}
}

# Each corner's supply must be its process's (one fact, two spellings)
dict for {c v} $corners::CORNERS {
    set p [string range [dict get $v model] 4 end]
    if {[dict get $v vdd] != [dict get $corners::SUPPLY $p]} {
        error "tcl/corners.tcl: corner $c has vdd [dict get $v vdd], process $p is [dict get $corners::SUPPLY $p] V"
    }
}

proc corners::supply {process} {
    variable SUPPLY
    if {![dict exists $SUPPLY $process]} {
        return -code error -errorcode SEHOLD "unknown corner '$process' (known: [join [dict keys $SUPPLY] {, }])"
    }
    return [dict get $SUPPLY $process]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        lib    { puts [join $corners::LIB_CORNERS] }
        cal    { puts [join $corners::CAL_CORNERS] }
        all    { puts [dict keys $corners::CORNERS] }
        supply { if {[catch {puts [corners::supply [lindex $argv 1]]} m]} { puts stderr $m; exit 2 } }
        default { puts stderr "usage: tclsh tcl/corners.tcl lib|cal|all|supply PROCESS"; exit 2 }
    }
}
