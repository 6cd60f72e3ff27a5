# pad: room beside the tie cell
# conb_1 beside some cells breaks npc.2 ('signoff help closing', sky130hd): one site each side,
# before each legalisation (ORFS PRE hooks of detail_place, repair_timing_post_place, cts, global_route)
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
