# control outputs traced to their flip-flops, run by sta with the netlist and Liberty in the environment
proc trace_bit {port buffers} {
  set net_name [get_full_name $port]
  set chain {}
  while 1 {
    set drivers [get_pins -of_objects [get_nets $net_name] -filter "direction==output"]
    if {[llength $drivers] != 1} {
      return [list missed "[llength $drivers] drivers" $chain]
    }
    set driver [lindex $drivers 0]
    set cell [get_cells -of_objects $driver]
    set lib_cell [get_property $cell ref_name]
    set where "$lib_cell [get_full_name $driver]"
    if {[lsearch -exact $::register_outputs [get_full_name $driver]] >= 0} {
      # the kit's flip-flops name their true output Q and their inverted one Q_N
      if {[get_property $driver lib_pin_name] eq "Q"} {
        return [list met $where $chain]
      }
      return [list missed $where $chain]
    }
    if {!$buffers || ![get_property [lindex [get_lib_cells */$lib_cell] 0] is_buffer] || [llength $chain] > 8} {
      return [list missed $where $chain]
    }
    set chain [linsert $chain 0 [get_full_name $cell]]
    set net_name [get_full_name [get_nets -of_objects [get_pins -of_objects $cell -filter "direction==input"]]]
  }
}

if {[catch {
  foreach library $::env(CHECK_LIBERTY) { read_liberty $library }
  read_verilog $::env(CHECK_NETLIST)
  link_design $::env(CHECK_TOP)

  foreach cell [get_cells *] {
    if {![llength [get_lib_cells -quiet */[get_property $cell ref_name]]]} {
      error "[get_full_name $cell] is a [get_property $cell ref_name], which no Liberty file holds"
    }
  }

  set ::register_outputs {}
  foreach pin [all_registers -output_pins] { lappend ::register_outputs [get_full_name $pin] }

  set checked 0
  set seen {}
  foreach port [get_ports -filter "direction==output" *] {
    set name [get_full_name $port]
    set base [regsub {\[\d+\]$} $name ""]
    if {[lsearch -exact $::env(CHECK_PORTS) $base] < 0} { continue }
    lassign [trace_bit $port $::env(CHECK_BUFFERS)] verdict where chain
    set through [expr {[llength $chain] ? " through [join $chain {, }]" : ""}]
    puts "$verdict $name $where$through"
    lappend seen $base
    incr checked
  }
  foreach base $::env(CHECK_PORTS) {
    if {[lsearch -exact $seen $base] < 0} { error "no output port $base" }
  }
  puts "checked $checked"
} message]} {
  puts "error: $message"
  exit 2
}
