# stand-in for build/kit_ha/netlists.tcl
old {cell ilde_ha_1_old commit d551337 lengths 0.15}
new {cell ilde_ha_1 commit 899b1a4 lengths 0.18}
kit {cell sky130_fd_sc_hd__ha_1 commit {} lengths 0.15}
