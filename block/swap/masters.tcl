# Usage: openroad -no_init -exit block/swap/masters.tcl, with SWAP_ODB (routed
# database), SWAP_OUT (folder for the new 6_final.odb and 6_final.def),
# SWAP_FROM and SWAP_TO (masters) and SWAP_PINS ("CLK_N=CLK" pairs of pins
# that are named differently) in the environment.

foreach name {SWAP_ODB SWAP_OUT SWAP_FROM SWAP_TO SWAP_PINS} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
set renamed {}
foreach pair $::env(SWAP_PINS) {
    if {![regexp {^(\w+)=(\w+)$} $pair -> old new]} {
        error "garbled pin pair \"$pair\" in SWAP_PINS"
    }
    dict set renamed $old $new
}

read_db $::env(SWAP_ODB)
set db [ord::get_db]
set block [[$db getChip] getBlock]
set master [$db findMaster $::env(SWAP_TO)]
if {$master eq "NULL"} {
    error "no master $::env(SWAP_TO) in $::env(SWAP_ODB)"
}

# The two masters' pins differ in name, which swapMaster refuses, so each
# instance is made again in place and its nets are moved over pin by pin.
set swapped 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $::env(SWAP_FROM)} continue
    set name [$inst getName]
    set location [$inst getLocation]
    set orient [$inst getOrient]
    set status [$inst getPlacementStatus]
    set kept [$inst isDoNotTouch]
    set nets {}
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL"} continue
        set pin [[$iterm getMTerm] getName]
        if {[dict exists $renamed $pin]} {
            set pin [dict get $renamed $pin]
        }
        dict set nets $pin $net
    }
    $inst setDoNotTouch 0
    odb::dbInst_destroy $inst

    set inst [odb::dbInst_create $block $master $name]
    $inst setOrient $orient
    $inst setLocation {*}$location
    $inst setPlacementStatus $status
    dict for {pin net} $nets {
        set iterm [$inst findITerm $pin]
        if {$iterm eq "NULL"} {
            error "$::env(SWAP_TO) has no pin $pin for $name"
        }
        $iterm connect $net
    }
    $inst setDoNotTouch $kept
    puts "swapped $name: $::env(SWAP_FROM) -> $::env(SWAP_TO)"
    incr swapped
}
if {$swapped == 0} {
    error "no instance of $::env(SWAP_FROM) in $::env(SWAP_ODB)"
}

file mkdir $::env(SWAP_OUT)
write_db [file join $::env(SWAP_OUT) 6_final.odb]
write_def [file join $::env(SWAP_OUT) 6_final.def]
puts "swap done: $swapped instances"
