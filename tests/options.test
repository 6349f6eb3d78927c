package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests options]
file delete -force $scratch
file mkdir $scratch
set mold [file join $root bin mold]

proc mold_run {args} {
    set status [catch {exec tclsh $::mold {*}$args 2>@1} output]
    return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
}

# The options of a command as its parser returns them, or the error.
proc parsed {command args} {
    if {[catch {mold::options::parse $command $args} result]} {
        return "refused: $result"
    }
    return accepted
}

# each end of each range, and a value just past it, for every command
foreach {command option least below most above} {
    leaf -beta 1 0.99 3 3.01
    leaf -pu 1 0.99 2 2.01
    leaf -wpg 0.15um 0.145um 0.40um 0.405um
    leaf -l 0.13um 0.125um 0.20um 0.205um
    sweep -beta 1 0.99 3 3.01
    sweep -pu 1 0.99 2 2.01
    sweep -wpg 0.15um 0.145um 0.40um 0.405um
    sweep -l 0.13um 0.125um 0.20um 0.205um
    sweep -vdd 1.0 0.99 1.5 1.51
    sweep -temp -40 -40.1 125 125.1
    mc -beta 1 0.99 3 3.01
    mc -pu 1 0.99 2 2.01
    mc -wpg 0.15um 0.145um 0.40um 0.405um
    mc -l 0.13um 0.125um 0.20um 0.205um
    mc -vdd 1.0 0.99 1.5 1.51
    mc -temp -40 -40.1 125 125.1
    mc -runs 1 0 99999 100000
    mc -first 1 0 99999 100000
    mc -seed 0 {} 21473 21474
    tile -rows 2 0 64 66
    tile -cols 1 0 64 65
} {
    test options-$command$option-ends "mold $command accepts $option at $least and $most" -body {
        list [parsed $command $option $least] [parsed $command $option $most]
    } -result {accepted accepted}

    test options-$command$option-past "mold $command refuses $option just past each end" -body {
        set results {}
        foreach value [list $below $above] {
            if {$value ne ""} {
                lappend results [string match "refused: $option: $value is outside the range *" [parsed $command $option $value]]
            }
        }
        set results
    } -result [expr {$below eq "" ? 1 : {1 1}}]
}

# a refusal comes before any work, and names the command, option, value and range
foreach {command arguments message} {
    leaf {-beta 3.5} {mold leaf: -beta: 3.5 is outside the range 1 to 3}
    sweep {-temp -300 -corners mos_tt} {mold sweep: -temp: -300 is outside the range -40 to 125 C}
    sweep {-vdd 100} {mold sweep: -vdd: 100 is outside the range 1.0 to 1.5 V}
    sweep {-beta 1e9} {mold sweep: -beta: 1e9 is outside the range 1 to 3}
    sweep {-vdd {1.2 1.6}} {mold sweep: -vdd: 1.6 is outside the range 1.0 to 1.5 V}
    mc {-temp 126} {mold mc: -temp: 126 is outside the range -40 to 125 C}
    mc {-vdd 0.99} {mold mc: -vdd: 0.99 is outside the range 1.0 to 1.5 V}
    tile {-rows 66} {mold tile: -rows: 66 is outside the range 2 to 64}
    select {-qmin 0fC} {mold select: -qmin: 0fC is not positive}
} {
    test options-refused-$command[join $arguments _] "mold $command $arguments is refused before any work" -body {
        set build [file join $scratch refused-$command]
        lassign [mold_run $command {*}$arguments -build $build] status output
        list $status $output [file exists $build]
    } -result [list 1 $message 0]
}

# numbers that Tcl would read but no range holds
foreach value {nan NaN inf -inf Inf 1,2 {} 0x10} {
    test options-garbled-vdd-$value "a supply of '$value' is not a number" -body {
        parsed sweep -vdd [list $value]
    } -match glob -result "refused: -vdd: *"
}

test options-list-empty {an empty list is refused} -body {
    parsed sweep -temp {}
} -result {refused: -temp: the list is empty}

test options-list-garbled {a list that Tcl cannot read is refused} -body {
    parsed sweep -temp "\{27"
} -result "refused: -temp: '\{27' is not a list"

test options-value-missing {an option without its value is refused} -body {
    parsed sweep -temp
} -result {refused: -temp needs a value; mold sweep -h lists the options}

test options-unknown {an unknown option is named with the way to the list} -body {
    parsed tile -row 16
} -result {refused: unknown option -row; mold tile -h lists the options}

test options-unknown-command {an unknown command is refused by name} -body {
    mold_run nokit
} -result {1 {mold: unknown command 'nokit'; mold -h lists the commands}}

# a sizing file outside the ranges is refused with the file named
test options-chosen-outside {a chosen sizing outside the leaf's range is refused} -body {
    set path [file join $scratch wide.tcl]
    mold::files::write $path "set beta 2\nset pu 1\nset wpg 0.5um\nset l 0.13um\n"
    lassign [mold_run leaf -chosen $path -build [file join $scratch wide]] status output
    list $status $output [file exists [file join $scratch wide]]
} -result [list 1 "mold leaf: [file join $scratch wide.tcl]: -wpg: 0.5um is outside the range 0.15 to 0.40 um" 0]

# help from the parser's own table
test options-usage {mold -h lists every command} -body {
    lassign [mold_run -h] status output
    list $status [lmap command [dict keys $mold::options::commands] {regexp -line "^  $command " $output}]
} -result [list 0 [lrepeat [dict size $mold::options::commands] 1]]

foreach command [dict keys $mold::options::commands] {
    test options-help-$command "mold $command -h gives each option with its default, range and unit" -body {
        lassign [mold_run $command -h -build [file join $scratch help-$command]] status output
        set missing {}
        dict for {name row} [mold::options::table $command] {
            set default [expr {[dict get $row kind] eq "flag" ? "off" : [dict get $row default]}]
            set default [expr {$default eq "" ? "-" : $default}]
            if {![regexp -line -- "^$name +(.*)\$" $output -> line]} {
                lappend missing $name
                continue
            }
            set at 0
            foreach field [list $default [mold::options::range_text $row] [dict get $row unit] [dict get $row meaning]] {
                if {$field eq ""} {
                    continue
                }
                set found [string first $field $line $at]
                if {$found < 0} {
                    lappend missing "$name $field"
                    break
                }
                set at [expr {$found + [string length $field]}]
            }
        }
        list $status $missing [file exists [file join $scratch help-$command]]
    } -result {0 {} 0}
}

cleanupTests
