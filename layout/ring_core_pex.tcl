# ------------------------------------------------------------------------------------------------
# ring_core_pex.tcl: ring core extraction, parallel fingers merged
# ------------------------------------------------------------------------------------------------
# the drawn GDS as the kit's flow reads it back; flat, capacitance only, no threshold
crashbackups stop
drc off
gds read build/layout/ring_core.gds
cellname rename ring_core ring_core_drawn
load ring_core_drawn
select top cell
flatten ring_core
load ring_core
select top cell

# ports in the schematic's order
set n 1
foreach p {vctrl band0 band1 band2 fine1 fine2 fine3 fine4 fine5 fine6 fine7
           op1 op2 op3 on1 on2 on3 vreg vss} {
    findlabel $p
    port make $n
    incr n
}

cd build/layout
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# equal parallel fingers as one device with M: the same devices and nets, half the evaluations
ext2spice merge conservative
ext2spice -o ring_core.spice
quit -noprompt
