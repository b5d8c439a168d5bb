# Tie cell padding

# Pad conb_1 by a site on each side before every legalisation, because the kit's npc.2 rule
# fails where it abuts some cells.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
