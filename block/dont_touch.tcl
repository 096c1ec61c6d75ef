set block [ord::get_db_block]

set nets 0
foreach bterm [$block getBTerms] {
  foreach pattern $::env(HIGH_VOLTAGE_PORTS) {
    if {[string match $pattern [$bterm getName]] && [$bterm getNet] ne "NULL"} {
      [$bterm getNet] setDoNotTouch 1
      incr nets
      break
    }
  }
}
if {$nets == 0} {
  error "no port net matches HIGH_VOLTAGE_PORTS ($::env(HIGH_VOLTAGE_PORTS))"
}

