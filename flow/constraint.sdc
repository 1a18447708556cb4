# Timing constraints of mekra_seq, for the OpenROAD flow and its slack report.
current_design mekra_seq

# CLOCK
# TCK runs at 10 MHz in the benches, 13.9 MHz in the system bench and 14 MHz at most (71.4 ns).
# We constrain it at 50 ns, 30% faster than the port's limit: the tester changes TSEL and TDI on
# TCK falling and reads TDO on a falling edge, so those paths have half a period, and a tester's
# duty-cycle error of up to 10% comes out of that half.
set tck_period 50.0
create_clock -name tck -period $tck_period -waveform [list 0 [expr {$tck_period / 2}]] [get_ports tck]
set_clock_uncertainty -setup 0.5 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]

# DERATE: 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Inputs come through the macro's pins from buffers of the kit's size; the taps' and the
# detector's enables each drive one sg13g2_buf_1 (about 3 fF), TDO a pin and its wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports {det_en sel_in sel_out}]
set_load 0.020 [get_ports tdo]

# The tester changes TSEL and TDI on TCK falling, up to 10 ns late.
set_input_delay -clock tck -clock_fall -max 10.0 [get_ports {tsel tdi}]
set_input_delay -clock tck -clock_fall -min 0.0 [get_ports {tsel tdi}]

# TDO is read on TCK falling; the tap and detector enables are held to the same half period.
set_output_delay -clock tck -clock_fall -max 10.0 [get_ports {tdo det_en sel_in sel_out}]
set_output_delay -clock tck -clock_fall -min 0.0 [get_ports {tdo det_en sel_in sel_out}]

# RESET
# EN (rst_n) is asynchronous: it clears the two release flip-flops at once, and its rise is
# retimed by them, so it keeps a setup bound through the clearing arcs and has no hold check.
set_input_delay -clock tck -max 10.0 [get_ports rst_n]
set_input_delay -clock tck -min 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
