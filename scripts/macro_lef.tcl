# LEF abstract of the hard macro, run by `make layout` under Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/macro_lef.tcl
# The pins are the labels on TopMetal1's pin layer, which Magic reads as ports. Everything
# inside is hidden under one obstruction a metal.
gds readonly true
gds read build/gds/ophmix_core.gds
load ophmix_core
select top cell
lef write build/lef/ophmix_core.lef -hide
quit -noprompt
