# Magic parasitic extraction of one cell: devices as the kit's subcircuit models
# (extract style ngspice(): sg13_lv_nmos / sg13_lv_pmos as X devices), area, fringe and
# coupling capacitance, every capacitor written (cthresh 0), one .subckt for the top cell.
# Run by signoff/pex.py:
#   magic -dnull -noconsole -rcfile $K/libs.tech/magic/ihp-sg13g2.magicrc extract.tcl </dev/null
# with STQA_PEX_GDS, STQA_PEX_CELL and STQA_PEX_OUT set in the environment; the .ext files
# are written into the current directory. Magic exits 0 even when a step fails, so the
# wrapper judges the result from the markers printed here and from the written netlist.

set gds  $::env(STQA_PEX_GDS)
set cell $::env(STQA_PEX_CELL)
set out  $::env(STQA_PEX_OUT)

if {[catch {gds read $gds} msg]} {
    puts "STQA_PEX_ERROR: gds read failed: $msg"
    quit -noprompt
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "STQA_PEX_ERROR: cell $cell not found in $gds"
    quit -noprompt
}
load $cell
select top cell
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice cthresh 0
ext2spice subcircuits top on
ext2spice format ngspice
if {[catch {ext2spice -o $out} msg]} {
    puts "STQA_PEX_ERROR: ext2spice failed: $msg"
    quit -noprompt
}
puts "STQA_PEX_DONE $cell"
quit -noprompt
