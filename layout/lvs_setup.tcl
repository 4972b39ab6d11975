# integ1 netgen setup

# start from the kit's rules
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# The generator draws the 0.35 um high-resistance poly, which the schematic names by its
# generic model with w = 0.35.
equate classes "-circuit1 sky130_fd_pr__res_high_po_0p35" "-circuit2 sky130_fd_pr__res_high_po"
property "-circuit2 sky130_fd_pr__res_high_po" delete w
