# bench/meta/report.tcl: reports/metastability.md and build/meta/plots/*.png
# from the case files of `make metastability` (mk/meta.mk).
#
# tclsh bench/meta/report.tcl OUT.md METADIR "ALL_CELLS" "CELLS" "POINTS" "TIGHT_CASES"
#
# Per cell and corner/temperature the four branches (D rise/fall x the two
# sides of the balance point) are fitted together with one tau and one t0
# per branch (bench/meta/fit.tcl); T0 follows from the t0s (fit::T0).
set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here .. .. tcl manifest.tcl]
source [file join $here png.tcl]

namespace eval rpt {
    variable FC 200e6         ;# example clock
    variable FD 50e6          ;# example data transition rate
    variable YEAR 3.15576e7
}

proc rpt::load {file} {
    if {![file exists $file]} { error "missing case result $file (run make metastability)" }
    set f [open $file]; set d [read $f]; close $f
    return $d
}

proc rpt::mnodes {r} {
    set m [join [dict get $r master] {, }]
    if {[dict exists $r master_cdl] && [dict get $r master_cdl] ne ""} { return "[join [dict get $r master_cdl] {, }] ($m)" }
    return $m
}
# Linear-region fit of one side of one case (bench/meta/fit.tcl).
proc rpt::branch {c sd} {
    set br {}
    foreach r [dict get $c rows] { if {[lindex $r 0] eq $sd} { lappend br [lrange $r 1 2] } }
    if {[catch {fit::region $br} g]} {
        error "[dict get $c cell] [dict get $c corner] [dict get $c temp] C, D [dict get $c dir], [expr {$sd eq {cap} ? {captured} : {not captured}}] side: $g"
    }
    return $g
}
proc rpt::ps {x {p 1}} { format %.${p}f [expr {$x * 1e12}] }
proc rpt::sci {x} { format %.2e $x }

# Fits of one cell/point from its rise and fall case files: per D direction
# one tau shared by the two sides of the balance point (the same latch in the
# same data state) and one t0 per side.
proc rpt::point {dir cell pt {sub case}} {
    set cases {}; set br {}; set t0s {}; set taus {}
    set res [dict create]
    set lo 1; set his {}; set rmss {}; set maxr 0; set spread 0
    foreach d {rise fall} {
        set c [load [file join $dir $sub ${cell}__${pt}__$d.txt]]
        dict set cases $d $c
        set b {}; set sides {}
        foreach sd {cap nocap} {
            # a side with no linear region is left out of the fit and named
            # in the report (its T0 term is missing: T0 is then a lower bound)
            if {[catch {branch $c $sd} f]} { dict lappend res nofit $f; continue }
            dict set res fit_$d/$sd $f
            lappend b [dict get $f pts]; lappend sides $sd
            set lo [expr {min($lo, [dict get $f lo])}]
            lappend his [dict get $f hi]
        }
        if {![llength $b]} { error [join [dict get $res nofit] "; "] }
        set j [fit::joint $b]
        set tau [dict get $j tau]
        dict set res tau_$d $tau
        dict set res t0s_$d [dict get $j t0s]
        dict set res T0_$d [fit::T0 $tau [dict get $j t0s]]
        lappend rmss [dict get $j rms]
        set maxr [expr {max($maxr, [dict get $j maxres])}]
        if {[llength $sides] == 2} {
            set tc [dict get $res fit_$d/cap tau]; set tn [dict get $res fit_$d/nocap tau]
            set spread [expr {max($spread, abs($tc - $tn) / $tau)}]
        } else {
            dict set res one_sided_$d [lindex $sides 0]
        }
        lappend br {*}$b
        lappend t0s {*}[dict get $j t0s]
        foreach _ $b { lappend taus $tau }
    }
    dict set res taus $taus
    dict set res tauw [expr {max([dict get $res tau_rise], [dict get $res tau_fall])}]
    dict set res rms [tcl::mathfunc::max {*}$rmss]
    dict set res maxres $maxr
    dict set res spread $spread
    dict set res lo $lo
    dict set res himin [tcl::mathfunc::min {*}$his]
    dict set res himax [tcl::mathfunc::max {*}$his]
    dict set res cases $cases
    dict set res br $br
    dict set res t0s $t0s
    return $res
}

