#-------------------------------------------------------------------------------
# pommel_reg.sdc  timing of the serial register's host port
#-------------------------------------------------------------------------------
current_design pommel_reg

#---- clocks --------------------------------------------------------------------
# sclk at 10 MHz, a common upper rate for a microcontroller's SPI port; a slower host adds margin.
# csn is the second clock: the host raises it at the earliest half a period after the last rising
# sclk edge, keeps it high one sclk period and drops it half a period before the next frame's
# first rising edge, which makes it a 200 ns clock rising 50 ns after sclk.
set sclk_period 100.0
create_clock -name sclk -period $sclk_period -waveform {0 50} [get_ports sclk]
create_clock -name csn  -period [expr {2 * $sclk_period}] -waveform {50 150} [get_ports csn]

# The setup uncertainty covers the host's jitter, the hold uncertainty the tree's own; on-chip
# variation is in the derate below. The hold figure is kept tight because csn reaches the
# sclk-domain flops' data pins through their enable muxes, so OpenSTA counts those nets as clock
# nets, which the resizer never buffers for hold: the shift register's loop through its mux
# (0.18 ns at the fast corner) cannot be padded.
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold  0.1 [all_clocks]

#---- host port -----------------------------------------------------------------
# The host shifts sdi out on falling sclk: valid 2 to 20 ns after that edge at the pin.
set_input_delay  -clock sclk -clock_fall -max 20.0 [get_ports sdi]
set_input_delay  -clock sclk -clock_fall -min  2.0 [get_ports sdi]
set_input_transition 1.0 [get_ports {csn sclk sdi rst_n}]

# rst_n is released only while the bus is idle (csn high, sclk still), so its release carries no
# timing against either clock.
set_false_path -from [get_ports rst_n]

#---- control outputs -------------------------------------------------------------
# hiz and test drive the level shifters' inputs, not the host: they must settle within one sclk
# period of csn rising, half the csn period. No flop captures them, so they carry no hold check.
set_output_delay -clock csn -max $sclk_period [get_ports {hiz test}]
set_output_delay -clock csn -min 0.0 [get_ports {hiz test}]
set_false_path -hold -to [get_ports {hiz test}]
set_load 0.010 [get_ports {hiz test}]

#---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
