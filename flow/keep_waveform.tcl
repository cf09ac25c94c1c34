# Global routing redefines the clock from its period alone and so drops the 3.75 ns high time. This file is
# sourced before that step to keep the waveform and after it to put the waveform back.
if {![info exists ::trimctl_waveform]} {
  set clock [sta::find_clock clk]
  set ::trimctl_period [sta::time_sta_ui [$clock period]]
  set ::trimctl_waveform [lmap edge [$clock waveform] {sta::time_sta_ui $edge}]
} else {
  create_clock -name clk -period $::trimctl_period -waveform $::trimctl_waveform [get_ports clk]
  set_propagated_clock [all_clocks]
}
