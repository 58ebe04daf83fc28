# vq_logic constraints (ps, fF)

# Clocks
create_clock -name ref -period 4000 [get_ports clk_i]
# fb is the ring divided by 8 at least, at most about 525 MHz (1905 ps) at ff, so 1600 ps keeps 16 % in hand
create_clock -name fb -period 1600 [get_ports fb_i]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set apb_inputs [get_ports {psel_i penable_i pwrite_i paddr_i* pwdata_i*}]
set apb_outputs [get_ports {prdata_o* pready_o pslverr_o}]
set analog_outputs [get_ports {band_o* p_o* trim_o* pump_en_o ring_en_o bias_en_o div_rst_no vc_lo_o vc_mid_o vc_hi_o}]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {clk_i fb_i}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $apb_inputs [get_ports rst_ni]]
set_load 5 $apb_outputs
set_load 3 $analog_outputs

# APB port, timed on ref
set_input_delay -clock ref -max 1600 $apb_inputs
set_input_delay -clock ref -min 50 $apb_inputs
set_output_delay -clock ref -max 1600 $apb_outputs
set_output_delay -clock ref -min 0 $apb_outputs

# Pins of vq_pll, also on ref
set_output_delay -clock ref -max 1000 $analog_outputs
set_output_delay -clock ref -min 0 $analog_outputs

# The fb Gray count and the watchdog's flag reach ref through two flops, so bound only their
# skew, to one fb period. The same bound holds the flag's gate on pump_en_o, which the pump
# takes at any phase.
set_max_delay 1600 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
# The first synchroniser stage samples fb data at any phase, so it has no hold check
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# The watchdog's Gray count of ref reaches fb through two flops, and its arm clears the fb side
# at once and is released by two fb flops, so bound only their skew, to one fb period
set_max_delay 1600 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
# The fb flops take the count and the arm at any phase, so they have no hold or removal check
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# rst_ni asserts at any time and its release is re-timed in each domain, so bound only its wires
set_max_delay 1600 -ignore_clock_latency -from [get_ports rst_ni]
# The reset synchronisers take rst_ni at any phase, so it has no hold check
set_false_path -hold -from [get_ports rst_ni]
