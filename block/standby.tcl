proc standby_setting { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "standby: $name is not set"
  }
  return $::env($name)
}

proc standby_report { set_name corners } {
  foreach corner $corners {
    puts "standby: report $set_name $corner"
    report_power -corner $corner -digits 6
    puts "standby: instances $set_name $corner"
    report_power -corner $corner -digits 6 -instances [get_cells spare_*]
  }
  puts "standby: masters $set_name"
  set masters {}
  foreach inst [[ord::get_db_block] getInsts] {
    dict incr masters [[$inst getMaster] getName]
  }
  dict for {master count} $masters {
    puts "standby: master $master $count"
  }
}

# liberty per corner
set corners [standby_setting STANDBY_CORNERS]
define_corners {*}$corners
foreach corner $corners {
  foreach library [standby_setting STANDBY_LIBS_[string toupper $corner]] {
    read_liberty -corner $corner $library
  }
}

read_db [standby_setting STANDBY_ODB]
read_sdc [standby_setting STANDBY_SDC]
standby_report efidle $corners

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
standby_report kit $corners
