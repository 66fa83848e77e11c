# ------------------------------------------------------------------------------
# constraint.sdc: norva_ctrl timing for the stock flow
# ------------------------------------------------------------------------------
current_design norva_ctrl

# ref: the 125 MHz reference; fb: the divided oscillator, 125 MHz. In lock fb's rising edges sit on ref's rising
# edges and the Gray count is sampled on ref's falling edge (design review R5), so fb to that sample is timed as a
# half-cycle path; before lock the Gray code carries the crossing.
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name fb      -period 8.0 [get_ports fb]

# clk62: the reference divided by two in the logic (clk62_q), which clocks the sequencer and the register bus.
create_generated_clock -name clk62 -source [get_ports ref_clk] -divide_by 2 \
  [get_pins -of_objects [get_nets clk62] -filter "direction == output"]

# The specification's 5 % derate on every cell and net, early and late.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The register bus is synchronous to clk62 (design review R11); its master launches and captures on clk62 with a
# fifth of the period each side. The outputs to the analog blocks (codes, preset, PFD enable, divider reset, pd)
# and the flags are held to the same budget.
set bus_in [get_ports {addr[*] wdata[*] we}]
set_input_delay  3.2 -clock clk62 $bus_in
set_output_delay 3.2 -clock clk62 [get_ports {rdata[*] band[*] trim[*] pre pfd_en div_rstb pd lock cal_fail}]

# rst_n is asynchronous; its release is synchronised in the logic (rst62_q, fb_rst_q). clk62 also leaves as a
# port (the bus's clock for the SoC): a clock, not a data output, so it has no output delay.
set_input_delay 0 -clock ref_clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
