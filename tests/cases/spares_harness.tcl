source [file join [file dirname [info script]] case_libraries.tcl]

proc harness_terms { inst } {
  set terms {}
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" } {
      lappend terms "[[$iterm getMTerm] getName]=-"
    } else {
      lappend terms "[[$iterm getMTerm] getName]=[$net getName]"
    }
  }
  return $terms
}

proc harness_dump { stage } {
  set block [ord::get_db_block]
  foreach inst [$block getInsts] {
    puts "harness: $stage inst [$inst getName] [[$inst getMaster] getName] [$inst isDoNotTouch] [join [harness_terms $inst]]"
  }
  foreach net [$block getNets] {
    set pins {}
    foreach iterm [$net getITerms] {
      lappend pins "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
    }
    puts "harness: $stage net [$net getName] [$net isDoNotTouch] [join $pins]"
  }
}

case_libraries [case_setting SPARES_KIT] [case_setting SPARES_LIBRARY]

# design and spares
read_verilog [case_setting SPARES_NETLIST]
link_design spare_top
harness_dump linked

# a refused plan is dumped as well, to show that the script changed nothing before it stopped
if { [catch { source [case_setting SPARES_SCRIPT] } message] } {
  puts "harness: refusal $message"
  harness_dump refused
  exit 1
}
harness_dump inserted

# the control run takes the flags off to show what eliminate_dead_logic does without them
if { [info exists ::env(SPARES_CLEAR)] } {
  set block [ord::get_db_block]
  foreach object [concat [$block getInsts] [$block getNets]] {
    $object setDoNotTouch 0
  }
}

# floorplan cleanup
eliminate_dead_logic
harness_dump kept
write_db [case_setting SPARES_ODB]
