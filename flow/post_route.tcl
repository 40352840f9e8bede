# Antenna repair after detailed routing. The fillers are already in place and
# no diode can be legalised among them, so they come out while repair_antennas
# places its diodes, and go back before the router runs again.
set antenna_passes 0
while {[check_antennas] && $antenna_passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  remove_fillers
  repair_antennas
  filler_placement $::env(FILL_CELLS)
  check_placement
  detailed_route {*}$::all_args
  incr antenna_passes
}
