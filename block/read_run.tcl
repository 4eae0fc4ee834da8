# A finished block run, read at one corner for OpenSTA

foreach name {BLOCK_LIBERTY BLOCK_ODB BLOCK_SDC} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_liberty $::env(BLOCK_LIBERTY)
read_db $::env(BLOCK_ODB)
read_sdc $::env(BLOCK_SDC)

# An instance whose cell the Liberty lacks would count as no power and no delay, so it stops the run.
# Taps, end caps and fill have no Liberty cell on either platform.
set unlinked {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if { $type in {CORE_SPACER CORE_WELLTAP} || [string match ENDCAP* $type] } {
    continue
  }
  if { [sta::find_liberty_cell [$master getName]] == "NULL" } {
    lappend unlinked [$inst getName]
  }
}
if { [llength $unlinked] > 0 } {
  error "[llength $unlinked] instances have no cell in $::env(BLOCK_LIBERTY), such as [lindex $unlinked 0]"
}

# parasitics
if { [info exists ::env(BLOCK_SPEF)] } {
  read_spef $::env(BLOCK_SPEF)
} elseif { [info exists ::env(BLOCK_SET_RC)] } {
  source $::env(BLOCK_SET_RC)
  estimate_parasitics -placement
} else {
  error "neither BLOCK_SPEF nor BLOCK_SET_RC is set"
}
