# Flip-flop styles (issue 3; one declaration per style, issue 13). Each style
# is one dict in sehold::FF_STYLES, read both by the single flops
# (cells/ff.tcl: sehold::acff, sehold::tgff) and by the synchronisers
# (cells/sync.tcl), which chain stages of a style. Circuits, placements and
# widths: docs/flops.md. Keys (lengths in um):
#
#   rows    the device rows, dict n {chains} p {chains}; a chain is
#           {k0 w {net gate net gate net ...}} (format and gate pads:
#           cells/ff.tcl)
#   x0      x of contact column 0
#   order   the routing order of the flop's nets
#   pins    D, CLK: {x X y {Y0 Y1} keep {K0 K1}}, a Metal1 strip at X (on the
#           0.48 um grid) from Y0 to Y1 with a Metal2 keep-out X +- 0.10 from
#           K0 to K1 along its access path; Q: {col K y .. keep ..}, the same
#           on the first 0.48 um grid line at or right of contact column K (a
#           synchroniser's stages are 18 columns = 9.18 um apart, not a
#           multiple of the grid)
#   clkcol  the clock column: the clock's pads of both rows sit on it
#   slave   the slave node, which carries Q (Q = !SB = S): in a synchroniser
#           the next stage's input
#   cols    a synchroniser's stage pitch in contact columns (stage s is the
#           flop shifted right by (s-1) x cols columns)
#   m3      a synchroniser's Metal3 clock join: a via stack (via1 + via2) on
#           every stage's clock column at height y, its Metal2 landing
#           {DX0 Y0 DX1 Y1} (x relative to the column) kept 0.355 from the
#           rail edges (M2_EDGE: a block's power-grid via stacks) and holding
#           M2.d 0.144 um2; a Metal3 bar joins the stacks and is part of the
#           CLK pin

namespace eval sehold {
    variable FF_STYLES [dict create]

    # ACFF: 22 transistors, see cdl/sehold_acff_x1.cdl and docs/flops.md.
    # The four pass gates sit on both sides of the clock column 8; the CLK
    # pin runs down the whole column (Metal2 kept out below it only: Metal2
    # must cross the column above). The Metal3 join sits in that bottom
    # keep-out, where the flop leaves Metal2 free; its landing is 0.42 wide,
    # grown to the left only (the stage has a via landing 0.22 to the right
    # of its clock column).
    dict set FF_STYLES acff {
        rows {
            n {
                {0  0.42 {VSS D/l DB}}
                {2  0.42 {VSS DB/l DBB}}
                {5  0.42 {MB DB/band N1 CLK/c8 S}}
                {9  0.42 {SB CLK/c8 N2 DBB/band M}}
                {12 0.42 {N1 M/bar VSS MB/bar N2}}
                {15 0.30 {SB S/bar VSS SB/bar S}}
                {18 0.74 {VSS SB/l Q}}
            }
            p {
                {0  0.55 {VDD D/l DB}}
                {2  0.55 {VDD DB/l DBB}}
                {4  0.50 {VDD M/l N1 DB/band MB CLK/c8 DBB}}
                {9  0.50 {DB CLK/c8 M DBB/band N2 MB/r VDD}}
                {13 0.55 {SB S/r VDD}}
                {15 0.30 {S SB/r VDD}}
                {18 1.12 {VDD SB/l Q}}
            }
        }
        x0     0.72
        order  {DB DBB M MB N1 N2 S SB CLK D Q}
        pins {
            D   {x 0.48  y {1.375 3.245} keep {-0.10 5.14}}
            CLK {x 4.80  y {0.42 4.59}   keep {-0.10 0.71}}
            Q   {col 19  y {1.91 2.71}   keep {-0.10 5.14}}
        }
        clkcol 8
        slave  S
        cols   18
        m3     {y 0.565 landing {-0.275 0.36 0.145 0.71}}
    }

    # TGFF: 24 transistors, see cdl/sehold_tgff_x1.cdl and docs/flops.md.
    # Columns: input inverter, master TG, master keeper and I1 in one
    # diffusion chain (0-5); the clock inverters (7-9) with the CLK pad on
    # the clock column 10 (CLK pin 5.76, between the rows); slave TG, slave
    # keeper and I2 (12-16); output inverter (18-19). Columns 6, 11 and 17
    # are left empty for the wiring. Poly never crosses the channel (the
    # ptap/ntap ring segments run there): every gate has its own pad in its
    # row. The Metal3 join sits on the channel's lower level.
    dict set FF_STYLES tgff {
        rows {
            n {
                {0  0.42 {VSS D/l DB CB/bar M CP/band XN MB/bar VSS M/bar MB}}
                {7  0.42 {CP CB/bar VSS CLK/c10 CB}}
                {12 0.42 {MB CP/band S CB/band YN SB/bar VSS S/bar SB}}
                {18 0.74 {VSS SB/l Q}}
            }
            p {
                {0  0.55 {VDD D/l DB CP/bar M CB/band XP MB/bar VDD M/bar MB}}
                {7  0.55 {CP CB/bar VDD CLK/c10 CB}}
                {12 0.55 {MB CB/band S CP/band YP SB/bar VDD S/bar SB}}
                {18 1.12 {VDD SB/l Q}}
            }
        }
        x0     0.72
        order  {CB CP DB M MB S SB XN XP YN YP CLK D Q}
        pins {
            D   {x 0.48  y {1.375 3.245} keep {-0.10 5.14}}
            CLK {x 5.76  y {1.375 3.245} keep {1.20 3.42}}
            Q   {col 19  y {1.91 2.71}   keep {-0.10 5.14}}
        }
        clkcol 10
        slave  S
        cols   18
        m3     {y 2.06 landing {-0.145 1.81 0.145 2.31}}
    }
}
