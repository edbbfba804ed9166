# sehold template and layout procedures (Magic Tcl, IHP SG13G2).
#
# Every number of the 5.04 um template lives here and nowhere else; cell
# sources call the procedures below. docs/template.md explains each value
# against the kit rule it satisfies. All coordinates are microns, origin at
# the cell's lower-left boundary corner.

# the one Magic extraction (extract::cell): tcl/extract.tcl
source [file join [file dirname [file normalize [info script]]] extract.tcl]

namespace eval sehold {
    # --- site and rails ------------------------------------------------
    variable SITE_W   0.48      ;# site width = Metal2 pitch
    variable H        5.04      ;# 12 Metal1 tracks of 0.42
    variable RAIL_W   0.48      ;# Metal1 rails, centred on y=0 and y=H
    # --- guard rings (Activ strips 0.30 wide = Cont + 2 x Cnt.c) --------
    variable RING_W   0.30
    variable PT_BOT   {-0.15 0.15}   ;# ptap under VSS rail (contacted)
    variable PT_MID   {1.77 2.07}    ;# ptap mid segment (no contacts)
    variable NT_MID   {2.55 2.85}    ;# ntap mid segment (no contacts)
    variable NT_TOP   {4.89 5.19}    ;# ntap under VDD rail (contacted)
    variable NW_BOT   2.31           ;# NWell lower edge (NW.f to PT_MID)
    variable NW_OUT   0.39           ;# NWell beyond cell edge / top edge
    # --- device rows -----------------------------------------------------
    variable NACT_TOP 1.26           ;# NMOS Activ top edge (fixed)
    variable NACT_MIN 0.48           ;# lowest NMOS Activ edge (pSD.j to PT_BOT)
    variable NBAR     {1.40 1.70}    ;# NMOS gate poly bar
    variable PACT_BOT 3.36           ;# PMOS Activ bottom edge (fixed)
    variable PACT_MAX 4.56           ;# highest PMOS Activ edge (pSD.i, pSD.d1)
    variable PBAR     {2.92 3.22}    ;# PMOS gate poly bar
    variable EDGE_CLR 0.36           ;# Activ keep-out from a cell edge
    variable M2_EDGE  0.355          ;# Metal2 keep-out from the top/bottom edge: a block's
                                     ;# power-grid Via1/Via2 landing reaches 0.145 into the
                                     ;# cell (pdngen, 0.29 high on the rail) + M2.b 0.21
    # --- generator geometry (sg13_lv_*mos, topc 0 botc 0, measured) -----
    variable F_PITCH  0.51           ;# contact column pitch of a finger
    variable N_OFF    {0.0 0.18}     ;# Activ lower-left inside nmos child
    variable P_OFF    {0.31 0.31}    ;# Activ lower-left inside pmos child
    variable CW       0.26           ;# Metal1 width around one contact column
    variable L        0.13
    variable WMIN     0.15

    variable cellname ""
    variable width 0
    variable devcount 0
}

proc sehold::fail {msg} {
    error "sehold: $msg"
}

proc sehold::r {v} { return [format %.3f $v] }

proc sehold::rect {layer x0 y0 x1 y1} {
    box [r $x0] [r $y0] [r $x1] [r $y1]
    paint $layer
}

# Start a cell that is nsites sites wide.
proc sehold::begin {name nsites} {
    variable SITE_W; variable cellname; variable width; variable devcount; variable pins
    set pins {}
    if {![string is integer -strict $nsites] || $nsites < 1} {
        fail "$name: width must be a positive whole number of sites, got '$nsites'"
    }
    set cellname $name
    set width [expr {$nsites * $SITE_W}]
    set devcount 0
    units microns
    snap internal
    load ${name}_gen -silent
    box values 0 0 0 0
}

