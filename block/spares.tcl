proc spare_error { message } {
  error "spares: $message"
}

proc spare_master { name } {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" || $master == "" } {
    spare_error "no LEF master $name in the libraries read"
  }
  if { [llength [get_lib_cells -quiet */$name]] == 0 } {
    spare_error "no Liberty cell $name in the libraries read"
  }
  return $master
}

proc spare_pins { master io_type } {
  set pins {}
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] == "SIGNAL" && [$mterm getIoType] == $io_type } {
      lappend pins [$mterm getName]
    }
  }
  return [lsort $pins]
}

# a record is a dict of line, kind, cell, name and its other words as terms
proc spare_read_plan { path } {
  if { ![file isfile $path] || ![file readable $path] } {
    spare_error "$path: no spare plan"
  }
  set handle [open $path r]
  set lines [split [read $handle] "\n"]
  close $handle

  set records {}
  set number 0
  foreach line $lines {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if { [llength $words] == 0 || [string index [lindex $words 0] 0] == "#" } {
      continue
    }
    lassign $words kind cell
    set name spare_$cell
    set named 0
    set terms {}
    foreach word [lrange $words 2 end] {
      if { [string match as=* $word] } {
        if { $named } {
          spare_error "$path:$number: a second as= in '$line'"
        }
        set name [string range $word 3 end]
        set named 1
      } else {
        lappend terms $word
      }
    }
    set count [llength $terms]
    if { $kind ni {spare tie antenna} || $cell == "" || $name == "" \
           || ($kind == "spare" && $count < 1) || ($kind == "tie" && $count != 2) \
           || ($kind == "antenna" && $count != 1) } {
      spare_error "$path:$number: cannot read '$line'"
    }
    lappend records [dict create line $number kind $kind cell $cell name $name terms $terms]
  }
  if { [llength $records] == 0 } {
    spare_error "$path: the plan names no cell"
  }
  return $records
}

# every check comes before the first change, so that a refused plan leaves the block as it was
proc spare_check { path records } {
  set block [ord::get_db_block]
  set ties {}
  foreach record $records {
    if { [dict get $record kind] != "tie" } {
      continue
    }
    set where "$path:[dict get $record line]"
    set cell [dict get $record cell]
    lassign [dict get $record terms] pin level
    set master [spare_master $cell]
    if { [spare_pins $master INPUT] != {} || [spare_pins $master OUTPUT] != [list $pin] } {
      spare_error "$where: $cell is no tie cell with the single output $pin"
    }
    if { $level ni {0 1} } {
      spare_error "$where: tie level $level is neither 0 nor 1"
    }
    set function [[lindex [get_lib_pins */$cell/$pin] 0] function]
    if { $function != $level } {
      spare_error "$where: $cell drives $pin to '$function' in its Liberty, not $level"
    }
    if { [dict exists $ties $level] } {
      spare_error "$where: a second tie cell for level $level"
    }
    dict set ties $level [list $cell $pin]
  }

  spare_check_supply $block $::spare_power POWER
  spare_check_supply $block $::spare_ground GROUND
  if { $::spare_power == $::spare_ground } {
    spare_error "power and ground are both net $::spare_power"
  }

  set names {}
  set nets {}
  foreach record $records {
    set where "$path:[dict get $record line]"
    set cell [dict get $record cell]
    set name [dict get $record name]
    set mine [list $name]
    set my_nets {}
    if { [dict get $record kind] == "spare" } {
      lappend mine ${name}_tiehi ${name}_tielo
      lappend my_nets ${name}_hi ${name}_lo
    }
    foreach instance $mine {
      if { $instance in $names || [$block findInst $instance] != "NULL" } {
        spare_error "$where: instance $instance is named twice"
      }
      lappend names $instance
    }
    foreach net $my_nets {
      if { $net in $nets || [$block findNet $net] != "NULL" } {
        spare_error "$where: net $net is named twice"
      }
      lappend nets $net
    }
    set master [spare_master $cell]
    set inputs [spare_pins $master INPUT]
    switch [dict get $record kind] {
      spare {
        set held {}
        foreach term [dict get $record terms] {
          if { ![regexp {^([^=]+)=([01])$} $term -> pin level] } {
            spare_error "$where: '$term' is not PIN=0 or PIN=1"
          }
          if { $pin ni $inputs } {
            spare_error "$where: $cell has no input $pin"
          }
          if { $pin in $held } {
            spare_error "$where: input $pin of $cell is held twice"
          }
          if { ![dict exists $ties $level] } {
            spare_error "$where: no tie cell for level $level"
          }
          lappend held $pin
        }
        if { [lsort $held] != $inputs } {
          spare_error "$where: the state of $cell holds [lsort $held], its inputs are $inputs"
        }
        if { [spare_pins $master OUTPUT] == {} } {
          spare_error "$where: $cell has no output to serve as a spare"
        }
      }
      antenna {
        set pin [dict get $record terms]
        if { [list $pin] != $inputs || [spare_pins $master OUTPUT] != {} } {
          spare_error "$where: $cell is no antenna cell with the single input $pin"
        }
        if { $::spare_antenna_net == "" } {
          spare_error "$where: SPARE_ANTENNA_NET names no net for $cell"
        }
        if { [$block findNet $::spare_antenna_net] == "NULL" } {
          spare_error "$where: no net $::spare_antenna_net for $cell"
        }
      }
    }
  }
  return $ties
}

