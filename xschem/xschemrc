# The kit's set-up, then this folder for the project's own symbols. The project names its
# own kit, so a machine without the variable PDK netlists the same.
if {![info exists env(PDK)] || $env(PDK) eq {}} {
  set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
