# an odb, or a DEF with the LEF files in BLOCK_LEFS
if {[string match *.def $::env(BLOCK_DB)]} {
  foreach lef $::env(BLOCK_LEFS) {
    read_lef $lef
  }
  read_def $::env(BLOCK_DB)
} else {
  read_db $::env(BLOCK_DB)
}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# masters
set counts [dict create]
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if {[$master getType] ne "CORE_SPACER" && ![string match *fill* [$master getName]]} {
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
  }
}
dict for {name count} $counts {
  puts "master $name $count"
}

# core area and the share of it under cells, fill left out
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy]}]
puts [format "core_um2 %.3f" [expr {$core_area / $dbu / $dbu}]]
if {$core_area > 0} {
  puts [format "utilisation %.4f" [expr {$cell_area / $core_area}]]
}

check_antennas
