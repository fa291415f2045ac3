proc fail {message} {
    puts stderr "stream.tcl: $message"
    exit 1
}

# magic prints its messages through puts, so its warnings can be watched here
rename puts ::magic_puts
set ::magic_errors {}
proc puts {args} {
    if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
        lappend ::magic_errors [string trim [lindex $args end]]
    }
    uplevel 1 [linsert $args 0 ::magic_puts]
}

proc refuse_mask_hint_warnings {} {
    foreach message $::magic_errors {
        if {[string match "Mask-hint*" $message]} {
            fail "magic warned: $message"
        }
    }
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# magic itself never fails a load, so the file is checked here first
proc check_mag {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        fail "$path does not start with the line \"magic\""
    }
    if {[lsearch -exact $lines "tech [tech name]"] < 0} {
        fail "$path is not drawn in technology [tech name]"
    }
    if {[lsearch -exact $lines "<< end >>"] < 0} {
        fail "$path has no \"<< end >>\" line"
    }
    set sections {labels properties end checkpaint error_p error_s error_ps}
    set section ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni $sections && [tech layers $section] eq ""} {
                fail "$path uses layer $section, which [tech name] does not know"
            }
            continue
        }
        if {$section eq "" || $section in $sections || $line eq ""} {
            continue
        }
        if {![regexp {^(rect|tri)( -?[0-9]+){4}( [nsew]{1,2})?$} $line]} {
            fail "$path has a bad line under << $section >>: $line"
        }
    }
}

# both date fields of BGNLIB and BGNSTR are fixed, because magic always
# writes the time of the run as the modification date
proc fix_gds_dates {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set stamp [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set offset 0
    set patched 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Su1cu1 length record
        if {$length < 4} {
            break
        }
        # 0x01 BGNLIB, 0x05 BGNSTR
        if {($record == 1 || $record == 5) && $length == 28} {
            set data [string replace $data [expr {$offset + 4}] [expr {$offset + 27}] $stamp]
            incr patched
        }
        incr offset $length
    }
    if {$patched == 0} {
        fail "$path is not a GDS stream"
    }

    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc check_output {path} {
    if {![file exists $path]} {
        fail "magic wrote no $path"
    }
    if {[file size $path] == 0} {
        fail "$path is empty"
    }
}

# magic 8.3.629 prints "Mask-hint property number of values is not divisible by four" once for every
# complete group of four that it reads from a .mag, the kit's own tapvpwrvgnd_1.mag included, so the
# hints are taken out of the copy that is loaded and set again with the property command
proc load_without_hints {mag_file cell} {
    set channel [open $mag_file r]
    set lines [split [read -nonewline $channel] "\n"]
    close $channel

    set kept {}
    set hints {}
    foreach line $lines {
        if {[regexp {^string (MASKHINTS_\S+) (.*)$} $line -> key values]} {
            if {[llength $values] == 0 || [llength $values] % 4 != 0} {
                fail "$mag_file: $key holds [llength $values] values, not groups of four"
            }
            lappend hints $key $values
        } else {
            lappend kept $line
        }
    }

    # a folder of its own, because cells of one build folder may stream side by side
    set folder [file join [file dirname $mag_file] .stream-$cell-[pid]]
    file mkdir $folder
    set copy [file join $folder $cell.mag]
    set channel [open $copy w]
    puts $channel [join $kept "\n"]
    close $channel
    load [file join $folder $cell]
    file delete -force $folder

    # values in internal units, as the .mag gives them
    foreach {key values} $hints {
        set internal {}
        foreach value $values {
            if {![string is integer -strict $value]} {
                fail "$mag_file: $key holds the value $value, which is no integer"
            }
            lappend internal ${value}i
        }
        property $key $internal
    }
}

proc stream {} {
    set cell [setting CELL]
    set mag_dir [file normalize [setting MAG_DIR]]
    set gds_dir [file normalize [setting GDS_DIR]]
    set lef_dir [file normalize [setting LEF_DIR]]

    set mag_file [file join $mag_dir $cell.mag]
    set gds_file [file join $gds_dir $cell.gds]
    set lef_file [file join $lef_dir $cell.lef]

    drc off
    check_mag $mag_file

    # load by full path so that no cell of the same name on the kit's search path is taken
    load_without_hints $mag_file $cell
    refuse_mask_hint_warnings
    if {[cellname list self] ne $cell} {
        fail "$cell did not load from $mag_file"
    }
    select top cell
    lassign [box values] left bottom right top
    if {$right <= $left || $top <= $bottom} {
        fail "$cell loaded from $mag_file with no geometry"
    }
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        fail "$cell has no FIXED_BBOX property"
    }
    set first [port first]
    if {$first eq "" || $first < 0} {
        fail "$cell has no ports"
    }

    # the placer's tapcell command takes only a WELLTAP master, so the build names the taps
    if {[info exists ::env(LEF_CLASS)] && $::env(LEF_CLASS) ne ""} {
        property LEFclass $::env(LEF_CLASS)
    } else {
        property LEFclass CORE
    }
    property LEFsite unithd
    property LEFsymmetry "X Y"

    file mkdir $gds_dir $lef_dir
    file delete -force $gds_file $lef_file

    gds nodatestamp yes
    if {[catch {gds write $gds_file} message]} {
        fail "gds write failed: $message"
    }
    check_output $gds_file
    fix_gds_dates $gds_file

    if {[catch {lef write $lef_file} message]} {
        fail "lef write failed: $message"
    }
    check_output $lef_file
    set channel [open $lef_file r]
    set lef [read $channel]
    close $channel
    if {[string first "MACRO $cell\n" $lef] < 0 || [string first "\n  PIN " $lef] < 0} {
        fail "$lef_file holds no macro $cell with pins"
    }

    refuse_mask_hint_warnings
    puts "stream.tcl: wrote $gds_file and $lef_file"
}

# an error that escapes the script would leave magic reading commands from
# standard input and ending with status 0, so every error is turned into a failure
if {[catch stream message]} {
    fail $message
}
exit 0
