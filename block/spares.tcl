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

# a record is a dict of line, kind, cell, name, group and its other words as terms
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
    set options [dict create as spare_$cell ties ""]
    set given {}
    set terms {}
    foreach word [lrange $words 2 end] {
      if { [regexp {^(as|ties)=(.*)$} $word -> option value] } {
        if { $option in $given } {
          spare_error "$path:$number: a second $option= in '$line'"
        }
        dict set options $option $value
        lappend given $option
      } else {
        lappend terms $word
      }
    }
    set name [dict get $options as]
    set group [dict get $options ties]
    set count [llength $terms]
    if { $kind ni {spare tie antenna cluster} || $cell == "" || $name == "" \
           || ("ties" in $given && ($kind != "spare" || $group == "")) \
           || ($kind in {spare cluster} && $count < 1) || ($kind == "tie" && $count != 2) \
           || ($kind == "antenna" && $count != 1) } {
      spare_error "$path:$number: cannot read '$line'"
    }
    lappend records [dict create line $number kind $kind cell $cell name $name group $group terms $terms]
  }
  if { [llength $records] == 0 } {
    spare_error "$path: the plan names no cell"
  }
  return $records
}

proc spare_function { cell pin } {
  return [[lindex [get_lib_pins */$cell/$pin] 0] function]
}

proc spare_suffix { level } {
  return [expr { $level ? "hi" : "lo" }]
}

# every check comes before the first change, so that a refused plan leaves the block as it was; each tie
# record's line and level is kept by name for the spares that take a group's ties
proc spare_check { path records } {
  set block [ord::get_db_block]
  set ties {}
  set tie_records {}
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
    set function [spare_function $cell $pin]
    if { $function != $level } {
      spare_error "$where: $cell drives $pin to '$function' in its Liberty, not $level"
    }
    if { [dict exists $ties $level] && [dict get $ties $level] != [list $cell $pin] } {
      spare_error "$where: a second tie cell for level $level"
    }
    dict set ties $level [list $cell $pin]
    dict set tie_records [dict get $record name] [list [dict get $record line] $level]
  }

  spare_check_supply $block $::spare_power POWER
  spare_check_supply $block $::spare_ground GROUND
  if { $::spare_power == $::spare_ground } {
    spare_error "power and ground are both net $::spare_power"
  }

  set names {}
  set nets {}
  set group_nets {}
  foreach record $records {
    set where "$path:[dict get $record line]"
    set cell [dict get $record cell]
    set name [dict get $record name]
    set group [dict get $record group]
    set mine [list $name]
    set my_nets {}
    switch [dict get $record kind] {
      spare {
        if { $group == "" } {
          lappend mine ${name}_tiehi ${name}_tielo
          lappend my_nets ${name}_hi ${name}_lo
        } else {
          # a group's net is named once, by the first spare on it
          foreach term [dict get $record terms] {
            if { [regexp {^[^=]+=([01])$} $term -> level] } {
              set net ${group}_[spare_suffix $level]
              if { $net ni $group_nets && $net ni $my_nets } {
                lappend my_nets $net
              }
            }
          }
          lappend group_nets {*}$my_nets
        }
      }
      cluster {
        foreach term [dict get $record terms] {
          if { [regexp {^[^=]+=[01]:(\S+)$} $term -> tie] && "${name}_$tie" ni $my_nets } {
            lappend my_nets ${name}_$tie
          }
        }
      }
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
          if { $group == "" && ![dict exists $ties $level] } {
            spare_error "$where: no tie cell for level $level"
          }
          if { $group != "" } {
            set tie ${group}_tie[spare_suffix $level]
            if { ![dict exists $tie_records $tie] || [lindex [dict get $tie_records $tie] 0] > [dict get $record line] \
                   || [lindex [dict get $tie_records $tie] 1] != $level } {
              spare_error "$where: no tie record $tie of level $level above it for $pin"
            }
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
      cluster {
        set outputs [spare_pins $master OUTPUT]
        set joined {}
        foreach term [dict get $record terms] {
          if { ![regexp {^([^=]+)=([01]):(\S+)$} $term -> pin level tie] } {
            spare_error "$where: '$term' is not PIN=LEVEL:TIE with a level of 0 or 1"
          }
          if { $pin ni $inputs } {
            spare_error "$where: $cell has no input $pin"
          }
          if { $pin in $joined } {
            spare_error "$where: input $pin of $cell is joined twice"
          }
          if { $tie ni $outputs } {
            spare_error "$where: $tie of $cell is no tie pin, because it is no output"
          }
          set function [spare_function $cell $tie]
          if { $function ni {0 1} } {
            spare_error "$where: $tie of $cell is no tie pin, because its Liberty function is '$function'"
          }
          if { $function != $level } {
            spare_error "$where: $tie of $cell is the tie pin of level $function, the wrong level for $pin=$level"
          }
          lappend joined $pin
        }
        if { [lsort $joined] != $inputs } {
          spare_error "$where: the record of $cell joins [lsort $joined], its inputs are $inputs"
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
  set group_nets {}

  foreach record $records {
    set cell [dict get $record cell]
    set name [dict get $record name]
    set inst [spare_instance $block $cell $name]
    switch [dict get $record kind] {
      spare {
        set group [dict get $record group]
        set nets {}
        foreach term [dict get $record terms] {
          regexp {^([^=]+)=([01])$} $term -> pin level
          set suffix [spare_suffix $level]
          lassign [dict get $ties $level] tie tie_pin
          if { $group != "" } {
            if { ![dict exists $group_nets ${group}_$suffix] } {
              set net [spare_net $block ${group}_$suffix]
              spare_connect [$block findInst ${group}_tie$suffix] $tie_pin $net
              dict set group_nets ${group}_$suffix $net
            }
            spare_connect $inst $pin [dict get $group_nets ${group}_$suffix]
            continue
          }
          if { ![dict exists $nets $level] } {
            set net [spare_net $block ${name}_$suffix]
            spare_connect [spare_instance $block $tie ${name}_tie$suffix] $tie_pin $net
            dict set nets $level $net
          }
          spare_connect $inst $pin [dict get $nets $level]
        }
      }
      cluster {
        # a tie pin that no input takes is left open as an ECO constant
        set nets {}
        foreach term [dict get $record terms] {
          regexp {^([^=]+)=([01]):(\S+)$} $term -> pin level tie
          if { ![dict exists $nets $tie] } {
            set net [spare_net $block ${name}_$tie]
            spare_connect $inst $tie $net
            dict set nets $tie $net
          }
          spare_connect $inst $pin [dict get $nets $tie]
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
