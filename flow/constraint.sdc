current_design rx_logic

# CLOCKS
# clk_byte at the fastest band
create_clock -name clk_byte -period 2.5 [get_ports clk_byte]
# clk_byte / 2 from rtl/gearbox.sv, declared on the buffer after the divider register
create_generated_clock -name clk_word -source [get_ports clk_byte] -divide_by 2 [get_pins words.word_buffer/X]
create_clock -name clk_core -period 8.0 [get_ports clk_core]
create_clock -name refclk -period 4.0 [get_ports refclk]
# Every crossing goes through two-flop synchronisers, Gray counts or the error count's handshake
set_clock_groups -asynchronous -group {clk_byte clk_word} -group {clk_core} -group {refclk}
# clk_word's reset synchroniser takes rst_byte_n's release at any point of its cycle, and its second stage
# times the release; the bound keeps the reset net short
set reset_word_pins [get_pins words.reset_word.*/RESET_B]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks clk_byte] -to $reset_word_pins
set_false_path -hold -from [get_clocks clk_byte] -to $reset_word_pins

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RECOVERED SIDE
# rxbyte changes on the retimer's C3 rank and clk_byte is C7 through its clkbuf, half a ring period later, so
# rxbyte moves T/2 + t_cq - t_clk_byte after each clk_byte edge at the port (T = 2.5 ns). hit_p and hit_n
# change t_hit after Cbo3, which is C3 plus half a UI (T/16). t_cq, t_clk_byte and t_hit are read from the
# clock buffers' outputs (benches/retimer.sp, benches/sigdet_strobe.sp, run through signoff/extra/flow_inputs.toml),
# schematic, tree at 5762588, 2026-12-21; t_cq is rx0's:
#   corner  t_cq   t_clk_byte  t_hit        rxbyte  hit_p, hit_n
#   tt      224.0  107.6       306.3-336.0  1.366   1.605-1.635 ns
#   ss      314.2  150.4       433.9-473.6  1.414   1.690-1.729 ns
#   ff      165.3   81.1       220.3-241.0  1.334   1.545-1.566 ns
# The latest corner sets -max and the earliest -min, widened by the ring's worst phase spacing error
# (40.8 ps at ss over ten mismatch samples, ring bench).
set_input_delay -clock clk_byte -max 1.46 [get_ports {rxbyte[*]}]
set_input_delay -clock clk_byte -min 1.29 [get_ports {rxbyte[*]}]
set_input_delay -clock clk_byte -max 1.78 [get_ports {hit_p hit_n}]
set_input_delay -clock clk_byte -min 1.50 [get_ports {hit_p hit_n}]
# The core captures rx_data on clk_word at the port and keeps half the word period for its wiring and setup
set_output_delay -clock clk_word -max 2.5 [get_ports {rx_data[*]}]
set_output_delay -clock clk_word -min 0.0 [get_ports {rx_data[*]}]

# CORE SIDE
# The core launches and captures on its own clk_core registers and keeps half the period for its side
set core_inputs [get_ports {rst_n reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk_core -max 4.0 $core_inputs
set_input_delay -clock clk_core -min 0.1 $core_inputs
set core_outputs [get_ports {reg_rdata[*] lock cal_fail los}]
set_output_delay -clock clk_core -max 4.0 $core_outputs
set_output_delay -clock clk_core -min 0.0 $core_outputs
# The analog controls are sampled by nothing: each must settle at its block within the clk_core cycle
set analog_controls [get_ports {band[*] boost[*] sel pfd_rst cp_en preset}]
set_output_delay -clock clk_core -max 0.0 $analog_controls
set_output_delay -clock clk_core -min 0.0 $analog_controls
