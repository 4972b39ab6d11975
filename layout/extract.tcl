# integ1 extraction in Magic

# extract for the match
load integ1
select top cell
extract all
ext2spice lvs
ext2spice -o integ1_lvs.spice

# extract capacitance for simulation
ext2spice default
ext2spice cthresh 0
ext2spice -o integ1_pex.spice

# extract flat with parallel fingers merged, for the whole-driver benches
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -o integ1_merged.spice
quit -noprompt