proc spare_instance { block cell name } {
  set inst [odb::dbInst_create $block [spare_master $cell] $name]
  lappend ::spare_instances $inst
  return $inst
}

proc spare_net { block name } {
  set net [odb::dbNet_create $block $name]
  lappend ::spare_nets $net
  return $net
}

proc spare_check_supply { block name type } {
  set net [$block findNet $name]
  if { $net != "NULL" && [$net getSigType] != $type } {
    spare_error "net $name is [$net getSigType], not $type"
  }
}

proc spare_supply_net { block name type } {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
  } elseif { [$net getSigType] != $type } {
    spare_error "net $name is [$net getSigType], not $type"
  }
  return $net
}

# the power grid's global_connect skips dont_touch instances, so the spares take their rails here
proc spare_supplies { block inst } {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { $type == "POWER" } {
      $iterm connect [spare_supply_net $block $::spare_power POWER]
    } elseif { $type == "GROUND" } {
      $iterm connect [spare_supply_net $block $::spare_ground GROUND]
    }
  }
}

proc spare_connect { inst pin net } {
  [$inst findITerm $pin] connect $net
}

proc insert_spares { path } {
  set records [spare_read_plan $path]
  set ties [spare_check $path $records]
  set block [ord::get_db_block]
  set ::spare_instances {}
  set ::spare_nets {}

  foreach record $records {
    set cell [dict get $record cell]
    set name [dict get $record name]
    set inst [spare_instance $block $cell $name]
    switch [dict get $record kind] {
      spare {
        set nets {}
        foreach term [dict get $record terms] {
          regexp {^([^=]+)=([01])$} $term -> pin level
          set suffix [expr { $level ? "hi" : "lo" }]
          if { ![dict exists $nets $level] } {
            lassign [dict get $ties $level] tie tie_pin
            set net [spare_net $block ${name}_$suffix]
            spare_connect [spare_instance $block $tie ${name}_tie$suffix] $tie_pin $net
            dict set nets $level $net
          }
          spare_connect $inst $pin [dict get $nets $level]
        }
      }
      antenna {
        spare_connect $inst [dict get $record terms] [$block findNet $::spare_antenna_net]
      }
    }
    puts "spares: [dict get $record kind] $name of $cell"
  }

  foreach inst $::spare_instances {
    spare_supplies $block $inst
  }

  # odb refuses a connection to a dont_touch instance, so the flags are set last
  foreach object [concat $::spare_instances $::spare_nets] {
    $object setDoNotTouch 1
  }
}

proc spare_setting { name default } {
  if { [info exists ::env($name)] } {
    return $::env($name)
  }
  return $default
}

set ::spare_power [spare_setting SPARE_POWER_NET VDD]
set ::spare_ground [spare_setting SPARE_GROUND_NET VSS]
set ::spare_antenna_net [spare_setting SPARE_ANTENNA_NET ""]

if { [info exists ::env(SPARE_PLAN)] } {
  insert_spares $::env(SPARE_PLAN)
} else {
  spare_error "SPARE_PLAN names no spare plan"
}
