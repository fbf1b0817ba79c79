# Loop logic constraints (ps, fF)

current_design lanclk_logic

# Create the clocks
# done is raw[41], one TDC conversion per reference cycle. count is the
# divider tap at up to half the 5.0 GHz ICO frequency. pclk is the APB clock
# at 100 MHz.
set ref_period 3200
set count_period 400
set pclk_period 10000

create_clock -name clk_ref -period 3200 [get_ports clk_ref]
create_clock -name done -period $ref_period [get_ports {raw[41]}]
create_clock -name fb -period $ref_period [get_ports fb]
create_clock -name count -period $count_period [get_ports count]
create_clock -name pclk -period $pclk_period [get_ports pclk]

# Propagate the clocks once the tree is built
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# Delay the reference-side ports
set ref_inputs [get_ports {rst_n strap_*}]
set_input_delay [expr 0.2 * $ref_period] -clock clk_ref $ref_inputs
set ref_outputs [get_ports {en pfd_en force_up clk_en tdc_cal tdc_range[*] tdc_trim[*] band[*] irange[*] therm[*] bin[*] kp[*] div_sel[*] locked error[*]}]
set_output_delay [expr 0.2 * $ref_period] -clock clk_ref $ref_outputs

# Delay the sampler outputs against done
set raw_data {}
for {set bit 0} {$bit < 41} {incr bit} {
  lappend raw_data "raw\[$bit\]"
}
set_input_delay [expr 0.2 * $ref_period] -clock done [get_ports $raw_data]

# Delay the APB ports
set_input_delay [expr 0.2 * $pclk_period] -clock pclk [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay [expr 0.2 * $pclk_period] -clock pclk [get_ports {prdata[*] pready pslverr}]

# Bound the APB handshakes and the reference watch from pclk
# Every multi-bit word crosses through a request and acknowledge handshake,
# so each crossing gets one period of its destination clock.
set_max_delay $ref_period -from [get_clocks pclk] -to [get_clocks clk_ref]
set_max_delay $ref_period -from [get_clocks clk_ref] -to [get_clocks pclk]

# Bound the count tap crossings
# The gate reaches the count domain through two flip-flops, so its wire gets
# one tap period. The held count returns with a toggle and is read at least
# two reference cycles later.
set_max_delay $count_period -from [get_clocks clk_ref] -to [get_clocks count]
set_max_delay $ref_period -from [get_clocks count] -to [get_clocks clk_ref]

# Bound the reference watch crossings
set_max_delay $ref_period -from [get_clocks clk_ref] -to [get_clocks fb]
set_max_delay $ref_period -from [get_clocks fb] -to [get_clocks clk_ref]
set_max_delay $pclk_period -from [get_clocks fb] -to [get_clocks pclk]

# Time the holding registers to one reference period
# done rises at least 0.4 ns after the clk_ref edge that starts its
# measurement, and a result is read only after its toggle has crossed, so the
# hold check is credited with that 0.4 ns instead of the aligned edges.
set_max_delay $ref_period -from [get_clocks done] -to [get_clocks clk_ref]
set_min_delay -400 -from [get_clocks done] -to [get_clocks clk_ref]

# Release the asynchronous reset within one reference period everywhere
# rst_n also clears the count, fb and done registers, whose recovery checks
# would otherwise take the tap period from the clock-pair bound above.
set_max_delay $ref_period -from [get_ports rst_n]
