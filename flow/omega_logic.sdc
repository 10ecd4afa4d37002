# omega_logic constraints

current_design omega_logic

# Clocks
# PCLK is timed at 100 MHz, the highest REF, so a DRAM controller that clocks its register bus from the reference
# it sends the PHY is covered.
create_clock -name PCLK -period 10.0 [get_ports PCLK]
create_clock -name REF -period 10.0 [get_ports REF]

# FB is the ring divided by 8. In band search the ring may run on its fastest band before the loop has pulled it
# in, which is 2218.5 MHz at ff_cold (ring bench), so FB is timed at 277 MHz rather than at 8 x REF.
create_clock -name FB -period 3.6 [get_ports FB]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set apb_inputs [get_ports {PRESETn PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs [get_ports {PRDATA[*] PREADY PSLVERR}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $apb_inputs [get_ports {VCTRL_HI VCTRL_LO}]]
set_load 0.01 [all_outputs]

set_input_delay -clock PCLK -max 3.0 $apb_inputs
set_input_delay -clock PCLK -min 0.5 $apb_inputs
set_output_delay -clock PCLK -max 3.0 $apb_outputs
set_output_delay -clock PCLK -min 0.0 $apb_outputs

# APB holds PSEL, PWRITE, PADDR and PWDATA from the setup phase to the end of the access phase, where the
# requester samples PRDATA and PSLVERR (AMBA APB Protocol Specification, read transfers and error response), so
# the path through the address decode has two PCLK cycles. PENABLE arrives with the access phase and keeps one.
set_multicycle_path -setup 2 -from [get_ports {PSEL PWRITE PADDR[*] PWDATA[*]}] -to $apb_outputs
set_multicycle_path -hold 1 -from [get_ports {PSEL PWRITE PADDR[*] PWDATA[*]}] -to $apb_outputs

# The comparator flags are asynchronous and enter the REF domain only through two-flop synchronisers.
set_false_path -from [get_ports {VCTRL_HI VCTRL_LO}]

# BIAS_EN, REG_EN, HOLD, TRACK_EN, INJ_EN, BAND_FAST and BAND drive analog enables that no register samples, so
# they carry no output delay.

# Crossings
# Every path between two clocks is one of the RTL's synchronised crossings, which keep no hold check and are held
# to one period of the capturing clock so that a synchroniser's first stage still gets most of a cycle:
#   PCLK to REF: CTRL and CONFIG through the toggle handshake, PRESETn into the REF reset synchroniser
#   REF to PCLK: STATUS and COUNT through the same handshake
#   FB to REF: the Gray-coded FB count and the lost flag, two-flop synchronisers
#   REF to FB: the Gray-coded REF activity (first sampled on the falling FB edge), track_en through a two-flop
#     synchroniser, and lost_clear, the flop-driven asynchronous clear of the lost flag
#   FB to PCLK: the lost flag, two-flop synchroniser
#   PCLK to FB: PRESETn into the FB reset synchroniser
foreach {source destination} {PCLK REF  REF PCLK  FB REF  REF FB  FB PCLK  PCLK FB} {
  set_max_delay -ignore_clock_latency -from [get_clocks $source] -to [get_clocks $destination] \
    [get_property [get_clocks $destination] period]
  set_false_path -hold -from [get_clocks $source] -to [get_clocks $destination]
}
