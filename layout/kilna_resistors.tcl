# kilna_core poly resistors

# draw each cell that KILNA_RESISTORS names (cell, length, bars) with the kit's own procedure
foreach {cell length bars} $env(KILNA_RESISTORS) {
    load $cell -force
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l $length
    dict set p nx $bars
    dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw $p
    save $cell
    gds write $cell.gds
}
quit -noprompt
