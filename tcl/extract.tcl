# tcl/extract.tcl: the one Magic extraction of sehold (namespace extract),
# sourced inside Magic. Used by the cell build (tcl/template.tcl,
# sehold::finish), the re-extraction of a GDS (tests/mutation/extract.tcl),
# the LVS harness of a device-less cell (scripts/lvs_netgen.sh) and the kit
# reference cells (tcl/kit_extract.tcl -> build/kit/).
#
#   extract::cell CELL OUTDIR ?KINDS?
#       Extracts CELL, a cell in Magic's database (built in this session, or
#       read with `gds read`), and writes, for each kind of KINDS (default
#       {lvs pex}, in that order):
#         lvs  OUTDIR/CELL.lvs.spice  extract style ngspice(lvs); extract do
#              local; extract all; ext2spice lvs            (netgen LVS)
#         pex  OUTDIR/CELL.pex.spice  extract style ngspice(); extract do
#              local, capacitance, coupling; extract all; ext2spice cthresh 0,
#              rthresh 0                                   (simulation, C parasitics)
#       Magic works in a private folder OUTDIR/tmp.extract.CELL.PID (its .ext
#       files go there); the netlists are renamed into OUTDIR only when every
#       kind was written, and the private folder is removed, so OUTDIR never
#       holds a half-written netlist. The working directory is kept.
#       -> the list of files written. A Tcl error (-errorcode SEHOLD, message
#       "extract: ...") if CELL is not in the database, KINDS is not a subset
#       of {lvs pex}, or ext2spice wrote nothing; nothing is written then.
#       A flat deck (a kit cell read from the kit GDS has pin labels but no
#       Magic ports) is written as Magic gives it, without .subckt lines: the
#       netlist preparation wraps it (tcl/spice.tcl, spice::prep -ports).

namespace eval extract {}

proc extract::fail {msg} { return -code error -errorcode SEHOLD "extract: $msg" }

proc extract::cell {cell outdir {kinds {lvs pex}}} {
    foreach k $kinds {
        if {$k ni {lvs pex}} { fail "unknown kind '$k' (known: lvs pex)" }
    }
    if {![llength $kinds]} { fail "no kind to extract (lvs, pex)" }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { fail "cell $cell is not in Magic's database" }
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set tmp $outdir/tmp.extract.$cell.[pid]
    file delete -force $tmp
    file mkdir $tmp
    set cwd [pwd]
    set rc [catch {
        cd $tmp
        load $cell
        select top cell
        # the two orders of the build (lvs first, then pex): each kind's
        # commands set everything its netlist depends on
        foreach k {lvs pex} {
            if {$k ni $kinds} continue
            switch -- $k {
                lvs {
                    extract style ngspice(lvs)
                    extract do local
                    extract all
                    ext2spice lvs
                    ext2spice -o $cell.lvs.spice
                }
                pex {
                    extract style ngspice()
                    extract do local
                    extract do capacitance
                    extract do coupling
                    extract all
                    ext2spice cthresh 0
                    ext2spice rthresh 0
                    ext2spice -o $cell.pex.spice
                }
            }
            if {![file exists $tmp/$cell.$k.spice]} { error "ext2spice wrote no $k netlist for $cell" }
        }
    } msg]
    cd $cwd
    if {$rc} {
        file delete -force $tmp
        fail "$cell: $msg"
    }
    set out {}
    foreach k $kinds {
        file rename -force $tmp/$cell.$k.spice $outdir/$cell.$k.spice
        lappend out $outdir/$cell.$k.spice
    }
    file delete -force $tmp
    return $out
}
