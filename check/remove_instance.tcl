# a copy of a routed database with one instance removed, for the planted case of check/routed_instances.py
# openroad passes no arguments to a script, so they come from the environment: SOURCE, INSTANCE, COPY
foreach name {SOURCE INSTANCE COPY} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "remove_instance: $name is not set"
    exit 1
  }
}
read_db $::env(SOURCE)
set block [ord::get_db_block]
set inst [$block findInst $::env(INSTANCE)]
if {$inst eq "NULL"} {
  puts stderr "remove_instance: $::env(SOURCE) has no instance $::env(INSTANCE)"
  exit 1
}
# the flow kept it and its nets dont_touch, which destroy refuses
$inst setDoNotTouch false
foreach iterm [$inst getITerms] {
  set net [$iterm getNet]
  if {$net ne "NULL"} {
    $net setDoNotTouch false
  }
}
odb::dbInst_destroy $inst
write_db $::env(COPY)
exit 0