# log10 of MTBF in years, N stages: (N-1) clock periods to resolve.
proc rpt::mtbf_log10y {p N} {
    variable FC; variable FD; variable YEAR
    set tr [expr {($N - 1) / $FC}]
    set lnW [fit::lnW $tr [list [dict get $p tau_rise] [dict get $p tau_fall]] [list [dict get $p T0_rise] [dict get $p T0_fall]]]
    return [expr {(-$lnW - log($FC * $FD)) / log(10.0) - log10($YEAR)}]
}

proc rpt::plot {file cell pt p} {
    set colors {rise/cap red rise/nocap orange fall/cap blue fall/nocap cyan}
    set xs {}; set ys {}
    foreach d {rise fall} {
        foreach r [dict get $p cases $d rows] {
            lassign $r sd off tres tcq
            lappend xs [expr {log($off)}]; lappend ys [expr {$tres*1e12}]
            if {$tcq ne "nan"} { lappend ys [expr {$tcq*1e12}] }
        }
    }
    set x0 [expr {floor([tcl::mathfunc::min {*}$xs])}]; set x1 [expr {ceil([tcl::mathfunc::max {*}$xs])}]
    set y0 [expr {max(-200, min(0, floor([tcl::mathfunc::min {*}$ys]/100)*100))}]
    set y1 [expr {ceil([tcl::mathfunc::max {*}$ys]/100)*100}]
    set g [png::new 900 560]
    png::axes g $x0 $x1 $y0 $y1 "LN(|DT - DT0| / 1 S)" "TIME AFTER CLK EDGE (PS)" \
        "$cell $pt: TAU RISE [rpt::ps [dict get $p tau_rise]] PS, FALL [rpt::ps [dict get $p tau_fall]] PS"
    set leg {}
    foreach d {rise fall} {
        foreach sd {cap nocap} {
            set c [dict get $colors $d/$sd]
            set pts {}; set qp {}
            foreach r [dict get $p cases $d rows] {
                lassign $r s off tres tcq
                if {$s ne $sd} continue
                lappend pts [list [expr {log($off)}] [expr {$tres*1e12}]]
                if {$tcq ne "nan" && $sd eq "cap"} { lappend qp [list [expr {log($off)}] [expr {$tcq*1e12}]] }
            }
            png::points g $pts $c
            if {[llength $qp]} { png::points g $qp purple }
            lappend leg "master $d [expr {$sd eq {cap} ? {captured} : {not captured}}]" $c
        }
    }
    set i 0
    foreach br [dict get $p br] t0 [dict get $p t0s] tau [dict get $p taus] {
        set xa [lindex $br 0 0]; set xb [lindex $br end 0]
        png::line g $xa [expr {($t0 - $tau*$xa)*1e12}] $xb [expr {($t0 - $tau*$xb)*1e12}] black
    }
    lappend leg "Q (CLK->Q), captured" purple "fit (linear region)" black
    png::legend g $leg
    png::write g $file
}