# Rails, wells and the two guard rings. edges=1 closes both rings inside the
# cell (vertical segments centred on the cell's left and right edges, half of
# each lying in the neighbour, which carries the identical half). edges=0 is
# a tapless cell: only the horizontal segments, closed by its neighbours.
proc sehold::frame {{edges 1}} {
    variable H; variable RAIL_W; variable RING_W; variable width
    variable PT_BOT; variable PT_MID; variable NT_MID; variable NT_TOP
    variable NW_BOT; variable NW_OUT; variable SITE_W
    set W $width
    set h [expr {$RING_W / 2.0}]
    # NWell first: p+ painted later stays p+, n+ tap is drawn inside it.
    rect nwell [expr {-$NW_OUT}] $NW_BOT [expr {$W + $NW_OUT}] [expr {$H + $NW_OUT}]
    # ptap ring (p+ substrate diffusion, psd)
    rect psd 0 [lindex $PT_BOT 0] $W [lindex $PT_BOT 1]
    rect psd 0 [lindex $PT_MID 0] $W [lindex $PT_MID 1]
    # ntap ring (n+ diffusion in NWell, nsd)
    rect nsd 0 [lindex $NT_MID 0] $W [lindex $NT_MID 1]
    rect nsd 0 [lindex $NT_TOP 0] $W [lindex $NT_TOP 1]
    if {$edges} {
        foreach x [list 0 $W] {
            rect psd [expr {$x-$h}] [lindex $PT_BOT 0] [expr {$x+$h}] [lindex $PT_MID 1]
            rect nsd [expr {$x-$h}] [lindex $NT_MID 0] [expr {$x+$h}] [lindex $NT_TOP 1]
        }
    }
    # Rails
    rect metal1 0 [expr {-$RAIL_W/2}] $W [expr {$RAIL_W/2}]
    rect metal1 0 [expr {$H-$RAIL_W/2}] $W [expr {$H+$RAIL_W/2}]
    # Tap contacts under the rails, one per site at the site centre
    set nsites [expr {round($W / $SITE_W)}]
    for {set k 0} {$k < $nsites} {incr k} {
        set xc [expr {($k + 0.5) * $SITE_W}]
        rect psc [expr {$xc-0.08}] -0.08 [expr {$xc+0.08}] 0.08
        rect nsc [expr {$xc-0.08}] [expr {$H-0.08}] [expr {$xc+0.08}] [expr {$H+0.08}]
    }
    label_pin VDD 0 [expr {$H-$RAIL_W/2}] $W [expr {$H+$RAIL_W/2}] power inout
    label_pin VSS 0 [expr {-$RAIL_W/2}] $W [expr {$RAIL_W/2}] ground inout
}

# Pins are recorded while drawing and labelled after flattening (the
# generator's own labels are dropped with its child cells).
proc sehold::label_pin {name x0 y0 x1 y1 {use signal} {dir inout} {layer metal1}} {
    variable pins
    lappend pins [list $name $x0 $y0 $x1 $y1 $use $dir $layer]
}

# One port per pin name; a name labelled on several shapes (a synchroniser's
# CLK: the Metal1 pin and the Metal3 bar) is one port with all of them.
proc sehold::apply_pins {} {
    variable pins
    set idx 0
    array set pidx {}
    foreach p $pins {
        lassign $p name x0 y0 x1 y1 use dir layer
        if {$layer eq ""} { set layer metal1 }
        if {![info exists pidx($name)]} { set pidx($name) [incr idx] }
        box [r $x0] [r $y0] [r $x1] [r $y1]
        label $name c $layer
        port make $pidx($name)
        port use $use
        port class $dir
    }
}

# Check a device request before the generator sees it.
proc sehold::check_dev {kind w nf} {
    variable WMIN; variable NACT_TOP; variable NACT_MIN; variable PACT_BOT; variable PACT_MAX
    variable cellname
    if {![string is double -strict $w]} { fail "$cellname: $kind width '$w' is not a number" }
    if {![string is integer -strict $nf] || $nf < 1} { fail "$cellname: $kind nf '$nf' must be an integer >= 1" }
    set wmax [expr {$kind eq "nmos" ? $NACT_TOP - $NACT_MIN : $PACT_MAX - $PACT_BOT}]
    if {$w < $WMIN - 1e-9 || $w > $wmax + 1e-9} {
        fail "$cellname: $kind finger width $w out of range \[$WMIN, [r $wmax]\] um of the template"
    }
    if {abs(round($w / 0.005) * 0.005 - $w) > 1e-9} { fail "$cellname: $kind width $w is off the 5 nm grid" }
}

