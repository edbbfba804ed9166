# Print "cell kind" for every cell of the manifest, with the kind the
# characteriser treats it as (char::describe: comb, tie, fill, flop)
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
foreach c [manifest::cells] {
    puts "$c [dict get [char::describe $c] kind]"
}
