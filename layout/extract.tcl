# ---------------------------------------------------------------------------
# extract.tcl  Simulation netlist of the drawn core
# ---------------------------------------------------------------------------
# Magic's C-only extraction of build/layout/core.gds with parallel fingers merged (M=n),
# for the benches: one instance a finger made the channel's transient benches 2.7 times
# slower. signoff/*.toml name it as the core's `extracted` netlist, and signoff matches it
# against the schematic and against its own extraction's capacitance.
crashbackups stop
drc off
gds read core.gds
load core
select top cell
expand

# extraction
extract do local
extract no resistance
extract do aliases
extract all

# netlist
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o core_sim.spice
quit -noprompt
