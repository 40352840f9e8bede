# RC EXTRACTION
# The kit's flow has one set of extraction rules, so the slow and fast corners
# scale it by 1.11 and 0.89, which brackets the kit's interconnect corners.
read_db $::env(BOMRELL_ODB)

foreach {corner factor} {typ 1.0 slow 1.11 fast 0.89} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(BOMRELL_RCX_RULES)
  if {$factor != 1.0} {
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  }
  write_spef $::env(BOMRELL_OUT)/$corner.spef
}

# ANTENNAS
set antenna_report $::env(BOMRELL_OUT)/antennas.rpt
check_antennas -report_file $antenna_report

# CELLS AND AREA
proc figure {name value} {
  puts [format "figure %s %.4f" $name $value]
}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
figure cells $cells
figure cell_area_um2 $cell_area
figure area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
