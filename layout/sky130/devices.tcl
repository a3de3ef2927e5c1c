set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root build gds devices]
set plan [file join $folder variants.txt]

# The plan holds a line "cell generator {key value ...}" for each device
# variant. rfc_ldo.py --plan writes it from build/design/sky130/sizing.json.

proc generate {folder cell device parameters} {
    if {[info procs sky130::${device}_draw] eq ""} {
        error "$cell: Magic has no generator sky130::${device}_draw"
    }
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    select top cell

    # Write beside the target first, so that a failed run leaves no GDS.
    set target [file join $folder $cell.gds]
    set partial [file join $folder $cell.partial.gds]
    gds write $partial
    file rename -force $partial $target
}

if {[catch {
    if {![file exists $plan]} {
        error "$plan is missing: run 'layout/sky130/rfc_ldo.py --plan' first"
    }
    set channel [open $plan]
    set lines [split [read $channel] "\n"]
    close $channel

    set count 0
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        lassign $line cell device parameters
        generate $folder $cell $device $parameters
        incr count
    }
    if {$count == 0} {
        error "$plan names no device"
    }
    puts "devices.tcl: wrote $count device cells into $folder"
} message]} {
    puts stderr "devices.tcl: $message"
    exit 1
}
quit -noprompt
