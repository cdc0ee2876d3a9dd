# ======================================================================
# rc.tcl  Wire RC and derate for every flow step
# ======================================================================

source $::env(PLATFORM_DIR)/setRC.tcl

# write_sdc drops set_timing_derate, so each step takes the SDC's derate
# lines again after loading the previous step's constraints.
set sdc [open $::env(DLL_SDC_FILE)]
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_timing_derate *" $line]} {
    eval $line
  }
}
close $sdc
