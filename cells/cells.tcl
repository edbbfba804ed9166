# The sehold cell list: name -> builder call. Device widths in um.
# X1 matches the kit's inv_1 drive (Wn 0.74, Wp 1.12); larger drives fold
# the same finger (nf > 1). See docs/cells.md.
namespace eval sehold {
    variable CELLS [dict create \
        sehold_inv_x1  {inv  4 1 0.74 1.12} \
        sehold_inv_x2  {inv  5 2 0.74 1.12} \
        sehold_inv_x4  {inv  7 4 0.74 1.12} \
        sehold_buf_x2  {buf  7 1 0.50 0.74 2 0.74 1.12} \
        sehold_buf_x8  {buf 15 2 0.74 1.12 8 0.74 1.12} \
        sehold_tiehi   {tie  4 hi 0.50 0.66} \
        sehold_tielo   {tie  4 lo 0.50 0.66} \
        sehold_fill_1  {fill 1} \
        sehold_fill_2  {fill 2} \
        sehold_fill_4  {fill 4} \
        sehold_tap     {tap  2} \
        sehold_acff_x1 {acff 23} \
        sehold_tgff_x1 {tgff 23} \
        sehold_sync2_acff {sync 42 acff 2} \
        sehold_sync3_acff {sync 61 acff 3} \
        sehold_sync2_tgff {sync 42 tgff 2} \
        sehold_sync3_tgff {sync 61 tgff 3} \
    ]
}

proc sehold::build {name builddir} {
    variable CELLS
    if {![dict exists $CELLS $name]} {
        fail "unknown cell '$name' (known: [join [dict keys $CELLS] {, }])"
    }
    set spec [dict get $CELLS $name]
    sehold::[lindex $spec 0] $name {*}[lrange $spec 1 end]
    finish $builddir
}
