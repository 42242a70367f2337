# diodes for what the router left, as the stock step places them, with access points made for their
# cells before the router runs again, because it reuses the stored ones and stops on an assertion at a
# cell that has none
set access_args ""
append_env_var access_args dbProcessNode -db_process_node 1
append_env_var access_args VIA_IN_PIN_MIN_LAYER -via_in_pin_bottom_layer 1
append_env_var access_args VIA_IN_PIN_MAX_LAYER -via_in_pin_top_layer 1
set passes 0
while {$passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) && [check_antennas]} {
  repair_antennas
  log_cmd pin_access {*}$access_args
  log_cmd detailed_route {*}$::all_args
  incr passes
}
