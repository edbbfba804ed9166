# tcl/kit.tcl: the one table of which IHP SG13G2 kit files each sehold tool
# opens, and the check every entry point runs before anything else.  A tool
# whose kit files are not all there stops with exit 2 and names each missing
# path under $PDK_ROOT/ihp-sg13g2 (or says that PDK_ROOT is unset or empty),
# instead of failing later in a way that hides the cause.
#
#   Tcl tools:      source tcl/kit.tcl; kit::require TOOL   (exits 2 on a gap)
#                   kit::problems TOOL  -> the messages, {} when all is there
#   Python / bash:  tclsh tcl/kit.tcl require TOOL          (exit 0 or 2)
#                   tclsh tcl/kit.tcl files TOOL            (the paths, one a line)
#                   tclsh tcl/kit.tcl tools                 (the table)
#
# Each list holds the kit files the tool opens itself or hands to a tool it
# runs (ngspice reads the models and OSDI files that .spiceinit names).
namespace eval ::kit {
    # groups of kit files, relative to $PDK_ROOT/ihp-sg13g2
    variable GROUPS [dict create \
        magic       {libs.tech/magic/ihp-sg13g2.magicrc libs.tech/magic/ihp-sg13g2.tech
                     libs.tech/magic/ihp-sg13g2.tcl} \
        ngspice     {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib
                     libs.tech/ngspice/osdi/psp103.osdi} \
        klayout_drc {libs.tech/klayout/tech/drc/run_drc.py} \
        klayout_lvs {libs.tech/klayout/tech/lvs/run_lvs.py libs.tech/klayout/tech/lvs/sg13g2.lvs} \
        klayout_lyp {libs.tech/klayout/tech/sg13g2.lyp} \
        netgen      {libs.tech/netgen/ihp-sg13g2_setup.tcl} \
        std_gds     {libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds} \
        std_cdl     {libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl} \
        std_lef     {libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef} \
        std_lib_typ {libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib} \
        std_lib     {libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
                     libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
                     libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib} \
        std_verilog {libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
                     libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v} \
        tech_lef    {libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef} \
        rcx         {libs.tech/librelane/openrcx/IHP_rcx_patterns.rules} \
    ]
    # tool -> {groups} {entry points}
    variable TOOLS [dict create \
        build       {{magic} {Makefile cell rule, checked before Magic runs tcl/build.tcl (layout and its extraction)}} \
        extract     {{magic} {tests/mutation/extract.sh (Magic re-extraction)}} \
        drc         {{klayout_drc} {scripts/drc_check.py, block/signoff.py drc}} \
        lvs_klayout {{klayout_lvs} {scripts/lvs_klayout.py, block/signoff.py lvs}} \
        lvs_netgen  {{netgen magic} {scripts/lvs_netgen.sh (Magic extracts the fill/tap harness)}} \
        sim         {{ngspice} {sim/run_sim.tcl, sim/limits.tcl}} \
        char        {{ngspice std_lef std_lib_typ} {char/char.tcl (kit LEF and Liberty: calibration cells, -index kit)}} \
        resim       {{ngspice} {char/resim.tcl}} \
        lib_report  {{std_lib} {char/report.tcl (make lib-report: sehold beside the kit Liberty)}} \
        bench       {{ngspice std_cdl std_lef std_verilog} {bench/ff/sim.tcl: bench/ff/*.tcl, bench/meta/*.tcl (kit flops as reference)}} \
        cells_bench {{ngspice std_cdl} {bench/cells/bench.tcl (kit cells: pin order from the kit CDL)}} \
        kit_extract {{magic std_gds} {tcl/kit_extract.tcl (make build/kit/CELL.pex.spice, mk/kit.mk)}} \
        xcheck      {{ngspice} {xcheck/ (xsp::kit_check)}} \
        xor_kit     {{std_gds} {scripts/xor_kit.py}} \
        render      {{klayout_lyp} {scripts/render.py}} \
        block       {{tech_lef rcx klayout_drc klayout_lvs} {block/gate.sh}} \
        block_flow  {{tech_lef rcx} {block/run_flow.sh, block/flow.tcl}} \
        doc_example {{tech_lef} {block/doc_example.sh}} \
    ]
}

# the kit folder, or an error message when PDK_ROOT is unset or empty
proc ::kit::dir {} {
    if {![info exists ::env(PDK_ROOT)]} {
        return -code error "PDK_ROOT is not set (the IHP SG13G2 kit is looked for in \$PDK_ROOT/ihp-sg13g2; e.g. export PDK_ROOT=/opt/pdk)"
    }
    if {[string trim $::env(PDK_ROOT)] eq ""} {
        return -code error "PDK_ROOT is set but empty (the IHP SG13G2 kit is looked for in \$PDK_ROOT/ihp-sg13g2; e.g. export PDK_ROOT=/opt/pdk)"
    }
    return $::env(PDK_ROOT)/ihp-sg13g2
}

# absolute paths of the kit files TOOL uses (needs PDK_ROOT)
proc ::kit::files {tool} {
    variable GROUPS; variable TOOLS
    if {![dict exists $TOOLS $tool]} {
        return -code error "kit.tcl: unknown tool '$tool' (known: [join [dict keys $TOOLS] {, }])"
    }
    set d [dir]
    set out {}
    foreach g [lindex [dict get $TOOLS $tool] 0] {
        foreach f [dict get $GROUPS $g] { lappend out $d/$f }
    }
    return $out
}

# what is wrong for TOOL: a list of messages, {} when every file is there
proc ::kit::problems {tool} {
    if {[catch {files $tool} fs]} { return [list $fs] }
    set out {}
    foreach f $fs {
        if {![file exists $f]} {
            lappend out "kit file missing: $f"
        } elseif {![file isfile $f] || ![file readable $f]} {
            lappend out "kit file not readable: $f"
        }
    }
    if {[llength $out]} {
        lappend out "(PDK_ROOT=$::env(PDK_ROOT); the files $tool uses are listed in tcl/kit.tcl)"
    }
    return $out
}

# stop the process with exit 2 unless every kit file TOOL uses is there
proc ::kit::require {tool} {
    set p [problems $tool]
    if {![llength $p]} return
    foreach m $p { puts stderr "$tool: $m" }
    exit 2
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cmd tool
    switch -- $cmd {
        require {
            if {[llength $argv] != 2} { puts stderr "usage: tclsh tcl/kit.tcl require TOOL"; exit 2 }
            if {![dict exists $kit::TOOLS $tool]} { puts stderr "kit.tcl: unknown tool '$tool' (known: [join [dict keys $kit::TOOLS] {, }])"; exit 2 }
            kit::require $tool
            exit 0
        }
        files {
            if {[catch {kit::files $tool} fs]} { puts stderr $fs; exit 2 }
            puts [join $fs \n]
            exit 0
        }
        tools {
            dict for {t v} $kit::TOOLS {
                lassign $v groups who
                set fs {}
                foreach g $groups { lappend fs {*}[dict get $kit::GROUPS $g] }
                puts "$t ($who):"
                foreach f $fs { puts "    \$PDK_ROOT/ihp-sg13g2/$f" }
            }
            exit 0
        }
        default { puts stderr "usage: tclsh tcl/kit.tcl require|files TOOL | tools"; exit 2 }
    }
}