# Place an NMOS (kind nmos) or PMOS (kind pmos) with nf fingers whose first
# contact column is at x = c0. Returns the list of contact column x values
# (nf+1 of them: S D S D ...). Source/drain Metal1 comes from the generator;
# the gate poly is extended into the row's gate bar by gate_bar.
proc sehold::device {kind c0 w nf} {
    variable N_OFF; variable P_OFF; variable NACT_TOP; variable PACT_BOT
    variable F_PITCH; variable devcount; variable L; variable EDGE_CLR; variable width
    variable cellname
    check_dev $kind $w $nf
    set x0 [expr {$c0 - 0.15}]
    set x1 [expr {$x0 + 0.30 + $nf * $F_PITCH}]
    if {$x0 < $EDGE_CLR - 1e-9 || $x1 > $width - $EDGE_CLR + 1e-9} {
        fail "$cellname: $kind at column [r $c0] with nf $nf does not fit the cell's ring (Activ [r $x0]..[r $x1], width [r $width])"
    }
    if {$kind eq "nmos"} {
        set llx [expr {$x0 - [lindex $N_OFF 0]}]
        set lly [expr {$NACT_TOP - $w - [lindex $N_OFF 1]}]
        set gen sg13g2::sg13_lv_nmos
    } else {
        set llx [expr {$x0 - [lindex $P_OFF 0]}]
        set lly [expr {$PACT_BOT - [lindex $P_OFF 1]}]
        set gen sg13g2::sg13_lv_pmos
    }
    incr devcount
    box [r $llx] [r $lly] [r $llx] [r $lly]
    magic::gencell $gen ${kind}$devcount w [r $w] l $L nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 guard 0
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$c0 + $i * $F_PITCH}] }
    return $cols
}

# Poly bar joining the gates between columns ca and cb of a device row
# (kind nmos/pmos), running from x xa to xb (defaults: the gates' extent).
proc sehold::gate_bar {kind xa xb} {
    variable NBAR; variable PBAR
    set b [expr {$kind eq "nmos" ? $NBAR : $PBAR}]
    rect poly $xa [lindex $b 0] $xb [lindex $b 1]
}

# Poly extension of each gate between columns (index range) into the bar.
proc sehold::gate_stubs {kind cols} {
    variable NACT_TOP; variable PACT_BOT; variable NBAR; variable PBAR; variable L
    for {set i 0} {$i < [llength $cols] - 1} {incr i} {
        set xg [expr {([lindex $cols $i] + [lindex $cols [expr {$i+1}]]) / 2.0}]
        if {$kind eq "nmos"} {
            rect poly [expr {$xg-$L/2}] $NACT_TOP [expr {$xg+$L/2}] [lindex $NBAR 0]
        } else {
            rect poly [expr {$xg-$L/2}] [lindex $PBAR 1] [expr {$xg+$L/2}] $PACT_BOT
        }
    }
}

# Gate midpoints of a column list.
proc sehold::gates {cols} {
    set g {}
    for {set i 0} {$i < [llength $cols] - 1} {incr i} {
        lappend g [expr {([lindex $cols $i] + [lindex $cols [expr {$i+1}]]) / 2.0}]
    }
    return $g
}

# Poly contact at x on the bar of row kind, with its Metal1 pad.
proc sehold::gate_contact {kind x} {
    variable NBAR; variable PBAR
    set b [expr {$kind eq "nmos" ? $NBAR : $PBAR}]
    set yc [expr {([lindex $b 0] + [lindex $b 1]) / 2.0}]
    rect poly [expr {$x-0.15}] [lindex $b 0] [expr {$x+0.15}] [lindex $b 1]
    rect pc [expr {$x-0.08}] [expr {$yc-0.08}] [expr {$x+0.08}] [expr {$yc+0.08}]
    rect metal1 [expr {$x-0.13}] [expr {$yc-0.13}] [expr {$x+0.13}] [expr {$yc+0.13}]
    return $yc
}

# Metal1 from a source column to its rail (kind nmos: down to VSS).
proc sehold::to_rail {kind c w} {
    variable NACT_TOP; variable PACT_BOT; variable H; variable CW
    if {$kind eq "nmos"} {
        rect metal1 [expr {$c-$CW/2}] 0 [expr {$c+$CW/2}] [expr {$NACT_TOP - 0.07}]
    } else {
        rect metal1 [expr {$c-$CW/2}] [expr {$PACT_BOT + 0.07}] [expr {$c+$CW/2}] $H
    }
}

