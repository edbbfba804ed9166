# xcheck/tolerances.tcl: the one table of limits of the independent suite.
# An entry passes when |liberty - sim| <= max(abs, rel * |sim|).
# Each limit must catch a factor of 2 (a 50 % or 100 % error), a swapped
# rise/fall pair wherever the pair differs by more than the limit (the suite
# prints where it does not), a flipped sense, setup filed as hold and min or
# max filed as the mean; and must sit above the disagreement of two honest
# benches (different step control, waveform sampling, measurement code).
namespace eval xtol {
    # kind       rel   abs   unit  reason
    variable TABLE {
        delay       0.05  0.003  ns  "two benches agree to ~1 %; 5 % is 20x below a factor 2; 3 ps covers the time-step noise of 10 ps delays"
        transition  0.05  0.003  ns  "as delay: 20-80 % times of the same waveforms"
        constraint  0.05  0.008  ns  "setup/hold: char's search stops at 2 ps, this one at 1 ps, push-out reference noise ~2 ps; 8 ps is 10x below the 60-90 ps that separate this library's hold rise and fall or setup and hold"
        mpw         0.05  0.008  ns  "as constraint"
        capacitance 0.05  0.0001 pF  "charge over one edge; 5 % catches x2 and the Miller spread of different slews; 0.1 fF floor for sub-fF pins"
        leakage     0.05  0.5    pW  "settled static current; 5 % separates the mean from the max state where the spread is larger (else printed as harmless); 0.5 pW floor for device-less cells"
        power       0.10  0.0001 pJ  "energies are differences of supply integrals; 10 % catches x2 and swapped edges that differ by more; 0.1 fJ floor for near-zero arcs"
        level       0.00  0.02   VDD "a tie output within 2 % of its rail"
        current     0.05  0.01   uA  "a tie output's DC current into the opposite rail (reports/cells.md drive; no other kind is a current): one operating point, two benches agree to well under 1 %; 5 % catches x2 and a wrong holding voltage or device; 10 nA floor"
    }
}
proc xtol::get {kind} {
    variable TABLE
    foreach {k rel abs unit why} $TABLE { if {$k eq $kind} { return [list $rel $abs] } }
    return -code error "xcheck: no tolerance for '$kind'"
}
# band (absolute) around a simulated value
proc xtol::band {kind sim} {
    lassign [get $kind] rel abs
    return [expr {max($abs, $rel * abs($sim))}]
}
proc xtol::ok {kind lib sim} {
    expr {abs($lib - $sim) <= [band $kind $sim]}
}

# tclsh xcheck/tolerances.tcl: print the table
if {[info script] eq $argv0} {
    puts "| kind | rel | abs | unit | reason |\n|---|---|---|---|---|"
    foreach {k rel abs unit why} $xtol::TABLE { puts "| $k | $rel | $abs | $unit | $why |" }
}