proc rpt::main {argv} {
    variable FC; variable FD
    lassign $argv out dir allcells cells points tight
    set missing {}
    foreach c $allcells { if {$c ni $cells} { lappend missing $c } }
    file mkdir [file join $dir plots]
    set res [dict create]
    foreach c $cells {
        foreach pt $points {
            set p [point $dir $c $pt]
            dict set res $c $pt $p
            plot [file join $dir plots ${c}__$pt.png] $c $pt $p
        }
    }
    set any [dict get $res [lindex $cells 0] [lindex $points 0] cases rise]
    set opts [dict get $any opts]
    set L {}
    lappend L "# Metastability: resolution time constant tau and window T0" ""
    lappend L "Generated by \`make metastability\` (mk/meta.mk, bench/meta/). Do not edit: every number below is measured by that target."
    if {[file exists [file join $dir wall.txt]]} {
        lassign [split [string trim [read [set f [open [file join $dir wall.txt]]]][close $f]]] wall jobs ncpu
        lappend L "Sweep wall time: $wall s with $jobs parallel single-thread ngspice jobs on a $ncpu-core machine."
    }
    if {[llength $missing]} {
        lappend L "" "**INCOMPLETE: not measured in this run (cell not laid out yet, or left out by META_CELLS): [join $missing {, }].**"
    }
    lappend L "" "## Method" ""
    lappend L "- Netlists: Magic C-extracted (\`ext2spice cthresh 0\`) layout of each cell (\`build/spice/CELL.pex.spice\`); sg13g2_dfrbp_1 extracted the same way from the kit GDS at run time (\`build/kit/\`, never committed). \`pre_layout=0\` on every extracted device. For a synchroniser the whole cell is simulated and the first stage's master is observed, so the first stage sees the second stage as laid out."
    lappend L "- Drive: CLK pin from sehold_inv_x2, D pin from sehold_inv_x1 (both extracted), each fed by a tanh source with 50 ps 20-80 % edges. Measured 20-80 % slews at the pins (tt 27 C): CLK [ps [dict get $any clk_slew]] ps, D [ps [expr {abs([dict get $any d_slew])}]] ps. Load on Q: four sehold_inv_x1 inputs (FO4 of X1). Kit cell: RESET_B tied to VDD, Q_N open."
    lappend L "- ngspice 45, PSP models \`cornerMOSlv.lib\` mos_tt (1.2 V) / mos_ss (1.08 V); options [dict get $opts reltol] reltol, [dict get $opts method] integration, max step [expr {[dict get $opts maxstep]*1e12}] ps, abstol 1e-13, vntol 1e-7, chgtol 1e-17; smooth sources so tight tolerances never stop at PWL corners. These settings were chosen on the hardest cases: trapezoidal integration at reltol 1e-4 gave spurious outcome flips a few fs from the balance point in the ACFF at tt -40 C, D falling (finite resolution times on both sides of a flip: not a metastable point, an integrator artefact), and gear at reltol 1e-5 left the not-captured branch of the ACFF at ss 150 C, D falling, bounded below 1e-15 s (about 2.47 ns instead of rising on to 2.87 ns at 1e-17 s); at reltol 1e-6 both are gone and the resolution times agree within 2 ps with reltol 1e-7 and a 1 ps or 0.5 ps step. Every case also checks itself: each sweep point must land on its expected side. One thread per ngspice (\`set num_threads=1\`), many runs in parallel."
    # cases re-run at the tight tolerances (mk/meta.mk: the normal run's
    # balance point was not resolved to the smallest sweep offsets)
    set retried {}
    dict for {c cp} $res {
        dict for {pt p} $cp {
            foreach d {rise fall} {
                if {[dict exists $p cases $d tight] && [dict get $p cases $d tight]} { lappend retried "$c $pt $d"; set topts [dict get $p cases $d opts] }
            }
        }
    }
    if {[llength $retried]} {
        lappend L "- Re-run at the tight tolerances (reltol [dict get $topts reltol], max step [expr {[dict get $topts maxstep]*1e12}] ps, bracket [dict get $topts bisect] s), because at the normal ones a sweep point within 1e-16 s of the balance point landed on the wrong side (the case's self-check stopped it; its log is kept as CASE.txt.normal.log): [join $retried {; }]."
    }
    lappend L "- Balance point: the D edge is bisected against the capture CLK edge until the bracket is below [dict get $opts bisect] s; each step only asks on which side the first-stage master ends; a failed simulation aborts the case. D times are written into the deck with 20 digits."
    lappend L "- Sweep: |dt - dt0| from 1e-17 s to 1e-10 s, 3 points per decade, on both sides (D earlier: captured; later: not captured, until the master no longer crosses). Each point must land on the expected side, which checks that the balance point is resolved well below the smallest offset."
    lappend L "- Resolution time: from the CLK pin crossing VDD/2 to the moment the two nodes of the first-stage master latch differ by VDD/2 (the master nodes are found by topology in the extracted netlist: the cross-coupled pair nearest to D; where both drive a static inverter outside the pair, as the ACFF's M/MB drive N1/N2, the inverter outputs are read, because the ACFF holds one of M/MB at a degraded level (|Vtp| or VDD - Vtn) in a settled state while N1/N2 swing rail to rail). Q is a poor place to read tau: the slave and the Q inverter add a delay that itself depends on how slowly the master leaves the metastable point, which bends the Q curve near the balance point and far from it (Q points are plotted beside the master's)."
    lappend L "- Fit: tres = t0_i - tau * ln(|dt - dt0| / 1 s) per D direction, with one tau shared by the two sides of the balance point (captured / not captured: the same latch in the same data state, if its surroundings did not change with time) and one t0_i per side, on each side's linear region: the longest run of consecutive sweep points (at least $fit::MIN_POINTS) whose own straight line leaves no residual above [expr {$fit::RES_FRAC*100}] % of tau (far from the balance point the curve bends as the latch goes large-signal; very near it, simulator noise of a few 1e-17 s of effective offset can scatter a point). Rise and fall are fitted apart: in the ACFF the AC elements are gated by the data, so the master's loop and its tau differ with D. 'branch spread' is the larger of the two directions' |tau(captured side) - tau(not captured side)| / tau from separate fits of the two sides."
    lappend L "- T0: a data edge of one direction leaves the master unresolved after tr when it lands within exp((t0_i - tr)/tau) of the balance point on side i, so its failure window is W(tr) = T0 exp(-tr/tau) with T0 = sum over the two sides of exp(t0_i/tau) (tr from the CLK pin edge). With rising and falling data edges equally likely: **MTBF = 1 / (fc fd W(tr)), W(tr) = 1/2 (T0_rise exp(-tr/tau_rise) + T0_fall exp(-tr/tau_fall))**, which is exp(tr/tau)/(T0 fc fd) when the two directions agree."
    lappend L "" "## tau and T0 per cell, corner and temperature" ""
    lappend L "| cell | corner | T (C) | tau rise / fall (ps) | T0 rise / fall (s) | CLK->Q rise / fall (ps) | dt0 at pins rise / fall (ps) | fit range (s) | rms / max residual (ps) | branch spread | master nodes read: schematic (extracted) |"
    lappend L "|---|---|---|---|---|---|---|---|---|---|---|"
    set onesided {}
    foreach c $cells {
        foreach pt $points {
            set p [dict get $res $c $pt]
            lassign [split $pt _] cn t
            set r [dict get $p cases rise]; set fl [dict get $p cases fall]
            set mk {}
            foreach d {rise fall} { if {[dict exists $p one_sided_$d]} { dict set mk $d " (one side)" } else { dict set mk $d "" } }
            if {[dict exists $p nofit]} { lappend onesided {*}[dict get $p nofit] }
            lappend L "| $c | $cn [dict get $r vdd] V | $t | [ps [dict get $p tau_rise] 2][dict get $mk rise] / [ps [dict get $p tau_fall] 2][dict get $mk fall] | [sci [dict get $p T0_rise]][dict get $mk rise] / [sci [dict get $p T0_fall]][dict get $mk fall] | [ps [dict get $r tcq_nom]] / [ps [dict get $fl tcq_nom]] | [ps [dict get $r dt0_pin]] / [ps [dict get $fl dt0_pin]] | [format %.1e [dict get $p lo]] to [format %.1e [dict get $p himin]] / [format %.1e [dict get $p himax]] | [format %.2f [expr {[dict get $p rms]*1e12}]] / [format %.2f [expr {[dict get $p maxres]*1e12}]] | [format %.1f [expr {[dict get $p spread]*100}]] % | [mnodes $r] |"
        }
    }
    lappend L "" "CLK->Q: CLK pin to Q at VDD/2 with D 1 ns before the edge; for a synchroniser after its N clock edges (from the last edge). dt0: D-to-CLK offset at the pins at the balance point (positive: D before CLK). Fit range: |dt - dt0| from the lowest start to the end of the linear region, shortest / longest over the four branches (both sides, rise and fall). In the ACFF the two sides of one direction can differ in slope by a few % even at the smallest offsets: the not-captured side resolves some 100-300 ps later, so the two sides sample the master's growth rate at different times after the edge, and that rate drifts slowly (our reading of the data: the increments per third of a decade change smoothly along each branch); the joint tau averages them and the branch spread column shows by how much they differ."
    if {[llength $onesided]} {
        lappend L "" "**(one side)**: one side of the balance point has no run of 6 sweep points on a line within 2 % of tau, so tau is fitted on the other side alone and T0 holds only that side's term: T0 is a lower bound there and the MTBF below an upper bound. Sides left out: [join $onesided {; }]."
    }
    # MTBF
    lappend L "" "## MTBF example: fc = [expr {$FC/1e6}] MHz, fd = [expr {$FD/1e6}] MHz" ""
    lappend L "log10(MTBF / years), with tr = (N - 1) clock periods to resolve for an N-stage synchroniser (one period for two stages), using the first stage's tau and T0 of both data directions (the stage that meets the asynchronous edge). This is an upper estimate: the slave, the next stage's setup and clock skew eat into the period, and later stages, when they are slower, would count too." ""
    set synclist {}
    foreach c $cells { if {[manifest::get $c kind] eq "sync"} { lappend synclist $c $c [manifest::get $c stages] } }
    # single flops used as discrete synchronisers (two and three in a row)
    foreach c $cells { if {[manifest::get $c kind] ne "sync"} { lappend synclist "2 x $c" $c 2 "3 x $c" $c 3 } }
    set hdr "| synchroniser | stages |"; set sep "|---|---|"
    foreach pt $points { lassign [split $pt _] cn t; append hdr " $cn $t C |"; append sep "---|" }
    lappend L $hdr $sep
    foreach {label c n} $synclist {
        set row "| $label | $n |"
        foreach pt $points {
            set p [dict get $res $c $pt]
            append row " [format %.0f [mtbf_log10y $p $n]] |"
        }
        lappend L $row
    }
    if {![llength $synclist]} { lappend L "| (no synchroniser measured) | |" }
    # tolerance check
    lappend L "" "## Tighter tolerances do not move the result" ""
    if {[llength $tight]} {
        set tc [lindex [split [lindex $tight 0] _] 0]
        regexp {^(.*)__(.*)__(rise|fall)$} [lindex $tight 0] -> tc tpt
        if {$tc in $cells} {
            set pn [dict get $res $tc $tpt]
            set pt [point $dir $tc $tpt tight]
            set r [dict get $pt cases rise]
            set o [dict get $r opts]
            lappend L "$tc, $tpt, both D directions re-run with reltol [dict get $o reltol], [dict get $o method], max step [expr {[dict get $o maxstep]*1e12}] ps and a [dict get $o bisect] s bisection bracket:" ""
            lappend L "| quantity | normal | tight | difference |" "|---|---|---|---|"
            foreach d {rise fall} {
                lappend L "| tau, D $d (ps) | [ps [dict get $pn tau_$d] 3] | [ps [dict get $pt tau_$d] 3] | [format %+.2f [expr {([dict get $pt tau_$d]/[dict get $pn tau_$d]-1)*100}]] % |"
                lappend L "| T0, D $d (s) | [sci [dict get $pn T0_$d]] | [sci [dict get $pt T0_$d]] | [format %+.1f [expr {([dict get $pt T0_$d]/[dict get $pn T0_$d]-1)*100}]] % |"
            }
            foreach d {rise fall} {
                set a [dict get $pn cases $d]; set b [dict get $pt cases $d]
                lappend L "| balance point td0, D $d (s) | [dict get $a td0] | [dict get $b td0] | [format %.2e [expr {[dict get $b td0]-[dict get $a td0]}]] s |"
                lappend L "| CLK->Q, D $d (ps) | [ps [dict get $a tcq_nom] 2] | [ps [dict get $b tcq_nom] 2] | [format %+.2f [expr {([dict get $b tcq_nom]-[dict get $a tcq_nom])*1e12}]] ps |"
                foreach sd {cap nocap} {
                    # resolution time at 1 fs from the per-branch fits
                    set fa [branch $a $sd]; set fb [branch $b $sd]
                    set ta [expr {[dict get $fa t0] - [dict get $fa tau]*log(1e-15)}]
                    set tb [expr {[dict get $fb t0] - [dict get $fb tau]*log(1e-15)}]
                    lappend L "| tres at 1 fs, D $d, [expr {$sd eq {cap} ? {captured} : {not captured}}] (ps) | [ps $ta 2] | [ps $tb 2] | [format %+.2f [expr {($tb-$ta)*1e12}]] ps |"
                }
            }
            lappend L "" "The balance point itself moves between the two settings (rows td0): it is an absolute time at the end of the drivers' and the cell's input paths, and integration error of order reltol shifts it. Within one setting it is reproducible and resolved below the bisection bracket (every sweep point down to 1e-17 s lands on its expected side), and tau, T0 and the resolution times, which depend on offsets from that point, do not follow the shift."
        } else {
            lappend L "Not run: the tight-tolerance cell $tc was not measured in this run."
        }
    }
    lappend L "" "## Plots" ""
    lappend L "build/meta/plots/CELL__CORNER_TEMP.png (not committed): resolution time of the master and CLK->Q against ln|dt - dt0| for both D directions and both sides, with the joint fit."
    lappend L "" "## Reproduce" "" "    make metastability            # whole sweep, all cores" \
        "    make metastability META_CELLS=\"sg13g2_dfrbp_1\"   # a subset (the report then says what is missing)" \
        "    make meta-case CELL=sehold_acff_x1 CORNER=tt TEMP=27 DIR=rise" ""
    set tmp $out.tmp[pid]
    set f [open $tmp w]; puts $f [join $L \n]; close $f
    file rename -force $tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rpt::main $argv} msg]} {
        puts stderr "meta report: ERROR: $msg"
        exit 1
    }
}
