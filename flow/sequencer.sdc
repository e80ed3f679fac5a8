# the sampling clock: 5 MHz, 50% duty, sample while high, hold while low
create_clock -name clk -period 200 -waveform {0 100} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the clock generator and the pd and gain drivers are kit buffers; the outputs
# drive the enables of the bias, the clock generator and the CMFB, the
# sampling network's gain decode and the READY pin
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pd gain1 gain0}]
set_load 0.010 [all_outputs]

# clk_en, cmfb_rst and ready leave flops and go to blocks clocked from the
# same clk: a fifth of the period outside, counted from the rising edge. ready
# is launched at the falling edge that starts a hold and must be valid within
# that hold, so its path gets half a period less the same 40 ns.
set_output_delay -clock clk -max 40 [get_ports {clk_en cmfb_rst ready}]
set_output_delay -clock clk -min 0 [get_ports {clk_en cmfb_rst ready}]

# GAIN comes from logic on the same clk and is loaded at its rising edge, so
# it gets the same fifth of the period outside. fb1 and fb23 leave flops at
# the rising edge and set the sampling network's switches from the next
# falling edge, the start of a hold.
set_input_delay -clock clk -max 40 [get_ports {gain1 gain0}]
set_input_delay -clock clk -min 0 [get_ports {gain1 gain0}]
set_output_delay -clock clk -clock_fall -max 40 [get_ports {fb1 fb23}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {fb1 fb23}]

# pd is asynchronous: release_sync resynchronises its release for the clock
# gate, which keeps the state and ready flops unclocked for two cycles after
# it, and bias_en is pd inverted. Its paths (to every flop's reset and to
# bias_en) get a bound on their buffer and wire delay instead of a budget
# against clk; the delays of 0 below only anchor them.
set_input_delay -clock clk 0 [get_ports pd]
set_output_delay -clock clk 0 [get_ports bias_en]
# exception: pd is asynchronous to clk, so its paths are bounded to a tenth of the period, not clocked
set_max_delay 20 -ignore_clock_latency -from [get_ports pd]
# exception: an asynchronous input has no hold or removal relation to clk; the synchroniser and the closed gate cover its release
set_false_path -hold -from [get_ports pd]
