proc standby_setting { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "standby: $name is not set"
  }
  return $::env($name)
}

# a constant cell has signal outputs and no signal input
proc standby_constant { master } {
  set outputs 0
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] != "SIGNAL" } {
      continue
    }
    if { [$mterm getIoType] != "OUTPUT" } {
      return 0
    }
    incr outputs
  }
  return [expr { $outputs > 0 }]
}

proc standby_report { set_name corner } {
  puts "standby: report $set_name $corner"
  report_power -digits 6
  puts "standby: instances $set_name $corner"
  report_power -digits 6 -instances [get_cells spare_*]

  puts "standby: masters $set_name $corner"
  set masters {}
  foreach inst [[ord::get_db_block] getInsts] {
    dict incr masters [[$inst getMaster] getName]
  }
  dict for {master count} $masters {
    puts "standby: master $master $count"
  }

  # constants that the flow inserted, with the pins they hold
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [string match spare_* [$inst getName]] || ![standby_constant $master] } {
      continue
    }
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net == "NULL" || [[$iterm getMTerm] getSigType] != "SIGNAL" } {
        continue
      }
      foreach load [$net getITerms] {
        if { [$load getInst] != $inst } {
          puts "standby: constant [$master getName] [[[$load getInst] getMaster] getName] [[$load getMTerm] getName]"
        }
      }
    }
  }
}

# fill and decap instances of the run's fill cells, each with its leakage
proc standby_fillers { fill_set corner masters } {
  puts "standby: fillers $fill_set $corner"
  set names {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [lsearch -exact $masters [[$inst getMaster] getName]] >= 0 } {
      lappend names [$inst getName]
    }
  }
  if { [llength $names] > 0 } {
    report_power -digits 6 -instances [get_cells $names]
  }
}

# liberty of one corner
# each corner runs in a process of its own: with define_corners OpenSTA charges a cell that has no
# leakage_power group the cell_leakage_power of the first corner's library at every corner
set corner [standby_setting STANDBY_CORNER]
foreach library [standby_setting STANDBY_LIBS] {
  read_liberty $library
}

read_db [standby_setting STANDBY_ODB]
read_sdc [standby_setting STANDBY_SDC]
standby_fillers [standby_setting STANDBY_FILL_SET] $corner [standby_setting STANDBY_FILLERS]
standby_report efidle $corner

# kit spare set
# the database in memory is the copy: the efidle spares are taken out and the plan of kit cells put in
# under the same names, and nothing is written back
set block [ord::get_db_block]
set spare_instances {}
foreach inst [$block getInsts] {
  if { [string match spare_* [$inst getName]] } {
    lappend spare_instances $inst
  }
}
set spare_nets {}
foreach net [$block getNets] {
  if { [string match spare_* [$net getName]] } {
    lappend spare_nets $net
  }
}
foreach object [concat $spare_instances $spare_nets] {
  $object setDoNotTouch 0
}
foreach inst $spare_instances {
  odb::dbInst_destroy $inst
}
foreach net $spare_nets {
  odb::dbNet_destroy $net
}
set ::env(SPARE_PLAN) [standby_setting STANDBY_KIT_PLAN]
source [standby_setting STANDBY_SPARES_TCL]
standby_report kit $corner
