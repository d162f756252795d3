# ----------------------------------------------------------------------------
# lef.tcl : writes the LEF abstract of each cell named in CELLS
# ----------------------------------------------------------------------------
set out $::env(LEF_OUT)
foreach cell $::env(CELLS) {
    load $cell -dereference
    select top cell
    lef write $out/$cell.lef
}
quit -noprompt
