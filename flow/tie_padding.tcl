# Tie cell padding

# Keep one site free on each side of a tie cell
# A conb_1 that abuts some cells breaks npc.2. Every step of the flow runs in a
# fresh OpenROAD process, so the padding is set again before each legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