# Metal1 vertical strip of width CW centred on x from y0 to y1.
proc sehold::vstrip {x y0 y1 {wd 0.26}} {
    rect metal1 [expr {$x-$wd/2}] $y0 [expr {$x+$wd/2}] $y1
}
proc sehold::hstrip {y x0 x1 {wd 0.26}} {
    rect metal1 $x0 [expr {$y-$wd/2}] $x1 [expr {$y+$wd/2}]
}

# The Metal1 y-span joining NMOS drain column to PMOS drain column.
proc sehold::drain_span {wn wp} {
    variable NACT_TOP; variable PACT_BOT
    return [list [expr {$NACT_TOP - $wn + 0.07}] [expr {$PACT_BOT + $wp - 0.07}]]
}

# Nearest Metal2 track (0.48 grid) to x.
proc sehold::grid {x} {
    variable SITE_W
    return [expr {round($x / $SITE_W) * $SITE_W}]
}

# A signal pin: a vertical Metal1 strip centred on a 0.48 um grid line,
# labelled as a port. The strip must touch the net's metal.
proc sehold::pin {name x y0 y1 {dir input}} {
    variable cellname; variable SITE_W
    if {abs($x - [grid $x]) > 1e-6} { fail "$cellname: pin $name at x=[r $x] is off the 0.48 um grid" }
    vstrip $x $y0 $y1
    label_pin $name [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y1 signal $dir
}

# Finish: flatten, label, set the boundary, write GDS, LEF and the extracted
# netlists. Every output is written under a temporary name first and renamed
# only when all of them exist: a failing build leaves no half-written file
# where a good one was.
proc sehold::finish {builddir} {
    variable cellname; variable width; variable H
    set c $cellname
    load ${c}_gen
    select top cell
    flatten -nolabels $c
    load $c
    units microns
    apply_pins
    property FIXED_BBOX "0 0 [r $width] [r $H]"
    property LEFclass CORE
    property LEFsite sehold_site
    property LEFsymmetry "X Y"
    select clear
    foreach d {gds lef ext spice} { file mkdir $builddir/$d }
    set tmp "$builddir/tmp.$c.[pid]"
    file mkdir $tmp
    # GDS of the flat cell only; no date stamp, so that an unchanged cell
    # writes the same bytes
    gds datestamp 0
    gds write $tmp/$c.gds
    # LEF abstract: pins from the port shapes, other Metal1 as OBS
    lef write $tmp/$c.lef -pinonly
    # Extraction for LVS (netgen) and for simulation (C parasitics): the one
    # extraction procedure (tcl/extract.tcl)
    if {[catch {extract::cell $c $tmp {lvs pex}} msg]} { fail $msg }
    foreach {f d} [list $c.gds gds $c.lef lef $c.lvs.spice spice $c.pex.spice spice] {
        if {![file exists $tmp/$f]} { fail "$c: $f was not written" }
    }
    # An output equal to the one already there is left as it was (its time
    # stamp too): what depends on it (Liberty, metastability cases) is only
    # redone for cells that changed.  GDS compares without its date records.
    foreach {f d} [list $c.gds gds $c.lef lef $c.lvs.spice spice $c.pex.spice spice] {
        if {[same_output $tmp/$f $builddir/$d/$f]} {
            file delete $tmp/$f
        } else {
            file rename -force $tmp/$f $builddir/$d/$f
        }
    }
    file delete -force $tmp
}

# True if files a and b hold the same content; for GDS, the BGNLIB and BGNSTR
# records (modification and access dates) are not compared.
proc sehold::same_output {a b} {
    if {![file exists $b]} { return 0 }
    set fa [open $a rb]; set ta [read $fa]; close $fa
    set fb [open $b rb]; set tb [read $fb]; close $fb
    if {[string match *.gds $a]} { return [expr {[gds_nodates $ta] eq [gds_nodates $tb]}] }
    return [expr {$ta eq $tb}]
}
proc sehold::gds_nodates {t} {
    set out {}; set i 0; set n [string length $t]
    while {$i + 4 <= $n} {
        binary scan $t @${i}Su len
        binary scan $t @[expr {$i+2}]Su type
        if {$len < 4} break
        # 0x0102 BGNLIB, 0x0502 BGNSTR: twelve 2-byte date fields
        if {$type != 0x0102 && $type != 0x0502} { append out [string range $t $i [expr {$i+$len-1}]] } else { append out [binary format Su $type] }
        incr i $len
    }
    return $out
}
