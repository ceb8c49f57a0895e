# Tie cells get a free site on both sides before every legalisation, because conb_1 beside some
# cells breaks npc.2 in the kit's deck.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
