# Routed netlist as yosys JSON for netlist_spice.py, physical cells included
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

# OpenDB escapes brackets in names (cycles\[1\]), which yosys does not
proc quoted {text} {
  set text [string map {\\ {}} $text]
  return "\"[string map {\" \\\"} $text]\""
}

# Nets as yosys bit numbers
set next_bit 2
proc bit_of {net} {
  global bits next_bit
  set name [$net getName]
  if {![info exists bits($name)]} {
    set bits($name) $next_bit
    incr next_bit
  }
  return $bits($name)
}

proc supply_net {type} {
  return [expr {$type eq "POWER" ? "VDD" : "VSS"}]
}

# Ports
set ports {}
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  set type [$bterm getSigType]
  if {$type eq "POWER" || $type eq "GROUND"} {
    if {[$net getName] ne [supply_net $type]} {
      error "supply port [$bterm getName] is on net [$net getName]"
    }
    continue
  }
  set direction [string tolower [$bterm getIoType]]
  lappend ports "[quoted [$bterm getName]]: {\"direction\": \"$direction\", \"bits\": \[[bit_of $net]\]}"
}

# Cells, with an open output as a net of its own and an open input left out
set cells {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set connections {}
  set directions {}
  foreach mterm [$master getMTerms] {
    set pin [$mterm getName]
    set type [$mterm getSigType]
    set net [[$inst findITerm $pin] getNet]
    if {$type eq "POWER" || $type eq "GROUND"} {
      if {$net eq "NULL" || [$net getName] ne [supply_net $type]} {
        error "[$inst getName] pin $pin is not on [supply_net $type]"
      }
      continue
    }
    set direction [string tolower [$mterm getIoType]]
    if {$net ne "NULL"} {
      set bit [bit_of $net]
    } elseif {$direction eq "output"} {
      set bit $next_bit
      incr next_bit
    } else {
      continue
    }
    lappend connections "[quoted $pin]: \[$bit\]"
    lappend directions "[quoted $pin]: \"$direction\""
  }
  lappend cells "[quoted [$inst getName]]: {\"type\": [quoted [$master getName]],\
    \"port_directions\": {[join $directions {, }]}, \"connections\": {[join $connections {, }]}}"
}

set netnames {}
foreach name [lsort [array names bits]] {
  lappend netnames "[quoted $name]: {\"hide_name\": 0, \"bits\": \[$bits($name)\]}"
}

set handle [open $::env(FLOW_NETLIST) w]
puts $handle "{\"modules\": {[quoted [$block getName]]: {"
puts $handle "\"ports\": {[join $ports ",\n"]},"
puts $handle "\"cells\": {[join $cells ",\n"]},"
puts $handle "\"netnames\": {[join $netnames ",\n"]}"
puts $handle "}}}"
close $handle
