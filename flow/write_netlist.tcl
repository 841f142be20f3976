# post-CTS netlist of adc_control without physical-only cells
read_db $::env(ODB)
set physical {}
foreach master [[ord::get_db] getLibs] {
  foreach cell [$master getMasters] {
    set name [$cell getName]
    if {[string match sg13g2_fill_* $name] || [string match sg13g2_decap_* $name] || [string match sg13g2_antenna* $name]} {
      lappend physical $name
    }
  }
}
write_verilog -remove_cells $physical $::env(NETLIST)
