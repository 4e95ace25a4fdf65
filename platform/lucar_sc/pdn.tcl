# VPWR/VPB -> VPWR (power), VGND/VNB -> VGND (ground); met1 follow-pins on the 0.34 um rails, met4 straps.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins {met4}
add_pdn_stripe -grid grid -layer met1 -width $::env(FOLLOWPIN_WIDTH) -followpins
add_pdn_stripe -grid grid -layer met4 -width $::env(PDN_M4_WIDTH) -pitch $::env(PDN_M4_PITCH) \
  -offset $::env(PDN_M4_OFFSET)
add_pdn_connect -grid grid -layers {met1 met4}
