# Row template values for the platform scripts, strict about their keys

package require yaml

proc eftrack_template { {path ""} } {
  set root [file normalize [file join $::env(PLATFORM_DIR) .. ..]]
  if { $path == "" } {
    set path [file join $root template eftrack.yaml]
  }
  set keys [yaml::yaml2dict -file [file join $root template keys.yaml]]
  set values [yaml::yaml2dict -file $path]

  # A key that is missing or misspelt must stop the flow, not fall back to a default.
  foreach key [dict keys $values] {
    if { ![dict exists $keys $key] } {
      error "$path has the unknown key $key"
    }
  }
  foreach key [dict keys $keys] {
    if { ![dict exists $values $key] } {
      error "$path has no key $key"
    }
  }
  return $values
}
