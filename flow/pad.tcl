# ==============================================================================
# pad.tcl : placement padding of the tie cell
# ==============================================================================

# conb_1 beside some cells breaks npc.2, so each legalisation keeps a site free
# on either side of it
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
